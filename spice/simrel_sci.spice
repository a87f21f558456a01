* simrel_sci: switched-capacitor integrator of the SIMREL error loop (caps and switches; the
* amplifier is simrel_ota, outside this cell, with inp = vref, inn = sum, out = vth)
*
* Ports: vdd vss held vref sum vth s1 s2 pre
*   held  the held timing cap (10 pF at its peak, near 0.6 V) through the core's select switch
*   vref  0.6 V reference
*   sum   the OTA's inverting input (summing node)
*   vth   the OTA's output, the comparator's threshold
*   s1 s2 pre  active-high controls from the latch (0 / vdd); complements are made here
*
* Operation: Cs has plates P and Q. s2: P and Q at vref (Cs empty). s1: P to held, Q to sum; the
* summing node stays at vref, so Ci takes Cs (V_pk - vref) and vth falls by G (V_pk - vref): a peak
* above vref lowers vth. s1 and s2 never overlap. pre: a switch across Ci presets vth = vref
* (OTA in unity feedback); s2 is on then too.
* G = Cs/Ci = 2/5 = 0.4 (x Chold/(Chold+Cs) = 0.364 with a 10 pF held cap), loop factor 1 - G.
*
* Capacitors: one unit cap_cmim of 18.25 x 18.25 um (0.5 pF at 1.5 fF/um2), Cs = 2 units, Ci = 5
* units, separately instanced so the ratio is set by unit count. Top plates (PLUS) face the summing
* node; the bottom plates, with their larger parasitic, sit on driven nets (P, vth).
*
.subckt simrel_sci vdd vss held vref sum vth s1 s2 pre
* --- local complements: minimum inverters (loads are a few fF of switch gates)
XI1n s1b s1  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XI1p s1b s1  vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XI2n s2b s2  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XI2p s2b s2  vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XI3n preb pre vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XI3p preb pre vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
* --- Cs: 2 units, P = bottom plate, Q = top plate
XCs1 q p cap_cmim w=18.25u l=18.25u
XCs2 q p cap_cmim w=18.25u l=18.25u
* --- Ci: 5 units between sum (top) and vth (bottom)
XCi1 sum vth cap_cmim w=18.25u l=18.25u
XCi2 sum vth cap_cmim w=18.25u l=18.25u
XCi3 sum vth cap_cmim w=18.25u l=18.25u
XCi4 sum vth cap_cmim w=18.25u l=18.25u
XCi5 sum vth cap_cmim w=18.25u l=18.25u
* --- Cn: 2 units from vth to vss (1 pF). Limits the OTA's noise bandwidth between updates: vth noise
* is 0.36 mV rms with the 0.1 pF of wire and comparator gate alone, 0.13 mV with 1 pF (tt). It slows
* the charge transfer (the update reached in a 1 us s1 window drops), which lowers the loop's
* effective G but not the settled peak
XCn1 vth vss cap_cmim w=18.25u l=18.25u
XCn2 vth vss cap_cmim w=18.25u l=18.25u
* --- switches: transmission gates, 1/0.13 um each side. Near 0.6 V at ss_cold, 1.08 V, an NMOS alone
* has about 0.1 V of overdrive; the gate pair is 50 k there (7 k at tt), tau with Cs = 1 pF under 0.1 us
* S1a: P to held during s1
XS1an p    s1  held vss sg13_lv_nmos w=1u l=0.13u ng=1
XS1ap p    s1b held vdd sg13_lv_pmos w=1u l=0.13u ng=1
* S1b: Q to sum during s1
XS1bn q    s1  sum  vss sg13_lv_nmos w=1u l=0.13u ng=1
XS1bp q    s1b sum  vdd sg13_lv_pmos w=1u l=0.13u ng=1
* S2a: P to vref during s2
XS2an p    s2  vref vss sg13_lv_nmos w=1u l=0.13u ng=1
XS2ap p    s2b vref vdd sg13_lv_pmos w=1u l=0.13u ng=1
* S2b: Q to vref during s2
XS2bn q    s2  vref vss sg13_lv_nmos w=1u l=0.13u ng=1
XS2bp q    s2b vref vdd sg13_lv_pmos w=1u l=0.13u ng=1
* Spre: across Ci during pre (vth 0.35 to 0.75 V: both devices needed)
XSPn  sum  pre  vth vss sg13_lv_nmos w=1u l=0.13u ng=1
XSPp  sum  preb vth vdd sg13_lv_pmos w=1u l=0.13u ng=1
* --- half-size dummies against charge injection, where the charge stays:
* S1b opening leaves half its channel charge on sum (kept in Ci): dummies on sum, opposite clocks
XD1n  sum  s1b  sum  vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XD1p  sum  s1   sum  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
* S2b opening leaves half its channel charge on Q (carried into Ci at the next s1): dummies on Q
XD2n  q    s2b  q    vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XD2p  q    s2   q    vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends simrel_sci
