* simrel_cmp: two-stage continuous-time comparator, ramp (inp) against vth (inn)
* out rises when inp > inn. NMOS input pair (a PMOS pair has no headroom for a
* 0.6 V input at 1.08 V, ss, 0 C), PMOS-mirror first stage, PMOS common-source
* second stage, then an inverter to square the edge.
* ib: 0.5 uA sourced into the local NMOS diode. Current: diode 0.5 uA, tail
* 1.0 uA, second stage 1.0 uA, inverter only while switching: 2.5 uA of 3.0.
.subckt simrel_cmp vdd vss inp inn ib out
* --- bias: one diode, unit 1/2 um; mirrors repeat the unit (m on kit devices)
XMB   ib   ib   vss vss sg13_lv_nmos w=1u l=2u        ; 0.5 uA diode; L=2 for output resistance and low DIBL error
XMT   tail ib   vss vss sg13_lv_nmos w=1u l=2u m=2    ; 1.0 uA tail (2 units)
* --- first stage: NMOS pair, PMOS mirror (diode on the inp side, output on the inn side)
XM1   d1   inp  tail vss sg13_lv_nmos w=4u l=0.5u     ; weak inversion, gm/Id near max; 2 um2 for flicker and offset
XM2   o1   inn  tail vss sg13_lv_nmos w=4u l=0.5u     ; input cap about 10 fF each: negligible on the 10 pF cap
XM3   d1   d1   vdd vdd sg13_lv_pmos w=1u l=1u        ; mirror diode
XM4   o1   d1   vdd vdd sg13_lv_pmos w=1u l=1u        ; mirror output: o1 rises when inp > inn
* --- second stage: PMOS common source, 2x the mirror unit, so its balanced current is 1.0 uA = its sink
XM5   o2   o1   vdd vdd sg13_lv_pmos w=1u l=1u m=2    ; o2 falls when inp > inn
XM6   o2   ib   vss vss sg13_lv_nmos w=1u l=2u m=2    ; 1.0 uA sink: 1 uA into about 15 fF slews 65 V/us
* --- output inverter: full-swing logic edge, out rises when inp > inn
XM7   out  o2   vdd vdd sg13_lv_pmos w=0.6u l=0.13u   ; drives 20 fF of route and the latch input
XM8   out  o2   vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends simrel_cmp
