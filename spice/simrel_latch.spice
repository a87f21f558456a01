* simrel_latch: state latch, sequencing delays and non-overlapping two-phase driver
*
* State Q (Q = 1: CA charges). Q toggles in a master-slave flip-flop (D = /Q)
* clocked by ck = cmp . en . closed . gk2 (timer preset), so one cmp pulse toggles it once: the
* flip opens the window (Q != Qd), ck falls at once, and a cmp still high after
* the flip can't toggle it back. A cmp that is high when the window closes (or
* when en rises) toggles it then, so the clock can't lock up.
*   Qd = Q, T_s after each flip: a one-shot window timer (0.1 uA starved ramp on
*   a cmim from ib, preset while the window is closed) and a latch that takes Q
*   when the ramp trips. Every window starts from a full preset: a window that
*   starts at once, because cmp is still high, is a full T_s too.
*   Dead time: the turn-on edge of cha and chb comes through a starved delay
*   (0.4 uA from ib into a small cmim), the turn-off edge at once:
*   cha = Q.qa, chb = /Q.qb, the same as cha = Q.Qe, chb = /Q./Qe with Qe = Q
*   delayed by the dead time (break-before-make).
*   rsta = /Q./Qd + /en, rstb = Q.Qd + /en: the reset releases at the flip,
*   the steering follows a dead time later.
*   s1 = open.(cha+chb)./first.en, s2 = /s1 with a non-overlap gap both ways.
*   pre = /en, phi1 = cha.en, phi2 = chb.en (buffered for the pump's gates).
*   first: set while en is low, cleared by the second flip (Q rising with en
*   high). s1 sees the same as a flag cleared when the first window closes (s1
*   is low between the windows), and the clearing edge can't race the window's
*   own closing edge: it comes a dead time before s1 may rise.
* en low: Q = 1 and Qd = 1 at once (NAND gates in both latches), the window
* closed and its timer preset, both caps reset, cha high (the DAC has a path
* into the reset CA), phi1 = phi2 = 0, pre high, first set. en rising: CA's
* reset releases and phi1 rises within about 1 ns; CA ramps at once.
* ib: 0.1 uA sourced into the local NMOS diode, the only static current; the
* starved stages draw only while they switch.
*
* Logic devices: nmos 0.3/0.13, pmos 0.45/0.13 unless noted (speed is no issue:
* the shortest event is the few-ns non-overlap gap).
.subckt simrel_latch vdd vss en cmp ib sel selb rsta rstb s1 s2 pre phi1 phi2

* ---------------- bias for the delay elements ----------------
XNB ib ib vss vss sg13_lv_nmos w=0.5u l=4u ; 0.1 uA diode, the unit of every starved pull-down; L=4 for low DIBL error
XCIB ib vss cap_cmim w=5u l=5u ; 37.5 fF: holds the bias against the kick of the starved stages' drains

* ---------------- input buffers ----------------
XI1p cmpb cmp vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XI1n cmpb cmp vss vss sg13_lv_nmos w=0.3u l=0.13u
XI2p cmpi cmpb vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XI2n cmpi cmpb vss vss sg13_lv_nmos w=0.3u l=0.13u
XI3p enb en vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XI3n enb en vss vss sg13_lv_nmos w=0.3u l=0.13u
XI4p eni enb vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XI4n eni enb vss vss sg13_lv_nmos w=0.3u l=0.13u

* ---------------- clock: ckx = /(cmp . en . closed . gk2) ----------------
* gk2: the window timer has been preset again, so a cmp still high when the
* window closes starts the next window with a full T_s (no chatter)
XC1p ckx cmpi vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XC2p ckx eni vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XC3p ckx closed vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XC6p ckx gk2 vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XC1n ckx cmpi c1 vss sg13_lv_nmos w=0.6u l=0.13u ; 4-stack, wider
XC2n c1 eni c2 vss sg13_lv_nmos w=0.6u l=0.13u
XC3n c2 closed c3 vss sg13_lv_nmos w=0.6u l=0.13u
XC6n c3 gk2 vss vss sg13_lv_nmos w=0.6u l=0.13u
XC4p ck ckx vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XC4n ck ckx vss vss sg13_lv_nmos w=0.3u l=0.13u
XC5p ckb ck vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XC5n ckb ck vss vss sg13_lv_nmos w=0.3u l=0.13u

* ---------------- master latch (transparent while ck = 0), D = /Q = sfb ----------------
XM1n sfb ckb m vss sg13_lv_nmos w=0.3u l=0.13u ; input gate
XM1p sfb ck m vdd sg13_lv_pmos w=0.3u l=0.13u
XM2p mb m vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XM2n mb m vss vss sg13_lv_nmos w=0.3u l=0.13u
XM3p mfb mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; feedback inverter
XM3n mfb mb vss vss sg13_lv_nmos w=0.15u l=0.13u
XM4n mfb ck m vss sg13_lv_nmos w=0.3u l=0.13u ; feedback gate (holds while ck = 1)
XM4p mfb ckb m vdd sg13_lv_pmos w=0.3u l=0.13u

* ---------------- slave latch (transparent while ck = 1); Q = /(s . en) sets Q while en is low ----------------
XS1n mb ck s vss sg13_lv_nmos w=0.3u l=0.13u ; input gate
XS1p mb ckb s vdd sg13_lv_pmos w=0.3u l=0.13u
XS2p q s vdd vdd sg13_lv_pmos w=0.45u l=0.13u ; NAND2(s, eni) -> q
XS3p q eni vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XS2n q s s3 vss sg13_lv_nmos w=0.45u l=0.13u
XS3n s3 eni vss vss sg13_lv_nmos w=0.45u l=0.13u
XS4p sfb q vdd vdd sg13_lv_pmos w=0.45u l=0.13u ; sfb = /Q
XS4n sfb q vss vss sg13_lv_nmos w=0.3u l=0.13u
XS5n sfb ckb s vss sg13_lv_nmos w=0.3u l=0.13u ; feedback gate (holds while ck = 0)
XS5p sfb ck s vdd sg13_lv_pmos w=0.3u l=0.13u

* ---------------- T_s window timer: Qd follows Q T_s after each flip ----------------
* A one-shot: while the window is closed, r is preset to vdd; the flip opens the
* window and a 0.1 uA starved pull-down ramps r down; when r passes the
* detector's trip (near vdd/2) tr rises, the Qd latch takes Q, the window closes
* and r is preset again. T_s = C (vdd - Vtrip) / I = C vdd / (2 I), about 0.8 us.
* Each window starts from a full preset, also a window that starts at once
* because cmp is still high when the last one closed.
XTP r open vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; preset: 160 fF back to vdd in about 2 ns
XTN2 r open t1 vss sg13_lv_nmos w=0.3u l=0.13u
XTN1 t1 ib vss vss sg13_lv_nmos w=0.5u l=4u ; 0.1 uA ramp current (mirror of XNB)
XCT r vss cap_cmim w=8.5u l=8.5u ; 108 fF at 1.5 fF/um2; with the detector's gates about 140 fF
* slow node (0.7 V/us) into a long-L detector: trip 0.59..0.61 V at 1.2 V over ss/tt/ff,
* shoot-through 0.2..0.4 uA peak, once per window (the preset is fast)
XTD1p rd r vdd vdd sg13_lv_pmos w=0.3u l=4u
XTD1n rd r vss vss sg13_lv_nmos w=0.15u l=16u
XTD2p trb rd vdd vdd sg13_lv_pmos w=0.3u l=0.5u ; medium L: rd is still some ns slow
XTD2n trb rd vss vss sg13_lv_nmos w=0.15u l=0.5u
XTD3p tr trb vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XTD3n tr trb vss vss sg13_lv_nmos w=0.3u l=0.13u
* ck gate: rd through a low-trip inverter (about 0.3 V against tr's 0.6 V on the
* same slow rd edge), so ck is barred before the Qd latch opens and allowed only
* after it has closed again: no runt ck while closed rises
XTG1p gk rd vdd vdd sg13_lv_pmos w=0.15u l=2u ; weak pull-up: trip near 0.3 V, shoot-through a few uA for some ns
XTG1n gk rd vss vss sg13_lv_nmos w=0.6u l=0.13u
XTG2p gkb gk vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XTG2n gkb gk vss vss sg13_lv_nmos w=0.3u l=0.13u
XTG3p gk2 gkb vdd vdd sg13_lv_pmos w=0.45u l=0.13u ; gk2 = 1: timer preset, a flip may come
XTG3n gk2 gkb vss vss sg13_lv_nmos w=0.3u l=0.13u
* Qd latch: transparent while tr = 1 (takes D = /Q), holds while tr = 0;
* qd = /(dl . en) sets Qd = 1 at once while en is low
XQ1n sfb tr dl vss sg13_lv_nmos w=0.3u l=0.13u ; input gate
XQ1p sfb trb dl vdd sg13_lv_pmos w=0.3u l=0.13u
XQ2p qd dl vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XQ3p qd eni vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XQ2n qd dl q1 vss sg13_lv_nmos w=0.45u l=0.13u
XQ3n q1 eni vss vss sg13_lv_nmos w=0.45u l=0.13u
XQ4p qdb qd vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XQ4n qdb qd vss vss sg13_lv_nmos w=0.3u l=0.13u
XQ5n qdb trb dl vss sg13_lv_nmos w=0.3u l=0.13u ; feedback gate (holds while tr = 0)
XQ5p qdb tr dl vdd sg13_lv_pmos w=0.3u l=0.13u

* ---------------- dead time: the steering edge that turns a cap on is delayed ----------------
* cha = Q . qa, qa = Q delayed on its rising edge only; chb = /Q . qb, qb = /Q
* delayed on its rising edge only (the same as cha = Q.Qe, chb = /Q./Qe with Qe
* = Q delayed both ways). Each: an inverter whose pull-down is starved to 0.4 uA
* (4 units) into 9.4 fF cmim + about 15 fF: (vdd/2) C / I, about 25 ns; its
* pull-up is fast, so the turn-off edge is not delayed.
XAP xa q vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XAN2 xa q a1 vss sg13_lv_nmos w=0.3u l=0.13u
XAN1 a1 ib vss vss sg13_lv_nmos w=0.5u l=4u m=4 ; 0.4 uA, only while switching
XCA xa vss cap_cmim w=2.5u l=2.5u ; 9.4 fF
XAD1p xa1 xa vdd vdd sg13_lv_pmos w=0.3u l=1u ; trip near vdd/2; long L holds the
XAD1n xa1 xa vss vss sg13_lv_nmos w=0.15u l=4u ; shoot-through to about 1 uA for some 20 ns
XAD2p xa2 xa1 vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XAD2n xa2 xa1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XAD3p qa xa2 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ; qa = Q delayed on the rise
XAD3n qa xa2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XBP xb sfb vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XBN2 xb sfb b1 vss sg13_lv_nmos w=0.3u l=0.13u
XBN1 b1 ib vss vss sg13_lv_nmos w=0.5u l=4u m=4
XCB xb vss cap_cmim w=2.5u l=2.5u
XBD1p xb1 xb vdd vdd sg13_lv_pmos w=0.3u l=1u
XBD1n xb1 xb vss vss sg13_lv_nmos w=0.15u l=4u
XBD2p xb2 xb1 vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XBD2n xb2 xb1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XBD3p qb xb2 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ; qb = /Q delayed on the rise
XBD3n qb xb2 vss vss sg13_lv_nmos w=0.3u l=0.13u

* ---------------- window: ya = /(/Q./Qd), yb = /(Q.Qd), closed = /(ya.yb), open = /closed ----------------
XW1p ya sfb vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XW2p ya qdb vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XW1n ya sfb w1 vss sg13_lv_nmos w=0.45u l=0.13u
XW2n w1 qdb vss vss sg13_lv_nmos w=0.45u l=0.13u
XW3p yb q vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XW4p yb qd vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XW3n yb q w2 vss sg13_lv_nmos w=0.45u l=0.13u
XW4n w2 qd vss vss sg13_lv_nmos w=0.45u l=0.13u
XW5p closed ya vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XW6p closed yb vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XW5n closed ya w3 vss sg13_lv_nmos w=0.45u l=0.13u
XW6n w3 yb vss vss sg13_lv_nmos w=0.45u l=0.13u
XW7p open closed vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XW7n open closed vss vss sg13_lv_nmos w=0.3u l=0.13u

* ---------------- resets: rsta = /(ya.en), rstb = /(yb.en), buffered ----------------
XR1p rax ya vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XR2p rax eni vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XR1n rax ya r1 vss sg13_lv_nmos w=0.45u l=0.13u
XR2n r1 eni vss vss sg13_lv_nmos w=0.45u l=0.13u
XR3p ray rax vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XR3n ray rax vss vss sg13_lv_nmos w=0.3u l=0.13u
XR4p rsta ray vdd vdd sg13_lv_pmos w=0.9u l=0.13u ; drives the reset switch gates and 20 fF
XR4n rsta ray vss vss sg13_lv_nmos w=0.45u l=0.13u
XR5p rbx yb vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XR6p rbx eni vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XR5n rbx yb r2 vss sg13_lv_nmos w=0.45u l=0.13u
XR6n r2 eni vss vss sg13_lv_nmos w=0.45u l=0.13u
XR7p rby rbx vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XR7n rby rbx vss vss sg13_lv_nmos w=0.3u l=0.13u
XR8p rstb rby vdd vdd sg13_lv_pmos w=0.9u l=0.13u
XR8n rstb rby vss vss sg13_lv_nmos w=0.45u l=0.13u

* ---------------- steering: ha = /(Q.qa), hb = /(/Q.qb), cha = /ha, chb = /hb ----------------
XH1p ha q vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XH2p ha qa vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XH1n ha q h1 vss sg13_lv_nmos w=0.45u l=0.13u
XH2n h1 qa vss vss sg13_lv_nmos w=0.45u l=0.13u
XH3p hb sfb vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XH4p hb qb vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XH3n hb sfb h2 vss sg13_lv_nmos w=0.45u l=0.13u
XH4n h2 qb vss vss sg13_lv_nmos w=0.45u l=0.13u
XH5p chai ha vdd vdd sg13_lv_pmos w=0.9u l=0.13u ; drives the steering switch gates and 20 fF
XH5n chai ha vss vss sg13_lv_nmos w=0.45u l=0.13u
XH6p chbi hb vdd vdd sg13_lv_pmos w=0.9u l=0.13u
XH6n chbi hb vss vss sg13_lv_nmos w=0.45u l=0.13u
XH7p steer ha vdd vdd sg13_lv_pmos w=0.45u l=0.13u ; steer = cha + chb = /(ha.hb)
XH8p steer hb vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XH7n steer ha h3 vss sg13_lv_nmos w=0.45u l=0.13u
XH8n h3 hb vss vss sg13_lv_nmos w=0.45u l=0.13u

* ---------------- sel: Q delayed by the dead time both ways, steers the DAC and the ramp ----------------
* sel = qa + /(Q + qb): it rises when chai does (a dead time after Q rises) and falls when chbi
* does (a dead time after Q falls), so the DAC keeps charging the cap that just stopped through
* the dead time and its output never floats; selb = /sel.
XL1p  nl1  q    vdd vdd sg13_lv_pmos w=0.45u l=0.13u  ; nsel = /(Q + qb)
XL2p  nsel qb   nl1 vdd sg13_lv_pmos w=0.45u l=0.13u
XL1n  nsel q    vss vss sg13_lv_nmos w=0.3u  l=0.13u
XL2n  nsel qb   vss vss sg13_lv_nmos w=0.3u  l=0.13u
XL3p  nl2  qa   vdd vdd sg13_lv_pmos w=0.45u l=0.13u  ; selb = /(qa + nsel)
XL4p  selb nsel nl2 vdd sg13_lv_pmos w=0.45u l=0.13u
XL3n  selb qa   vss vss sg13_lv_nmos w=0.3u  l=0.13u
XL4n  selb nsel vss vss sg13_lv_nmos w=0.3u  l=0.13u
XL5p  sel  selb vdd vdd sg13_lv_pmos w=0.9u  l=0.13u  ; drives the steering and select switch gates
XL5n  sel  selb vss vss sg13_lv_nmos w=0.45u l=0.13u

* ---------------- first flag: NAND SR latch, set by /en, reset by en.Q./Qd (second flip) ----------------
XF1p resb eni vdd vdd sg13_lv_pmos w=0.45u l=0.13u ; resb = /(en.Q./Qd)
XF2p resb q vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XF3p resb qdb vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XF1n resb eni f1 vss sg13_lv_nmos w=0.45u l=0.13u
XF2n f1 q f2 vss sg13_lv_nmos w=0.45u l=0.13u
XF3n f2 qdb vss vss sg13_lv_nmos w=0.45u l=0.13u
XF4p first eni vdd vdd sg13_lv_pmos w=0.45u l=0.13u ; first = /(en.firstb): set while en is low
XF5p first firstb vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XF4n first eni f3 vss sg13_lv_nmos w=0.45u l=0.13u
XF5n f3 firstb vss vss sg13_lv_nmos w=0.45u l=0.13u
XF6p firstb resb vdd vdd sg13_lv_pmos w=0.45u l=0.13u ; firstb = /(resb.first)
XF7p firstb first vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XF6n firstb resb f4 vss sg13_lv_nmos w=0.45u l=0.13u
XF7n f4 first vss vss sg13_lv_nmos w=0.45u l=0.13u

* ---------------- update request: ua = /(open.steer.firstb.en), ub = /ua ----------------
XU1p ua open vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XU2p ua steer vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XU3p ua firstb vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XU4p ua eni vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XU1n ua open u1 vss sg13_lv_nmos w=0.6u l=0.13u ; 4-stack
XU2n u1 steer u2 vss sg13_lv_nmos w=0.6u l=0.13u
XU3n u2 firstb u3 vss sg13_lv_nmos w=0.6u l=0.13u
XU4n u3 eni vss vss sg13_lv_nmos w=0.6u l=0.13u
XU5p ub ua vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XU5n ub ua vss vss sg13_lv_nmos w=0.3u l=0.13u

* ---------------- s1/s2 non-overlap: s1i = /(ua + s2d), s2i = /(ub + s1d) ----------------
* each phase rises only after the other has fallen at its pin and passed two
* long-L inverters (a few ns both ways)
XN1p n1 ua vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XN2p s1i s2d n1 vdd sg13_lv_pmos w=0.6u l=0.13u
XN1n s1i ua vss vss sg13_lv_nmos w=0.3u l=0.13u
XN2n s1i s2d vss vss sg13_lv_nmos w=0.3u l=0.13u
XN3p n2 ub vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XN4p s2i s1d n2 vdd sg13_lv_pmos w=0.6u l=0.13u
XN3n s2i ub vss vss sg13_lv_nmos w=0.3u l=0.13u
XN4n s2i s1d vss vss sg13_lv_nmos w=0.3u l=0.13u
XN5p s1x s1i vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XN5n s1x s1i vss vss sg13_lv_nmos w=0.3u l=0.13u
XN6p s1 s1x vdd vdd sg13_lv_pmos w=0.9u l=0.13u ; drives the integrator's switch gates and 20 fF
XN6n s1 s1x vss vss sg13_lv_nmos w=0.45u l=0.13u
XN7p s2x s2i vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XN7n s2x s2i vss vss sg13_lv_nmos w=0.3u l=0.13u
XN8p s2 s2x vdd vdd sg13_lv_pmos w=0.9u l=0.13u
XN8n s2 s2x vss vss sg13_lv_nmos w=0.45u l=0.13u
XN9p s1e s1 vdd vdd sg13_lv_pmos w=0.3u l=2u ; gap delay from the s1 pin
XN9n s1e s1 vss vss sg13_lv_nmos w=0.15u l=2u
XNAp s1d s1e vdd vdd sg13_lv_pmos w=0.3u l=2u
XNAn s1d s1e vss vss sg13_lv_nmos w=0.15u l=2u
XNBp s2e s2 vdd vdd sg13_lv_pmos w=0.3u l=2u ; gap delay from the s2 pin
XNBn s2e s2 vss vss sg13_lv_nmos w=0.15u l=2u
XNCp s2d s2e vdd vdd sg13_lv_pmos w=0.3u l=2u
XNCn s2d s2e vss vss sg13_lv_nmos w=0.15u l=2u

* ---------------- pre = /en ----------------
XP1p pre eni vdd vdd sg13_lv_pmos w=0.9u l=0.13u ; drives the integrator's preset switches and 20 fF
XP1n pre eni vss vss sg13_lv_nmos w=0.45u l=0.13u

* ---------------- phase drivers: phi1 = cha.en, phi2 = chb.en ----------------
* load per phase about 5 pump switch gates (0.5 um2 of gate) and 20 fF of route: about 30 fF
XG1p g1 chai vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XG2p g1 eni vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XG1n g1 chai g1s vss sg13_lv_nmos w=0.45u l=0.13u
XG2n g1s eni vss vss sg13_lv_nmos w=0.45u l=0.13u
XG3p phi1 g1 vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=2 ; edges of a few ns into 30 fF
XG3n phi1 g1 vss vss sg13_lv_nmos w=0.9u l=0.13u
XG4p g2 chbi vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XG5p g2 eni vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XG4n g2 chbi g2s vss sg13_lv_nmos w=0.45u l=0.13u
XG5n g2s eni vss vss sg13_lv_nmos w=0.45u l=0.13u
XG6p phi2 g2 vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=2
XG6n phi2 g2 vss vss sg13_lv_nmos w=0.9u l=0.13u

* ---------------- estimated wire loads: 5 fF local, 20 fF on the outputs to the core ----------------
Xw00a gk2 vss cparasitic c=5f
Xw00b gk vss cparasitic c=5f
Xw01 ib vss cparasitic c=5f
Xw02 cmpi vss cparasitic c=5f
Xw03 eni vss cparasitic c=5f
Xw04 ck vss cparasitic c=5f
Xw05 ckb vss cparasitic c=5f
Xw06 m vss cparasitic c=5f
Xw07 mb vss cparasitic c=5f
Xw08 s vss cparasitic c=5f
Xw09 q vss cparasitic c=5f
Xw10 sfb vss cparasitic c=5f
Xw11 r vss cparasitic c=5f
Xw12 rd vss cparasitic c=5f
Xw13 tr vss cparasitic c=5f
Xw14 trb vss cparasitic c=5f
Xw15 dl vss cparasitic c=5f
Xw16 qd vss cparasitic c=5f
Xw17 qdb vss cparasitic c=5f
Xw18 xa vss cparasitic c=5f
Xw19 qa vss cparasitic c=5f
Xw20 xb vss cparasitic c=5f
Xw21 qb vss cparasitic c=5f
Xw22 ya vss cparasitic c=5f
Xw23 yb vss cparasitic c=5f
Xw24 closed vss cparasitic c=5f
Xw25 open vss cparasitic c=5f
Xw26 ha vss cparasitic c=5f
Xw27 hb vss cparasitic c=5f
Xw28 steer vss cparasitic c=5f
Xw29 first vss cparasitic c=5f
Xw30 firstb vss cparasitic c=5f
Xw31 ua vss cparasitic c=5f
Xw32 s1i vss cparasitic c=5f
Xw33 s2i vss cparasitic c=5f
Xw34 g1 vss cparasitic c=5f
Xw35 g2 vss cparasitic c=5f
Xw36 chai vss cparasitic c=5f
Xw37 chbi vss cparasitic c=5f
Xw43 nsel vss cparasitic c=5f
Xw44 sel vss cparasitic c=20f
Xw45 selb vss cparasitic c=20f
Xw38 rsta vss cparasitic c=20f
Xw39 rstb vss cparasitic c=20f
Xw40 s1 vss cparasitic c=20f
Xw41 s2 vss cparasitic c=20f
Xw42 pre vss cparasitic c=20f
.ends simrel_latch
