* simrel_tcap: ping-pong timing caps CA and CB with steering, reset and select switches
.subckt simrel_tcap vdd vss idac ramp held sel selb rsta rstb

* CA, 8 units of 1.214 pF: C_T = 10.0 pF with its switch junctions and the extracted wire
XCA1 ca vss cap_cmim w=28.45u l=28.45u
XCA2 ca vss cap_cmim w=28.45u l=28.45u
XCA3 ca vss cap_cmim w=28.45u l=28.45u
XCA4 ca vss cap_cmim w=28.45u l=28.45u
XCA5 ca vss cap_cmim w=28.45u l=28.45u
XCA6 ca vss cap_cmim w=28.45u l=28.45u
XCA7 ca vss cap_cmim w=28.45u l=28.45u
XCA8 ca vss cap_cmim w=28.45u l=28.45u

* CB, 8 units
XCB1 cb vss cap_cmim w=28.45u l=28.45u
XCB2 cb vss cap_cmim w=28.45u l=28.45u
XCB3 cb vss cap_cmim w=28.45u l=28.45u
XCB4 cb vss cap_cmim w=28.45u l=28.45u
XCB5 cb vss cap_cmim w=28.45u l=28.45u
XCB6 cb vss cap_cmim w=28.45u l=28.45u
XCB7 cb vss cap_cmim w=28.45u l=28.45u
XCB8 cb vss cap_cmim w=28.45u l=28.45u

* steering, transmission gates: L = 0.2 um for less off-leakage from the held cap at 70 C
XSAn idac sel  ca vss sg13_lv_nmos w=1u l=0.2u   ; 40 kohm at ss_cold, 0.07 V drop at 1.6 uA
XSAp idac selb ca vdd sg13_lv_pmos w=1u l=0.2u
XSBn idac selb cb vss sg13_lv_nmos w=1u l=0.2u
XSBp idac sel  cb vdd sg13_lv_pmos w=1u l=0.2u

* reset to vss
XRA ca rsta vss vss sg13_lv_nmos w=1u l=0.13u   ; 5 kohm at ss_cold: 50 ns on 10 pF, 1.5 us reset leaves nothing
XRB cb rstb vss vss sg13_lv_nmos w=1u l=0.13u

* ramp select: the charging cap to the comparator
XMAn ca sel  ramp vss sg13_lv_nmos w=0.3u l=0.13u
XMAp ca selb ramp vdd sg13_lv_pmos w=0.3u l=0.13u
XMBn cb selb ramp vss sg13_lv_nmos w=0.3u l=0.13u
XMBp cb sel  ramp vdd sg13_lv_pmos w=0.3u l=0.13u

* held select: the stopped cap to Cs
XHAn ca selb held vss sg13_lv_nmos w=0.3u l=0.13u   ; small: the held net joins each new held cap from 0 V
XHAp ca sel  held vdd sg13_lv_pmos w=0.3u l=0.13u
XHBn cb sel  held vss sg13_lv_nmos w=0.3u l=0.13u
XHBp cb selb held vdd sg13_lv_pmos w=0.3u l=0.13u
.ends simrel_tcap
