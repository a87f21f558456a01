* simrel_tcap: ping-pong timing caps CA and CB with steering, reset, select and update switches
.subckt simrel_tcap vdd vss idac ramp p ca cb sel selb rsta rstb s1 s1b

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

* local complement of sel for the NMOS switches of the cap that stops at a rising sel. The latch's selb
* falls one driver delay after sel rises, and in that overlap the NMOS switches joined the stopping cap
* to the fresh one through idac and ramp (about 5 mV off the held peak at tt). The strong pull-down
* switches early.
XIn  selbn sel vss vss sg13_lv_nmos w=1u l=0.13u
XIp  selbn sel vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* steering, transmission gates: L = 0.2 um for less off-leakage from the held cap at 70 C
XSAn idac sel  ca vss sg13_lv_nmos w=1u l=0.2u   ; 40 kohm at ss_cold, 0.07 V drop at 1.6 uA
XSAp idac selb ca vdd sg13_lv_pmos w=1u l=0.2u
XSBn idac selbn cb vss sg13_lv_nmos w=1u l=0.2u
XSBp idac sel  cb vdd sg13_lv_pmos w=1u l=0.2u

* reset to vss
XRA ca rsta vss vss sg13_lv_nmos w=1u l=0.13u   ; 5 kohm at ss_cold: 50 ns on 10 pF, 1.5 us reset leaves nothing
XRB cb rstb vss vss sg13_lv_nmos w=1u l=0.13u

* ramp select: the charging cap to the comparator
XMAn ca sel  ramp vss sg13_lv_nmos w=0.3u l=0.13u
XMAp ca selb ramp vdd sg13_lv_pmos w=0.3u l=0.13u
XMBn cb selbn ramp vss sg13_lv_nmos w=0.3u l=0.13u
XMBp cb sel  ramp vdd sg13_lv_pmos w=0.3u l=0.13u

* held path: the cap's own update switch (s1), a small middle node, then the held select to P of Cs.
* The shared side is P itself, which s2 returns to vref, so it never meets a held cap from 0 V.
XUAn ca s1  ha vss sg13_lv_nmos w=1u l=0.13u
XUAp ca s1b ha vdd sg13_lv_pmos w=1u l=0.13u
XUBn cb s1  hb vss sg13_lv_nmos w=1u l=0.13u
XUBp cb s1b hb vdd sg13_lv_pmos w=1u l=0.13u
XHAn ha selbn p vss sg13_lv_nmos w=0.3u l=0.13u
XHAp ha sel   p vdd sg13_lv_pmos w=0.3u l=0.13u
XHBn hb sel   p vss sg13_lv_nmos w=0.3u l=0.13u
XHBp hb selb  p vdd sg13_lv_pmos w=0.3u l=0.13u
.ends simrel_tcap
