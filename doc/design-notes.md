# SIMREL design notes

Each design failure met on the way, with its cause and fix, then the budget as built. Figures name the
run that made them; all are from the schematic (nothing is drawn yet) unless a line says otherwise.

## Failures, causes and fixes

### F1. The DAC output floated through the steering dead time
- Seen: the first whole-circuit transient (`signoff sim signoff/simrel.toml osc --corner tt --at
  code=254`, 2026-12-21) stopped at the first flips with "timestep too small"; the DAC output node rose
  towards vdd between the two break-before-make steering switches.
- Cause: steering idac into CA or CB from cha and chb, which are both low for the dead time (10 to 50
  ns), left the cascoded DAC with no path: 1.6 uA into some 50 fF moves the node 0.5 V in 25 ns, pulls
  the cascodes out of saturation and dumps the extra charge into the new cap.
- Fix: the steering and the ramp select follow `sel`, the latch's state delayed by the dead time in both
  directions, and its complement. Through the dead time after a flip the DAC keeps charging the cap
  that just stopped; the extra charge raises that cap's peak, which the loop trims like comparator
  delay. The DAC output never floats. Reset still releases before steering (R5): the reset falls with
  the state, `sel` a dead time later.

### F2. A NOR latch in simrel_tcap made the operating point fail
- Seen: with `sel` first made in simrel_tcap as a NOR latch set by cha and cleared by chb, the operating
  point failed (gmin and source stepping failed, NaN on every node).
- Cause: a second bistable whose state the first (the state latch) only sets through a pulse; at DC
  both stable states and the metastable one are solutions.
- Fix: `sel` comes from simrel_latch: the state delayed both ways by one starved inverter into a
  small cap and a long-L detector (the dead time); simrel_tcap has no state. (A first version made it
  as qa + not(Q + qb) from two one-sided delays; the lean latch replaced that, F7.)

### F3. Five-transistor OTA gain with this kit's 1.2 V devices
- Seen: a plain five-transistor OTA gave about 33 dB (simrel_ota block runs, ota_loop, tt).
- Cause: the lv NMOS intrinsic gain is only 40 to 80 even at L = 10 to 30 um.
- Fix: each device of the five-transistor topology is a self-cascode (a long lower device under a wide
  upper one on the same gate), with no extra bias line or current. Still below 60 dB: 59.5 dB tt,
  58.7 dB ss_cold, 54.9 dB ff_hot at vth = vref (ota_loop through the core); in the OTA's own block
  runs the gain collapses below vth = 0.5 V. What R4 needs, the OTA's input shift per volt of vdd, was
  0.4 to 0.5 mV/V at all three corners in the block runs, under the 1.2 mV/V budget; psens shows the
  whole circuit. A budget miss, not a row: recorded here and in doc/review.md.

### F4. The integrator's transfer is slow
- Seen: sci_update, settling to 0.1% takes 12 to 14.6 us against a T_s/2 budget of 0.25 to 0.6 us; a
  1 us window transfers about two thirds of the update.
- Cause: 0.25 uA of OTA tail current into Ci, Cs and the 1 pF noise-limiting cap on vth.
- Effect: the loop's effective G falls from 0.36 to about 0.25; the settled peak does not move (at the
  steady state there is nothing to transfer). Start-up settling is shown by the startup bench.

### F5. The latch's window timer chattered
- Seen: a both-way starved delay line for T_s chattered about every 70 ns when cmp stayed high past the
  window's close (latch_seq, scratch runs).
- Cause: its slow node sat near the trip point when the state flipped back.
- Fix: T_s is a one-shot: a node preset to vdd while the window is closed and ramped down by a 0.1 uA
  starved pull-down after each flip, into a long-L detector. A second, low-trip tap blocks the clock
  until the window timer is preset again (a runt clock in one mismatch sample otherwise).

### F6. Whole-circuit transients stop with "timestep too small"
- Seen: the osc bench at tt, code 254, stopped at a flip (comparator edge, steering, end of the update
  window) with "Timestep too small ... trouble with node iref" (or vref, en: the first node of the
  list, so every node had failed), at 6 to 40 us, with `.options method=gear reltol=1e-4`. Block
  benches ran.
- Tried, each on a full 58-period osc run (tt or ff_hot, code 254): reltol 1e-3 and 5e-3, vntol,
  abstol, gmin, rshunt, KLU, pivot tolerances, itl4 = 50 and 100, trapezoidal integration, smaller
  maximum steps, a larger capacitance on iref, no charge-injection dummies, no pump-gate load,
  long-L output drivers, no m-multiplied devices, L capped at 10 um, the kit's gate-current, impact
  ionisation and GIDL switched off (in a scratch copy of the models), a slower comparator output:
  each still stopped somewhere. `trtol=1` completed osc at tt (7 min with the lean latch) but in a
  first whole sign-off run (2026-12-21, 45 min) 7 of 30 whole-circuit runs still stopped (osc and
  startup at ff_hot 110 and 254 and ss_cold 110, one mismatch sample). `trtol=0.5` completed those
  three cases (osc at ff_hot 254 and 110, ss_cold 110).
- Cause, as far as seen: the step is rejected at a fast edge again and again, down to 5e-20 s, at the
  same instant whatever the Newton iteration limit; tighter truncation-error control keeps the steps
  small through the edges so that it does not start. The root cause in the device models or the
  simulator is not found.
- Fix: the configuration's [spice] options carry trtol=0.5. With it every whole-circuit transient of
  the sign-off run of 17c9a10 completed (only one in the faulted copy of cs_ci_swap stopped). CI time
  grew to 70 min on 8 cores (spec 45 min, faults 25 min), over the 30 min aim.

### F7. The first latch was too heavy to simulate
- Seen: about 200 transistors and many slow analog nodes; latch_seq took 114 s at tt and the latch
  was about 60% of every whole-circuit transient's devices.
- Fix: a lean rewrite (106 transistors): Q and Qd as two level latches in a ring, each a
  cross-coupled pair written through an NMOS stack; one one-shot ramp for T_s, one starved delay for
  the dead time, a slow input stage on cmp. latch_seq gives the same figures (T_s 779 to 942 ns, dead
  time 24 to 36 ns, first-flip skip, no lock-up on re-enable) in about a third of the time.

### F8. The reference leg's cascode let vdd into I_DAC
- Seen: I_DAC(254) moved 0.59 %/V at ss_cold (1.08 to 1.14 V), 0.47 at tt and 0.43 at ff_hot without
  the bench's 2 G (scratch DC runs of simrel_dac alone, 2026-12-22, slope from `tf`); the mirror leg
  into the reference carried almost all of it.
- Cause: vbp follows vdd, and MN2 (l = 40 um) still moves 16 to 23 %/V with its Vds in this kit, so a
  cascode gain near 27 leaves 0.6 %/V. Longer cascodes did not help at ss_cold: l = 4 to 20 um gave 0.37
  to 0.21 %/V, because the long device's lower threshold raises nx2 and leaves the cascode too little
  Vds under vbp (0.62 V at 1.08 V).
- Fix: a regulated cascode. MN2A holds nx2 at its own Vgs and drives the cascode's gate; its load is two
  cascoded DAC units, so the amplifier's current does not follow vdd either. I_DAC now moves 0.01 to
  0.02 %/V of its own, 0.06 %/V with the 2 G.

### F9. The first regulated cascode oscillated
- Seen: a scratch transient of simrel_dac with a 60 mV supply step: nx2 swung between 0.06 and 0.66 V
  in a relaxation cycle of about 0.65 us at ss_cold, from the operating point on.
- Cause: the amplifier (25 nA, large input device) had two poles of similar frequency, ng2 at about
  20 fF and nx2 at the amplifier's 12 um2 of gate.
- Fix: 12.5 nA in a small input device (0.15/45 um) and 96 fF from ng2 to vdd as the dominant pole.
  The same step now settles in about 4 us at all three corners. The capacitor goes to vdd, not vss, so
  that ng2 rises with the supply at power-up. A 1 nA trickle from vcp keeps the leg out of its second
  state (vbp at vdd, no current) when vbp carries no current yet.

### F10. At 70 C the DAC's leakage follows vdd
- Seen: with the regulated cascode, ff_hot still gave 0.13 %/V of its own (0.18 with the 2 G), half
  in the output and half in the reference leg; I_DAC against the output voltage (compl_pct) was ten
  times steeper at ff_hot than at tt.
- Cause: the unit cascodes' drain junctions and their gate-to-drain tunnelling feed idac from nodes
  that follow vdd (n-well, vcp), about 50 pA more per volt per half of the DAC at 70 C. Longer cascodes
  are worse (more gate area).
- Fix: cascodes of 0.5/1 um a unit (was 1/1 um), and a leakage replica on nx2 (XMLD, the same
  structure off) that takes as much from the reference as the cascodes add to idac. An NMOS start-up
  aid on vbp leaked 0.7 nA at ff_hot (+0.045 %/V), so the aid is a PMOS whose gate sits above vbp when
  off.

### F11. The regulated cascode made power-up slower
- Seen: powerup at tt gave 11.3 periods (5.1 before), `signoff sim signoff/simrel.toml powerup
  --corner tt`, 2026-12-22.
- Cause: vbp's 9,000 um2 of PMOS gate (about 20 pF) couples to vdd, so after the supply ramp vbp sits
  at vdd and the 0.1 uA leg slews it down at 5 mV/us, about 90 us for the 0.45 V it needs. The old
  cascode only hid part of this.
- Fix: the start-up aid and the power-on hold (c1_powerup, attempt 2).

### F12. Two operating points do not resolve the DAC's supply sensitivity
- Seen: in a 60 mV window at ss_cold, 0.01 %/V is 6 ppm of current; two `op` runs at reltol 1e-4 gave
  figures that wandered by 0.02 %/V from one run to the next, and tighter reltol made the operating
  point fail.
- Fix: dac_dc prints the current at both ends of the window but takes the figure from the small-signal
  slope (`tf i(vout) vdd`) at both ends, averaged.

## Budget as built

Against the architecture's budget table. Schematic figures; the run of each is named (all on
2026-12-21; `signoff sim signoff/simrel.toml BENCH --corner C`, or the sign-off run of the README).

| quantity | budget | as built | run | met |
|---|---|---|---|---|
| supply current, tt, 1.2 V, code 254 | 7.6 uA (limit 12) | 6.1 uA in all: DAC block 2.6 (DAC 1.59, bias legs 0.85, reference 0.10, cascode bias 0.03), iref leg 1.0, comparator and OTA 1.85 beyond their bias legs, latch 0.37 | osc tt (whole circuit); dac_dc, cmp_step, latch_seq for the split | yes |
| C_T (each of CA, CB) | about 10 pF with parasitics | 8 x 1.244 pF cap_cmim + switch junctions and 10 fF of estimated wire | simrel_tcap sizes | yes (f254 at tt +0.16%) |
| DAC unit mismatch | 1% | 0.82% (bit 0 against the mean unit, 40 samples) | dac_dc --samples 40, tt | yes |
| DAC compliance at 1.08 V, ss, 0 C | output up to 0.70 V within 0.05% | -0.0033% from 0.3 to 0.7 V (2026-12-22, regulated reference leg) | dac_dc ss_cold | yes |
| headroom at ss_cold | input pairs at a 0.6 V common mode | comparator works for vth 0.35 to 0.75 V at ss_cold and ff_hot at both supplies (delay 43 to 86 ns); OTA gain 58.7 dB there | cmp_step, ota_loop | yes |
| supply sensitivity, DAC and iref path | <= 0.2 %/V of the 0.5 | 0.060 %/V tt, 0.062 ss_cold, 0.072 ff_hot, the bench's 2 G included (0.05 of it); 0.01 to 0.02 without (2026-12-22) | dac_dc, row dac_psens | yes |
| comparator delay at code 254 | <= 300 ns | 54 to 58 ns (55 ns at tt) | cmp_step, three corners | yes |
| comparator input noise | <= 0.25 mV rms | 0.164 to 0.182 mV with the OTA's noise on vth (.noise estimate) | jitter | yes |
| OTA DC gain | >= 60 dB at every corner | 59.5 dB tt, 58.7 ss_cold, 54.9 ff_hot | ota_loop | no (listed) |
| OTA phase margin | >= 60 deg | 87 to 89 deg with unity feedback (a lower bound) | ota_loop | yes |
| integrator settling | T_s/2 to 0.1% | 11 to 15 us to 0.1%; a 1 us window transfers 0.62 to 0.66 of the update, so G_eff = 0.23 to 0.24 (loop still converges, factor 0.76 a half-period) | sci_update | no (design note F4) |
| integrator noise per update (C2) | w <= 0.19 mV with v_cmp = 0.18 mV and G_eff = 0.24 (from v_cmp^2 + w^2/G <= 0.42^2 mV^2) | w = 0.107 mV (w_s1 0.104, G v_cs 0.027) | jitter tt | yes |
| update window T_s | 0.5 to 1.2 us | 779 to 942 ns | latch_seq | yes |
| dead time | 10 to 50 ns, >= 5 ns | 24 to 36 ns at the latch; 26 ns at the pump gates (osc tt) | latch_seq, osc | yes |
| DAC area | <= 0.01 mm2 | about 10,000 um2 of gate alone (not drawn): over | simrel_dac sizes | no (estimate) |

The jitter bench takes G from the sizes (0.364). With the transfer's measured share, G_eff = 0.24, the
update term 2 w^2 / G grows by 1.5 and the estimate at tt by about 12%, still under the 0.05% row.

## Rows not met yet, with their attempts

### psens (met at attempt 2)
- Figure: 0.519 %/V at ss_cold between 1.08 and 1.14 V, against 0.5 (0.253 tt, 0.260 ff_hot), from
  the sign-off run of commit 17c9a10 (schematic). The bench's own resolution there is 0.0002 %/V.
- Analysis: the DAC path gives 0.06 %/V (dac_dc at 1.08 and 1.32 V); the rest comes from where the
  loop settles the held peak, vref + Vos + (V0 - vth)/A + injection, with A = 58.7 dB at ss_cold (under
  the 60 dB budget, design note F3). At ss_cold the window is only 60 mV, so the figure is the
  difference of two close frequencies (121.516 and 121.554 kHz).
- Next: more OTA gain at ss_cold (longer upper devices in the self-cascodes, or the tail current), or
  a dummy arrangement that cancels the summing node's injection; measure the held peak at both
  supplies in a block run (R4).
- Attempt 2 (2026-12-22, schematic, commit 92cc813): `signoff sim signoff/simrel.toml psens --corner
  tt,ss_cold,ff_hot -j 2` gives -0.151 %/V at tt (1.14 to 1.26 V), -0.013 at ss_cold (1.08 to 1.14 V)
  and -0.085 at ff_hot (1.26 to 1.32 V), all within 0.5 (59 CPU-minutes for the three runs). The bench's resolution is 0.0002 %/V at tt,
  0.034 at ss_cold and 0.0003 at ff_hot (r9_psens_resolution, limit 0.05).
- What changed: the DAC's reference leg is a regulated cascode with leakage compensation (design notes
  F8 to F10), and the frame's 2 G now returns to vdd as a sourcing reference's does (D2), which adds
  0.05 %/V that attempt 1 did not count. dac_dc now prints I_DAC(254) at both ends of each corner's
  window and its slope: 0.060 %/V at tt, 0.062 at ss_cold and 0.072 at ff_hot, the 2 G included
  (`signoff sim signoff/simrel.toml dac_dc --corner tt,ss_cold,ff_hot --samples 0`, row dac_psens,
  limit 0.1). Without the 2 G the DAC moves 0.01 to 0.02 %/V, against 0.43 to 0.59 before.
- Analysis: what remains is the settled peak's own move, about -0.21 %/V at tt, -0.07 at ss_cold and
  -0.16 at ff_hot, close to attempt 1 once the DAC's share is taken out (0.253 - 0.47, 0.519 - 0.59
  and 0.260 - 0.43). The
  threshold moves -4.6 mV/V at tt (583.51 to 582.96 mV) and +12 mV/V at ss_cold (582.74 to
  583.45 mV); it carries the comparator's delay, which the loop trims out. The ss_cold resolution
  figure grew from 0.0002 to 0.034 %/V: the two halves of the low window differ by 20 ppm there, which
  fits the reference line (vbp, about 20 pF on a 0.1 uA leg, some 25 us at 0 C) relaxing from an
  operating point solved at reltol 1e-4.

### c1_powerup (met at attempt 2)
- Figure: with en tied to vdd and the supply rising from 0 in 20 us, the first phi2 edge comes 5.1
  nominal periods after the supply's 90% point at tt, 8.1 at ss_cold and 2.8 at ff_hot, against the
  project's own limit of 3 (the specification's first_edge for an en edge). The clock starts and keeps
  running at every corner (c1_powerup_running: 8 to 10 edges in the last 10 periods): the lock-up the
  second review describes does not happen.
- Analysis: with en tied high there is no en-low interval to reset the caps and preset the integrator;
  the first flips wait for the DAC reference (a 0.1 uA leg into the large PMOS gate line) and the
  bias legs to settle behind the rising supply.
- Next: a power-on reset from the supply (a slow RC against an NMOS threshold) that acts as en low for
  the first microseconds, or a faster reference start-up.
- Attempt 2 (2026-12-22, schematic, commit 92cc813): `signoff sim signoff/simrel.toml powerup
  --corner tt,ss_cold,ff_hot -j 2` gives 1.42 periods at tt, 1.87 at ss_cold and 0.42 at ff_hot
  (limit 3), with 10, 10 and 11 edges in the last 10 periods (c1_powerup_running, at least 8); 15
  CPU-minutes for the three runs. Met at every corner.
- Cause, found on the way: vbp's 9,000 um2 of PMOS gate (about 20 pF) is coupled to vdd, so at the
  end of the supply ramp vbp sits at vdd and the 0.1 uA leg slews it down at 5 mV/us, some 90 us for
  the 0.45 V it needs (11.3 periods at tt once the leg became a regulated cascode, F11). A hold alone
  would only have added time (E4).
- Fix: a start-up aid in simrel_dac and a power-on hold in simrel_latch. The aid compares four
  replica units on vbp with a 15 nA sink from the NMOS side and, while the units give less than 60 %
  of their current, pulls vbp down with 0.5 to 0.8 uA; during the ramp it keeps vbp near its level,
  so the reference current arrives within a few us of the ramp's end. The hold gates the latch's en
  input: a weak PMOS (gate at vss) holds a node at vdd until a mirror of the latch's bias current (from
  the DAC's ibl leg, so it follows the reference) pulls it down, and an rppd RC (244 kOhm, 1.9 pF)
  then releases en about 0.5 us later. Until then the latch sits in its en-low state: caps reset,
  integrator preset, first-flip flag set. In scratch runs of the powerup deck with more nodes saved
  (tt and ss_cold, 2026-12-22) en is released at 26 and 29 us, 6 and 9 us after the ramp's end; at
  ff_hot the first edge comes 3.2 us after the supply's 90% point, so there en is released before
  the ramp ends or right at it.
- En edges are not disturbed: latch_seq gives the same sequence within 1 ns at all three corners
  (T_s 779 to 942 ns, dead time 24 to 31 ns, r6_first_skip met), and startup at code 254 at tt gives
  first_edge 0.52 periods and settle 2.57 (`signoff sim signoff/simrel.toml startup --corner
  tt,ss_cold --at code=254 -j 2`, 2026-12-22, 29 CPU-minutes for both). At ss_cold the same run
  stopped with "timestep too small" at 611.3 us, 79.8 nominal periods after en (80 needed), so it gave
  no figure; F6's failure, which the sign-off run of 17c9a10 did not meet in this case. Its cause in
  the new netlist is not found yet, and the case must be rerun. The hold costs about 36 nA at tt (latch_seq's idle current, 0.148 to 0.184 uA), the aid and
  the regulated cascode about 19 nA (dac_dc idd_ua 3.574 to 3.593 uA): idd254 is expected near
  6.16 uA (osc not rerun).
- rppd: the hold's resistor carries no DC current and sits in no noise path. benches/rppd_noise.sp
  shows the kit's rppd makes its thermal noise at that operating point: 63.55 nV/rtHz against
  sqrt(4kTR) = 63.58 at tt (ratio 0.9995; 0.9994 ss_cold, 0.9996 ff_hot), `signoff sim
  signoff/simrel.toml rppd_noise --corner tt,ss_cold,ff_hot`.

### The planted fault cs_ci_swap is not caught (attempt 1 of 3)
- Seen: the faults check of the sign-off run of 17c9a10: with Cs (5 units) and Ci (2 units) swapped,
  start-up still settles within 2 periods at every corner that completed (1.5 at tt, code 254).
- Cause: G = Cs/Ci = 2.5, 2.0 with the held cap's charge sharing, sits at the stability edge only if
  the whole charge moves in each update; the slow integrator (design note F4) moves about two thirds
  within the 0.8 us window, so the effective factor 1 - G_eff stays inside the unit circle.
- Next: once the OTA settles within the window (its budget), G_eff rises to G and the swap fails
  settle as planned; until then the fault stays listed as a miss, unchanged (a design is never made
  weaker so that a fault gets caught).
