* simrel_sci: switched-capacitor integrator, caps and switches around simrel_ota
.subckt simrel_sci vdd vss vref sum vth s1 s1b s2 pre p q

* local complements (s1b also gates the held cap's update switch in simrel_tcap)
XI1n s1b s1  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XI1p s1b s1  vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XI2n s2b s2  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XI2p s2b s2  vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XI3n preb pre vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XI3p preb pre vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* Cs, 2 units: P bottom plate, Q top plate
XCs1 q p cap_cmim w=18.25u l=18.25u
XCs2 q p cap_cmim w=18.25u l=18.25u

* Ci, 5 units: G = Cs/Ci = 0.4
XCi1 sum vth cap_cmim w=18.25u l=18.25u
XCi2 sum vth cap_cmim w=18.25u l=18.25u
XCi3 sum vth cap_cmim w=18.25u l=18.25u
XCi4 sum vth cap_cmim w=18.25u l=18.25u
XCi5 sum vth cap_cmim w=18.25u l=18.25u

* Cn, 2 units: 1 pF on vth sets the OTA's noise bandwidth (vth noise 0.13 mV against 0.36 mV without)
XCn1 vth vss cap_cmim w=18.25u l=18.25u
XCn2 vth vss cap_cmim w=18.25u l=18.25u

* switches, transmission gates 1/0.13 um: near 0.6 V at 1.08 V, ss, an NMOS alone has 0.1 V of overdrive
* Q to sum during s1
XS1bn q    s1  sum  vss sg13_lv_nmos w=1u l=0.13u ng=1
XS1bp q    s1b sum  vdd sg13_lv_pmos w=1u l=0.13u ng=1
* P to vref during s2
XS2an p    s2  vref vss sg13_lv_nmos w=1u l=0.13u ng=1
XS2ap p    s2b vref vdd sg13_lv_pmos w=1u l=0.13u ng=1
* Q to vref during s2
XS2bn q    s2  vref vss sg13_lv_nmos w=1u l=0.13u ng=1
XS2bp q    s2b vref vdd sg13_lv_pmos w=1u l=0.13u ng=1
* preset across Ci
XSPn  sum  pre  vth vss sg13_lv_nmos w=1u l=0.13u ng=1
XSPp  sum  preb vth vdd sg13_lv_pmos w=1u l=0.13u ng=1

* half-size dummies where the injected charge stays: on sum (S1b opening) and on Q (S2b opening)
XD1n  sum  s1b  sum  vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XD1p  sum  s1   sum  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XD2n  q    s2b  q    vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XD2p  q    s2   q    vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends simrel_sci
