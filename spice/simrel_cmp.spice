* simrel_cmp: two-stage continuous-time comparator, ramp (inp) against vth (inn)
.subckt simrel_cmp vdd vss inp inn ib out

* bias
XMB   ib   ib   vss vss sg13_lv_nmos w=1u l=2u        ; 0.5 uA diode, L = 2 um against DIBL
XMT   tail ib   vss vss sg13_lv_nmos w=1u l=2u m=2    ; 1.0 uA tail

* first stage
XM1   d1   inp  tail vss sg13_lv_nmos w=4u l=0.5u     ; NMOS pair: a PMOS pair has no headroom at 1.08 V, ss, 0 C
XM2   o1   inn  tail vss sg13_lv_nmos w=4u l=0.5u     ; 2 um2 for flicker and offset, about 10 fF of input
XM3   d1   d1   vdd vdd sg13_lv_pmos w=1u l=1u
XM4   o1   d1   vdd vdd sg13_lv_pmos w=1u l=1u        ; o1 rises when inp > inn

* second stage
XM5   o2   o1   vdd vdd sg13_lv_pmos w=1u l=1u m=2    ; twice the mirror unit, balanced at 1.0 uA
XM6   o2   ib   vss vss sg13_lv_nmos w=1u l=2u m=2    ; 1.0 uA sink, about 65 V/us into 15 fF

* output inverter
XM7   out  o2   vdd vdd sg13_lv_pmos w=0.6u l=0.13u   ; drives 20 fF of route and the latch input
XM8   out  o2   vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends simrel_cmp
