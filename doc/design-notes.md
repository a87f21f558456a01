# SIMREL design notes

These notes explain how SIMREL works and why its blocks are sized as they are, then record each design
failure we met with its cause and fix. Figures name the run that made them and say whether they come
from the schematic or the extracted core.

## How it works

SIMREL charges one of two 10 pF caps (CA, CB) from a current DAC while the other holds the peak it
reached. A comparator fires when the charging cap crosses the threshold vth, and the latch flips the
roles after the comparator's delay and a dead time. Left alone, the period would be
T = 2 C_T (vth + slope x t_d) / I_DAC, so the comparator's delay t_d and offset would sit in every period.
We remove them by integrated error feedback. At each flip the held peak is compared with vref by a
switched-capacitor integrator, which moves vth by -G (V_pk - vref). The loop settles with the held peak
at vref, so T = 2 C_T vref / I_DAC(N) whatever t_d is. The OTA's own offset stays in V_pk, untrimmed.

One half-period with CA charging goes like this. The flip raises the state Q; the reset of CA releases
at once and, a dead time later, `sel` steers the DAC into CA and puts CA on the comparator. CB stops
charging and holds its peak. For the update window T_s (0.78 to 0.94 us, a one-shot in the latch) s1
puts Cs between the held cap and the summing node, so Ci takes Cs (V_pk - vref) and vth falls by G
(V_pk - vref) with G = Cs/Ci x C_hold/(C_hold + Cs) = 0.364. s2 then returns both plates of Cs to vref,
and CB is reset until the next flip. The first flip after en skips the update, because the held cap then
holds only its reset level.

Each update multiplies the error by (1 - G_eff), where G_eff is G times the share of the charge that the
OTA moves within T_s. The loop is stable for 0 < G_eff < 2. With G_eff near 0.33 the error after en
(up to 8% at code 254) falls below 1% within a few periods.

### Blocks and sizes

- **DAC (simrel_dac).** iref (1 uA) enters stacked NMOS diodes, so the pin sits near 0.5 V and does not
  follow vdd. A 1:2.5 cascoded mirror feeds 0.4 uA into the PMOS reference, 64 units of 0.8/40 um,
  and a PMOS pair holds the mirror's output node nx2 at nx1, so the mirror does not drift with
  temperature (F24). The 0.4 uA leg keeps the gate leakage of vbp's loads a small share of it.
  Bit k is one device of 2^k unit fingers with the unit's W and L, cascoded and steered to idac or to a
  dump node, so every source stays on. The unit's L of 40 um keeps its sigma near 0.86% (Vt 0.7%,
  W draw 0.5%), inside the 1% budget, and the L draw of the MSB at 0.006 LSB. Bias legs for the
  comparator (0.5 uA), the OTA (0.25 uA) and the latch (0.1 uA) are mirrored from the same reference.
- **Timing caps (simrel_tcap).** f = N I_LSB / (2 C_T vref) with I_LSB = 6.24 nA gives C_T = 10.0 pF,
  counting what is reset each half-period. Each cap is 8 units of 28.45 um square cap_cmim (9.71 pF)
  plus its switch junctions and wire. Nodes that only carry V_pk from one cap to the next (idac, the
  ramp net) hand their charge over and drop out of the period. Each cap reaches Cs through its own
  update switch on s1 and then its held select, so the node they share is the plate P of Cs, which s2
  returns to vref, and no held cap meets a node reset to 0 V (F25). The NMOS switches of the cap that
  stops at a rising sel are driven by a local skewed complement of sel, so that cap is cut off before
  the fresh one is joined.
- **Comparator (simrel_cmp).** NMOS input pair (a PMOS pair has no headroom for 0.6 V at 1.08 V, ss,
  0 C), PMOS mirror, PMOS common-source second stage and an output inverter: 2.5 uA. Its delay (55 ns at
  tt) and offset are trimmed out by the loop; its noise is not.
- **Integrator (simrel_sci, simrel_ota).** Cs = 2 and Ci = 5 units of 0.5 pF, Cn = 2 units on vth to
  set the OTA's noise bandwidth. Transmission-gate switches of 1/0.13 um; half-size dummies on sum and Q
  where the injected charge stays. The OTA is a five-transistor OTA in which every device is a
  self-cascode (a long lower device under a wide upper one on the same gate), because this kit's lv
  devices give a plain five-transistor OTA only about 33 dB. The 1 uA tail lets each transfer settle
  within T_s (G_eff at least 0.8 G at every corner).
- **Latch (simrel_latch).** Two level latches in a ring (Q and Qd, Qd following Q once T_s has
  elapsed) make one flip per comparator pulse. A starved inverter into its node's drawn wiring makes
  the dead time for `sel`, and the phases are phi1 = Q.sel.en and phi2 = /Q./sel, so they never
  overlap. The latch is drawn (layout/simrel_latch.py) and every whole-circuit row runs on it
  extracted.

### The integrator's transfer and the threshold

sci_update loads the held cap to vref + 10 mV, vref - 10 mV and vref + 10 mV in turn and makes one
update each time: two long ones (15 us, the full transfer) and one of 1 us (the latch's window). It
prints the update against -G (V_pk - vref) for both signs (ratio, ratio2: +1 is right), the share moved
in 1 us (share_ts1u) and the settled peak's offset (the held level that makes no update). The held cap
leaks about 0.1 mV/us at ff_hot, which lowers ratio there over the 15 us windows.

The threshold moves at each update in a settled loop. Most of this is the comparator's input step at the
flip: the ramp net drops from the peak to 0 V, the pair's common source follows it down and pulls vth
through the gate-source capacitance of the vth side. The OTA then restores vth. With the 1 uA OTA vth is
back within about 0.5 mV of its level 1 us after the flip (a scratch whole-circuit run at tt, code 254,
schematic, 2026-12-22), so each update samples a settled OTA.

### Jitter estimate

ngspice has no periodic noise analysis, so the jitter bench runs .noise at the blocks' operating points.
Each crossing happens at vth + n, where n is the comparator's input noise plus the OTA's noise on vth
(v_cmp, white from one crossing to the next). Each update adds w to vth, which then decays by
(1 - G_eff) per half-period, and a period spans two crossings. The period's variance in volts is then
2 v_cmp^2 + 2 w^2 / G_eff, with w^2 = w_s1^2 + G_eff^2 v_cs^2: w_s1 is the vth noise frozen when s1
opens and v_cs the kT/C left on Cs when s2 opens. The comparator's term does not depend on G because the
loop high-passes it and the period sums two crossings. With a slope of I/C_T the period jitter is
100 sqrt(variance) / (2 vref) percent. G_eff comes from a one-update transient in the same deck (0.74 us,
the shortest s1 window). The DAC's current noise is printed beside it: the charge noise over one
period, the integral of S_i(f) sin^2(pi f T)/(pi f)^2, over I T. So is the reset noise of the timing
caps, kT/C_T at each ramp's start.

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
- Cause (scratch copies of the osc deck, tt, code 254, 14 periods, default trtol, 2026-12-22): the
  run stops where a step of 5 to 40 ns lands on the start of a chain of gain stages that ends in a
  latch flip. Two places recur: the comparator's second stage (o2) starting to fall into its output
  inverter, cmp and the Q latch, and the timer's detector output rd passing 0.3 to 0.5 V into rdy,
  the trb/tr buffer and the Qd latch. The first cut's stop at 32.58 us is of the first kind (the
  ramp at vth, o1 at 0.70 V and rising), not a quiet ramp. From the last accepted point, which looks
  ordinary, every attempt fails Newton: that point took 1,254 iterations, about twelve attempts of
  100 (the simulator's floor per attempt), each cutting the step by 8, down to 5e-20 s. So the
  truncation-error control does not collapse; a Newton attempt across a regenerative flip diverges,
  and no smaller step recovers from where it left the solution. No node lacks capacitance (with
  cshunt = 1e-17 or 1e-15 F on every node it still stops), and abstol and itl4 change nothing. Other
  changes only move the stop: 50 fF more on o2 or on cmp moved it to 82.8 or 48.6 us, and a smooth
  behavioral stand-in for the comparator moved it to the timer's tr edge (22.3 us).
- Fix: the configuration keeps trtol=0.5. A latch with fewer stages between its slow nodes and its
  latches (F12) let ff_hot 110, where the first cut stopped at trtol=1, complete at trtol=2 (14
  periods), but trtol=1 still stopped once at ss_cold 254 (osc bench, 43.7 us) and trtol=2 at ff_hot
  254 at the comparator's edge, and that latch is not taken. The comparator's output stage and the
  timer's detector chain remain the places where a looser trtol stops.
- reltol: with trtol=0.5 kept, the startup deck at ss_cold, code 254 stopped at 75 us with
  reltol=1e-3 and at 438 us with 5e-4, and completed with 3e-4, which osc, startup and powerup now
  set in their decks ("Simulation cost", attempt 6; 2026-12-25, merged netlists of 80c17f2).

### F7. The first latch was too heavy to simulate
- Seen: about 200 transistors and many slow analog nodes; latch_seq took 114 s at tt and the latch
  was about 60% of every whole-circuit transient's devices.
- Fix: a lean rewrite (106 transistors): Q and Qd as two level latches in a ring, each a
  cross-coupled pair written through an NMOS stack; one one-shot ramp for T_s, one starved delay for
  the dead time, a slow input stage on cmp. latch_seq gives the same figures (T_s 779 to 942 ns, dead
  time 24 to 36 ns, first-flip skip, no lock-up on re-enable) in about a third of the time.

### F8. First layout: DRC slivers, stub spacing and cap coupling
- Seen: the first GDS of `layout/simrel_core.py` failed the kit's deck (`signoff run
  signoff/simrel_core.toml --only drc`, 2026-12-22) on NBL.a (4), M1.d (24) and M2.b (92); the first
  clean one extracted 92 fF between CA and CB and 15.7 fF between held and ramp.
- Causes: the deck grows a buried layer inside every NWell (shrunk by 1.5 um, grown by 0.5 um) and
  ntap1 draws its own, so the two left slivers under 1 um at the well ends. The gate stub of a short
  device sat 0.48 um from its drain stub, so the via pads came 0.205 um apart. A via pad of 0.29 um on
  a 0.3 um wide device was under the minimum Metal1 area. A tap beside a tap column that had been
  shifted off a lower-row stub left a 0.04 um notch. The CA and CB lines first ran over the middle of
  each column, across the plates of the other cap, and held and ramp had neighbouring tracks.
- Fixes: one nBuLay rectangle over each PMOS group; the gate contact further from the drain; 0.31 um
  via pads; taps kept clear of the tap columns. The CA and CB lines now run in the gaps between
  columns (CA and CB gaps alternate) with a short tab into each unit, which left 60 fF between CA and
  CB, most of it the facing plate edges of the interleaved array; vss shields between the plates
  (F11) brought that to 8 fF. Every quiet analog track has a vss shield track on each side.

### F9. ABBA halves lowered the OTA's gain
- Seen: with the pairs split into ABBA halves, ota_loop on the extracted core gave 56.7 dB at tt
  against 59.5 dB on the schematic (`signoff sim signoff/simrel.toml ota_loop --corner tt`,
  2026-12-22), and a scratch copy of the schematic with only the 10/2 um cascodes split into two
  5/2 um halves gave 57.5 dB.
- Cause: in the kit's model a device drawn as two halves is not the same as the whole one (the width
  enters more than linearly), so the split changed the simulated circuit, not only its layout.
- Fix: every pair is drawn whole, side by side between end dummies, as the schematic has it; the
  OTA's gain is back to 59.5 dB (tt), 58.7 (ss_cold) and 55.0 (ff_hot). A common-centroid pair would
  need the halves in the schematic too, with their figures rerun.

### F10. Stubs side by side made vth ring in the jitter bench
- Seen: two orderings of the device rows gave v_hold = 345 uV and 513 uV (tt, ff_hot) in the jitter
  bench, against 107 to 128 uV in others, with a sharp peak near 100 kHz in vth's noise spectrum;
  jitter254_core then read 0.046 to 0.061 %. The sci_update ratios were 0.81 and 1.16, an update
  offset of about 0.7 mV.
- Cause, as far as seen: a stub of the comparator's second stage (o2) ran 0.3 um beside a stub of
  vth for about 10 um (1.5 to 1.9 fF from o2 to vth), a positive feedback around the comparator,
  which the bench holds at its trip point. The switch clocks' stubs ran beside the stubs of q and sum in the same way,
  unevenly: sum to s1 1.8 fF against 0.5 fF to s1b.
- Fix: a stub of the upper row is kept 2 um from any lower-row stub of another net that runs beside it,
  every device ends at the channel side of its row (short stubs for short devices), and a supply
  column stands between the integrator's switches. Now o2 to vth is under 0.3 fF, q sees 0.45 fF from
  s2 and from s2b, sum 0.53 fF from s1 and 0.52 fF from s1b; the ratios are 0.967 and 1.019 and
  v_hold is 154 uV at tt.

### F11. The supply sensitivity was higher on the extracted core
- Seen: psens at ss_cold (`signoff sim signoff/simrel.toml psens --corner ss_cold --samples 0`,
  2026-12-22): 0.729 %/V on the extracted core with 60 fF between CA and CB, 0.682 %/V with the
  shields of the final layout (8 fF), against 0.438 %/V for the schematic without wire loads in the
  same bench that day (`--schematic`; its resolution there 0.023 %/V) and 0.519 %/V in the sign-off run
  of 17c9a10 (schematic with estimated loads). The settled vth moves 5 mV/V on the extracted core and
  1 mV/V on the schematic.
- Cause: not found. The CA to CB coupling, which lifts the held peak by a share of the ramp's rise
  through the supply-dependent update window, explains 0.05 %/V. The switch clocks' coupling onto q
  and sum is balanced to 0.05 fF (F10).
- Next: a sci_update run at 1.08 and 1.14 V on the extracted core to see whether the held peak's
  update or the ramp moves with the supply, then the extracted clock couplings onto held, CA and CB
  (sel, selb, rsta and rstb give 0.6 to 2.9 fF each).

### F12. A leaner latch cut a fifth of each period's cost but raised psens
- Seen: a whole-circuit period costs about 10 CPU-s at every corner (1,980 timepoints at about 5 ms
  each). In 4.2 settled periods of osc at tt, code 254 (trtol=0.5, 76 to 108 us, a scratch deck)
  there were 8,010 points: 642 were 40 ns steps on the ramps, 7,165 were under 10 ns and 4,405 under
  0.1 ns. Charging each short step to the node that moves fastest in it gives: s1/s2 generation
  2,473 points (2,124 of them under 0.1 ns), window timer 1,279, comparator edge 936, cmp input stage
  830, resets 514, Q latch 367, dead time 280, phase drivers 206, sel/selb 204, Qd latch 198, the
  core's analog nodes 81.
- Cause: a logic edge costs 30 to 50 points whatever its speed, because the truncation error of a
  30 fF node that swings 1.2 V is held to reltol x chgtol (1e-18 C), so the cost follows the number
  of edges that come one after another at a flip (about twenty). On top of that, the s1/s2 gap delay
  (an inverter with L = 6 um into 8 fF) couples its input edge through its own gate charge onto its
  output: ud swings to -0.79 V and +1.90 V, forward-biasing its drain junctions, and creeps back
  through the weak devices in hundreds of steps under 0.1 ns.
- Tried: a rewrite with 90 transistors. cmp drove the Q latch's clock stack directly, without the
  starved inverter and detector; s2 = /(open + /rdy) fell at the flip and rose after the preset, and
  s1 = open.t.(phi1 + phi2), so the s1/s2 gaps were the dead time and the preset and the gap delay
  was gone; rd wrote the Qd latch without the trb/tr buffer. latch_seq kept every figure in its
  range (T_s 772 to 952 ns, dead time 23.9 to 30.3 ns, s1/s2 gap 12.9 to 19.0 ns, first-flip skip,
  no lock-up). A period took 15 to 20% fewer points (osc at tt, code 254: 1,680 a period, 7.8 CPU-s;
  ss_cold 254: 1,580, 7.2 CPU-s; tt 110: 1,920, 8.3 CPU-s). But psens rose from 0.253 to 0.333 %/V at
  tt and from 0.519 to 0.742 %/V at ss_cold, and f254 at tt moved by +0.008% (psens and osc, 2026-12-22,
  schematic). With the first latch and the new settle windows psens at ss_cold is 0.5187 %/V, so the
  latch, not the windows, moved it. A first version took s2 from rd itself; at ff_hot rd was still
  near that gate's trip when the Qd latch flipped and s2 rose with s1's fall (latch_seq: s1/s2 gap
  -0.2 ns).
- Kept: the lean latch of F7. Next: find which of the rewrite's changes moves psens, one psens run at
  ss_cold each. The candidates are s2 opening at the flip, so that the Cs plates float while sel and
  selb switch, s1 rising without a gap, and cmp without its input stage (the threshold then settles
  1.8 mV higher, 584.6 against 582.8 mV at 1.08 V).

### F13. The update ends after the held cap's reset has started
- Seen: in the lean latch's waveforms (scratch deck, tt, code 254) the held cap's reset rises
  through 10% of vdd 0.94 ns before s1 falls through 10%. s1 follows open, and open falls only after
  the Qd latch has switched the reset on, so the update's last instant sees the held cap already
  discharging.
- Not fixed yet. Ending s1 with rdy, 7.6 ns ahead of the reset, was tried inside the rewrite of F12;
  psens at ss_cold was 0.754 %/V with it and 0.742 %/V without it, so it is not what raised psens
  there. It needs a run on the lean latch.

### F14. The reference leg's cascode let vdd into I_DAC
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

### F15. The first regulated cascode oscillated
- Seen: a scratch transient of simrel_dac with a 60 mV supply step: nx2 swung between 0.06 and 0.66 V
  in a relaxation cycle of about 0.65 us at ss_cold, from the operating point on.
- Cause: the amplifier (25 nA, large input device) had two poles of similar frequency, ng2 at about
  20 fF and nx2 at the amplifier's 12 um2 of gate.
- Fix: 12.5 nA in a small input device (0.15/45 um) and 96 fF from ng2 to vdd as the dominant pole.
  The same step now settles in about 4 us at all three corners. The capacitor goes to vdd, not vss, so
  that ng2 rises with the supply at power-up. A 1 nA trickle from vcp keeps the leg out of its second
  state (vbp at vdd, no current) when vbp carries no current yet.

### F16. At 70 C the DAC's leakage follows vdd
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

### F17. The regulated cascode made power-up slower
- Seen: powerup at tt gave 11.3 periods (5.1 before), `signoff sim signoff/simrel.toml powerup
  --corner tt`, 2026-12-22.
- Cause: vbp's 9,000 um2 of PMOS gate (about 20 pF) couples to vdd, so after the supply ramp vbp sits
  at vdd and the 0.1 uA leg slews it down at 5 mV/us, about 90 us for the 0.45 V it needs. The old
  cascode only hid part of this.
- Fix: the start-up aid and the power-on hold (c1_powerup, attempt 2).

### F18. Two operating points do not resolve the DAC's supply sensitivity
- Seen: in a 60 mV window at ss_cold, 0.01 %/V is 6 ppm of current; two `op` runs at reltol 1e-4 gave
  figures that wandered by 0.02 %/V from one run to the next, and tighter reltol made the operating
  point fail.
- Fix: dac_dc prints the current at both ends of the window but takes the figure from the small-signal
  slope (`tf i(vout) vdd`) at both ends, averaged.
### F19. The OTA's new sizes did not fit the floorplan as drawn
- Seen: with the OTA at its 1 uA sizes (input-pair cascodes 40/2 um, one finger), the lower row grew
  to 40 um, the integrator's array moved up with the channel and the core came to 0.051 mm2. The
  kit's deck then found LU.a (8) and LU.b (8): the short devices sit at the channel side of the row,
  up to 40 um from the taps under it. With the 28.45 um timing-cap unit it also found TM1.b (160).
- Tried: the cascodes as repeated instances in a scratch copy of the schematic (`signoff sim
  signoff/simrel.toml ota_loop --corner tt --schematic`, 2026-12-22): two of 20/2 um gave 58.9 dB and
  683 kHz, four of 10/2 um 56.9 dB and 680 kHz, against 59.7 dB and 659 kHz for the single 40/2 um
  device. Both splits fall under 59 dB, so the schematic keeps the single finger.
- Causes: the row is as tall as its widest device. The cmim PCell insets its TopMetal1 by 0.365 um at
  28.45 um and by 0.54 um at 28.8 um, so the old 3.9 um gap left 1.47 um beside the vss shield.
- Fixes: the integrator's array is aligned with the top of the timing caps, so its lower dummy row
  reaches over the channel's upper tracks and shields them with its vss plates (no active unit does).
  A row taller than 15 um gets a second tap rail on its channel side, tied to each supply column.
  The timing-cap pitch is the unit plus 4.25 um (still 32.7 um).

### F20. Clock stubs ran under the integrator's plate lines
- Seen: after F19 the extraction gave q 0.68 fF from s2 against 0.50 fF from s2b, and sum 0.72 fF
  from s1 against 0.58 fF from s1b (`signoff extract signoff/simrel_core.toml simrel_core`,
  2026-12-22). F10 had balanced both to 0.05 fF.
- Cause: the top-plate lines of q, sum and vth now come down through the channel to their Metal4
  stacks under the array, and a gate stub of s2 (and of s1) in the upper row landed within 0.1 um of
  the q (sum) line for 15 um.
- Fix: the upper row's clock stubs keep 1 um off these lines. A 2 um keep-out balanced them as well
  but pushed the upper row to 251 um and the core over 0.05 mm2. Now q sees 0.48 fF from s2 and from
  s2b, sum 0.53 fF from s1 and 0.55 fF from s1b.

### F21. The jitter bench's operating point fails on the extracted core at ss_cold
- Seen: `signoff sim signoff/simrel.toml jitter --corner ss_cold` on the extracted core (2026-12-22):
  gmin and source stepping failed at every .op and .noise, the transient fallback settled the DAC
  with no output current (idac_ua = -0.0003), and the bench printed period_jitter_pct = 2.0e6. At tt
  and ff_hot the same run converged (0.0211 and 0.0232 %), and on the schematic at ss_cold it gave
  0.0317 % with no warning.
- Cause, as far as seen: the 16 shorted end dummies of the extracted netlist. Magic gives the
  source of one NMOS dummy all the diffusion of vss (113 um2, 941 um of perimeter) and one PMOS dummy
  all that of vdd (114 um2, 738 um). A scratch copy of that run's deck with every extracted
  capacitor removed fails the same way, and so does one with 100 gmin and source steps and itl1 =
  1000. With the 16 dummies dropped (and no capacitors) it converges: idac 1.604 uA, period jitter
  0.0329 %, and with the capacitors kept 0.0242 % (g_share 0.811), a scratch figure only. Before
  the OTA's new sizes the bench converged on the extracted core at all three corners.
- Next: keep the dummies out of the simulated netlist, or draw them so that their source areas are
  not lumped; the bench and the extraction are outside the layout script. Until then the extracted
  ss_cold jitter figure is missing, not met.

### F22. sci_update's operating point needed ngspice's transient fallback at ss_cold
- Seen: on the extracted core at ss_cold, sci_update's operating point failed dynamic and true gmin
  stepping and source stepping and converged only by the transient fallback (a note in the sign-off
  runs), even with CA in reset at t = 0. The bench's own tolerances are tight (reltol 1e-6, vntol
  1e-8, abstol 1e-15), so that its ratios resolve the update.
- Fix: a .nodeset in benches/sci_update.sp for the nodes that the start defines: vth and the summing
  node at vref (the preset holds them there), the held net at 0 V (CA in reset), idac and the ramp at
  the 0.61 V source. With it dynamic gmin stepping completes at all three corners (`signoff sim
  signoff/simrel.toml sci_update --corner tt,ss_cold,ff_hot --samples 0`, 2026-12-22, extracted core).
  In an operating point of the same deck at ss_cold, vth is 0.599955 V with the guesses and with the
  fallback.
- What it moved: at ss_cold, ratio 0.99572 -> 1.0122 and ratio2 0.97359 -> 0.95937 (the sign-off
  run of commit 8ecd4f5 against the run above); at tt and ff_hot both are the same to every printed
  digit (0.98484 and 0.98031, 0.76788 and 1.0856).
  The fallback's transient op leaves the integrator's slow nodes near, not at, their DC values, which
  moved the first update's figure at ss_cold.

### F23. Two layout builds at once broke each other
- Seen: in the sign-off run of commit 4baa456 (`bash .ci/run`, fresh clone, 2026-12-22) the fault
  cs_ci_swap_update gave no figure: its build, `make layout` in a patched copy, stopped in the kit's
  PCell library with FileNotFoundError for /tmp/via_stack_code_pre.py. The run of 8ecd4f5 before it
  had built the same two fault copies without the error.
- Cause: the library writes each preprocessed PCell module under one fixed name in the temporary
  folder and removes it after the import. signoff builds the two fault copies of the core in
  parallel, and one build removed the other's file.
- Fix: layout/simrel_core.py imports the library with a private temporary folder of its own. Four
  builds started at once all complete, and the GDS is the same layout as before (KLayout's LayoutDiff).

### F24. The DAC's reference leg drifted with temperature
- Seen: drift at code 182 was 44.9 ppm/C on the extracted core, and I_DAC(182) alone fell 2,411 ppm
  from 0 to 70 C (-34.9 ppm/C).
- Cause: the regulated cascode held nx2 at MN2A's own Vgs, 23.5 to 33.0 mV under nx1 and moving with
  temperature, and MN2 moves 16 to 23 %/V with its Vds. The gate leakage into vbp (-1,897 ppm) and the
  start-up aid's off current (+1,397 ppm) added two large parts of opposite sign.
- Fix: a PMOS pair holds nx2 at nx1, and the leg runs at 0.4 uA so that the gate leakage is a quarter
  of its former share. dac_drift182 is -3.9 ppm/C at tt and drift182 13.4 ppm/C (section "The DAC's
  reference leg").

### F25. The held cap lost charge at each flip
- Seen: the loop settled the held peak 2.9, 5.7 and 8.2 mV above vref (ss_cold, tt, ff_hot), about
  +1% on every period, and sci_update could not see it.
- Cause: at a rising sel the latch's selb falls one driver delay later, so the NMOS switches of both
  caps were on at once and the stopping cap shared charge with the fresh one (2.8 mV at tt). The held
  net, pulled to 0 V by the held cap's reset, then met each new held cap (1.8 mV).
- Fix: each cap reaches Cs through its own s1 switch, so the shared node is P, which s2 returns to
  vref; a local skewed complement of sel (selbn) cuts the stopping cap off first. V_OS is now -0.61
  to 0.31 mV at ss_cold and tt (section "The held path"). At ff_hot the drawn latch's wiring brings it
  back to 2.21 mV (F29).

### F26. A clamp on the comparator's first stage stopped the comparator
- Seen: with an NMOS clamp from vdd to o1, gated by d1, the whole circuit ran at 585 kHz at code 254.
- Cause: with M1 off for most of a ramp d1 rises to 1.17 V, so the clamp held o1 at 0.78 V, too high
  for the second stage to switch, and the comparator's output stayed high.
- Fix: the clamp was removed; the threshold ripple stays listed (attempt 2).

### F27. A snap on the latch's timer ramp moved or stopped the window
- Seen: a positive-feedback pull on r cut T_s at ff_hot from 779 to 723 ns (gated by rd) or 656 ns
  (a long device), and gated by tr it locked the latch up (one flip of three in latch_seq).
- Cause: the snap pulled r before rd reached its old trip, and with tr the pull released r by 0.3 V
  each time tr began to rise.
- Fix: no snap on r. Only the s1/s2 gap delay (which went outside the rails, F12) and rd's fall keep
  theirs (section "The latch").

### F28. The extracted latch made every timepoint dearer
- Seen: osc at tt, code 254 cost 19.1 CPU-s a period with the latch extracted against 14.6 with it as
  schematic in runs side by side, with 2% fewer timepoints.
- Cause: the extraction brings 988 coupling capacitors and draws the m-copies as separate devices (18
  more transistors).
- Fix: none yet. A netlist of our own for the latch (the `extracted` key, m-copies merged and the
  couplings to quiet nets lumped) is the candidate, as the DAC will need one (H1). ci-time stays listed.

### F29. The drawn latch's wiring raised the settled peak offset at ff_hot
- Seen: V_OS at ff_hot is 2.21 mV with the latch extracted, 0.40 mV with the latch as schematic
  without wiring and 0.99 mV with the earlier latch (model_codes at ff_hot, 2026-12-23, extracted core).
- Cause: the drawn latch's dead-time detector output xd carries 18.8 fF of wiring and falls over
  25 ns, so sel, its inverter, rises in 3.65 ns against 1.48 ns, and for about 1.6 ns both caps' NMOS
  switches conduct at the rising flip. The stopping cap loses 3.45 mV into the fresh one.
- Fix: two minimum inverters (XXE1, XXE2) between xd and the sel driver square sel's edge (section
  "The settled peak offset at ff_hot with the drawn latch"). Drawn in the latch's lower and upper rows
  and extracted, V_OS is 0.43 mV at ff_hot (attempt 3 in "Settled peak offset").

### F30. dac_dc cost 90 CPU-s a run on the drawn DAC
- Seen: one dac_dc run took 90.7 CPU-s on the unit-level extraction (889 devices) against 9.3 on the
  schematic, so the locked rows' 120 runs would have cost about 180 core-minutes.
- Cause: the deck changed its bit sources with alterparam and reset, which parses the netlist again
  (2.8 s a time), and no operating point converged by direct Newton from zero, so each spent 100
  iterations before gmin stepping.
- Fix: the deck alters the sources and starts each op with gmin stepping (noopiter). The same figures,
  19.1 s of ngspice a run (section "The drawn DAC", Simulation cost).

### F31. The placement rows could not see a broken centroid
- Seen: with every MSB unit in one half (the fault dac_centroid) the steps under 1 mV/mm are 0.58 to
  1.42 LSB, inside grad_step_min's 0.5 and grad_step_max's 1.5.
- Cause: in an array 349 um wide no placement moves a step by 0.5 LSB at 1 mV/mm. What the shift must
  fit in is the margin that mismatch leaves to those limits: the drawn DAC's 40 samples at tt give
  steps from 0.682 to 1.259 LSB, margins of 0.18 and 0.24 (`signoff run signoff/simrel_dac.toml --only
  lvs,faults -j 4`, whose clean run covers the spec group, 2026-12-23, unit-level extraction).
- Fix: a third row, grad_step_shift, holds the largest departure of a step to 0.15 LSB. The drawn
  placement gives 0.0004 and the fault 0.37 to 0.42, which it catches (same run).

### F32. The top cell's LVS refused the estimated comparator wire
- Seen: `signoff run signoff/simrel_top.toml --only lvs` failed with "the schematic holds ideal
  elements, which can't be drawn: XWcmp".
- Cause: spice/simrel.spice carried XWcmp (20 fF on cmp), the estimate of the route between the core
  and the latch, and the top cell's schematic is that file.
- Fix: XWcmp is removed. simrel.toml's whole-circuit rows now have no wire between blocks, and
  simrel_top.toml's f254_top runs on the drawn wires (15 fF on cmp, section "The top cell").

### F33. The jitter bench's transfer run stopped at ss_cold with the DAC drawn
- Seen: jitter at ss_cold gave no figure in simrel.toml and simrel_core.toml ("timestep too small",
  trouble with node ibc) at the first switch edge of the transfer run, after the DAC lost its wire loads
  and simrel.toml took its merged extraction.
- Cause: a pivoting failure of ngspice's default sparse solver. The run passed with the static core or
  the DAC taken out of a copy of the deck, and with any of several small netlist changes, and failed
  with the edge moved to 1.3 us or made 10 ns long, with a smaller step, gmin 1e-10 or 1e-11,
  itl4 = 100, vntol 1e-5, abstol 1e-11 and maxord 1 (scratch copies of the sign-off's own decks at
  ss_cold, `ngspice -b`, 2026-12-23).
- Fix: the deck switches to the KLU solver just before the transfer run (KLU has no noise analysis, so
  the noise runs keep the default). G_eff and the jitter figures agree with the last passing run to four
  digits (ss_cold: 0.299056 and 0.0236782 % against 0.0236786 %; tt: 0.34015 and 0.0210106 %).

### F34. psens took a period that overlaps the supply's ramp into its low window
- Seen: in the sign-off run of a367d11 (every block extracted) psens read -0.584 %/V at ff_hot and
  r9_psens_resolution 0.268 %/V at ff_hot and 0.191 %/V at ss_cold, against 0.5 and 0.05.
- Run: psens at ss_cold and ff_hot with 80 periods before the step and 60 after, every phi2 period
  read one by one (scratch copy of the bench, `signoff sim signoff/simrel.toml psens --corner
  ss_cold,ff_hot --samples 0 -j 2`, 2026-12-23, commit 48ed257, extracted core, latch and DAC). The
  frequency is within 1 ppm of its settled value from period 15 after en at both corners, and within
  2 ppm again 10 (ss_cold) and 15 (ff_hot) periods after the supply has stepped; the bench's 48 and 39
  periods hold both. But the period that ends during the first half of the supply's 5 us ramp runs
  +1,185 ppm (ss_cold) and +1,979 ppm (ff_hot) fast, and the one after it +11,121 and +8,369 ppm, while
  the loop follows the step.
- Cause: oscmeas.py ended the low window at the last phi2 edge before the supply's midpoint, so that
  first period was the last of window A and of its second half: it moved f_lo by about 100 ppm and the
  halves apart by twice that. With the schematic DAC the same period moved less and the figure
  stayed inside its limits.
- Fix: window A ends at the last edge before the supply has moved 1% of its step, and window B starts
  after it is within 1% of the high level, so no period that overlaps the ramp is in either window. A
  test plants a 2 us period ending inside the ramp (tests/test_oscmeas.py; it fails on the old code).
  Read again with the new code, the same long runs give +0.241 %/V at ss_cold (119.640 to 119.657 kHz)
  and -0.449 %/V at ff_hot (144.211 to 144.172 kHz), with a resolution of 0.0006 and 0.00005 %/V.
- The bench as it stands, with the new windows (`signoff sim signoff/simrel.toml psens --corner
  tt,ss_cold,ff_hot --samples 0 -j 3`, 2026-12-23, extracted core, latch and DAC): psens -0.226 %/V at
  tt, +0.240 at ss_cold and -0.449 at ff_hot (limit 0.5); r9_psens_resolution 0.0002, 0.0004 and
  0.0006 %/V (limit 0.05). Both rows are met and left signoff/pending. ff_hot keeps 0.05 %/V of
  margin; it moved from -0.04 to -0.42 %/V with the drawn latch and the DAC's new reference leg
  (section "The sign-off run with the drawn latch") and to -0.45 with the drawn DAC. Its cause is not
  traced: dac_dc gives the drawn DAC alone +0.073 %/V at ff_hot at a fixed 0.3 V on idac.

### F35. With the merged core, three block operating points need the transient fallback again
- Seen: in the sign-off run of f102e7c (merged and lumped netlists, "Simulation cost (attempts 1 to
  5)"), sci_update at ss_cold and the jitter bench's last operating point at tt and ff_hot failed
  dynamic and true gmin stepping and source stepping and converged by ngspice's transient fallback;
  signoff notes it for both benches. On Magic's netlist (the run of 0458cad) none did.
- Figures: they moved no more than elsewhere. sci_update's ratio 1.0013 -> 0.9994 (tt), 1.0197 ->
  1.0044 (ss_cold), 0.8522 -> 0.8507 (ff_hot); jitter254 0.02368 -> 0.02396 % rms at ss_cold, the
  worst corner, against 0.05 (stretch 0.025).
- Cause: not traced. The merge changes no DC equation (dummies with every terminal on one net carry
  no current, and capacitors none at DC), so the Newton path alone differs; F22's .nodeset no longer
  carries ss_cold through gmin stepping.
- Now: in the sign-off run of 56aa565 (the core with F36's tie column and taps) none of the three needs
  the fallback: the jitter bench's operating point at tt and ff_hot converges by source stepping and
  sci_update's at ss_cold by dynamic gmin stepping, and signoff notes nothing. The cause is still not
  traced, so a small change to the netlists may bring the fallback back.

### F36. N+ active more than 20 um from a substrate tie (LU.b)
- Seen: `make latchup` (layout/latchup.py, every part of each cell's N+ active measured in straight
  lines) on the GDS of 9f36797: in simrel_core, a 2.2 um band across the middle of the four 40 um OTA
  cascodes (M1c, M2c and their dummies) lay up to 21.14 um from the nearest tie, and a corner of
  sci_i1n's active up to 20.48 um.
  The same parts in the top cell. signoff's DRC passed both: the kit's deck tests LU.b for each N+
  active polygon as a whole, and grows ties as octagons, which reach 21.6 um off the axes.
- Causes: a 40 um device between the row's two tap rails has its middle 20.7 um from the lower rail
  and 21.4 um from the upper one. In the integrator's NMOS switch group the supply columns stand 2.9
  um apart, and the 3 um tap pitch, which skips a place within 0.3 um of a column, left the group's
  first seven gaps with no tap.
- Fixes: a ptap column (0.78 um wide, the row's height) between M1c and M2c, 0.7 um from each, its
  Metal1 joined to both rails; no part of the four devices is now more than 6.5 um from it. In every
  group, a gap between supply columns that the 3 um pitch leaves empty gets one tap at its centre. The
  lower row grew by 1.78 um and some upper-row groups moved by about as much to keep off its stubs, but the
  core's outline is unchanged (261.7 x 201.6 um). `make latchup` in the .ci/run of 56aa565
  (2026-12-25) found no part out of reach in the core, the latch, the DAC or the top cell; CI runs it
  after `make layout`.

## Leakage and the usable code range

The leak bench holds the core at DC at each corner and prints what leaves the ramp node (CA with its
switches, the comparator's gate and the ramp net) at 0.3 and 0.6 V, and what leaves the summing node at
vref with the preset open. At tt both are tens of pA and do not matter. At ff_hot the ramp node loses
about 1.8 nA at 0.3 V and 2.9 nA at 0.6 V, mostly through the off select and steering switches into the
cap that is held in reset (leak, extracted core, 2026-12-22). Against I_LSB = 6.24 nA that is a large
share at the lowest codes.

One long osc run at code 8 at ff_hot shows it (`signoff sim signoff/simrel.toml osc --corner ff_hot --at
code=8 --samples 0`, schematic, 2026-12-22, 58 periods of 240 us, outside CI): 4.346 kHz, +4.5% from
N x 0.52 kHz, where code 254 at the same corner runs +8.7% from the cap and DAC corners. The leakage
therefore takes about 4% off the frequency at code 8. Scaling the measured leakage with 1/N, the error
stays under 1% from code 40 up at ff_hot and at every code at tt and ss_cold, so the datasheet gives 40
to 255 as the usable range at 70 C and 1 to 255 elsewhere. Code 0 steers every DAC bit to the dump: the
ramp stops below vth and the clock stops with one phase high.

Two held-out whole-circuit runs at tt show code 0 and a code step while running (`make heldout`, that
is `signoff sim benches/heldout.toml code0 codestep --corner tt`, extracted core and latch, commit
a055273, 2026-12-23). At code 0 phi1 stays at 1.2 V and phi2 under 1 uV from 0.1 to 1 ms after en, the
ramp stays under 9.2 mV and the supply current is 6.30 uA. We keep this behaviour: a code-0 detector
acting as en low would turn a skewed step through 0 into an en-low glitch (H3). Stepping from 127 to
128 with b7 10 ns after b6 to b0, 0.25 of a period into a ramp, gives no runt (shortest phase pulse
7,531 ns, dead time 33.1 ns). The three periods before the step run at 65.528 kHz and the six after it
at 66.047 to 66.051 kHz, so the first period after the step is already within 0.01% of the settled one.
The same runs on commit 1105a05 (latch as schematic, the earlier core and DAC) gave the same picture
(7,530 ns, 65.531 and 66.051 to 66.057 kHz, and 6.03 uA at code 0).

## Layout of the core

`layout/simrel_core.py` draws simrel_core from the kit's PCells (`make layout`). The core is 241.3 um
x 201.2 um, 0.0485 mm2 (budget 0.05 mm2).

Floorplan. The timing caps fill a 6 x 6 grid of 28.45 um cap_cmim units at a 32.7 um pitch: the inner
4 x 4 holds CA and CB in rows ABBA, BAAB, ABBA, BAAB, and the outer ring holds 20 dummies with both
plates on vss. All bottom plates are one Metal5 plate on vss, and a grid of vss TopMetal1 shields runs
between the top plates, joined to the ring's plates. The top plates reach TopMetal2 lines in the five
gaps between columns (CA, CB, CA, CB, CA), each unit by a short tab, so no line crosses a plate of the
other cap. The transistors sit in two rows under the lower part of that vss plate, with one channel
of Metal3 tracks between the rows (one track a net, stubs on Metal2, risers on Metal4). The lower row
holds the OTA and is 40 um tall, as tall as its input-pair cascodes, so it has a second tap rail on
its channel side (F19). The upper row holds the comparator, the timing-cap switches and the
integrator's switches, in that order, so that ramp and held each join neighbours; the reset switches
sit next to a feed of their cap. The integrator's units (18.25 um, 20.05 um pitch) form two columns
of seven to the right, aligned with the top of the timing caps: Cs in the middle row, then Ci, Cn and
one dummy around it by distance from the centre, and a dummy row at each end. The lower dummy row lies
over the upper tracks of the channel. Top plates reach TopMetal2 lines over the column (q, vss, sum,
vth), bottom plates Metal4 lines under it (p, vth, vss), and all of them come down to the channel under
the lower dummy row. The unit counts and every device size are constants at the top of the script,
and the integrator array follows its counts. The upper row ends at 241 um and sets the width; the
core can grow by 7 um in width before it reaches 0.05 mm2.

Matching. Every pair (comparator input pair 4/0.5 and mirror 1/1; OTA input pair 2.8/5, its cascodes
40/2, mirror 4/5 and its cascodes 16/1) is placed side by side between two end dummies, so each
device has the same neighbours mirrored. The OTA's bias diode (0.4/10) and tail (1.6/10) sit side by
side in the same way, each with a dummy of its own width. The comparator's bias devices (MB, MT
twice, M6 twice, all 1/2) sit in one common-centroid line M6 MT MB MT M6 between dummies. End dummies
have their neighbour's width, at most L = 2 um, and all their terminals on their supply, so LVS drops
them and the schematic is unchanged. Substrate taps (ptap1) lie every 3 um under the NMOS groups and
well taps (ntap1, 1 x 1 um) under the PMOS groups, on rails tied to the channel; a gap between two
supply columns that this pitch leaves empty gets a tap at its centre. The OTA's 40 um cascodes have a
ptap column as tall as the row between M1c and M2c, tied to both rails (F36).

Integrator nodes. The tracks of q, p and sum lie next to the upper row, each between vss shields,
with vref above q; the switch clocks have their tracks at the bottom of the channel, so a clock stub
only crosses them, and a supply column separates each switch from the next. The upper row's clock
stubs keep 1 um off the integrator's lines where these come down through the channel (F20).

Labels. The ports in the schematic's order (vdd vss idac vref ibc ibo sel selb rsta rstb s1 s2 pre
cmp) and the nets that benches probe (vth, held, sum, ramp, and the plates of Cs, p and q) are
labelled on their Metal3 tracks in the top cell.

Checks, on 2026-12-22 with `signoff run signoff/simrel_core.toml --only drc,lvs,pex` and `--only
lvs,faults`: the kit's KLayout deck finds no violation; Magic and netgen match 79 devices and 14
ports; the extraction gives 1,506 fF of wiring capacitance (no resistance); the layout fault
layout_ota_gate (the OTA's M2 gated from vref) is caught by lvs. The patches of cs_ci_swap and
cs_ci_swap_update apply to these files, and the swapped core passes DRC and LVS (scratch copy).

Extracted loads (`signoff extract signoff/simrel_core.toml simrel_core`, 2026-12-22): held 37 fF,
ramp 26 fF, idac 22 fF, CA 242 fF and CB 212 fF (8 fF of it between them), q 63 fF, p 57 fF, sum
160 fF, vth 204 fF. CA and CB carry about 20 fF more than with 28.8 um units, because the PCell's
TopMetal1 now comes 0.175 um closer to the shields. CA carries three gap lines and CB two, so CA has
30 fF more; the two half-periods differ by about 0.3%, which the period sums out. Clock coupling onto
the integrator's nodes: q 0.48 fF from s2 and from s2b, 0.29 fF from s1 and 0.27 fF from s1b; sum
0.53 fF from s1 and 0.55 fF from s1b; o2 to vth 0.12 fF.

Block runs on the extracted core (`signoff sim signoff/simrel.toml ota_loop sci_update jitter --corner
tt,ss_cold,ff_hot -j 1`, 2026-12-22, 3 min 15 s of wall time on one thread):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| ota_loop dc_gain_db | 59.7 | 58.5 | 56.9 |
| ota_loop ugf_khz | 599 | 779 | 521 |
| ota_loop pm_deg | 83.5 | 80.4 | 82.6 |
| sci_update ratio, ratio2 | 0.983, 0.978 | 0.993, 0.971 | 0.766, 1.083 |
| sci_update share_ts1u | 0.958 | 0.889 | 0.907 |
| sci_update vpk_offset_mv | -0.02 | -0.10 | 1.21 |
| jitter g_share | 0.929 | void | 0.872 |
| jitter period_jitter_pct | 0.0211 | void | 0.0232 |

The OTA keeps its schematic gain (59.7 dB at tt); its unity gain falls from 659 kHz on the schematic
to 599 kHz at tt, because vth carries 204 fF more. At ff_hot the held cap leaks over the 15 us windows,
which lowers ratio there (see "The integrator's transfer and the threshold"). The jitter run at
ss_cold is void: its operating point did not converge on the extracted core (F21). The same bench on
the schematic at ss_cold gives 0.0317 % (`--schematic`, same day).

Whole circuit on the extracted core (`signoff sim signoff/simrel.toml osc --corner tt --at code=254
--samples 0 -j 1`, 2026-12-22, DAC and latch as schematic): 131.83 kHz at code 254 (-0.19% from
nominal; func_typ limit 5%), 6.94 uA of supply current. With 28.8 um units the same run gave 129.33 kHz
(-2.08%). The smaller unit takes 0.24 pF out of each timing cap, and the wiring grew by 20 fF
(see above), so about 0.22 pF net. The run took 645 s on one thread for 118,048 timepoints.

## Extracted against schematic

The schematic no longer carries wire loads, so a `--schematic` run shows what extraction adds. Runs on
2026-12-22: the extracted figures are from the sign-off run of commit 27f351e, the schematic ones from
`signoff sim signoff/simrel.toml BENCH --corner C --schematic` at the same commit.

| Figure | Schematic | Extracted | Why it moves |
|---|---|---|---|
| f at tt, code 254 | 134.73 kHz | 131.08 kHz (-2.7%) | 0.24 pF of wiring on each timing cap and the held net; the 28.45 um unit takes up most of it against nominal |
| OTA unity gain, tt / ss_cold / ff_hot | 685 / 873 / 603 kHz | 599 / 779 / 521 kHz | vth carries 204 fF of wiring |
| OTA DC gain | 59.7 / 58.5 / 56.9 dB | 59.7 / 58.5 / 56.9 dB | |
| comparator delay at code 254's slope | 45 / 43 / 49 ns | 114 / 111 / 121 ns | wiring on the comparator's internal nodes; the loop trims the delay out |
| comparator input noise with the OTA's | 151 / 188 / 157 uV | 95 / 102 / 90 uV | the same wiring narrows the noise bandwidth |
| period jitter (row jitter254) | 0.027 / 0.032 / 0.029% | 0.021 / 0.024 / 0.023% | the comparator's noise above |
| update moved in a 1 us window | 0.96 / 0.90 / 0.92 | 0.96 / 0.89 / 0.91 | |

Against the README's previous table (the first cut's schematic, commit 17c9a10) several rows moved by
more than 0.5%, but the circuit changed as well as the netlist, so each move has more than one cause.
f at every corner moved by the extraction above and by the DAC's new reference leg (I_DAC(254) 1.578 uA
against 1.5875 at tt). psens fell at ss_cold from 0.519 to 0.106 %/V through the DAC's regulated
cascode. The supply current rose from 6.1 to 7.0 uA with the OTA's 1 uA tail. Drift at code 182 rose
from 20.6 to 44.9 ppm/C; we have not separated the DAC's leakage replica, which acts at 70 C, from the
extraction, and both are candidates. Jitter fell with the comparator's noise bandwidth.

## Budget as built

Against the architecture's budget table. The run of each figure is named (`signoff sim signoff/simrel.toml
BENCH --corner C`, or the sign-off run of the README); rows without a date are from 2026-12-21 on the
schematic.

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
| OTA DC gain | >= 60 dB at every corner | 59.98 dB tt, 58.76 ss_cold, 57.18 ff_hot (extracted core, ABBA lower pair, 2026-12-22) | ota_loop | no (listed) |
| OTA phase margin | >= 60 deg | 80 to 84 deg with unity feedback (a lower bound), unity gain 521 to 779 kHz (extracted core) | ota_loop | yes |
| integrator transfer | G_eff >= 0.8 G at every corner | 0.81 (ss_cold) to 0.93 (tt) of G in a 0.74 us window, so G_eff = 0.29 to 0.34; a 1 us window moves 0.89 to 0.96 (extracted core, 2026-12-22) | jitter (g_share), sci_update (share_ts1u) | yes |
| threshold ripple | vth within 1 mV over a settled period | 4.75 mV at tt, code 254: a 3 to 4 mV dip at each flip from the comparator's M2 (startup, extracted core, gated held path, 2026-12-22) | startup (vth_span_mv) | no (listed) |
| settled peak offset | V_OS <= 2 mV at every corner, <= 3 ppm/C of drift | 0.31 tt, -0.61 ss_cold, 2.21 ff_hot mV (model_codes, extracted core and latch, 2026-12-23); 2.1 ppm/C (scratch model_core runs at 0, 27, 70 C) | model_codes (settled_peak_offset) | no at ff_hot (listed) |
| drift 0 to 70 C, as-built aim | <= 15 ppm/C; I_DAC(182) <= 5 ppm/C | drift182 13.4 ppm/C; I_DAC(182) -3.9 ppm/C at tt (DAC schematic, extracted core, 2026-12-23) | drift, dac_dc (dac_drift182) | yes |
| integrator noise per update (C2) | w <= 0.26 mV with v_cmp = 0.15 mV and G_eff = 0.33 (from v_cmp^2 + w^2/G <= 0.42^2 mV^2) | w = 0.097 mV (w_s1 0.095, G v_cs 0.025; schematic, tt, 2026-12-22) | jitter tt | yes |
| update window T_s | 0.5 to 1.2 us | 779 to 942 ns | latch_seq | yes |
| dead time | 10 to 50 ns, >= 5 ns | 24 to 36 ns at the latch; 26 ns at the pump gates (osc tt) | latch_seq, osc | yes |
| area | core <= 0.05, latch <= 0.01, DAC <= 0.06, top <= 0.13 mm2 | core 0.0528, latch 0.0216, DAC 0.0582, top cell 0.2134 mm2 as drawn | make layout, 2026-12-23 | DAC yes; core, latch and top no (listed) |

The jitter bench now measures G_eff in its own deck with a one-update transient, so the update term
uses the loop's real gain. Its DAC term (the reference path's current noise integrated over a period)
is 0.026% at every corner, about as large as the row's comparator and integrator figure, and is printed
beside it with the total.

## Simulation cost of the whole-circuit benches

The first cut's sign-off spent about 405 CPU-minutes on simulation, against 200 for all of CI with the
extracted core. A whole-circuit period costs 9 to 11 CPU-s on the schematic at trtol=0.5, which is
1,790 to 1,980 timepoints at about 5 ms each, and most of it goes to the latch's edges (F12). The
latch that would cut that by a fifth raised psens and is not taken, so a period still costs what it
did, well above the 5 CPU-s that the extracted core allows.

What changed is the number of periods. The settle windows now follow the settle row's worst figure
(2.8 periods at ss_cold, code 254) rather than a flat 40. The first cut's 58-period osc run at tt,
code 254 reads 132.2843 kHz after 12 periods of settling, 132.2853 kHz after 16 and 132.2854 kHz after
20 to 44, so osc and drift settle for 16 periods before their 10 measured ones. psens settles for 20
periods after en and 12 after the supply step: in the psens run at ss_cold the frequency is within
about 1 ppm of its final value from period 20 after en and from period 15 after the step. With the
new windows psens at ss_cold reads 0.518662 %/V, against 0.51862 %/V in the sign-off run of 17c9a10,
psens at tt 0.253143 against 0.25313 %/V, drift 20.6101 against 20.607 ppm/C, and osc at tt, code 254
gives 132.285 kHz, 26.0206 ns, 6.10773 uA and 3746.23 ns as the 58-period run did (freq_err_pct
0.155423 against 0.155527).

| bench | periods a run, before | after | CPU-s a period | timepoints a period | CPU-min in a sign-off, before | after (estimate) |
|---|---|---|---|---|---|---|
| osc (17 runs) | 58 | 31, then 21 (attempt 3) | 10.8 | 1,940 | 206 | 111, then 76 |
| psens (3 runs) | 108 | 87 | 8.9 | 1,790 | 51 | 41 |
| drift (3 temperatures) | 3 x 45 | 3 x 31, then 3 x 21 | | | 21 | 15, then 10 |
| startup (6 runs, and 6 more in the cs_ci_swap fault) | 84 | 84 | 10.0 | 1,980 | 80 + 80 | 80 + 80 |
| powerup (3 runs) | 20 us + 24 | unchanged | | | 8 | 8 |

The per-period figures are from runs on 2026-12-22 (schematic, `signoff sim signoff/simrel.toml BENCH
--corner C --at code=N --samples 0 -j 1`): osc at tt, code 254 (294.5 CPU-s, 52,917 points for 27
periods), psens at ss_cold (782.2 CPU-s, 157,252 points) and startup at tt, code 254 (843.7 CPU-s,
167,140 points). The estimate scales each bench's share of the first cut's sign-off by its periods, so
the sign-off comes to about 290 CPU-minutes, still over 200. The startup bench and the cs_ci_swap fault,
whose 84 periods are fixed by the settle row, are now more than half of it.

In the sign-off run of commit 27f351e (2026-12-22, fresh clone, 8 cores) the spec check of
simrel.toml took 4,509 s of wall time, but for its first hour it shared the machine with a second,
stray run of the same configuration, so that time is not a clean measure. Its faults check then ran
dac_bit_units (caught, step_max 1.80 to 2.34 LSB) and cs_ci_swap_update (caught, ratio 3.9 to 5.3) in
under 90 s each; cs_ci_swap reruns the 84-period startup bench at every corner, about 15 CPU-minutes a
run on the extracted core. Estimated from the per-period costs, the whole CI needs about 375
CPU-minutes (spec about 275, faults about 100), against the 200 that a 2-core machine allows; on this
8-core machine it fits CI's 120 minutes. signoff splits its cores evenly between the three faults, so
cs_ci_swap's six startup runs went two at a time, about 20 minutes a round. .ci/run therefore gives
signoff twice the machine's cores, which lets them go in two rounds; the whole-circuit benches' time-out
is 60 minutes because their runs then share the cores. .ci/run prints the measured CPU sum at its end.

## The DAC's reference leg: drift, the second DC state and the cost of extraction

### The reference leg as it stands

iref (1 uA) enters MN1, ten fingers of 1/40 um. MN2 is four fingers of the same size (3.98/40 um in
all) and sinks 0.4 uA from the PMOS reference diode, 64 units of 0.8/40 um (MPR, cascoded by MPRC on
vcp), whose gate line vbp feeds every DAC unit, the bias legs and the start-up aid. MN2C cascodes MN2,
and a PMOS pair (MN2P on nx1, MN2Q on nx2, 0.5/8 um each, NMOS mirror load MN2M/MN2N) drives its gate
so that nx2 follows nx1. The pair's tail is two DAC units on vbp. The 96 fF from ng2 to vdd stays the
loop's dominant pole.

| Device | Was | Is | Why |
|---|---|---|---|
| MN2 | 1.02/40 um, 1 finger, 0.1 uA | 3.98/40 um, 4 fingers, 0.4 uA | dilutes the gate leakage of vbp |
| MPR, MPRC | 16 units | 64 units | ratio to MN2 |
| MN2C | 1/1 um | 16/1 um, 16 fingers | current and a lower Vgs (headroom for the pair) |
| MN2A, MN2T | single-ended amplifier and its trickle | removed | nx2 sat 23 to 33 mV under nx1 |
| MN2P, MN2Q, MN2M, MN2N | none | PMOS pair and NMOS mirror | nx2 held at nx1 |
| MN2LC | cascode of the amplifier's load | removed | the pair's offset does not depend on its tail |
| XMLD | 4/1 um, 8 fingers | 16/1 um, 32 fingers | four times the leg's current |

The DAC draws 0.28 uA more than before (dac_dc idd_ua 3.87 uA at tt against 3.59), so idd254 should
be near 7.26 uA (osc was not rerun). The reference diode adds 48 units, about 1,540 um2 of gate, to
the DAC's area.

### Temperature drift (G1)

#### Where the drift came from

We split I_DAC(182) of the landed DAC with ammeters in every branch that meets vbp or nx2 (scratch
DC runs of simrel_dac alone, code 182, idac at 0.3 V, 1.2 V, tt, 2026-12-22). The DAC's own ratio
I_DAC / I(MPR) held within 1e-4 from 0 to 70 C, so the whole drift sits in the reference current.

| Part of I(MPR), 0 to 70 C | ppm of I(MPR) |
|---|---|
| MN2 (nx2 23.5, 27.3, 33.0 mV under nx1 at 0, 27, 70 C) | -1,731 |
| PMOS gate leakage into vbp (2.03 to 2.22 nA) | -1,897 |
| start-up aid's off current through MAP and MAQ (7 to 146 pA) | +1,397 |
| leakage replica XMLD (0.8 to 12 pA) | -110 |
| I(MPR) in all | -2,362 |
| I_DAC(182) | -2,411 (box 34.9 ppm/C) |

So the "other loads" of vbp take a net -610 ppm, but as the sum of two large parts of opposite
sign. The gate leakage grows by 9 % over the range at tt and 25 % at ff, almost linearly, while
the aid's off current grows exponentially, so their sum bows. Note that the aid's off current is
not a channel leak that a stack can stop: MAQ (0.15/10 um) leaks 146 pA at 70 C, 0.15/40 um still
67 pA, and a source lifted 24 mV by a diode cut it by only 1.5 (a slope of about 65 mV for each
factor of e, which points at the narrow device's edges).

#### Attempts

Each figure is the box drift of I_DAC(182) from the scratch sweep (0, 10, 20, 27, 40, 50, 60, 70 C;
ss at 1.08 V, tt at 1.2 V, ff at 1.32 V), signed by I(70) - I(0).

| Attempt | tt | ss | ff |
|---|---|---|---|
| landed design | -34.9 | -23.6 | -56.9 |
| 1. PMOS pair only, 0.1 uA leg | -21.0 | -3.9 | -46.4 |
| 2. pair, MN2 at 0.95 um plus a 0.15/120 um device, a PMOS off-leak replica (48 fingers of 0.15/1 um) cancelling the aid's | -2.9 | +88.6 | -252.8 |
| 3. pair, 0.4 uA leg, fingers 1 um | -5.6 | +2.6 | -17.7 |
| 4. as 3 with the pair at 0.5/8 um, MN2C at 16/1 um, no tail cascode, XMLD x4 | -5.3 | +2.4 | -17.5 |
| 5. as 4 with MN2's fingers at 0.995 um (built) | -3.9 | +5.3 | -17.1 |

Attempt 2 meets the row at tt by two trims that this kit's models do not hold over process: a
narrow NMOS gains current with temperature against a 1 um finger at tt (0.5 % of width moves the
mirror by about 1.4 ppm/C) but loses it at ff, and the PMOS off-leak has a steeper temperature law
than MAQ's. We dropped it. Removing the gate leakage outright needs a servo that supplies vbp's
gate current from outside the reference leg (a replica of MPR compared with a copy of MN2, driving a
sink on vbp). Worked by hand, its sense node has no room at ss_cold between vbp (0.62 V) and the
copy's cascode, so we took the simpler route of diluting it: at 0.4 uA the leakage is 0.55 % of the leg instead of 2.1 %.

Attempt 3 first raised dac_psens at ss_cold to 0.138 %/V (0.160 and 0.116 %/V at the window's
ends, the 2 G included). The pair's output side had only 60 mV of Vsd there (nt2 0.775 V, ng2 0.690 V), and
its body at vdd moved nt2 with the supply, so nx2 - nx1 moved 4.9 mV/V. A longer pair (higher Vsg)
and a wider MN2C (lower Vgs) give it 0.17 V, and nx2 - nx1 now moves 0.75 mV/V.

#### Results

`signoff sim signoff/simrel.toml dac_dc --corner tt,ss_cold,ff_hot --samples 0 -j 1`, the DAC as
schematic, 2026-12-23 (commit d665d5a). The row dac_drift182 (tt only, at least -5, at most 5
ppm/C) holds dac_drift182_ppm_per_c. ss_cold and ff_hot are for information: the specification
states drift at typical process.

| Figure | tt | ss_cold | ff_hot | Before (tt, ss_cold, ff_hot) |
|---|---|---|---|---|
| dac_drift182_ppm_per_c | -3.86 | +5.34 | -17.1 | about -35, -24, -57 |
| dac_psens_pct_per_v (limit 0.1) | 0.064 | 0.069 | 0.076 | 0.060, 0.062, 0.072 |
| i254_ua | 1.568 | 1.572 | 1.561 | 1.578 at tt |
| i182_ua | 1.124 | 1.127 | 1.118 | 1.130 at tt |
| compl_pct (0.3 to 0.7 V) | -0.0033 | -0.0023 | -0.015 | |

Steps over 40 mismatch samples at tt (`signoff sim signoff/simrel.toml dac_dc --corner tt --samples
40 -j 1`, 2026-12-23): step_min 0.757 LSB (sample 26), step_max 1.189 LSB (sample 29), against 0.752
and 1.267 before.

#### Whole-circuit drift

`signoff sim signoff/simrel.toml drift --corner tt --samples 0 -j 1`, extracted core, DAC and latch
as schematic, 2026-12-23: drift182 13.41 ppm/C (limit 150, stretch 50, was 44.9), with 93.388,
93.353 and 93.301 kHz at 0, 27 and 70 C. The frequency falls monotonically, so the box is the end
points.

| Part | ppm/C | Source |
|---|---|---|
| I_DAC(182) | -3.9 | dac_dc at tt, this change |
| settled peak offset V_OS | -6.7 | the review's block runs of the core (model_core at 0, 27, 70 C) |
| ramp leakage | -4.5 | the same runs (leak) |
| C_T | +1.6 | cap_cmim TC1 and the switch junctions |
| sum | -13.5 | against -13.4 measured |

The core is unchanged, so its three parts were not rerun; their sum with the new DAC figure matches
the whole-circuit run within 0.1 ppm/C. The drift is now led by the settled peak's offset (G2).

#### Loop stability and power-up

A 60 mV supply step (1 ns edge) on simrel_dac alone at code 254, idac at 0.3 V (scratch transient,
2026-12-23), ss at 0 C (1.08 to 1.14 V), tt at 27 C (1.14 to 1.26 V) and ff at 70 C (1.26 to 1.32 V):
nx2 - nx1 sits flat at -5.47, -5.04 and -5.51 mV before the step, jumps by 38 to 82 mV through the
edge's coupling, comes back with its largest undershoot 0.13 to 0.29 mV at 3.5 to 4.4 us, and I_DAC ends
within 0.01 % of its value before the step (1,572.0 to 1,572.1, 1,568.0 to 1,568.1 and 1,560.8 to
1,560.9 nA). There is no relaxation cycle as in F15.

`signoff sim signoff/simrel.toml powerup --corner ss_cold --at code=254 --samples 0 -j 1`, 2026-12-23,
extracted core: c1_powerup 1.20 periods (limit 3, was 1.43), c1_powerup_running 9 edges (at least 8).
ss_cold was the tightest corner of both rows. The 0.4 uA leg slews vbp four times faster.

`signoff sim signoff/simrel.toml psens --corner ss_cold --samples 0 -j 1`, 2026-12-23, extracted
core: psens 0.088 %/V (limit 0.5, was +0.106), r9_psens_resolution 0.032 %/V (limit 0.05), f_lo
119.18 kHz. At tt (`signoff sim signoff/simrel.toml psens --corner tt --samples 0 -j 1`, 2026-12-23,
extracted core), where the sign-off run had its largest figure, psens is -0.188 %/V (was -0.199) and
r9_psens_resolution 0.016 %/V (limit 0.05, was 0.0002). ff_hot was not rerun.

`signoff sim signoff/simrel.toml jitter --corner ss_cold,tt --samples 0 -j 1`, 2026-12-23, extracted
core: jitter254 0.0239 % rms at ss_cold and 0.0212 at tt, as before. The DAC's own term (reference
path noise over a period, printed beside it) is 0.0228 % at both, against 0.026 before.

### The second DC state (G4)

The review solved an operating point with vbp at 0.905 V, the ibo pin at 0.20 V and 2.05 uA of
supply. We did not get that solution from a `.op` of the whole circuit at tt (extracted core,
codes 0, 1 and 182, en low and high), with the default start, with `.nodeset` of vbp and ibo (with
and without ng2 and nx2 at 0 V), or with gmin or source stepping forced: every run gave vbp = 0.806
V. The DAC with the core and no latch (the core's controls tied low, or in the en-low state) gave
0.787 to 0.807 V. All of these were scratch runs on the landed DAC, 2026-12-23.

To look for every state along vbp, we held vbp through 1 Ohm and swept it from 0.6 V to vdd: each
sign change of the holding current is a DC state. The landed DAC and the new one each give exactly
one, at 0.806 V, for codes 0, 1 and 182 with en low and with en high (scratch sweeps, tt). At 0.90 V
the circuit draws 1.65 uA with ibo at 0.23 V, close to the review's figures, but there the aid pulls
0.8 uA (1.1 uA with the new leg) out of vbp, so it is not a state. We could not find how the
review's solution arose, so we started the circuit from it.

benches/dac_state.sp makes the same check with the rest of the circuit attached (`signoff sim
benches/dac_checks.toml dac_state --corner tt --at code=0,1,182 --samples 0 -j 1`, 2026-12-23, new
DAC, extracted core): one state at codes 0 and 1 (vbp 0.806 and 0.800 V, 6.64 and 6.84 uA). At code
182 its operating point with en high did not converge (the oscillator has no DC state there), so
that code rests on the scratch sweep above. The three runs took 590 CPU-s.

benches/dac_restart.sp starts the whole circuit from that state: `.ic` holds vbp at vdd - 0.295 V and
ibo at 0.20 V, en is high from t = 0, code 182 (`signoff sim benches/dac_checks.toml dac_restart
--corner tt,ss_cold,ff_hot --at code=182 --samples 0 -j 2`, 2026-12-23, new DAC, extracted core).
The clock starts at every corner, so the aid needed no change.

| Corner | vbp at 10 ns (V) | first phi2 edge (us) | in nominal periods | second, third edge (us) | third period (us) |
|---|---|---|---|---|---|
| tt | 0.905 | 9.83 | 0.93 | 19.28, 29.58 | 10.30 |
| ss_cold | 0.784 | 11.00 | 1.04 | 21.31, 32.66 | 11.35 |
| ff_hot | 1.017 | 6.12 | 0.58 | 15.02, 24.44 | 9.42 |

The nominal period at code 182 is 10.57 us. The first tt row used vbp held at 0.905 V, which is
vdd - 0.295 V at 1.2 V. A first try held 0.905 V at every corner, which at ff_hot (1.32 V) is
a normal bias, not a starved one. It started at 4.99 us there and at 15.64 us at ss_cold.

### Cost of a unit-by-unit DAC (H1)

We took the deck of `signoff sim signoff/simrel.toml osc --corner tt --at code=254` (extracted
core, landed DAC and latch as schematic), added `rusage all`, and ran it with ngspice on one thread
twice: once with the merged DAC and once with a DAC written by a small generator (kept out of the
project) that splits every bit's source and cascode, and MPR and MPRC, into single units on the
shared strap nodes, and adds 100 dummy units (0.8/40 um, every terminal on vdd). The split DAC has 699
devices against 75, the whole circuit 900 against 276. The run is 21 nominal periods (161 us),
2026-12-22.

| DAC | devices in the circuit | CPU-s (analysis) | timepoints | CPU-s a period | timepoints a period | ms a timepoint |
|---|---|---|---|---|---|---|
| merged (today) | 276 | 253.0 | 60,248 | 12.0 | 2,869 | 4.2 |
| unit by unit | 900 | 1,114.1 | 60,258 | 53.0 | 2,869 | 18.5 |

The units leave the step control alone (the same timepoints, 30 % rejected in both) and make every
timepoint 4.4 times dearer, more than the 3.4 the review estimated from the device count. The next
step starts from 12 and 53 CPU-s a period.

## The held path, the settled peak offset, the threshold ripple and the OTA's pair

### The held path and the flip, as built

Each timing cap now reaches Cs through its own update switch. The path is the cap, a 1/0.13 um
transmission gate on s1 (the latch raises s1 only in the true update window), a small middle node (ha
or hb), the 0.3/0.13 um held select, and then P of Cs. The shared node is P itself, which s2 returns to
vref every cycle. The held cap's reset therefore never reaches P, and P never meets a held cap from
0 V. The integrator's own P switch (S1a) is gone, so the transfer still passes two switches in series,
as before.

The cap that stops at a rising sel is now cut off by NMOS switches whose gate is a local complement of
sel (selbn, from a 1/0.13 um NMOS and a 0.3/0.13 um PMOS in simrel_tcap). The latch's selb falls one
driver delay after sel rises, and in that overlap the NMOS switches of both caps were on at once, so
the stopping cap shared charge with the fresh one through idac, the ramp net and the old held net. The
skewed inverter switches early on a rising sel, so the stopping cap is cut off first. The PMOS switches
keep the latch's selb. At a falling sel the order was already right.

| Net | What it connects | Level between updates |
|---|---|---|
| ca, cb | timing caps, now core nets (sci_update and jitter read the held level here) | ramp or held peak, reset to 0 V |
| ha, hb | update switch to held select, 11 and 15 fF extracted | follows P while its cap is held, else keeps the last level |
| p | plate P of Cs and both held selects (81 fF extracted, the old held net's wiring included) | vref from s2 |
| selbn | NMOS gates of CB's steering and ramp select and of CA's held select | logic |

### Where the offset came from

V_OS is the model's settled peak offset, fitted from the updates of benches/model_core.sp (the core and
the latch, with the loop opened at the latch's input). We split it by runs on scratch copies of that
deck, each with one part taken out of the extracted netlist of the core as it stood, and we probed the
held cap's voltage around each flip (deck and netlist from `signoff sim signoff/simrel.toml model_codes
--corner tt --samples 0 -j 1`, 2026-12-22, extracted core, DAC and latch as schematic).

| Scratch copy at tt | V_OS (mV) | Share (mV) |
|---|---|---|
| as it stood | 5.68 | |
| the comparator's vth input through an ideal buffer (no kick on vth) | 5.69 | 0.0 |
| every integrator switch ideal (no injection on P, Q or sum) | 5.95 | -0.3 |
| the held net's 37 fF of wiring removed | 3.92 | 1.8 |
| selb replaced by an ideal complement of sel (no overlap at the flip) | 2.88 | 2.8 |
| both of the last two | 0.71 | 5.0 together |
| a real skewed inverter for the NMOS gates, as now built | 2.77 | |
| that inverter and no held-net wiring | 0.56 | |

The two large parts are both charge that the held cap loses at the flip. Probed on CB at tt, its
voltage fell 6.9 mV within 5 ns of a rising sel (0.5941 to 0.5872 V). The held net from 0 V explains
about 2.2 mV of this and the overlap the rest. At a falling sel CA lost only 2.2 mV. The comparator's
kick does move vth at the flip, but it leaves no lasting change once the OTA has restored vth, so it
adds nothing to V_OS. What remains is mostly the OTA's systematic offset (the summing node sits 0.4 to
0.7 mV above vref before each update in the same run).

We split each update as well, into the change of vth from the trip to the start of s1, across the s1
window and from the end of s1 to the next trip. At a held peak equal to vref these were 0.01, 1.27 and
1.04 mV, so the flip itself contributes nothing.

### Results

`signoff sim signoff/simrel.toml model_codes --corner C --samples 0 -j 1` (2026-12-22, extracted core,
DAC and latch as schematic, the netlist of commit 7508a4f). V_OS is printed as v_os_mv and held by the
project row settled_peak_offset at 2 mV.

| Corner | V_OS before (mV) | V_OS after (mV) | G_EFF after | C_T after (pF) |
|---|---|---|---|---|
| tt | 5.68 | -0.05 | 0.339 | 9.98 |
| ss_cold | 2.9 | -0.88 | 0.306 | 10.97 |
| ff_hot | 8.2 | 1.00 | 0.333 | 9.00 |

On the schematic at tt V_OS went from 3.26 to 0.47 mV (`--schematic`, same day). The model's G_EFF
fell from 0.41 to 0.34 at tt. The fit through alternating peaks used to see the larger loss of the cap
that stops at a rising sel as a steeper slope. The jitter bench's own one-update run, which has no
flip, gives g_share 0.82 to 0.94 (below).

Drift. The scratch deck of the tt run, with its header at 0, 27 and 70 C (ramp current and leakage kept
at their 27 C values), gives V_OS = 0.018, -0.053 and -0.071 mV. V_OS then moves 0.089 mV over 0 to
70 C, about 2.1 ppm/C of f by the box method, against the 3 ppm/C budget. The design review's figures
for the old core were 5.59, 5.68 and 5.88 mV, about 6.9 ppm/C.

Block runs: `signoff sim signoff/simrel.toml ota_loop sci_update cmp_step --corner tt,ss_cold,ff_hot
--samples 0 -j 1` and `signoff sim signoff/simrel.toml jitter --corner tt,ss_cold,ff_hot --samples 0
-j 1` (2026-12-22, extracted core, the jitter run with the bench change below).

| Figure (row) | tt | ss_cold | ff_hot |
|---|---|---|---|
| sci_update ratio, ratio2 (r1_update_sign) | 1.001, 0.956 | 1.020, 0.939 | 0.852, 1.053 |
| sci_update share_ts1u | 0.978 | 0.911 | 0.936 |
| sci_update vpk_offset_mv | -0.23 | -0.42 | 0.92 |
| cmp_step delay_ns | 116.2 | 112.8 | 123.4 |
| cmp_step recovery_ns (r2_cmp_recovery) | 29.8 | 30.0 | 28.3 |
| ota_loop dc_gain_db | 59.98 | 58.76 | 57.18 |
| ota_loop pm_deg (ota_pm) | 83.6 | 80.5 | 82.7 |
| ota_loop ugf_khz | 593 | 771 | 517 |
| jitter g_share (at least 0.8) | 0.938 | 0.825 | 0.899 |
| jitter period_jitter_pct (jitter254) | 0.0210 | 0.0237 | 0.0229 |

sci_update now reads the held level on cb, because P sits at vref until s1. Its title line says what it
leaves out: CB is loaded from a source, so there is no ramp step and no charge shared at a flip, and
its vpk_offset_mv is not the loop's V_OS.

### Whole-circuit runs

`signoff sim signoff/simrel.toml osc --corner C --at code=N --samples 0 -j 1` and `signoff sim
signoff/simrel.toml psens --corner ss_cold --samples 0 -j 1` (2026-12-22, commit 9983902, extracted
core, DAC and latch as schematic). The "before" column is the README's sign-off run of commit 77c3c77.

| Figure (row) | Corner, code | After | Before |
|---|---|---|---|
| frequency (f254) | tt, 254 | 131.81 kHz | |
| frequency (f254) | ss_cold, 254 | 122.18 kHz | 121.79 kHz |
| frequency (f254) | ff_hot, 254 | 142.33 kHz | 141.43 kHz |
| error against N x 0.52 kHz (func_typ) | tt, 110 / 182 / 254 | -0.17 / -0.19 / -0.21 % | -0.77 to -0.76 % |
| supply sensitivity (psens) | ss_cold | 0.115 %/V | |
| psens resolution (r9_psens_resolution) | ss_cold | 0.022 %/V | |
| supply current (idd254) | tt, 254 | 6.99 uA | 6.98 uA |
| dead time at the pump gates (nonoverlap) | tt, ss_cold, ff_hot, 254 | 27.0, 24.7, 34.0 ns | |
| shortest phase pulse (r2_one_flip) | tt, 254 | 3,758 ns | |

At tt f rose by about 0.6% (func_typ from -0.77 to -0.2%), less than the old V_OS alone (0.95% of
vref). The charge that the held cap lost at a flip went into the fresh cap, so part of it came back in
the next ramp, which the model shows as a C_T that is now 0.3% higher. C_T (vref + V_OS) from the
model's tt parameters falls by 0.62%, which matches the rise in f.

### The threshold ripple (attempt 2 of 3)

The first attempt is under "Threshold ripple (attempt 1 of 3)" below. With the gated held path, startup at tt,
code 254 gives vth_span_mv = 4.75 (`signoff sim signoff/simrel.toml startup --corner tt --at code=254
--samples 0 -j 1`, 2026-12-22, extracted core), against 4.5 to 8.1 mV over both codes and three
corners before. In that run vth dips about 4 mV within 100 ns of each phase edge and is back
within 0.3 mV after about 1.5 us. The same run gives first_edge_periods 0.53 and settle_periods 2.59.

The comparator's kick adds nothing to V_OS, but it is most of the ripple. We measured it in a scratch
copy of model_core in which both trip levels are vref - 5 mV, so the held peaks sit near vref, the
updates nearly vanish and the loop looks settled, and took vth's span over the last period (extracted
netlist of commit 7508a4f, tt).

| Scratch copy | vth span over a period (mV) |
|---|---|
| core of commit 7508a4f | 4.40 |
| the comparator's vth input through an ideal buffer | 2.73 |
| NMOS cascodes (4/0.5 um) over both input devices, ideal 0.75 V bias | 3.97 |
| the same and the 0.9 fF wiring between o1 and vth removed | 3.82 |
| an NMOS clamp (1/1 um) from vdd to o1, gate d1 | 2.73 |

A cascode does little, because the kick does not come through M2's gate-drain capacitance. When the
ramp drops to 0 V at a flip, M1 and with it the mirror turn off, and M2, still on at vth, pulls o1 and
the tail to 0 V within about 100 ns (tail 0.35 to 0.00 V, o1 0.63 to 0.00 V). M2 goes deep into triode
and the charge of its channel comes from vth, about 4 fC, a 3 to 4 mV dip that the OTA restores over
about 1 us. The clamp kept the tail at 0.32 V and took the dip away in that deck, where the latch
follows its own ideal comparator.

The clamp failed in the whole circuit. With M1 off for most of a ramp, d1 rises to 1.17 V, so the
clamp held o1 at 0.78 V, too high for the second stage to switch, and the comparator's output stayed
high. The oscillator then ran at 585 kHz at code 254 (`signoff sim signoff/simrel.toml osc --corner tt
--at code=254 --samples 0 -j 1`, commit 7209a29, extracted core, 2026-12-22), and we removed the clamp.
A clamp level that keeps M2 saturated (o1 above about 0.43 V) leaves little room for the second stage
at 1.08 V, where M5 must pull o2 up against M6 with o1 well below 0.58 V, so we did not try a lower
level in the time we had. The next attempt should keep the tail from collapsing with a second stage
that switches at a higher o1, or give the ramp net a precharge near vth before it meets the
comparator, which D6 also suggests. The 1 mV budget is not met and stays on the pending list.

### The jitter bench's transfer run

With the new core the jitter bench's one-update transient stopped with "timestep too small", at the
first step at tt (node ibc) and at the second core's s2 edge at ss_cold (vdbo#branch). The static core
in the same deck sits at its comparator's trip point, held there by a DC loop through 1 GH, and a
transient cannot hold that point. The failure followed any small change of the netlist (removing the
1 fF couplings of ha and hb, or tying them to p through 1 G, each made it pass), so it is numerical.
The bench now releases the static core's preset before the transient, which moves its comparator off
the trip point. The second core, which is the one measured, is untouched, and g_eff is the same to
four digits as in the passing scratch variants (0.340, 0.299, 0.326).

### The OTA's input pair drawn ABBA

Each lower input device (2.8/5 um) is now two 1.4/5 um halves in the schematic and in the layout. The
lower row places them as dummy, M1a, M2a, M2b, M1b, dummy, with the dummies 1.4/2 um and tied to vss,
so the centroids of M1 and M2 coincide and a linear threshold gradient along the row cancels to first
order. The upper 40/2 um devices and the mirror stay whole, side by side between end dummies, because
splitting the upper devices cost gain in the kit's model (F9). With the halves the OTA's DC gain is
59.97 dB at tt on the schematic (59.5 dB before) and 59.98 dB extracted. Mismatch runs cannot show a
gradient, so the placement is the evidence.

### Layout

The update switches and the local inverter sit in the upper row with the other timing-cap switches.
ha and hb have their own channel tracks at the top next to the upper row, each between vss shields,
and selbn runs with the clocks at the bottom. ca and cb are labelled as probed nets, and s1b is now a
core net shared by the integrator and the timing caps.

| Check (2026-12-22, commit 9983902) | Command | Result |
|---|---|---|
| DRC, LVS | `make layout`, then `signoff run signoff/simrel_core.toml --only drc,lvs` | no violation, match |
| layout fault layout_ota_gate (both halves of M2 gated from vref) | `signoff run signoff/simrel_core.toml --only lvs,faults` | caught by lvs |
| fault cs_ci_swap_update in a patched copy of commit 6fdff0f | `signoff sim signoff/simrel.toml sci_update --corner tt --samples 0 -j 1` | r1_update_sign 5.21, missed, so the fault is caught |

The three fault patches were regenerated against the new files (same slips, clean hunks). cs_ci_swap
applies and is left as the listed miss, not rerun.

The core is now 261.7 x 201.6 um, 0.0528 mm2, over the 0.05 mm2 budget. The upper row starts where
the lower row's stubs end, so the width is the sum of the two rows. The ABBA halves add 12 um to the
lower row and the new switch devices (less the two integrator switches removed) add 8.6 um to the upper
one. We tried the new devices in the lower row and other orders in the upper row, and none was
narrower.

### The settled peak offset at ff_hot with the drawn latch

At every flip one timing cap stops at its peak and the other, reset to 0 V, starts to charge. The
stopping cap must keep its charge until s1 connects it to Cs, so its steering and ramp select switches
have to open before those of the fresh cap close. At a rising sel the fresh cap is CA, whose NMOS
switches (XSAn, XMAn) take sel itself, and the stopping cap is CB, whose NMOS switches (XSBn, XMBn)
take selbn, the local inverter in simrel_tcap. This break-before-make holds only while sel rises fast
compared with that inverter. The drawn latch makes sel's rising edge at the core about 2.5 times slower
than the schematic latch without wiring does, so CB shares charge with CA through idac and ramp for
longer, and the held peak is about 1.5 mV lower when s1 starts. That is the 1.8 mV V_OS rise at ff_hot.

#### Runs

All runs are from 2026-12-23 on commit a055273 ( extracted core, DAC as schematic, latch
extracted unless the table says otherwise). V_OS is model_codes' v_os_mv.

| Command | Latch | V_OS (mV) |
|---|---|---|
| `signoff sim signoff/simrel.toml model_codes --corner ff_hot --samples 0 -j 1 --out build/vos1` | drawn, extracted | 2.21 |
| `signoff sim signoff/simrel.toml model_codes --corner tt,ss_cold --samples 0 -j 1 --out build/vos2` | drawn, extracted | 0.31 tt, -0.61 ss_cold |
| `signoff sim build/exp/nolatch.toml model_codes --corner ff_hot --samples 0 -j 1 --out build/vos_nolatch` | schematic, no wiring | 0.40 |
| `signoff sim build/exp/oldlatch.toml model_codes --corner ff_hot --samples 0 -j 1 --out build/vos_oldlatch` | 2d0eba0, estimated wire loads | 0.99 |

For the probes and the candidate fixes we copied each run's `core/model_core.sp`, saved more nets (ca,
cb, selb, selbn, idac, s1, s2, p, ha, hb, xd, x) and pointed it at a copy of the run's `cells.spice`,
edited where a table says so. Each copy ran alone with `ngspice -b`, and V_OS was fitted with
`core_params` from model/params.py on the run's own leakage figures, exactly as the bench does. The
unedited copies give the bench's values again (2.210, 0.305 and -0.607 mV), so the extra probes change
nothing.

#### Where the offset is made

The bench fits each vth update against the ramp's peak at the sel edge. Fitting the same updates
against the held cap's voltage when s1 starts splits V_OS into the flip (peak to s1) and the transfer
(s1 onwards). The transfer part is the same for every latch, so the whole difference comes from the
charge the held cap loses at the flip.

| ff_hot, scratch copy | V_OS against the peak (mV) | against the held cap at s1 (mV) | CB lost at a rising sel (mV) | CA lost at a falling sel (mV) |
|---|---|---|---|---|
| latch drawn, extracted | 2.21 | -1.17 | 3.45 | 0.48 |
| latch as schematic, no wiring | 0.40 | -1.23 | 1.91 | 0.78 |
| latch of 2d0eba0 | 0.99 | -1.17 | 2.41 | 0.81 |

The loss is taken from the ramp's peak at the sel edge to the held cap at the start of s1. The bench's
two trip levels put CB's peak (vref - 10 mV plus the comparator's overshoot, 0.6016 V) near the rest
point, so its fit follows CB's loss at the rising sel closely. A line through the two peaks, each less
its own loss and the transfer part, crosses zero at 0.6022 V, which is the 2.21 mV of the bench.

The rising flip of the extracted run at ff_hot (the fourth sel edge, times from sel at vdd/2) shows the
overlap. Both CA's NMOS switches and CB's NMOS switches conduct from about -1 ns to +0.5 ns.

| t (ns) | sel (V) | selbn (V) | idac (V) | cb (V) | ca (mV) |
|---|---|---|---|---|---|
| -2 | 0.167 | 1.325 | 0.6047 | 0.60129 | -0.15 |
| -1 | 0.366 | 1.319 | 0.5931 | 0.60142 | 0.1 |
| -0.5 | 0.513 | 1.236 | 0.5400 | 0.60081 | 1.1 |
| 0 | 0.660 | 0.817 | 0.2586 | 0.59896 | 4.1 |
| 0.5 | 0.810 | 0.040 | 0.0065 | 0.59803 | 6.3 |
| 3 | 1.312 | 0.000 | 0.0084 | 0.59815 | 7.4 |

s2 falls 1.9 ns and s1 rises 17.8 ns after the edge, so CB sits at 0.5981 V, 3.3 mV under the highest
level it reached, when the update starts. The falling sel is not a problem. There CA's NMOS switches
open with sel, CB's NMOS switches close late on selbn's weak pull-up, and the PMOS pair overlaps only
while both gates sit below about 0.3 V.

#### Why sel is slow

sel is the inverter of xd, and xd is the output of the dead-time detector on x (XXD1n is 0.15/4 um). xd
follows x's slow ramp and falls over about 25 ns in the extracted latch, which carries 18.8 fF of
wiring on xd. sel's driver then spends some ns in its linear region, and selbn, whose input is sel,
switches late. The window runs from sel passing 0.3 V to selbn falling below 0.3 V, roughly the time in
which both NMOS pairs conduct.

| Scratch copy | Corner | sel 10-90% (ns) | xd 90-10% (ns) | window (ns) | CB loss, peak to +10 ns (mV) |
|---|---|---|---|---|---|
| latch drawn, extracted | ff_hot | 3.65 | 24.7 | 1.57 | 3.30 |
| latch as schematic, no wiring | ff_hot | 1.48 | 8.2 | 0.76 | 2.08 |
| latch of 2d0eba0 | ff_hot | 2.29 | 14.5 | 1.06 | 2.58 |
| extracted, latch wiring on sel and selb removed (64.5 fF) | ff_hot | 3.19 | 24.0 | 1.37 | 3.05 |
| candidate A below | ff_hot | 0.62 | 24.4 | 0.37 | 1.64 |
| latch drawn, extracted | tt | 3.70 | 18.7 | 1.77 | 1.81 |
| latch drawn, extracted | ss_cold | 4.16 | 16.0 | 2.18 | 0.92 |

Taking the wiring of sel and selb out of the extracted latch moves V_OS from 2.21 only to 1.82 mV, so
the load on sel is the smaller part and xd's slow edge the larger one. At ss_cold the same window costs
little, most likely because the switches' thresholds are higher there and they conduct less in it. Note
that taking only xd's wiring out (18.8 fF) broke the bench's sequence at ff_hot (trips and sel edges no
longer alternate). There sel gave a runt at every falling edge. Its first fall kicked xd back down
through the sel driver's gate-drain capacitance (xd went 0.47, 0.37, then 0.99 V within 2 ns), so sel
rose again for about 2 ns. The drawn wiring on xd damps that kick. Candidate A below takes the sel
driver's gate off xd, so the kick lands on xf, which an inverter drives hard. In the runs of A in this
bench sel made exactly one edge a flip at every corner.

#### Candidate fixes (scratch netlists, no layout)

A, in the latch. Two inverters between xd and the sel driver, so sel is driven by a sharp edge. In the
copy of the extracted latch the gates of the sel driver (XXS1p, XXS1n) moved from xd to xf, and we
added

```
XNE1p xe xd vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XNE1n xe xd vss vss sg13_lv_nmos w=0.15u l=0.13u
XNE2p xf xe vdd vdd sg13_lv_pmos w=0.9u l=0.13u
XNE2n xf xe vss vss sg13_lv_nmos w=0.45u l=0.13u
```

with no wiring on xe and xf. With 5 fF on each of them V_OS at ff_hot is 0.10 mV against 0.12 mV.

B, in the core. sel buffered in simrel_tcap by two inverters (0.6/0.3 um, then 1.8/0.9 um) into sell,
which gates every switch that took sel and drives the selbn inverter. A local PMOS complement selbp
(1/0.3 um, so it rises early) replaces the latch's selb on XSAp, XMAp and XHBp. We added 20 fF on sell
and on selbp for their wiring.

| Corner | V_OS now (mV) | A (mV) | B (mV) | T_DEAD now, A, B (ns) | G_EFF now, A, B |
|---|---|---|---|---|---|
| tt | 0.31 | -0.54 | -1.28 | 34.8, 32.5, 34.8 | 0.348, 0.340, 0.339 |
| ss_cold | -0.61 | -0.91 | -1.36 | 34.8, 31.7, 34.7 | 0.322, 0.311, 0.315 |
| ff_hot | 2.21 | 0.12 | -0.60 | 41.6, 39.7, 41.5 | 0.341, 0.329, 0.325 |

Both meet the 2 mV row at every corner. We would take A. It centres V_OS (-0.91 to 0.12 mV), adds four
small devices to the latch and leaves the core and its ports as they are. It shortens the model's
T_DEAD by 2 to 3 ns, most likely because xd now drives one small gate in place of the sel driver. B
makes the core's break-before-make independent of the latch's edges, but it pulls tt and ss_cold to
-1.3 mV and changes the core's layout. With A and with B the bench's sequence held at the three corners
(the fit checks that trips and sel edges alternate, that every update follows its flip and that the
first flip is skipped).

With A, CB still loses 1.25 mV at ff_hot between its peak and s1 (0.73 mV for CA). What is left of the
fit against the held cap belongs to the transfer itself, which the core notes put mostly on the OTA's
offset. It is -1.2 mV at ff_hot in every variant, -1.3 to -1.5 mV at tt and -0.6 to -0.7 mV at ss_cold.

As a check that the bench's weighting does not hide the fix, we ran the scratch copies with both trip
levels at vref, so both caps peak at the same level, and took the rest level from each update as p +
update / G_EFF. The mean over the last pair of flips is 1.73 mV for the extracted latch and -0.18 mV
with A (ff_hot). The loop therefore settles within 0.5 mV of the bench's figure, and A holds there too.

#### Not done

Neither candidate is drawn, and no whole-circuit row was run on them. latch_seq, nonoverlap and the
latch's own checks still have to be run once A is in spice/simrel_latch.spice and the layout. The
latch's drawn xe and xf will add wiring, and the 5 fF check above suggests that this matters little. A
runt on sel (above) must be looked for in latch_seq at every corner.

## The latch: simulation cost and the drawn latch

The latch (simrel_latch) keeps its sequence: one flip per comparator pulse through the Q and Qd level
latches, the T_s window from the one-shot ramp r, the dead time from the starved inverter into x, the
first-flip skip, en low forcing both phases low, and the power-on hold. It is now drawn
(layout/simrel_latch.py) and every whole-circuit row runs on it extracted, next to the extracted core.

What changed in the schematic:

- The s1/s2 gap delay ud is a starved inverter of small gates (0.15/0.13 um switches, 0.5/0.5 um
  sources on pb and ib) that snaps once uad has tripped. The old inverter of L = 6 um coupled ua's
  edge through its own gate charge and drove ud from -0.74 to +1.90 V (F12); now ud stays within
  -0.10 and +1.21 V.
- rd snaps low once the window has closed and rd has passed trb's trip (XTD4n to XTD6n), so the
  preset's slow fall through the l = 16 um pull-down ends at trb's trip.
- The estimated wire loads are gone, because the drawn latch brings its own. The timer cap XCT is
  80 fF (was 108) and the dead-time cap XCX is removed, so that r and x carry about the same total
  as before once the extracted wiring (about 24 fF on r, 17 fF on x) is added. The gap delay's
  pull-down source is 0.5/0.5 um, so that the gap at the window's end stays above 10 ns as drawn.
- The hold's 160 um weak pull-up is two 80 um devices in series (XHP1, XHP2), one in each row.

### Simulation cost

Each cost figure comes from a copy of an osc run's deck (tt, code 254, extracted core, 21 nominal
periods) with `rusage all` after `run`. CPU-s are ngspice's transient analysis time, and every column
is divided by the 21 periods. The machine was shared with other runs, and the first "before" ran on a
quieter machine than the other two, so only the second "before" and "after" compare in CPU-s.

| run | latch | CPU-s a period | accepted a period | rejected a period | iterations a point |
|---|---|---|---|---|---|
| before, 2026-12-22 23:36 (`build/before254`) | schematic, with wire loads | 12.0 | 2,006 | 863 | 3.10 |
| before again, 2026-12-23 00:56 | schematic, with wire loads | 14.6 | 2,006 | 863 | 3.10 |
| after, 2026-12-23 00:50 (`build/B_osc254`, attempt 5 below) | extracted | 19.1 | 1,979 | 819 | 3.09 |

The 5 CPU-s target is not met, and the extracted latch makes a period about 31% dearer than the
schematic one although it takes 2% fewer timepoints. Each Newton iteration costs more: the extraction
brings 988 coupling capacitors (the core has 270), and the circuit has 18 more PSP instances (284
against 266): 10 are the drawn copies of the m-devices, 8 the new gap delay, rd's snap and the split
pull-up. Device loading took 1.90 ms an iteration against 1.50 ms, and the matrix
factor 33 s against 13 s. A netlist of our own for the latch (the `extracted` key, holding at least half
of Magic's capacitance) with the coupling capacitors to quiet nets lumped to ground and each m-device
merged again would win most of that back.

The regenerative detectors did not save timepoints: in 7-period scratch runs of the same deck (tt,
code 254, every node saved, 2026-12-22) the first version of this latch (schematic, snaps on cmpb, r, x
and ud, rd snapping low) took 19,009 timepoints against 19,141 before, and 94.9 against 92.3 CPU-s.
Counted by the time from the last phase edge, a flip costs about the same before and after:

| points a flip | -20 to 0 ns | 0 to 30 ns | 30 to 100 ns | 300 to 1000 ns |
|---|---|---|---|---|
| before | 102 | 148 | 285 | 366 |
| with snaps | 105 | 139 | 296 | 353 |

A snap shortens an edge, but the simulator spends 30 to 50 points on every edge whatever its speed
(F12), and the points after each flip sit on internal nodes of the series stacks (s1a, s2a, wo, wq,
u1, u2), on rdy and on the core's comparator (o1, o2, cmp) and held net, not on the slow ramps. Half of
the devices that each Newton iteration loads are the latch's, so only a latch with fewer devices and
fewer stacked gates would cut the cost, together with a cheaper comparator recovery in the core.

### Attempts

1. Snaps on cmpb, r, x and ud (a full-strength pull in parallel with each starved source, gated by the
   detector's output), rd snapping low. The r snap was gated by rd (0.3/0.13 um): at ff_hot T_s fell
   from 779 to 723 ns because the snap pulled r before rd reached the old trip. Not kept.
2. The same r snap as 0.15/2 um: 656 ns at ff_hot, so the longer device conducts at an even lower rd.
   Not kept.
3. The r snap gated by tr: at ff_hot r jumped back by 0.3 V every time tr began to rise, so the window
   never closed (latch_seq: one flip of three, no first-flip skip). Removed.
4. Snaps on cmpb, x and ud, rd snapping low (schematic with wire loads). latch_seq kept its sequence at
   every corner, osc at tt, code 254 moved by 0.013 points of frequency error, but psens at ss_cold read
   0.251 %/V against 0.106 before. No timepoints saved (table above). Taken to the layout, then reduced
   to attempt 5.
5. As drawn, with and without the snaps on cmpb and x (both extracted, XCT 84 fF): psens at ss_cold
   0.082 %/V with them and 0.079 %/V without. Because they save nothing and cost four devices, the
   snaps on cmpb and x are dropped. Kept: the ud snap and rd snapping low.
6. Attempt 5 as drawn gave T_s up to 975 ns at ss_cold and a gap of 0.5 ns between s1's fall and s2's
   rise at ff_hot (latch_seq on the extracted latch). XCT went from 84 to 80 fF and the gap delay's
   pull-down source from 1.5/0.5 to 0.5/0.5 um. This is the latch as committed.

### Figures before and after

"Before" is commit 2d0eba0 (extracted core, latch as schematic with wire loads): latch_seq at tt and
ff_hot run on 2026-12-22 and at ss_cold on 2026-12-23 from a clean copy, osc at tt, code 254 run on
2026-12-22, the rest from the sign-off run of 77c3c77 in README.md. "After" is the latch as committed in 4b80cb2 to 651334d,
with the latch extracted, run on 2026-12-23, except where the note names attempt 5. Commands:
`signoff sim signoff/simrel.toml BENCH --corner C [--at code=N] --samples 0 -j 1 --out build/X` for the
whole-circuit benches and `signoff run signoff/simrel_latch.toml` (latch_seq on the extracted latch).

| figure | corner | before | after | note |
|---|---|---|---|---|
| T_s (ns) | tt | 869.2 | 873.2 to 873.3 | latch_seq, latch alone |
| T_s (ns) | ss_cold | 941.6 | 943.8 to 945.0 | |
| T_s (ns) | ff_hot | 778.8 to 779.1 | 780.2 to 781.5 | |
| dead time at the phases, least and most (ns) | tt | 26.1, 33.3 | 31.9, 33.9 | x carries 17 fF of wiring against 14.4 fF of cap and load before |
| dead time (ns) | ss_cold | 24.5, 37.0 | 30.0, 35.8 | |
| dead time (ns) | ff_hot | 31.1, 31.5 | 32.2, 45.2 | nonoverlap_latch met (at least 5) |
| s1/s2 gap (ns) | tt, ss_cold, ff_hot | 4.1, 5.0, 3.8 | 15.4, 15.0, 16.8 | the starved gap delay |
| idle current, en high (uA) | tt, ss_cold, ff_hot | 0.403, 0.330, 0.691 | 0.783, 0.542, 1.316 | the drawn wiring is charged at every edge |
| first_skip, flips | every corner | 1, as expected | 1, as expected | r6_first_skip met |
| freq_err_pct (%) | tt, 254 | -0.75643 | -0.78515 | moved by -0.029 points (290 ppm), more than the row's resolution; it moves with the dead time, 5.9 ns longer, and the same shift shows at code 110 (attempt 5); not isolated further |
| nonoverlap_ns | tt, 254 | 26.808 | 32.717 | the dead time above |
| idd_ua | tt, 254 | 6.9812 | 7.3142 | the latch's idle current above |
| pulse_min_ns | tt, 254 | 3781.1 | 3774.1 | one flip per ramp (r2_one_flip met), shorter by the added dead time |
| freq_err_pct, nonoverlap_ns, idd_ua, pulse_min_ns | tt, 110 | -0.76746 (sign-off run of 77c3c77) | -0.80071, 32.62, 6.9116, 8760 | attempt 5 (XCT 84 fF) |
| psens (%/V) | ss_cold | +0.106 (sign-off run of 77c3c77) | G_PSENS | resolution G_RES %/V |
| c1_powerup (periods), edges in the last 10 | ss_cold, 254 | 1.43, 9 (sign-off run of 77c3c77) | 1.92, 9 | attempt 5; hs, ha and hr carry 13 to 79 fF of wiring, so en is released later |

### The drawn latch

The latch is two rows around one Metal3 channel: the lower row faces up, the upper row faces down,
and each row is split into groups under one tap rail (an NMOS group on ptap1, a PMOS group under one
well with ntap1). Every device is the kit's PCell with one finger, and each terminal goes straight to
its net's track: Metal2 from the lower row, Metal4 from the upper one, so the two never meet. Nets
whose stubs do not overlap share a track (left-edge packing with 1.5 um between them), which brings the
channel from 70 tracks to 21. The bias lines ib and pb run beside the supplies: in a first
placement pb's track ran between switching nets for 290 um, one flip's x edge slowed to 73 ns and its
window to 1,094 ns.

The small caps (pb, ib, hs, r) sit in the upper row next to their devices, their plates brought down on
Metal4 like the stubs. The hold's 36 um cap and its rppd sit left of the rows. The rppd is 16 segments
of 0.5 x 30 um joined on Metal1, which LVS merges into the schematic's one 0.5 x 480 um device.

| item | value |
|---|---|
| size | 400.6 x 53.9 um, 21,593 um2 (the target of 10,000 um2 is not met) |
| DRC, LVS, extraction | pass (`signoff run signoff/simrel_latch.toml`) |
| extracted wiring | 1.21 pF in 977 capacitors, 24 fF on r, 17 fF on x, 19 fF on ud |
| layout fault | layout_latch_write: XD5n's gate on trb in place of tr, caught by lvs |

The area is over because the rows are one band, 400 um long, and the hold's cap is 36 um high. Two
bands of half the length, with the inter-band nets on Metal5, would bring it near 10,000 um2.

## The sign-off run with the drawn latch

The sign-off run of commit a055273 (`bash .ci/run` on a fresh clone, 2026-12-23; extracted core and
latch, DAC as schematic) against the run of 77c3c77 (extracted core, DAC and latch as schematic). Every
row of the specification is met; settled_peak_offset misses at ff_hot (listed, F29).

| Figure | 77c3c77 | a055273 | Why it moved |
|---|---|---|---|
| f254 at tt, ss_cold, ff_hot | 131.08, 121.79, 141.43 kHz | 131.02, 119.61, 144.05 kHz | I_DAC(254) moved -0.6, -2.2 and +1.3% with the new reference leg (1.568, 1.572, 1.561 uA against 1.578, 1.607, 1.541); V_OS fell from 5.7, 2.9 and 8.2 mV to 0.3, -0.6 and 2.2 mV |
| func_typ, tt | -0.77 to -0.76% | -0.80 to -0.76% | the same two causes cancel at tt |
| idd254, tt | 6.98 uA | 7.59 uA | DAC reference leg +0.28 uA, the latch's drawn wiring +0.33 uA |
| nonoverlap, least | 24.5 ns | 30.6 ns | x and xd carry the drawn wiring |
| drift182 | 44.9 ppm/C | 11.3 ppm/C | F24 and F25 |
| psens at tt, ss_cold, ff_hot | -0.199, +0.106, -0.039 %/V | -0.291, +0.180, -0.422 %/V | not traced; ff_hot moved most and keeps 0.08 %/V of margin to the 0.5 %/V limit |
| f254 under mismatch | 128.91 to 133.22 kHz | 129.96 to 131.73 kHz | the OTA's ABBA input pair (G3); the same 10 seeds |
| step_min, step_max | 0.752, 1.267 LSB | 0.757, 1.189 LSB | the DAC's reference leg (same 40 seeds) |
| settle, settle_half, worst | 2.78, 2.88 periods | 3.32, 2.86 periods | G_EFF 0.34 against 0.41 to 0.44 in the model's fit |
| c1_powerup, worst | 1.43 periods | 1.26 periods | the 0.4 uA leg slews vbp faster |
| model_match, worst | -0.158% | -0.190% | |

psens at ff_hot moved from -0.04 to -0.42 %/V, which none of the separate changes showed at the corners
where each was checked (the latch at ss_cold, the DAC at ss_cold and tt, the core at ss_cold). It is
met, but it is the first thing to trace next, together with candidate A of F29, which changes the same
edge of sel.

## The drawn DAC

layout/simrel_dac.py draws simrel_dac from the kit's PCells, in the style of the latch: explicit
coordinates, one PCell a finger, and the latch's `Row` class for the devices outside the array. The cell
is 449.0 x 129.7 um, 58,249 um2 (0.058 mm2, within the 0.06 mm2 budget). DRC has no errors, LVS matches
(77 devices and 15 ports after the dummies are dropped and parallel fingers merged) and extraction gives
10.7 pF of wiring capacitance, most of it between vbp, vcp, vdd and the array's middle nodes. These
figures come from `signoff run signoff/simrel_dac.toml --only drc,lvs,pex` on commit 1e39d28
(2026-12-23), extracted layout.

### Floorplan

From the bottom (the edge that faces the core) to the top:

| Region | Contents |
|---|---|
| band 1, lower row | MN3, MAS (both l = 160 um), MAIN, MAP, MAQ, MN2M, MN2N, MN2C |
| channel 1 | Metal3 tracks: vss, vdd, the bias nets, the idac trunk, then the code lines and nd0 to nd7 |
| band 1, upper row | one steering slice a bit (XMO, XMD, XMIP, then XMIN), MN1C and MN3C, the bias legs (ibc, ibo, ibl), MPB, the start-up aid's PMOS, MN2P, MN2Q, the leakage replica MLD and MN2K's cap |
| band 2 | MN1 and MN2 interdigitated as AABAABAABA in the lower row and ABAA in the upper row (symmetric about the pair's middle), then MN2L and MAR |
| bus band | one Metal2 bus a column net (vbp, vcp, npr, ns7 to ns0, nd7 to nd0) |
| array | 8 columns of 40 unit rows inside a ring of dummies, with ntap strips |

Nets that have to reach more than one level (a channel, the bus band, a pin) get one vertical Metal4
line each, at an x that no stub of an upper row blocks. vss and vdd run as 2 um Metal4 straps down both
sides of the cell, from the bottom edge to the top edge, and every channel's supply tracks and the
array's Metal1 supply bars end on them.

#### The unit array

A unit is a PMOS of 0.8/40 um with its cascode (0.5/1 um) beside its drain end, so the 40 um of poly
runs in x and a row is only 1.8 um high. The columns are 43.6 um apart. Each unit's gate poly is
extended above its active and contacted every 2 um, and the unit's drain and the cascode's source are
joined on Metal1. Each row has three Metal2 lanes: the cascode drain (nd), the unit drain (ns or npr)
and the gates (vbp, vcp). Over the first 17 um of each column's poly run 19 vertical Metal3 tracks, one
for each column net, so every lane is a short Metal2 stub to its own track. The tracks come down
through the ring to the bus band, where the buses join the columns. The ns and npr buses are the straps
that make one middle node of each bit (H2). The reference's cascode drains land on the vbp track,
since its diode is vbp.

The dummies (the ring and the spare place) have gate, source, drain and bulk on vdd, so LVS drops
them. They have no cascode: the sign-off simulates every extracted device, and the cascodes' matching
does not matter. The sources of every column sit on one Metal1 supply bar. Because P+ active must lie within
20 um of an n-well tie (LU.a) and a unit is 40 um long, the ties are horizontal ntap strips across the
whole array: below and above the ring and above rows 12 and 26. That spacing is symmetric about the
array's centre, so it does not move any bit's centroid.

#### Placement

Every bit's units come in pairs that are point-symmetric about the array's centre, so a linear
gradient cancels in each bit's sum. The MSB sits on the checkerboard (row + column even) outside the
eight central rows. The reference fills the other squares of rows 8 to 15 and 24 to 31, and bit 6 those
of rows 0 to 7 and 32 to 39. Bits 5 to 0 fill the central rows 16 to 23, the smaller bits nearer the
centre. This is the centre of the array (row 0 at the bottom, column 0 on the left, S the spare place):

```
23  5 5 4 3 3 4 5 5
22  5 5 4 3 3 4 5 5
21  5 5 4 2 2 4 5 5
20  5 5 4 1 S 4 5 5
19  5 5 4 0 1 4 5 5
18  5 5 4 2 2 4 5 5
17  5 5 4 3 3 4 5 5
16  5 5 4 3 3 4 5 5
```

The script writes the placement to build/simrel_dac_placement.csv (`unit,bit,x_um,y_um`, one line a
unit source, bit 0 to 7, `ref` or `dummy`, the centre of the unit's gate in the cell's coordinates).
Each bit's centroid against the array's centre (223.04, 86.43 um), from that table:

| Bit | Units | x offset (um) | y offset (um) |
|---|---|---|---|
| 7 | 128 | 0.00 | 0.00 |
| 6 | 64 | 0.00 | 0.00 |
| 5 | 32 | 0.00 | 0.00 |
| 4 | 16 | 0.00 | 0.00 |
| 3 | 8 | 0.00 | 0.00 |
| 2 | 4 | 0.00 | 0.00 |
| 1 | 2 | 0.00 | 0.00 |
| 0 | 1 | -21.80 | -0.90 |
| ref | 64 | 0.00 | 0.00 |

The LSB is a single unit, so it cannot sit on the centre. Its mirror place is the spare (a dummy).
The offsets come from the table of commit 1e39d28 (`make layout`, then the short Python reading of the
CSV given below).

```
python3 -c "
import csv; r = list(csv.DictReader(open('build/simrel_dac_placement.csv'))); x = [float(u['x_um']) for u in r]; y = [float(u['y_um']) for u in r]
cx, cy = (min(x) + max(x)) / 2, (min(y) + max(y)) / 2
for b in ['7', '6', '5', '4', '3', '2', '1', '0', 'ref']:
    s = [u for u in r if u['bit'] == b]; print(b, len(s), '%.2f %.2f' % (sum(float(u['x_um']) for u in s) / len(s) - cx, sum(float(u['y_um']) for u in s) / len(s) - cy))"
```

#### Steering and the idac trunk

The steering switches and the inverters are drawn one slice a bit at the left end of band 1's upper
row. In channel 1 the idac trunk lies right under the tracks of the code lines (b7 to b0, bn7 to bn0)
and of nd7 to nd0. The upper row's stubs to the code tracks end above the trunk, and the trunk's own
way down to the idac pin only crosses bias and supply tracks, so no code line crosses the trunk. Every
other line that comes down through channel 1 keeps at least 3 um clear of the steering block. Note
that the XMO drain stubs still pass over the code tracks on their way down to the trunk. The
extraction of commit 1e39d28 gives idac 31 fF in all, of which 2.1 fF to bn4 is the largest share to a
code line.

#### Pins

Every port has exactly one label, on Metal4, with a pin shape as kit.Sheet.pin draws it.

| Port | Edge | x (um) |
|---|---|---|
| idac | bottom | 67.1 |
| ibc, ibo, ibl | bottom | 230.8, 263.3, 279.4 |
| iref | top | 7.9 |
| b7 to b0 | top | 18.2, 34.0, 49.8, 71.4, 81.5, 88.7, 114.0, 129.1 |
| vss, vdd | both sides, full height | straps at x = 0 to 2 and 2.6 to 4.6 (labels), and at 443 to 445 and 447 to 449 |

Along each edge the pins come in the schematic's port order. Their x positions follow from where each
line finds room, so they move when the rows change.

### Checks and figures

Configuration: signoff/simrel_dac.toml (kind analog, the locked rows of
signoff/simrel_dac.limits.toml, the bench dac_dc, parasitics = "c" and the layout fault
layout_dac_open).

dac_dc on the unit-level extraction, 4 mismatch samples at tt, `signoff sim signoff/simrel_dac.toml
dac_dc --corner tt --samples 4 -j 2 --out build/dac_tt`, commit 1e39d28, 2026-12-23, extracted DAC:

| Row | Limit | Worst | Samples 1 to 4 |
|---|---|---|---|
| step_min_dac | at least 0.5 LSB | 0.852 LSB (sample 3) | 0.852 to 0.931 |
| step_max_dac | at most 1.5 LSB | 1.259 LSB (sample 3) | 1.022 to 1.259 |

The same run on earlier commits with the same units gave 0.903 and 1.237 LSB (7942c57) and 0.872 and
1.235 LSB (d628d7b). Each change of the drawing numbers the extracted devices differently, so the four
samples are other draws each time.

Without mismatch the extracted DAC and its schematic agree closely, except in the drift at code 182.
Both runs are at tt on 2026-12-23: `signoff sim signoff/simrel_dac.toml dac_dc --corner tt --samples 0
-j 1 --out build/dac_tt0` (extracted, commit 1e39d28) and `signoff sim signoff/simrel.toml dac_dc --corner
tt --samples 0 -j 1 --out build/dac_sch0` (schematic, commit 7942c57, the same schematic).

| Figure | Extracted | Schematic | Unit |
|---|---|---|---|
| I_DAC(254) | 1.5676 | 1.5680 | uA |
| ibc, ibo, ibl | 0.4921, 0.2461, 0.0999 | 0.4923, 0.2461, 0.0999 | uA |
| supply current | 3.873 | 3.873 | uA |
| dac_psens (limit 0.1 %/V) | 0.0675 | 0.0642 | %/V |
| dac_drift182 (limit 5 ppm/C) | -4.98 | -3.85 | ppm/C |

The drift at code 182 moves by -1.1 ppm/C on extraction, to the edge of the 5 ppm/C of dac_drift182
(-5.05 and -5.02 on the earlier commits 7942c57 and d628d7b). signoff/simrel.toml's row runs on the merged
extraction (next section), where each bit is one device of 2^k fingers again, and gives -3.71 ppm/C at tt
(`signoff sim signoff/simrel.toml dac_dc --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out
build/dacdc_m`, 2026-12-23, merged extraction of layout 5f0e0b5). The unit-level figure, -4.98, is the
one the drawn DAC has. We looked for the
cause with copies of the extracted netlist of commit 7942c57 (-5.05 ppm/C as it stands), each given to
a scratch configuration that differs from signoff/simrel_dac.toml only in its `extracted` key
(`signoff sim build/scratch/X.toml dac_dc --corner tt --samples 0 -j 1`, same date):

| Copy of the extracted netlist | dac_drift182 (ppm/C) |
|---|---|
| as extracted | -5.05 |
| the leakage replica MLD's junction area and perimeter halved | -5.05 |
| every device's as, ad, ps, pd removed (the model's own for one finger) | -5.02 |
| only the lumped areas removed (MLD's 12.4 pm2 on nx2 and the dummies') | -5.06 |
| pre_layout=1 on every device, as in the schematic | -7.20 |
| MN2's fingers 0.99 um in place of 0.995 um | -6.58 |
| MN2's fingers 1.0 um, as MN1's | -9.00 |

So the drawn junction areas are not the cause, and the extraction's pre_layout=0 (shorter overlaps in
the kit's model) makes the drift better, not worse. MN2's finger width is no smooth knob either. The
cause is that the array's multi-finger devices become single-finger ones. We split the schematic's
devices into ng = 1 copies of the same total width in scratch copies of spice/simrel_dac.spice
(a configuration with only that schematic and dac_dc, tt, no mismatch, same date):

| Schematic copy | dac_drift182 (ppm/C) |
|---|---|
| as it is | -3.85 |
| every multi-finger device split | -8.33 |
| only the array split (XMS7 to XMS0, XMC7 to XMC0, XMPR, XMPRC) | -8.13 |
| everything but the array split | -4.45 |

The kit's model gives the units' 255 single fingers (and the reference's 64) another temperature
behaviour than one device of ng = 2^k, and the extraction's shorter overlaps take back about 3 ppm/C
of the 4.3. Since the array has to be drawn unit by unit, the drift at code 182 will have to be centred
again on the extracted DAC (as MN2's narrower fingers once centred it on the schematic).
Under mismatch the same figure spans -37.2 to 11.0 ppm/C over the four samples above (-11.5 to 38.3 and
-20.7 to -7.2 over the four of the earlier commits), so the row's nominal figure says little about a
single part.

The locked rows ask for 40 samples at every corner. That run is left to the sign-off.

#### Simulation cost

The unit-level extraction has 889 devices, 101 of them dummies, which the sign-off simulates like the
rest. One dac_dc run at tt without mismatch took 90.7 CPU-s on it (about 6 s of it the extraction)
against 9.3 CPU-s on the schematic (`time signoff sim signoff/simrel_dac.toml dac_dc --corner tt
--samples 0 -j 1`, commit 1e39d28, and the same with signoff/simrel.toml, commit a0ac6c5, 2026-12-23).
With the dummies' cascodes, at 990 devices, it took 98.7 CPU-s. At that cost step_min_dac and step_max_dac, 40
samples at three corners, would take about 180 core-minutes.

Most of it was not the devices. dac_dc changed its bit sources with alterparam and reset, which parses
the 900-device netlist again each time (2.8 s), and no operating point converged by direct Newton from
zero: each ran its 100 iterations and then dynamic gmin stepping. The deck now alters the sources
(the mismatch draws stay, since the netlist is not parsed again) and starts every op with gmin stepping
(noopiter). ngspice alone then takes 19.1 s for the run against 55.7 s, with the same figures to every
printed digit at tt (a copy of the run's deck with `rusage all`, `ngspice -b`, 2026-12-23), and the
schematic's figures at the three corners move by no more than 0.0003 LSB in the steps and 0.02 ppm/C in
the drift (`signoff sim signoff/simrel.toml dac_dc --corner tt,ss_cold,ff_hot --samples 0`, before and
after). The locked rows' 120 runs come to about 40 core-minutes.

### Faults

| Fault | What it changes | What catches it |
|---|---|---|
| layout_dac_open | the ns7 bus is left out, so each column's MSB units have their own middle node | lvs (and DRC's Metal2 minimum area at the via pads left behind) |
| dac_centroid | the MSB's 64 units in the right half swap places with bits 6 to 0 in the left half: the MSB's centroid moves 87.2 um left, bits 6 to 0 move 65 to 153 um right | grad_step_shift of the placement-gradient bench (next section), since LVS still matches |
| dac_bit_units | the spare place becomes a 129th MSB unit, in the layout script and the schematic together | dac_dc's step_max, and the model's model_step_max (the faults of signoff/simrel.toml, not rerun here) |

Each was first checked by applying it to a copy of the tree, running `make layout` and
`signoff run signoff/simrel_dac.toml --only drc,lvs` there: layout_dac_open fails lvs and drc,
dac_centroid and dac_bit_units pass both. The sign-off runs them as faults of signoff/simrel_dac.toml
and signoff/simrel.toml.

While checking dac_bit_units we found that LVS still matches when only the layout script is patched
(129 MSB units drawn, 128 in the schematic): 103.2 um against 102.4 um of width is 0.8 %, inside the
1 % that LVS allows after merging parallel devices. So LVS cannot see one unit too many or too few in
the MSB. By the same arithmetic one unit is 1.6 % of bit 6 and more of the smaller bits, outside that
tolerance. For the MSB the step rows are what catch such a slip.

### Attempts and failures

1. First drawing (columns 45 um apart, rows 2.0 um, an ntap column left of each column): LVS matched at
   once, DRC failed on three rules. Metal2 and Metal3 minimum area (0.144 um2) at lone via pads (the
   gate vias on the vbp track, the via stacks of the supply straps), fixed by wider pads. LU.a
   (P+ active more than 20 um from an n-well tie) over the far half of every 40 um unit, fixed by the
   horizontal ntap strips, which also let the columns close up to 43.6 um.
2. With the strips, LVS found the array's well and sources apart from vdd: the Metal1 supply bars
   above and below the array stopped 0.2 um short of the column bars. Fixed by overlapping them.
3. The first strips made the placement 0.8 um off centre in y for every bit (a strip below the ring
   was drawn, and a gap above it was left as well). Fixed by drawing the ring's strips outside the
   rows and counting only the two inner strips in the row positions.
4. Area: 72,232 um2 at first, with 39 tracks in channel 1 because the 24 code and nd nets all spanned
   the whole steering block. One steering slice a bit let them share tracks (15 in all), the row pitch
   went from 2.0 to 1.8 um and the bus pitch from 0.6 to 0.5 um (61,054 um2), and MN1C and MN3C moved
   to band 1's upper row so that band 1's lower row is 1 um deep and no longer sets the width
   (58,249 um2).
5. The dummies first had cascodes as well. Without them the extraction has 889 devices in place of
   990, with the same area.

## The DAC's merged netlist and its placement gradient

### Merged extracted netlist

The drawn DAC is an array of unit transistors, and Magic extracts every unit as its own device. A
whole-circuit timepoint then loads about 750 more PSP instances than the schematic's 76 (H1).
`layout/merge_units.py` reads a flat extraction and writes it again with every set of parallel
transistors merged into one device, which is the schematic's form: a bit of 2^k units becomes one
device of 2^k fingers.

Two transistors are parallel when they have the same model, gate and bulk nets, the same pair of
drain and source nets (in either order), the same l, the same width per finger (w / ng) and the same
other parameters. The merged device keeps the first unit's name and orientation. Its w and ng are the
sums over the units, and so are ad, as, pd and ps, with a unit drawn the other way round contributing
its as to ad. Magic gives as = 0 to a unit whose source diffusion is counted on its neighbour, and
these zeros are summed like any other value. Note that the kit's subcircuit computes its own areas
whenever as is 0, so a lone unit with as = 0 is simulated with the kit's areas in place of the drawn
ones, while a merged device carries the drawn totals. Devices whose terminals are all on one net are dropped (the
array's dummies, shorted MIM dummies). Resistors and other lines are kept as they are. With `--lump
0.5`, which every `make pex` and `make pex-top` now gives (attempt 5 in "Simulation cost (attempts 1
to 5)"), a coupling capacitor under 0.5 fF between two signal nets (neither vdd nor vss) becomes a
capacitor of the same value from each of its nets to vss, and each net's capacitors to vss are merged
into one. Every net keeps its total capacitance, so the netlist holds slightly more than Magic's (each
lumped coupling counts at both ends); caps to vdd stay as drawn, because the supply moves in the psens
and powerup benches. Without `--lump` every capacitor is kept as it is.

A line that can't be read stops the script with its line number and writes no output: an instance
without nodes, a parameter without a value, a transistor without four nodes or without w and l, a
size that is not a number, a fractional ng, a capacitor without a value, a line that is no SPICE
element, or a file cut off before `.ends`.

`make pex` extracts the core, the latch and the DAC and then writes
`build/extracted/simrel_core_merged.spice`, `simrel_latch_merged.spice` and `simrel_dac_merged.spice`,
which simrel.toml names as the three cells' extracted netlists. The top cell has its own target, `make pex-top`, which
extracts `build/gds/simrel.gds` with `signoff/simrel_top.toml` and writes
`build/extracted/simrel_merged.spice`. It stops with a message when that GDS has not been drawn.

#### The DAC as drawn

| layout | devices extracted | dummies dropped | transistors merged | capacitors kept | wiring kept |
|---|---|---|---|---|---|
| ac8ee49 | 990 transistors, 1 MIM | 202 | 788 into 76 | 752 | 11,371.9 fF |
| 7942c57 | 990 transistors, 1 MIM | 202 | 788 into 76 | 544 | 10,625.3 fF |
| 1e39d28 | 889 transistors, 1 MIM | 101 | 788 into 76 | 535 | 10,657.2 fF |

Every row comes from `make pex` on 2026-12-23. The sign-off accepts the merged netlist in place of
Magic's. A scratch copy of `signoff/simrel_dac.toml` with `extracted =
"build/extracted/simrel_dac_merged.spice"`, run as `signoff run build/scratch/dac_merged.toml --only
lvs,pex -v` (2026-12-23, layout 1e39d28), gives:

```
PASS  pex   pass simrel_dac: 1.066e+04 fF and 0 resistors of wiring
PASS  lvs   pass simrel_dac: 77 devices and 15 ports match
```

The same check passed on layouts ac8ee49 (1.137e+04 fF) and 7942c57 (1.063e+04 fF). As a check of the script on other cells,
the extracted core merges from 63 transistors into 58 (41 dummies dropped) and passes the same LVS and
pex check, and the latch merges from 136 transistors into 126.

#### The top cell's merged netlist

`make pex-top` was tried in a scratch copy of commit 88374c8, which draws the top cell, with this
Makefile and script, after drawing build/gds/simrel.gds. Magic's netlist of the top holds 1,176 instances. The merge
drops 142 dummies, merges 987 transistors into 260 and keeps 1,844 capacitors (14,081.7 fF). `signoff run
signoff/simrel_top.toml --only lvs,pex -v` there passes pex (1.408e+04 fF and 16 resistors) and, once
the schematic's ideal XWcmp load is taken out of that copy of spice/simrel.spice, LVS (294 devices and
15 ports match). With XWcmp in place LVS refused the schematic, so spice/simrel.spice no longer has it (F32).

#### What a period costs

We ran osc at tt, code 254 (21 nominal periods) twice side by side, from a scratch copy of
`signoff/simrel.toml` whose osc deck has `rusage all` after `run`:
`signoff sim build/scratch/cost_sch.toml osc --corner tt --at code=254 --samples 0 -j 1` with the DAC
as schematic, and the same with `cost_merged.toml`, where the DAC's `[[cell]]` has its layout,
`parasitics = "c"` and `extracted = "build/extracted/simrel_dac_merged.spice"`. Both runs used the
extracted core and latch and the DAC's layout ac8ee49, on 2026-12-23 from 05:40. The figures are
ngspice's transient analysis, divided by the 21 periods.

| DAC | CPU-s a period | accepted a period | rejected a period | iterations a period | matrix factor | f |
|---|---|---|---|---|---|---|
| schematic | 19.4 | 2,078 | 884 | 9,160 | 38.5 s | 131.02 kHz |
| extracted, merged | 20.5 | 2,069 | 877 | 9,096 | 45.7 s | 131.02 kHz |
| extracted unit by unit | 102.4 | 2,070 | 878 | 9,099 | 141.3 s | 130.97 kHz |

The merged DAC costs about 6% more than the schematic one, all of it in the matrix work of its 752
coupling capacitors, and takes the same number of timepoints. Unit by unit the same extraction costs
5.3 times the schematic's period (`cost_units.toml`, the DAC's `[[cell]]` without the `extracted` key,
run from 05:49 to 06:25 while other runs shared the machine), more than the review's estimate of 3.4.
All three runs take the same timepoints, so the difference is the cost of loading 990 PSP instances
in place of 76 at every iteration (1,908 s of matrix load against 360 s merged).

The merged DAC and the schematic agree: freq_err_pct is -0.80233 merged and -0.80119 with the
schematic, and the supply current 7.61 and 7.59 uA. The unit-by-unit extraction runs 0.037% slower
(-0.83929). dac_dc at tt on layout 1e39d28 shows the same in the DAC alone: I_DAC(254) is 1.5682 uA
merged and 1.5676 uA unit by unit, and the single LSB unit, which is never merged, gives 6.1735 against
6.1714 nA, so vbp differs. Merging only the NMOS devices, or only the PMOS devices shorter than 40 um,
leaves 1.5676 uA, and merging only the 40 um PMOS units (the bits, the reference and their replicas)
gives 1.5682 uA. Merging the leakage replica's fingers alone (31 of them have as = 0) changes
nothing. We have not found which property of the kit's model makes 2^k fingers in one device differ
from 2^k single-finger devices by this much, and the difference is far inside every row that the
merged netlist would serve.

### Placement gradient

The locked step rows are DC operating points, which see W and L but not where the units sit, so a
common-centroid array and one with every MSB unit in one half give the same figures there (H5).
`benches/dac_gradient.py` is a command bench of `signoff/simrel_dac.toml` that puts the placement under a
stated linear threshold gradient of 1 mV/mm, along x and along y, in both signs.

The layout script writes the placement table `build/simrel_dac_placement.csv` (`unit,bit,x_um,y_um`, the
bit being 0 to 7, `ref` or `dummy`). The bench first checks it: 2^k units for bit k, 64 for the
reference, no repeated unit or position, and every line readable. A missing, empty or garbled table
ends the bench with a non-zero exit and no figure.

A short operating point then gives the unit's gm/Id at the corner. The DAC runs at code 254 with idac
held at 0.3 V, as in dac_dc, and a lone unit (w=0.8u l=40u) gets the DAC's vbp on its gate and ns7 on
its drain. Its current must agree with the array's own I_DAC(254) / 254 within 5%, or the bench stops.

Each unit's current is I_unit (1 - gm/Id d|Vth|). Here d|Vth| is the rise of the PMOS threshold's
magnitude at the unit, that is, the gradient times the unit's distance from the centroid of all 319
bit and reference units, so a unit where |Vth| is higher gives less current. The reference sets vbp,
so each bit's sum is scaled by 64 over the reference's own sum. From the bits we build I_DAC(N) for N
from 110 to 254 and every step I(N + 1) - I(N) in nominal steps (I_ref / 64). The bench prints the
smallest and largest step over the four gradients (step_min, step_max) and the largest departure of
any step from 1 (step_shift).

For example, with bit 7's units 127 um to one side of the centroid and bits 0 to 6 128 um to the
other, gm/Id = 20 /V gives 0.99746 for each MSB unit and 1.00256 for each lower one, so the step from
127 to 128 is 0.350 in one sign and 1.650 in the other. The tests check this case.

#### Results

`signoff sim signoff/simrel_dac.toml dac_gradient --corner tt,ss_cold,ff_hot --samples 0 -j 1`
(2026-12-23, layout 1e39d28, Magic's extracted DAC; layout 7942c57 gave the same figures):

| corner | gm/Id | step_min | step_max | step_shift |
|---|---|---|---|---|
| tt | 17.895 /V | 0.99961 | 1.0004 | 0.00039 |
| ss_cold | 18.954 /V | 0.99959 | 1.0004 | 0.00041 |
| ff_hot | 16.408 /V | 0.99964 | 1.0004 | 0.00036 |

Every bit except the LSB has its centroid exactly at the array's centre, so only the single LSB
unit moves, by 0.0004 LSB per mV/mm.

With `tests/faults/dac_centroid.patch` applied to a copy of the project (all 128 MSB units in the
left half, layout 1e39d28) and the same command there, the steps are 0.60093 to 1.3991 at tt, 0.5773
to 1.4227 at ss_cold and 0.63407 to 1.3659 at ff_hot (step_shift 0.399, 0.423 and 0.366). Both rows are still met, so at 1 mV/mm the rows grad_step_min
(at least 0.5) and grad_step_max (at most 1.5) do not catch this fault. The broken centroid moves the
MSB step by 0.40 to 0.42 LSB, as the review's estimate of 0.38 LSB said, and the rows would catch it
only from about 1.2 mV/mm. What the 0.4 LSB must be compared with is the margin that mismatch leaves
to the locked step rows (0.26 and 0.31 LSB in the sign-off run of a055273, schematic DAC). So
signoff/simrel_dac.toml holds step_shift to 0.15 LSB as well (grad_step_shift), inside the drawn DAC's
own mismatch margin, which catches the fault with room on both sides, since the drawn placement gives
0.0004 (F31).

## The top cell

The top cell `simrel` (layout/simrel.py, build/gds/simrel.gds) holds the three drawn blocks as instances of
their own GDS and wires them by explicit coordinates. The script reads every block's size and pins from its
GDS (the labels on metal and the shape under each label), so a block may change its outline or move a pin
without an edit here. `make layout` draws it after the blocks, and doc/top.png is its picture.

### Floorplan

The latch lies at the bottom, mirrored top to bottom, so that its lower row, which has no Metal4, faces up
into a routing channel of 14 Metal3 tracks. The core sits above the channel. The latch is shifted so that
its sel track lies under the core's sel track, and then six of the eight bus nets drop straight from one
block to the other. The latch is 135 um longer than the core, and its far end sticks out to the left. The
DAC sits left of the core, mirrored left to right because its outputs are on its lower edge at one end and
that end must face the core. Its lower edge lies just above the core's idac track, so that idac, ibc and
ibo run straight along the core's own tracks and under that edge into the DAC's pins.

The sizes are as built by `make layout` with the DAC of 5f0e0b5 (2026-12-23); the latch gained two inverters since (F29), which left the top's outline unchanged.

| Cell | Size (um) | Area (mm2) | Lower left corner in the top (um) | Orientation |
|---|---|---|---|---|
| simrel (top) | 737.7 x 289.3 | 0.2134 | (0, 0) | |
| simrel_dac | 449.0 x 129.7 | 0.0582 | (10.5, 143.0) | mirrored in x |
| simrel_core | 261.7 x 201.6 | 0.0528 | (463.5, 75.2) | as drawn |
| simrel_latch | 400.6 x 53.9 | 0.0216 | (314.2, 10.5) | mirrored in y |

The top misses its 0.13 mm2 budget by 64%. The three blocks alone take 0.132 mm2. The rest is the rings
(12.5 um on each side), the channel, and the space under the DAC, which is 72 um shorter than the core and
hangs at the core's idac level. We kept this arrangement for its short bus and comparator line. A more
compact one puts the latch and the DAC in one column right of the core (about 0.175 mm2 by hand), but
then every control runs along the core's own channel to its right edge and on to the latch, and cmp would
be about 270 um long.

### Wiring between blocks

**The bus.** The core takes seven controls from the latch (sel, selb, rsta, rstb, s1, s2, pre; it makes
s1b, s2b and preb itself) and returns cmp. Each of the eight leaves the core on a Metal4 column that runs
from its own track down through the core's lower band, which is empty right of the OTA row, into the
channel. It then runs on its channel track and rises into the latch on a second column. The core's control
tracks are its lowest, so a column crosses only other controls, and no bus wire runs beside or across a
quiet net of the core (vth, sum, p, q, ramp, ca, cb, idac, vref). A column's x is the first free place
along the block's track, nearest its partner, where no Metal4 of the block lies within 0.22 um.

**idac.** The core's own idac track, which lies between two vss shield tracks across the whole core, is
continued on Metal3 to the core's left edge, across the 4 um gap and under the DAC's lower edge to the DAC's
pin, where a short Metal4 riser meets the pin. The two shield tracks run along with it to 0.6 um past the
riser. ibc and ibo take the same way on their own core tracks, without shields. ibl drops from the DAC on a
Metal4 column to the channel's lowest track, which has a vss track between it and the bus, and rises into
the latch's ib.

**Supplies.** vdd and vss run in two Metal5 rings, 3 um wide, vdd inside. The core's and the latch's
supply tracks run out on Metal3 to the rings' right side, and the DAC's supply straps rise on Metal4 to
their top side. The channel's two vss tracks join the vss ring on the left.

**Pins.** Every pin of spice/simrel.spice has exactly one label, at the top's edge. The code and iref rise
from the DAC straight to the top edge on Metal4, and the rest leave on Metal3 at the right edge.

| Pin | Layer | x (um) | y (um) |
|---|---|---|---|
| vdd | Metal3 | 737.54 | 275.30 |
| vss | Metal3 | 737.54 | 279.80 |
| iref | Metal4 | 451.60 | 289.15 |
| vref | Metal3 | 737.54 | 149.70 |
| b7 | Metal4 | 441.30 | 289.15 |
| b6 | Metal4 | 425.50 | 289.15 |
| b5 | Metal4 | 409.70 | 289.15 |
| b4 | Metal4 | 388.10 | 289.15 |
| b3 | Metal4 | 378.00 | 289.15 |
| b2 | Metal4 | 370.80 | 289.15 |
| b1 | Metal4 | 345.50 | 289.15 |
| b0 | Metal4 | 330.40 | 289.15 |
| en | Metal3 | 737.54 | 67.10 |
| phi1 | Metal3 | 737.54 | 73.10 |
| phi2 | Metal3 | 737.54 | 73.70 |

### Attempts and failures

Before the DAC was drawn we placed a stand-in for it (a box with labelled Metal3 pads, 180 x 230 um) and
checked the rest with a scratch configuration whose netlist left the DAC out. The figures below come from
`signoff extract` on those scratch layouts (capacitance only, 2026-12-23), summed per net as in the
wire table further down.

1. The latch under the core with their left edges aligned, the DAC right of the core. The channel then
   ran 100 to 130 um from the core's controls to the latch's, and the wires between blocks came out at
   27.3 fF (sel), 38.4 (selb), 42.7 (rsta), 37.2 (rstb), 29.5 (s1), 27.5 (s2), 5.4 (pre) and 14.1 (cmp),
   more than the latch's former 20 fF estimates on every switching control. The latch's controls sit at
   its far end, so we shifted the latch to put its sel track under the core's.
2. With the latch shifted the same nets came to 9.9, 9.0, 9.7, 10.6, 6.5, 4.5, 26.4 and 14.7 fF.
3. The first supply ring had its inner edge on the blocks' outline, and lvs reported vdd and vss shorted:
   the latch's hold capacitor, whose vss plate reaches the latch's outline, touched the vdd ring. The
   rings now keep 3 um from every block.
4. The channel's shields first joined the vss ring on the same side as the en pin's line, and the via
   stack on a shield came 0.15 um from it (M3.b). en now leaves on the other side with phi1 and phi2.
5. The drawn DAC has its pins on Metal4 at its edges, the outputs at one end of its lower edge. We moved
   it left of the core over the latch's far end, mirrored so that its outputs lie next to the core, with
   its lower edge on the channel. idac then ran from the core's left edge down a column in the gap, with
   a vss column on each side, along a channel track between vss tracks and up into the pin: 95.8 fF of
   wire on idac, 123.2 on ibc and 61.8 on ibo (DAC of a0ac6c5, extracted top).
6. With the DAC raised until its lower edge is just above the core's idac track, the three lines run
   straight under it, and the wires came to 71.3, 81.0 and 49.1 fF. The top shrank from 741.6 x 292.3 to
   737.7 x 289.3 um, because the gap columns and five channel tracks went.

### Checks

The first `signoff run signoff/simrel_top.toml --only drc,lvs,pex` (DAC of 5f0e0b5, 2026-12-23) gave zero
DRC errors and a passing extraction, but lvs refused the schematic for one line, the estimated comparator
wire XWcmp in spice/simrel.spice (F32). The same GDS matched a copy of the top netlist without that line,
so the line is gone. After that change the same command passes drc, lvs and pex, and `signoff run
signoff/simrel_top.toml --only lvs,faults` catches layout_top_open (rstb left out of the bus list, an open
between the latch and the core) in lvs (2026-12-23, the merged tree).

The configuration signs off on the merged extraction, build/extracted/simrel_merged.spice, in which each
DAC bit's units are one device (991 transistors merged into 264 after 142 dummies are dropped, every
capacitor kept; `make pex-top`). Note that with `extracted` set, `signoff extract` on this configuration
hands back that file instead of running Magic, and fails when it is missing. The path therefore comes
from [vars], and `make pex-top` sets it empty for the extraction that feeds the merge:

    signoff extract signoff/simrel_top.toml simrel -D merged=
    python3 layout/merge_units.py build/extracted/simrel.spice build/extracted/simrel_merged.spice

CI runs `make pex pex-top` after `make layout`.

### Wires between blocks, extracted

Each figure is the total capacitance on the net in the top's extraction less the totals on the same net in
the blocks' own extractions, so it is the drawn wire between blocks with its coupling to everything nearby.
The extractions come from `signoff extract signoff/simrel_top.toml simrel -D merged=` and `make pex`
(capacitance only, DAC of 5f0e0b5, 2026-12-23), summed per net with

    awk '/^C/ { c[$2] += $4; c[$3] += $4 } END { for (n in c) printf "%s %.3f\n", n, c[n] * 1e15 }' FILE

The estimates are those the schematics carried before each block was drawn: XWcmp in spice/simrel.spice,
20 fF on each of the latch's outputs to the core, 5 fF on its ib, and 20 fF on each DAC output.

| Net | Top (fF) | Blocks (fF) | Wire (fF) | Estimate (fF) |
|---|---|---|---|---|
| cmp | 53.43 | 38.71 | 14.72 | 20 (XWcmp) |
| sel | 91.61 | 81.72 | 9.90 | 20 |
| selb | 52.65 | 43.65 | 9.00 | 20 |
| rsta | 51.69 | 42.01 | 9.69 | 20 |
| rstb | 43.57 | 32.99 | 10.58 | 20 |
| s1 | 64.47 | 57.96 | 6.51 | 20 |
| s2 | 51.99 | 47.36 | 4.63 | 20 |
| pre | 85.90 | 59.52 | 26.38 | 20 |
| idac | 129.46 | 58.12 | 71.33 | 20 |
| ibc | 131.96 | 50.93 | 81.03 | 20 |
| ibo | 82.07 | 32.93 | 49.14 | 20 |
| ibl (the latch's ib) | 145.27 | 98.01 | 47.26 | 20 and 5 |

The switching controls come out at half their estimates or less. pre takes the long run in the channel,
because its track in the latch is far from its track in the core. It switches only at en, so its load does
not reach the running oscillator. idac is 3.6 times its estimate, most of it the 157 um of the core's
shielded track that now reaches the core's left edge. The idac node hands its charge over from one cap to
the next at each flip, so it drops out of the period (R5). Its share shows only in the first half-period
after en, where 71 fF against the 10 pF timing cap is 0.7%. The bias lines ibc, ibo and ibl carry DC.

The top's wiring adds almost no coupling between the bus and the core's quiet nets. Summed pair by pair
from the same extractions with

    awk '/^C/ { c[$2 " " $3] += $4; c[$3 " " $2] += $4 } END { for (k in c) printf "%s %.4f\n", k, c[k] * 1e15 }' FILE

(the top names the core's inner nets with the prefix xcore_), the largest increase over the core alone is
0.038 fF between idac and cmp, then 0.002 fF between pre and each of ca and cb. Every other pair of a bus
net (sel, selb, rsta, rstb, s1, s2, pre, cmp, en, phi1, phi2) and a quiet net (vth, sum, p, q, ramp, ca,
cb, idac, vref) has the coupling it has in the core alone. The 2.1 fF between idac and sel is the core's
own, and the 1.7 fF between idac and each of b5, b6 and b7 is the DAC's own.

### f254_top at typical

`signoff sim signoff/simrel_top.toml osc --corner tt --at code=254 --samples 0 -j 1 --out build/top_tt`
ran on the merged extraction of the whole top (DAC of 5f0e0b5, 2026-12-23). The reference is the same run
of signoff/simrel.toml (`--out build/ref_tt2`), with the DAC as its schematic, the core and the latch
extracted, the blocks wired by the netlist and XWcmp still in place. The two ran side by side, because CPU time on this shared
machine moves with the load: two earlier runs of the top with 44,701 and 44,704 timepoints took 397 and
542 s. CPU is the user time of the whole command, extraction included. Timepoints are the rows of the run's data, and the bench covers
21.1 periods (2 us of start and 21 nominal periods).

| Configuration | f (kHz) | CPU (s) | Timepoints | CPU a period (s) | Timepoints a period |
|---|---|---|---|---|---|
| simrel_top.toml, extracted top | 131.03 | 422.3 | 44,706 | 20.0 | 2,120 |
| simrel.toml | 131.02 | 421.6 | 43,644 | 20.0 | 2,069 |

The frequency moves by 0.01 kHz. The extracted top costs the same as simrel.toml's circuit, with 2.4% more
timepoints, because the DAC in the merged netlist has as many devices as its schematic (77).

At the other two corners, `signoff sim signoff/simrel_top.toml osc --corner ss_cold,ff_hot --at code=254
--samples 0 -j 2 --out build/top_corners` (extracted top, DAC of 5f0e0b5, 2026-12-23) gives 119.63 kHz at
ss_cold (39,988 timepoints) and 144.05 kHz at ff_hot (47,868), so f254_top is met at all three corners.
simrel.toml's sign-off run of a055273 had 119.61 and 144.04 kHz there.

## Rows and budgets that took several attempts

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
  F14 to F16), and the frame's 2 G now returns to vdd as a sourcing reference's does (D2), which adds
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

- On the extracted core (sign-off run of commit 27f351e, 2026-12-22): -0.199 %/V at tt, +0.106 at
  ss_cold and -0.039 at ff_hot, with the bench's resolution at 0.0002, 0.0005 and 0.033 %/V. The
  extracted core's higher figure of F11 (0.68 %/V at ss_cold) was measured with the first DAC; with the
  regulated reference leg it is gone, and F11's own cause was not isolated.

- With every block drawn (F34): the bench's low window took the period that overlaps the supply's
  ramp, and psens read -0.584 %/V at ff_hot in the sign-off run of a367d11. With that period left out,
  the sign-off run of 344798d gives -0.226 %/V at tt, +0.240 at ss_cold and -0.449 at ff_hot, and
  r9_psens_resolution 0.0006 %/V at most: met at every corner, with 0.05 %/V of margin at ff_hot.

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
  the 0.45 V it needs (11.3 periods at tt once the leg became a regulated cascode, F17). A hold alone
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

### The planted fault cs_ci_swap is not caught (attempts 1 and 2 of 3)
- Attempt 1 (sign-off run of 17c9a10): with Cs (5 units) and Ci (2 units) swapped, start-up still
  settled within 2 periods at every corner that completed. The slow integrator moved only about two
  thirds of the charge in a window, so 1 - G_eff stayed inside the unit circle.
- Attempt 2 (this issue): the OTA now moves 0.81 to 0.93 of the update within T_s, so G_eff with the
  swap is near 1.8 and the loop factor near -0.8. Each half-period's error then alternates in sign,
  and a whole period sums two of them, so the settle row still sees a settled frequency (E2). The
  entry stays as first written and stays listed. The same slip is caught on the short sci_update
  bench by cs_ci_swap_update (ratios of 5.1 and 5.3 against at most 1.5 on the extracted core), and
  the project's settle_half row times settling on half-periods, where the alternation shows.
- Next: none planned for this entry. A fault entry on settle_half would catch it, but it reruns the
  84-period startup bench at every corner, which the CI budget cannot carry.

### Simulation cost (attempts 1 to 6)
- Attempt 1: settle windows sized from the settle row, which took osc from 58 to 31 periods a run and
  psens from 108 to 87 (section "Simulation cost" above).
- Attempt 2: a leaner latch with fewer edges at each flip (F12). It cut a fifth of each period's cost
  but moved psens at ss_cold from 0.52 to 0.74 %/V, so it was not taken.
- Where it stands: a period costs 10 to 11 CPU-s on the extracted core against the 5 CPU-s that a
  2-core machine needs. Measured by .ci/run (CPU of all its child processes) on fresh clones on
  2026-12-22: 431.2 core-minutes at 8ecd4f5 (other runs shared the machine, which inflates it),
  410.2 at 4baa456 and 432.8 at 77c3c77 (the model benches included).
- Attempt 3 (2026-12-22): osc and drift settle 12 periods and measure 5, in runs of 21 nominal
  periods in place of 31. On the extracted core (`signoff sim signoff/simrel.toml osc --corner
  tt,ss_cold,ff_hot --at code=110,254 --samples 0 --out build/osccheck`, commit 0b3d72d, 31-period
  runs), the frequency over periods 13 to 18 is within 3.2 ppm of the one over periods 17 to 27 at every
  corner and code (ss_cold, code 254, the slowest: -3.2 ppm; 4 settle periods would read -880 ppm,
  8 -50 ppm, 10 -13 ppm). The same runs cut at 21 periods move the osc figures as little: freq_err_pct
  -0.767463 against -0.767444 % at tt, code 110, and -7.78878 against -7.78849 % at ss_cold, code
  254 (3 ppm of frequency), nonoverlap 26.7986 against 26.7981 ns, idd_ua and pulse_min_ns the same
  to the six digits printed. That takes 10 of 31 periods from 17 osc runs
  and from drift's three, about 200 periods or 35 CPU-minutes. The model bench adds about 26
  (its nine 11.5-period transistor runs, model_core and model_codes), so the sum stays near 370.
- Where the time goes, measured for attempt 3 (osc at tt, code 182, extracted core, 4 periods with
  `rusage all`, 42 CPU-s): 7,496 accepted and 3,015 rejected timepoints, 3.1 Newton iterations each,
  and 90% of the time in loading the devices (about 4 us a device evaluation, 276 PSP transistors). By
  the time from the last phase edge, a flip takes about 100 points in the 20 ns before it (the latch's
  input cmpi, its detector cmpb and the write stack), 140 in the 30 ns after (dead time, sel and the
  resets), 260 from 30 to 100 ns (the comparator's recovery from the 0.6 V ramp step and the latch's
  starved input inverter following it: cmpb, cmpi, cmp) and 220 from 0.3 to 1 us (the window timer's
  slow detector chain rd, rdy, tr, and the held net). A ramp costs only about 100 points, at the 40 ns
  step limit. (Ranked by each point's largest slope change against its tolerance, in a 1.6-period run
  saving every node.)
- Analysis: the 200 core-minute budget needs about 5 CPU-s a period. The runs whose length the rows
  fix (startup's six of 84 periods for the settle row's 80-period window, the cs_ci_swap fault's rerun
  of them, psens' three of 87) are about 1,270 of the sign-off's about 1,880 periods; at 10 CPU-s a
  period they alone take 212 core-minutes, so no window choice closes it: the latch's deliberately slow
  edges (starved inverters into long-L detectors, written so that a fast comparator edge never meets
  the state latch, F6) are where the timepoints go. It stays listed as unmet (ci-time), with the
  measured CPU sum of the sign-off run as its figure.
- Attempt 4 (2026-12-23): regenerative detectors in the latch (snaps on cmpb, r, x and ud, rd
  snapping low). They saved no timepoints (19,009 against 19,141 in 7-period profiles of osc at tt,
  code 254), because every edge costs 30 to 50 points whatever its speed, and the r snap moved T_s
  (F27). Only the ud and rd snaps were kept. With the latch drawn and extracted a period costs about
  31% more (F28). The next lever is a netlist of our own for the extracted latch and, later, the DAC
  (the `extracted` key), and a comparator that recovers from the ramp's step without its tail
  collapsing (section "The threshold ripple (attempt 2 of 3)").
- Measured by the sign-off run of commit a055273 (`bash .ci/run` on a fresh clone, 2026-12-23, latch
  extracted): 601.7 core-minutes and 93m52s on 8 cores, of which the spec check of simrel.toml took
  3,794 s and its faults 1,727 s. .ci/run now gives signoff three jobs a core, so cs_ci_swap's six
  startup runs went in one round (all six started together and ran for about 30 minutes).
- With every block drawn (the sign-off run of a367d11, 2026-12-23, from 08:26, three jobs a core and
  the four smaller configurations beside simrel.toml), those configurations were done by 09:00
  (simrel_dac.toml's spec 489 s, simrel_top.toml's 1,909 s), but three of simrel.toml's six startup runs
  only started at 08:56, 30 minutes in, behind the short runs that filled the 24 slots, and its spec
  check was still running at 09:35. .ci/run now gives signoff six jobs a core, so every run starts at
  once and the long ones share the cores from the beginning.
- The sign-off run of commit 344798d (`bash .ci/run` on a fresh clone with an empty HOME, 2026-12-23,
  from 13:27, six jobs a core, the same circuits as a367d11 and psens' windows of F34): 520.0
  core-minutes and 73m36s on 8 cores, exit 0. simrel.toml's spec check took 3,066 s (4,748 s at
  a367d11) and its faults 1,329 s, in which cs_ci_swap's six startup runs went in one round;
  simrel_top.toml took 1,765 s beside it, simrel_latch.toml 555 s, simrel_dac.toml 373 s and
  simrel_core.toml 197 s. The CPU sum is 208 core-minutes under a367d11's with the same circuits and
  the same runs; that difference is not traced (the two runs differ in jobs a core and in what else ran
  on the machine). `make typ` on a fresh clone with an empty HOME (2026-12-23, commit 48ed257) took
  16.3 CPU-minutes for its three osc runs, 63 periods, about 15.5 CPU-s a period. Both the wall time
  and the CPU sum stay over their aims; ci-time stays in signoff/pending with this run's figures.
- Attempt 5 (2026-12-24): the extracted netlists made leaner. The CI run of 0458cad did not finish
  within CI's 7,200 s (its spec check alone took 5,222 s there, 3,990 s on this machine). Each figure
  below is a 10-period osc run at tt, code 254 (a copy of the `signoff sim` deck of commit 0458cad with
  its tstop cut to 10 nominal periods after en and `rusage all` after `run`, `ngspice -b`, one run a core,
  at most seven at once on the 8 cores). CPU-s is ngspice's transient analysis time, load is the
  device-loading part of it.

  | netlist or option | CPU-s | accepted | rejected | iterations | load (s) |
  |---|---|---|---|---|---|
  | as signed off at 0458cad: core and latch Magic's, DAC merged | 245.3 | 20,491 | 8,576 | 90,163 | 204.5 |
  | every block as schematic | 148.7 | 16,735 | 6,978 | 80,518 | 136.0 |
  | extracted, every parasitic capacitor deleted (a diagnostic only) | 153.4 | 15,751 | 6,536 | 80,099 | 139.7 |
  | latch as schematic, the rest extracted | 190.0 | 18,564 | 7,534 | 86,023 | 168.5 |
  | core as schematic, the rest extracted | 217.0 | 19,700 | 8,359 | 90,549 | 181.2 |
  | couplings under 0.5 fF lumped to vss, nothing merged | 195.1 | 20,831 | 8,658 | 91,054 | 173.9 |
  | merged and lumped (`merge_units.py --lump 0.5`, as committed) | 159.5 | 21,174 | 8,790 | 92,238 | 141.7 |
  | as at 0458cad with KLU | 227.6 | 20,494 | 8,563 | 90,172 | 199.1 |
  | as at 0458cad with trtol=1 | 211.6 | 16,739 | 7,050 | 76,994 | 176.9 |
  | as at 0458cad with trtol=2 | 173.6 | 13,653 | 5,684 | 65,490 | 145.1 |
  | as at 0458cad with reltol=1e-3 | 141.1 | 10,558 | 4,325 | 53,506 | 118.4 |

  The extraction's cost was its 1,860 capacitors, about 0.5 ms of each iteration's 2.3 ms of loading,
  and 41 tied-off dummies in the core and 10 m-devices drawn as separate devices in the latch. Merged
  and lumped, the core has 58 transistors and 148 capacitors (was 104 with the dummies, and 320), the
  latch 130 and 326 (140 and 1,005), the DAC 76 and 284 (76 and 535); each net keeps its capacitance
  (core 1,688 fF against Magic's 1,666, latch 1,312 against 1,242, DAC 10,691 against 10,657), and a
  scratch copy of each block's configuration with the merged netlist as its `extracted` key passes
  `signoff run ... --only lvs,pex` (core: 85 devices and 14 ports match; latch 136 and 14; DAC 77 and
  15). Timepoints rise by 3%, but each iteration loads 1.54 ms in place of 2.27.
  The looser tolerances were not taken: with reltol=1e-3 (and KLU) in the startup bench, the run at
  ff_hot, code 254 stopped at 9.5 us with "Timestep too small" (F6), and trtol=1 and 2 stopped in F6.
  KLU saves 7% on Magic's netlist but only 4% on the lean one, and is left out.

  On the whole 21-period osc run at tt, code 254 (`signoff sim signoff/simrel.toml osc --corner tt --at
  code=254 --samples 0 -j 1`, 2026-12-24), before (0458cad) and after: 559 and 368 CPU-s, freq_err_pct
  -0.73712 and -0.73388 % (33 ppm of frequency), nonoverlap_ns 35.853 and 36.891, idd_ua 7.5535 and
  7.5506, pulse_min_ns 3773.4 and 3772.9. The dead time grew by 1 ns, which was not traced to a net
  (a coupling to a net that moves the same way loads less than the same cap to vss); it stays far
  above the row's 5 ns. osc at ss_cold and ff_hot, codes 110 and 254, completed on the new netlists.

  The windows were cut as well. osc settles 8 periods in place of 12 and runs 16 nominal periods in
  place of 21 (17 runs in simrel.toml, 3 in simrel_top.toml): in the six startup runs of 0458cad's
  sign-off, 5 periods measured after 8 read within 62 ppm of the final frequency (ss_cold, code 254;
  21 ppm at tt, code 254), after 12 within 3 ppm. psens measures 10 periods a window in place of 20
  and re-settles 16 periods in place of 12 after the supply's arrival, in 68 nominal periods in place
  of 87: on 0458cad's psens waveforms, windows of 10 move psens by at most 0.0004 %/V (ff_hot -0.44946
  against -0.44916 %/V; resolution 0.00044 against 0.00059), and from the 16th period after the
  arrival every period is within 2 ppm of the final one. drift keeps 12 and 5, because its figure is a
  difference of a few hundred ppm. Together that is about 160 of the sign-off's 1,950 whole-circuit
  periods.

  .ci/run now starts the four smaller configurations once simrel.toml's spec check has printed its
  line: during the spec check its own runs fill the cores, and during its faults check the cs_ci_swap
  fault's six startup runs leave two cores idle for about the length of one startup run.

  Measured: the sign-off run of commit bad6edd (merged netlists only, `bash .ci/run` on a fresh clone,
  2026-12-24 from 06:29) passed the spec check, 28 of 28, in 4,288 s, against 3,990 s for 0458cad at
  02:04 the same day; it was stopped in its faults check, which shared the machine with the sixteen
  copies below (its smaller configurations ran on, and simrel_top.toml passed on the merged top cell).
  The machine itself was slower than in the early morning: under the sign-off's load a startup run
  took about 2,100 CPU-s (25 CPU-s a period), where the same netlist takes about 16 CPU-s a period
  with seven runs on the 8 cores. Sixteen copies of the 10-period deck on the merged netlists, started
  together beside about 50 sign-off runs, took 200 CPU-s each under the default policy (eight copies)
  and 196 under SCHED_BATCH with 100 ms slices (the other eight); seven runs alone on the 8 cores take
  161. The extra CPU comes from the shared caches and memory, not from the time slices, so .ci/run keeps
  six jobs a core.
  The sign-off run of commit f102e7c (merged netlists and the shorter windows, `bash .ci/run` on a
  fresh clone with an empty HOME, 2026-12-24 from 07:59): exit 0 in 83m41s and 581.3 core-minutes;
  simrel.toml's spec check 2,990 s, its faults 2,001 s (cs_ci_swap's six startup runs from about 08:52
  to 09:22), simrel_top.toml 669 s, simrel_latch.toml 443 s, simrel_dac.toml 360 s and simrel_core.toml
  236 s after it. Both figures stay over their aims: ci-time stays in signoff/pending.

- Attempt 6 (2026-12-25): each whole-circuit deck's tolerance matched to its rows. The CI run of
  80c17f2 did not finish within CI's 7,200 s; on this machine the same .ci/run took 131m27s (simrel.toml
  spec check 5,140 s, faults 2,688 s, 929.1 core-minutes). The global reltol=1e-4 serves figures of a
  few ppm (psens, drift, the DAC's steps and drift), but osc, startup and powerup judge frequency to
  percents, periods to 1%, the dead time against 5 ns and edges by count. Each figure below is a
  `signoff sim` run on the netlists of 80c17f2 against the sign-off run of 80c17f2, with
  `.options reltol=...` added to a scratch copy of the deck (2026-12-25):

  | deck, reltol | runs | completed | accepted timepoints | largest move of a figure |
  |---|---|---|---|---|
  | startup, 1e-3 | ss_cold, code 254 | stopped at 75 us, "timestep too small" (F6) | | |
  | startup, 5e-4 | ss_cold, code 254 | stopped at 438 us of 638 (F6) | | |
  | startup, 3e-4 | codes 110 and 254 at tt, ss_cold, ff_hot | 6 of 6 | 25 to 28% fewer (tt, 254: 184,503 to 133,721) | settle 2e-5 periods, first edge 2e-5 periods, final frequency 4 ppm, vth span 0.005 mV |
  | startup, 3e-4, cs_ci_swap planted (`make layout pex` on the patched copy) | the same six | 6 of 6 | 24 to 28% fewer | settle the same to 5e-5 periods (0 at code 110, 1.45 to 1.72 at 254, so the fault is still not caught), final frequency 15 ppm |
  | osc, 3e-4 | the 17 of simrel.toml (10 mismatch samples) | 17 of 17 | 25 to 28% fewer | frequency 8 ppm, freq_err_pct 0.0008 points, dead time 0.034 ns, idd 6e-5 of itself, shortest phase 0.07 ns |
  | osc, 3e-4, simrel_top.toml | 3 | 3 of 3 | 27 to 28% fewer | freq_err_pct 0.0004 points, dead time 0.034 ns |
  | powerup, 3e-4 | 3 | 3 of 3 | 27% fewer | first edge 0.0009 periods, tail edges the same |

  osc, startup and powerup now set reltol=3e-4 in their decks; psens, drift, the model bench's decks
  and the block benches keep 1e-4 or their own. Every one of these runs is deterministic, so the runs
  above are the ones that CI makes, but a change to any netlist may move an F6 stop into them, as it
  did at 5e-4. The startup run at tt, code 254 cost 2,140 CPU-s with 1e-4 beside seven other runs on
  the 8 cores. A 10-period copy of that deck (tt, code 254, `rusage all`), run with both tolerances
  side by side beside five other runs: 232.1 CPU-s, 21,172 accepted timepoints and 92,230 iterations
  with 1e-4; 190.3 CPU-s, 15,397 and 70,832 with 3e-4. Each point takes more iterations, so the CPU
  falls by 18%, not 27%.

  .ci/run gives the four smaller configurations one job a core, in place of six: they run beside the
  cs_ci_swap fault's six startup runs, and with about 50 of their runs at once each startup run had
  about a seventh of a core. The extra CPU of a loaded machine comes from its caches and memory, not
  from the number of jobs (attempt 5), so this changes the share and not the cost.

  Measured: the sign-off run of commit 8772e6c (`bash .ci/run` on a fresh clone with an empty HOME,
  2026-12-25 from 17:01): exit 0 in 114m25s and 811.2 core-minutes, against 131m27s and 929.1 for
  80c17f2 on the same machine the same day. simrel.toml's spec check took 4,376 s (5,140), its faults
  2,424 s (2,688); the smaller configurations, started when the spec check ended, took 159 to 957 s
  beside the faults check, and meanwhile the fault's six startup runs had a quarter to half a core
  each (10.5 CPU-minutes in their first 18 minutes); they then ran alone for about 22 minutes, each
  about 31 CPU-minutes in all, with two cores idle. Every
  row's figure is the scratch runs' above to the digits printed. A profile of 10 periods (tt, code
  254, reltol 1e-4, every node saved, steps charged to the node whose slope changes most) gives 2,220
  accepted timepoints a period, half of them steps under 0.1 ns at logic edges: the core's s1b and
  s2b and the dummies they drive, the latch's s1a, s2a, td, tr, u1 and the write node wq.
  Both figures stay over their aims (ci-time).

  After that run, .ci/run starts the four smaller configurations at nice 10, so that the fault's six
  startup runs keep their cores and the four take the two that are left. A replay of that part of the
  faults check (2026-12-25 from 19:00, the same machine): the six patched startup decks of the scratch
  runs above, ngspice at nice 0, started together with `nice -n 10 signoff run signoff/NAME.toml -j 8`
  for each smaller configuration in a clone of 8772e6c with its built netlists. The six runs took
  1,447 to 1,806 s, with 98% of that in user CPU (`/usr/bin/time`); simrel_core.toml,
  simrel_latch.toml, simrel_dac.toml and simrel_top.toml each ended SIGNOFF PASS, in 371, 1,205, 1,597
  and 1,709 s. The longest bench run of theirs against its time-out was latch_seq, about 19 minutes
  against 30. No whole .ci/run was made with this change; against the run of 8772e6c it should take
  the faults check from 2,424 s to about 1,900 s (the fault's build and one startup run).

### Settled peak offset (attempts 1 to 3 of 3)
- Row: settled_peak_offset, |V_OS| at most 2 mV at every corner (model_codes).
- Attempt 1 (2026-12-22 and 23): the held path through each cap's own s1 switch and the local
  complement selbn (F25). With the latch as it then was (schematic with wire loads) V_OS was -0.05,
  -0.88 and 1.00 mV at tt, ss_cold and ff_hot. With the latch drawn and extracted it is 0.31, -0.61
  and 2.21 mV (`signoff sim signoff/simrel.toml model_codes --corner tt,ss_cold,ff_hot --samples 0 -j 8`,
  commit 62d79e1, 2026-12-23), so ff_hot misses by 0.21 mV. At ff_hot the latch as schematic without
  wiring gives 0.40 mV and the earlier latch 0.99 mV (scratch configurations, same day), so the drawn
  latch's wiring adds about 1.8 mV there (F29). The row stays listed at ff_hot.
- Attempt 2 (2026-12-23, scratch netlists only, model_codes' deck run with ngspice and fitted by
  model/params.py): the mechanism is the slow rising sel from the drawn latch (F29). Two inverters
  between xd and the sel driver (candidate A) give -0.54, -0.91 and 0.12 mV at tt, ss_cold and
  ff_hot; a local buffer of sel and a local PMOS complement in simrel_tcap (candidate B) give -1.28,
  -1.36 and -0.60 mV. A is the one to take: four devices in the latch, the core and its ports
  unchanged. It was not drawn then, so the design as landed kept the 2.21 mV at ff_hot.
- Attempt 3 (2026-12-23): candidate A drawn. XXE1 (0.3/0.15 um) and XXE2 (0.9/0.45 um) sit in the
  latch's two rows beside the dead-time detector, and DRC, LVS and extraction pass (`signoff run
  signoff/simrel_latch.toml --only drc,lvs,pex`, latch 400.6 x 53.9 um). V_OS is -0.48, -0.82 and
  0.43 mV at tt, ss_cold and ff_hot (`signoff sim signoff/simrel.toml model_codes --corner
  ff_hot,tt,ss_cold --samples 0 -j 2 --out build/vos3`, extracted core and latch), so the row is met at
  every corner. The latch's sequence is unchanged (latch_seq on the extracted latch alone at the three
  corners: dead time 33.6 to 35.0 ns, T_s 780 to 944 ns, first_skip 1, `--out build/lseq3`), and osc at
  tt, code 254 gives 131.11 kHz against 131.02 before, 7.54 uA, shortest phase 3,773 ns and 44,508
  timepoints against 43,536 (`signoff sim signoff/simrel.toml osc --corner tt --at code=254 --samples 0
  -j 1 --out build/osc3`, 474 s on a shared machine).

### Threshold ripple (attempt 1 of 3)
- Budget: vth within 1 mV over a settled period. Measured in a scratch whole-circuit run at tt, code
  254 (schematic, 2026-12-22, 24 periods): 6.9 mV with the first OTA, 5.8 mV with the 1 uA OTA.
- Analysis: the dip comes at the flip, when the ramp net steps from the peak to 0 V and the update
  starts. It is a charge of about 5 fC into the vth node, which the OTA then takes back. Between
  updates vth is now flat within 0.7 mV, and each update samples a settled OTA, which was the
  budget's purpose. Without the summing node's dummies the loop runs to the rail, so injection matters
  too.
- Tried in a scratch copy: 0.5 pF on the comparator's tail node lowered the span to 4.2 mV only; the
  tail is not the main path.
- Next: a cascode over the comparator's input pair (the vth side's gate-drain capacitance sees o1 swing
  by about 1 V), then more capacitance on vth with the OTA current scaled to keep G_eff.

## The real-number model

model/simrel.sv follows the loop's equations: each half-period the ramp charges C_T at I_DAC(N) less the
ramp node's leakage, crosses vth, flips T_CMP later and steers T_DEAD after that; from the second flip
after en the held peak moves vth by -G_EFF (V_held - VREF - V_OS), and the summing node's leakage moves
it by -I_LEAK_SUM t / C_I between flips. At rest T = 2 C_T (VREF + V_OS) / I_EFF. Its parameters come
from a file named at compile time (the macro SIMREL_PARAMS). tb_simrel checks the settled frequency at
codes 40, 128 and 254 against that formula within 0.05 % and that en low stops both phases, on the
hand-written set tests/cases/model_params.svh.

### Parameters from block runs
benches/model.py runs three block decks through the sign-off's header and netlist at the corner it is
given (the core extracted, the DAC and the latch as schematic), and model/params.py writes CORNER.svh:
- dac_dc (the DAC bench itself, which now also prints each bit's current): I_DAC at idac = 0.3 V, the
  ramp's mean voltage, as the off-state current plus each bit's own current. The bits add up: I(254)
  built from them differs from I(254) simulated directly by -0.001 % at tt.
- leak: the ramp node's leakage at 0.3 V and the summing node's at 0.6 V (D3).
- model_core: simrel_core and simrel_latch charged by an ideal current (I_DAC(182) of the same corner,
  the bias legs at the DAC's values), with the latch's input on a comparator of the ramp against vref +
  20 mV while CA charges and vref - 10 mV while CB charges. The held peaks then alternate about 30 mV
  apart, and each update of vth can be read against its peak; the core's own comparator still sees the
  ramp, kicks vth and gives its delay; the ramp net steps 0.6 V at each flip and the held net starts
  from 0 V, as in the loop (E3). 8.5 nominal half-periods, about 40 CPU-s at tt.
  - C_T is the charge per peak, sum of (I - leak) x half over sum of peaks for the last even number of
    halves. The peak is the charging cap's voltage at the sel edge, read on the ramp net 105 to 5 ns
    before the edge and carried on to it.
  - G_EFF and V_OS: a line through the five updates (vth 100 ns before one trip to 100 ns before the
    next, less the summing node's leakage) against the peaks.
  - T_CMP: the core comparator's delay (ramp over vth to its output at vdd/2) plus the latch's (its
    input to the old phase falling); T_DEAD: old phase falling to new phase rising.

What did not work on the way:
- The held peak read on the held net just before s1: s1 rises about 11 ns after the sel edge, while
  the held net is still charging from 0 V through the 0.3 um select switch (0.582 V at 5 ns, 0.593 V
  at 11 ns, 0.596 V at 15 ns in the tt run). The ramp net, which has no DC path to the cap, gives the
  cap's voltage up to the edge.
- A two-parameter fit of peak = share x previous peak + charge / C, to take the ramp net's carried
  charge out: with two alternating levels the two regressors are nearly dependent, and the fit gave a
  share of -0.045 (impossible). Sums over whole pairs of halves take the same effect out exactly
  when the levels alternate, which is how C_T is read now.
- The latch's comparator in model_core first had a 0.5 mV tanh: the transient stopped with "timestep
  too small" (node vref) at ss_cold and ff_hot near a trip of the lower level, where the core's own
  comparator sits near its threshold. With 2 mV (some 20 ns of the ramp at code 182) all three corners
  complete.

### Model against transistors
The model bench runs the model (Icarus Verilog, model/tb_codes.sv) and the whole circuit (benches/
model_osc.sp, 11.5 nominal periods after en) at codes 110, 182 and 254 and measures both on the same
whole periods of phi2: four periods after the first rising edge, then the mean of four. From
`signoff sim signoff/simrel.toml model --corner tt,ss_cold,ff_hot -j 3` (2026-12-22, extracted core,
21.7 CPU-minutes for the three corners):

| corner | f model / transistors at 110 | at 182 | at 254 | err_pct (worst) |
|---|---|---|---|---|
| tt | 56.671 / 56.750 kHz | 93.762 / 93.889 kHz | 130.85 / 131.02 kHz | -0.140 % |
| ss_cold | 52.720 / 52.718 kHz | 87.216 / 87.208 kHz | 121.70 / 121.69 kHz | +0.013 % |
| ff_hot | 61.077 / 61.174 kHz | 101.16 / 101.28 kHz | 141.24 / 141.34 kHz | -0.158 % |

model_match (limit 1 %) is met at every corner. The parameters (C_T 9.95, 10.94 and 8.96 pF; V_OS 5.7,
2.9 and 8.2 mV; G_EFF 0.41, 0.34 and 0.44 at tt, ss_cold and ff_hot) are in model/params/, written by
`make model-params`. The model reads 0.13 % low at every code at tt; whether the DC current at 0.3 V or
the fitted V_OS carries it was not isolated.

The transistors settle more slowly than the model: at tt, code 182, the mean of four periods moves
93.85, 93.89 and 93.91 kHz for 3, 4 and 5 periods of settling, where the model is within 0.01 % after
4. The integrator's transfer spreads over the half-period in the circuit and is a step in the model.

### Linearity from the model
model_codes (block runs and the model, no whole-circuit run) prints model_step_min and model_step_max,
the smallest and largest f(N + 1) - f(N) from 110 to 254 in nominal steps of 0.52 kHz: 0.92 to 1.07
over the three corners (the corners' C_T moves the whole scale; `make model-params`, 2026-12-22, 2.1
CPU-minutes). The DAC fault's second entry, dac_bit_units_model, plants the same heavy MSB and fails
model_step_max: 1.98 at tt in a patched copy (`signoff sim signoff/simrel.toml model_codes --corner tt`,
2026-12-22).
