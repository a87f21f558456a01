* lump4, extracted by Magic
.subckt lump4 vdd vss in out
X0 a in vss vss sg13_lv_nmos ad=0.1p pd=1.4u as=0.1p ps=1.4u w=0.5u l=0.13u pre_layout=0
X1 b a vss vss sg13_lv_nmos ad=0.1p pd=1.4u as=0.1p ps=1.4u w=0.5u l=0.13u pre_layout=0
X2 b2 a vss vss sg13_lv_nmos ad=0.1p pd=1.4u as=0.1p ps=1.4u w=0.5u l=0.13u pre_layout=0
X3 out b vss vss sg13_lv_nmos ad=0.1p pd=1.4u as=0.1p ps=1.4u w=0.5u l=0.13u pre_layout=0
X4 vss vss vss vss sg13_lv_nmos ad=0.1p pd=1.4u as=0.1p ps=1.4u w=0.5u l=0.13u pre_layout=0
C0 a vss 2f
C1 vss a 0.5f
C2 a b 0.2f
C3 b a 0.3e-15
C4 a b2 0.8f
C5 b out 0.1f
C6 a vdd 0.05f
C7 b vss 1f
C8 b2 b 0.5f
.ends lump4
