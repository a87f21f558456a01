* simrel_latch: state latch, update window, dead time and two-phase driver
.subckt simrel_latch vdd vss enp cmp ib sel selb rsta rstb s1 s2 pre phi1 phi2

* ---------------- bias for the delay elements ----------------
XNB  ib ib vss vss sg13_lv_nmos w=0.5u l=4u ; 0.1 uA diode, the unit of every starved stage; L=4 for low DIBL error
XCIB ib vss cap_cmim w=5u l=5u              ; 37.5 fF: holds the bias against the kick of the starved stages
XNPB pb ib vss vss sg13_lv_nmos w=0.5u l=16u ; 25 nA (L x 4) into the PMOS diode: little static current
XPB  pb pb vdd vdd sg13_lv_pmos w=0.5u l=16u ; PMOS diode for the dead time's starved pull-up
XCPB vdd pb cap_cmim w=8u l=8u              ; 96 fF: holds pb (about 1.5 MOhm) against the kick of the starved pull-up

* ---------------- power-on hold: en = enp . /hold ----------------
* The pin enp is gated here, so en tied to vdd starts like an en edge. hs is pulled to vdd by a
* weak PMOS (gate at vss, 10 to 25 nA) and follows vdd through XHC while the supply rises; a
* mirror of ib (about 50 nA) pulls it low once the latch's bias current has arrived (the DAC's
* vbp may still be settling). hr then rises through the rppd RC (about 0.5 us) and releases en.
XHP1 hs vss hsm vdd sg13_lv_pmos w=0.15u l=80u ; 160 um in two halves, one in each row of the layout
XHP2 hsm vss vdd vdd sg13_lv_pmos w=0.15u l=80u
XHN  hs ib vss vss sg13_lv_nmos w=0.5u l=8u
XHC  vdd hs cap_cmim w=4u l=4u
XHAp ha hs vdd vdd sg13_lv_pmos w=0.15u l=2u
XHAn ha hs vss vss sg13_lv_nmos w=0.15u l=2u
XHR  ha hr vss rppd w=0.5u l=480u
XHCR hr vss cap_cmim w=36u l=36u
XHBp hb hr vdd vdd sg13_lv_pmos w=0.15u l=1u
XHBn hb hr vss vss sg13_lv_nmos w=0.15u l=1u
XHEp enb enp vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XHEn enb enp vss vss sg13_lv_nmos w=0.3u l=0.13u
XHG1p hg enb vdd vdd sg13_lv_pmos w=0.9u l=0.13u
XHG2p en hb hg vdd sg13_lv_pmos w=0.9u l=0.13u
XHG1n en enb vss vss sg13_lv_nmos w=0.3u l=0.13u
XHG2n en hb vss vss sg13_lv_nmos w=0.3u l=0.13u

* ---------------- pre = /en; also the en-low force of both latches ----------------
XE1p pre en vdd vdd sg13_lv_pmos w=0.9u l=0.13u ; drives the preset switches, the forces and 20 fF
XE1n pre en vss vss sg13_lv_nmos w=0.45u l=0.13u
* pres: /en for phi1, falling a few ns after pre (weak pull-down, high trip), so a
* flip at en rising (cmp already high) is done before phi1 may rise: no runt on phi1
XE2p pres en vdd vdd sg13_lv_pmos w=0.45u l=0.13u ; fast rise: phi1 off at once when en falls
XE2n pres en vss vss sg13_lv_nmos w=0.15u l=2u

* ---------------- cmp input: a starved inverter (0.4 uA each way) and a detector ----------------
* cmpi follows cmp some 10 ns later with edges of some ns: the state latch is
* never hit by a fast edge from the comparator's high-gain output (whole-circuit
* transients take large steps there), and a cmp runt shorter than about 5 ns
* can't reach it. The comparator's delay is trimmed out by the loop.
XC1p c1 pb vdd vdd sg13_lv_pmos w=0.5u l=4u m=3 ; about 0.4 uA (as XXP1)
XC2p cmpb cmp c1 vdd sg13_lv_pmos w=0.3u l=0.13u
XC2n cmpb cmp c2 vss sg13_lv_nmos w=0.3u l=0.13u
XC1n c2 ib vss vss sg13_lv_nmos w=0.5u l=4u m=4 ; 0.4 uA (as XXN1)
XC3p cmpi cmpb vdd vdd sg13_lv_pmos w=0.3u l=0.5u ; detector: medium L for limited shoot-through
XC3n cmpi cmpb vss vss sg13_lv_nmos w=0.15u l=0.5u

* ---------------- Q latch: Q := /Qd while cmp . en . rdy ----------------
* weak keepers (pmos l=0.2) so that the 4-high write stack wins by about 3:1
XQ1p q  qb vdd vdd sg13_lv_pmos w=0.3u l=0.2u
XQ1n q  qb vss vss sg13_lv_nmos w=0.3u l=0.13u
XQ2p qb q  vdd vdd sg13_lv_pmos w=0.3u l=0.2u
XQ2n qb q  vss vss sg13_lv_nmos w=0.3u l=0.13u
XQ3n qb qdb wq  vss sg13_lv_nmos w=1u l=0.13u ; Qd = 0: write Q = 1
XQ4n q  qd  wq  vss sg13_lv_nmos w=1u l=0.13u ; Qd = 1: write Q = 0
XQ5n wq  cmpi wq1 vss sg13_lv_nmos w=1u l=0.13u ; clock stack: cmp . en . rdy
XQ6n wq1 en  wq2 vss sg13_lv_nmos w=1u l=0.13u
XQ7n wq2 rdy vss vss sg13_lv_nmos w=1u l=0.13u
XQ8n qb pre vss vss sg13_lv_nmos w=0.6u l=0.13u ; en low: Q = 1 at once

* ---------------- Qd latch: Qd := Q while the timer has tripped (rd high) ----------------
* weaker keepers (l=0.5); tr rises after rdy has fallen (rd crosses rdy's low trip
* first) and falls before rdy rises again, so the two latches are never open at once
XD1p qd  qdb vdd vdd sg13_lv_pmos w=0.3u l=0.5u
XD1n qd  qdb vss vss sg13_lv_nmos w=0.3u l=0.13u
XD2p qdb qd  vdd vdd sg13_lv_pmos w=0.3u l=0.5u
XD2n qdb qd  vss vss sg13_lv_nmos w=0.3u l=0.13u
XD3n qdb q  wd  vss sg13_lv_nmos w=1u l=0.13u ; Q = 1: write Qd = 1
XD4n qd  qb wd  vss sg13_lv_nmos w=1u l=0.13u ; Q = 0: write Qd = 0
XD5n wd  tr vss vss sg13_lv_nmos w=1u l=0.13u ; write enable from the timer's detector
XD6n qdb pre vss vss sg13_lv_nmos w=0.6u l=0.13u ; en low: Qd = 1 at once

* ---------------- T_s window timer: a one-shot ramp, preset while the window is closed ----------------
* The flip opens the window and a 0.1 uA starved pull-down ramps r down from vdd;
* when r passes the detector's trip (near vdd/2) rd rises, tr rises, the Qd latch
* takes Q, the window closes and r is preset again. T_s = C vdd / (2 I), about 0.85 us.
XTP  r open vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; preset: 140 fF back to vdd in about 2 ns
XTN2 r open t1 vss sg13_lv_nmos w=0.3u l=0.13u
XTN1 t1 ib vss vss sg13_lv_nmos w=0.5u l=4u    ; 0.1 uA ramp current (mirror of XNB)
XCT  r vss cap_cmim w=7.3u l=7.3u              ; 80 fF at 1.5 fF/um2; with the extracted wiring and the detector's gates about 140 fF
* slow node (0.7 V/us) into a long-L detector: shoot-through 0.2..0.4 uA peak, once per window;
* its slow pull-down (l=16) lets rd fall some ns after the preset, the ordering rdy needs
XTD1p rd r vdd vdd sg13_lv_pmos w=0.3u l=4u
XTD1n rd r vss vss sg13_lv_nmos w=0.15u l=16u
* rd snaps low once the window has closed (rsta or rstb high) and rd has passed trb's trip
XTD4n rd trb td vss sg13_lv_nmos w=0.3u l=0.13u
XTD5n td rsta vss vss sg13_lv_nmos w=0.3u l=0.13u
XTD6n td rstb vss vss sg13_lv_nmos w=0.3u l=0.13u
XTD2p trb rd vdd vdd sg13_lv_pmos w=0.3u l=0.5u ; medium L: rd is still some ns slow
XTD2n trb rd vss vss sg13_lv_nmos w=0.15u l=0.5u
XTD3p tr trb vdd vdd sg13_lv_pmos w=0.45u l=0.13u ; tr: a clean, fast write enable for the Qd latch
XTD3n tr trb vss vss sg13_lv_nmos w=0.3u l=0.13u
* rdy: rd through a low-trip inverter (about 0.3 V, against tr's trip near 0.6 V on
* the same rd edge): the Q latch is barred before the Qd latch opens and allowed
* only after rd is low again, when r is back at vdd (full preset)
XTG1p rdy rd vdd vdd sg13_lv_pmos w=0.15u l=2u  ; weak pull-up: trip near 0.3 V
XTG1n rdy rd vss vss sg13_lv_nmos w=0.6u l=0.13u

* ---------------- dead time: sel = Q delayed both ways ----------------
* x follows Q through an inverter starved to 0.4 uA each way (4 units) into its own wiring (about
* 20 fF as drawn) and 8 fF of gates: (vdd/2) C / I, about 30 ns. x has no cap of its own, because the
* drawn wiring alone is more than the 15 fF the schematic once needed. A long-L detector (shoot-through
* about 1 uA for some 20 ns) and two drivers give sel and selb.
XXP1 xp pb vdd vdd sg13_lv_pmos w=0.5u l=4u m=3 ; about 0.4 uA pull-up (12 x XPB's W/L; the L=16/L=4 ratios and pb's kick add about 1/3)
XXP2 x qb xp vdd sg13_lv_pmos w=0.3u l=0.13u
XXN2 x qb xn vss sg13_lv_nmos w=0.3u l=0.13u
XXN1 xn ib vss vss sg13_lv_nmos w=0.5u l=4u m=4 ; 0.4 uA pull-down (4 x XNB)
XXD1p xd x vdd vdd sg13_lv_pmos w=0.3u l=1.5u    ; detector: trip near vdd/2, long L limits
XXD1n xd x vss vss sg13_lv_nmos w=0.15u l=4u    ; the shoot-through on x's slow edge
* xd falls over some 25 ns into its drawn wiring. Two small inverters square it before the sel
* driver, so the stopping cap's NMOS switches open before the fresh cap's close.
XXE1p xe xd vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XXE1n xe xd vss vss sg13_lv_nmos w=0.15u l=0.13u
XXE2p xf xe vdd vdd sg13_lv_pmos w=0.9u l=0.13u
XXE2n xf xe vss vss sg13_lv_nmos w=0.45u l=0.13u
XXS1p sel xf vdd vdd sg13_lv_pmos w=0.9u l=0.13u ; sel drives the steering and select switch gates and 20 fF
XXS1n sel xf vss vss sg13_lv_nmos w=0.45u l=0.13u
XXS2p selb sel vdd vdd sg13_lv_pmos w=0.9u l=0.13u ; selb = /sel, one gate later (complementary)
XXS2n selb sel vss vss sg13_lv_nmos w=0.45u l=0.13u

* ---------------- resets: rsta = /((Q + Qd) . en), rstb = /(/Q + /Qd) ----------------
XRA1p rsa q  vdd vdd sg13_lv_pmos w=1.2u l=0.13u ; series pair sized for the 20 fF pin
XRA2p rsta qd rsa vdd sg13_lv_pmos w=1.2u l=0.13u
XRA3p rsta en vdd vdd sg13_lv_pmos w=0.9u l=0.13u
XRA1n rsta q  ra1 vss sg13_lv_nmos w=0.6u l=0.13u
XRA2n rsta qd ra1 vss sg13_lv_nmos w=0.6u l=0.13u
XRA3n ra1 en vss vss sg13_lv_nmos w=0.6u l=0.13u
XRB1p rsb qb  vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XRB2p rstb qdb rsb vdd sg13_lv_pmos w=1.2u l=0.13u
XRB1n rstb qb  vss vss sg13_lv_nmos w=0.45u l=0.13u
XRB2n rstb qdb vss vss sg13_lv_nmos w=0.45u l=0.13u

* ---------------- window: open = /(rsta + rstb) (Q != Qd, en high) ----------------
XW1p wo  rsta vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XW2p open rstb wo vdd sg13_lv_pmos w=0.45u l=0.13u
XW1n open rsta vss vss sg13_lv_nmos w=0.3u l=0.13u
XW2n open rstb vss vss sg13_lv_nmos w=0.3u l=0.13u

* ---------------- phase drivers: phi1 = /(/Q + selb + pres), phi2 = /(Q + sel) ----------------
* load per phase about 5 pump switch gates and 20 fF of route: about 30 fF, edges about 1 ns
XG1p g11 qb   vdd vdd sg13_lv_pmos w=1.8u l=0.13u
XG2p g12 selb g11 vdd sg13_lv_pmos w=1.8u l=0.13u
XG3p phi1 pres g12 vdd sg13_lv_pmos w=1.8u l=0.13u
XG1n phi1 qb   vss vss sg13_lv_nmos w=0.6u l=0.13u
XG2n phi1 selb vss vss sg13_lv_nmos w=0.6u l=0.13u
XG3n phi1 pres vss vss sg13_lv_nmos w=0.6u l=0.13u
XG4p g21 q   vdd vdd sg13_lv_pmos w=1.8u l=0.13u
XG5p phi2 sel g21 vdd sg13_lv_pmos w=1.8u l=0.13u
XG4n phi2 q   vss vss sg13_lv_nmos w=0.6u l=0.13u
XG5n phi2 sel vss vss sg13_lv_nmos w=0.6u l=0.13u

* ---------------- first flag: first = /(t . en), t = /(first . Qd) ----------------
* set while en is low; Qd falling (end of the first window) clears it. t is the
* update enable: in every window with Qd = 1 it is /first, with Qd = 0 it is 1
* (first is already clear then).
XF1p t first vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XF2p t qd    vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XF1n t first f1 vss sg13_lv_nmos w=0.45u l=0.13u
XF2n f1 qd   vss vss sg13_lv_nmos w=0.45u l=0.13u
XF3p first t  vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XF4p first en vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XF3n first t  f2 vss sg13_lv_nmos w=0.45u l=0.13u
XF4n f2 en    vss vss sg13_lv_nmos w=0.45u l=0.13u

* ---------------- update request: ua = /(open . t . (phi1 + phi2)) ----------------
XU1p ua open vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XU2p ua t    vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XU3p u3 phi1 vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XU4p ua phi2 u3  vdd sg13_lv_pmos w=0.45u l=0.13u
XU1n ua open u1 vss sg13_lv_nmos w=0.45u l=0.13u
XU2n u1 t    u2 vss sg13_lv_nmos w=0.45u l=0.13u
XU3n u2 phi1 vss vss sg13_lv_nmos w=0.45u l=0.13u
XU4n u2 phi2 vss vss sg13_lv_nmos w=0.45u l=0.13u

* ---------------- s1/s2 non-overlap: s1 = u . ud, s2 = /u . /ud, ud = u delayed ----------------
* s1 rises a gap after s2 has fallen and falls a gap before s2 rises
XV1p u  ua vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XV1n u  ua vss vss sg13_lv_nmos w=0.3u l=0.13u
* gap delay: a starved inverter of small gates. A long-L inverter here coupled ua's edge through its
* own gate charge and drove ud outside the rails.
XV2s v2p pb vdd vdd sg13_lv_pmos w=0.5u l=0.5u
XV2t v2p uad vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; snap: full pull-up once uad has fallen
XV2p ud ua v2p vdd sg13_lv_pmos w=0.15u l=0.13u
XV2n ud ua v2n vss sg13_lv_nmos w=0.15u l=0.13u
XV2m v2n uad vss vss sg13_lv_nmos w=0.3u l=0.13u ; snap: full pull-down once uad has risen
XV2c v2n ib vss vss sg13_lv_nmos w=0.5u l=0.5u
XV3p uad ud vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XV3n uad ud vss vss sg13_lv_nmos w=0.3u l=0.13u
XS1p s1a ua  vdd vdd sg13_lv_pmos w=1.2u l=0.13u ; s1 = /(ua + uad): drives the integrator's switch gates and 20 fF
XS2p s1  uad s1a vdd sg13_lv_pmos w=1.2u l=0.13u
XS1n s1  ua  vss vss sg13_lv_nmos w=0.45u l=0.13u
XS2n s1  uad vss vss sg13_lv_nmos w=0.45u l=0.13u
XS3p s2a u   vdd vdd sg13_lv_pmos w=1.2u l=0.13u ; s2 = /(u + ud)
XS4p s2  ud  s2a vdd sg13_lv_pmos w=1.2u l=0.13u
XS3n s2  u   vss vss sg13_lv_nmos w=0.45u l=0.13u
XS4n s2  ud  vss vss sg13_lv_nmos w=0.45u l=0.13u

.ends simrel_latch
