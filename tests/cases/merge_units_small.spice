* dac4, extracted by Magic
.subckt dac4 vdd vss vbp vcp ns out
X0 ns vbp vdd vdd sg13_lv_pmos ad=0.2p pd=1.3u as=0.1p ps=1.1u w=0.8u l=40u pre_layout=0
X1 ns vbp vdd vdd sg13_lv_pmos ad=0.2p pd=1.3u as=0.1p ps=1.1u w=0.8u l=40u pre_layout=0
X2 vdd vbp ns vdd sg13_lv_pmos ad=0.1p pd=1.1u as=0.2p ps=1.3u w=0.8u l=40u pre_layout=0
X3 ns vbp vdd vdd sg13_lv_pmos ad=0.2p pd=1.3u as=0 ps=0 w=0.8u l=40u pre_layout=0
X4 ns vbp vdd vdd sg13_lv_pmos ad=0.2p pd=1.3u as=0.1p ps=1.1u w=0.8u l=20u pre_layout=0
X5 out vbp vdd vdd sg13_lv_pmos ad=0.2p pd=1.3u as=0.1p ps=1.1u w=0.8u l=40u pre_layout=0
X6 out vcp ns vdd sg13_lv_pmos ad=0.15p pd=1.6u as=0.15p ps=1.6u w=0.5u l=1u pre_layout=0
X7 vdd vdd vdd vdd sg13_lv_pmos ad=0.2p pd=1.3u as=0.1p ps=1.1u w=0.8u l=40u pre_layout=0
X8 vss vss cap_cmim l=8u w=8u
X9 vcp vss cap_cmim l=8u w=8u
C0 ns vss 1.5e-15
C1 ns out 0.25f
C2 vbp vdd 2e-15
Rfloat0 net_1 0 1e15
.ends dac4
