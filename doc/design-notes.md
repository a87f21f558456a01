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
  latches (F8) let ff_hot 110, where the first cut stopped at trtol=1, complete at trtol=2 (14
  periods), but trtol=1 still stopped once at ss_cold 254 (osc bench, 43.7 us) and trtol=2 at ff_hot
  254 at the comparator's edge, and that latch is not taken. The comparator's output stage and the
  timer's detector chain remain the places where a looser trtol stops.

### F7. The first latch was too heavy to simulate
- Seen: about 200 transistors and many slow analog nodes; latch_seq took 114 s at tt and the latch
  was about 60% of every whole-circuit transient's devices.
- Fix: a lean rewrite (106 transistors): Q and Qd as two level latches in a ring, each a
  cross-coupled pair written through an NMOS stack; one one-shot ramp for T_s, one starved delay for
  the dead time, a slow input stage on cmp. latch_seq gives the same figures (T_s 779 to 942 ns, dead
  time 24 to 36 ns, first-flip skip, no lock-up on re-enable) in about a third of the time.

### F8. A leaner latch cut a fifth of each period's cost but raised psens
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

### F9. The update ends after the held cap's reset has started
- Seen: in the lean latch's waveforms (scratch deck, tt, code 254) the held cap's reset rises
  through 10% of vdd 0.94 ns before s1 falls through 10%. s1 follows open, and open falls only after
  the Qd latch has switched the reset on, so the update's last instant sees the held cap already
  discharging.
- Not fixed yet. Ending s1 with rdy, 7.6 ns ahead of the reset, was tried inside the rewrite of F8;
  psens at ss_cold was 0.754 %/V with it and 0.742 %/V without it, so it is not what raised psens
  there. It needs a run on the lean latch.

## Budget as built

Against the architecture's budget table. Schematic figures; the run of each is named (all on
2026-12-21; `signoff sim signoff/simrel.toml BENCH --corner C`, or the sign-off run of the README).

| quantity | budget | as built | run | met |
|---|---|---|---|---|
| supply current, tt, 1.2 V, code 254 | 7.6 uA (limit 12) | 6.1 uA in all: DAC block 2.6 (DAC 1.59, bias legs 0.85, reference 0.10, cascode bias 0.03), iref leg 1.0, comparator and OTA 1.85 beyond their bias legs, latch 0.37 | osc tt (whole circuit); dac_dc, cmp_step, latch_seq for the split | yes |
| C_T (each of CA, CB) | about 10 pF with parasitics | 8 x 1.244 pF cap_cmim + switch junctions and 10 fF of estimated wire | simrel_tcap sizes | yes (f254 at tt +0.16%) |
| DAC unit mismatch | 1% | 0.82% (bit 0 against the mean unit, 40 samples) | dac_dc --samples 40, tt | yes |
| DAC compliance at 1.08 V, ss, 0 C | output up to 0.70 V within 0.05% | -0.0008% from 0.3 to 0.7 V | dac_dc ss_cold | yes |
| headroom at ss_cold | input pairs at a 0.6 V common mode | comparator works for vth 0.35 to 0.75 V at ss_cold and ff_hot at both supplies (delay 43 to 86 ns); OTA gain 58.7 dB there | cmp_step, ota_loop | yes |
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

## Simulation cost of the whole-circuit benches

The first cut's sign-off spent about 405 CPU-minutes on simulation, against 200 for all of CI with the
extracted core. A whole-circuit period costs 9 to 11 CPU-s on the schematic at trtol=0.5, which is
1,790 to 1,980 timepoints at about 5 ms each, and most of it goes to the latch's edges (F8). The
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
| osc (17 runs) | 58 | 31 | 10.8 | 1,940 | 206 | 111 |
| psens (3 runs) | 108 | 87 | 8.9 | 1,790 | 51 | 41 |
| drift (3 temperatures) | 3 x 45 | 3 x 31 | | | 21 | 15 |
| startup (6 runs, and 6 more in the cs_ci_swap fault) | 84 | 84 | 10.0 | 1,980 | 80 + 80 | 80 + 80 |
| powerup (3 runs) | 20 us + 24 | unchanged | | | 8 | 8 |

The per-period figures are from runs on 2026-12-22 (schematic, `signoff sim signoff/simrel.toml BENCH
--corner C --at code=N --samples 0 -j 1`): osc at tt, code 254 (294.5 CPU-s, 52,917 points for 27
periods), psens at ss_cold (782.2 CPU-s, 157,252 points) and startup at tt, code 254 (843.7 CPU-s,
167,140 points). The estimate scales each bench's share of the first cut's sign-off by its periods, so
the sign-off comes to about 290 CPU-minutes, still over 200. The startup bench and the cs_ci_swap fault,
whose 84 periods are fixed by the settle row, are now more than half of it.

## Rows not met yet, with their attempts

### psens at ss_cold (attempt 1 of 3)
- Figure: 0.519 %/V at ss_cold between 1.08 and 1.14 V, against 0.5 (0.253 tt, 0.260 ff_hot), from
  the sign-off run of commit 17c9a10 (schematic). The bench's own resolution there is 0.0002 %/V.
- Analysis: the DAC path gives 0.06 %/V (dac_dc at 1.08 and 1.32 V); the rest comes from where the
  loop settles the held peak, vref + Vos + (V0 - vth)/A + injection, with A = 58.7 dB at ss_cold (under
  the 60 dB budget, design note F3). At ss_cold the window is only 60 mV, so the figure is the
  difference of two close frequencies (121.516 and 121.554 kHz).
- Next: more OTA gain at ss_cold (longer upper devices in the self-cascodes, or the tail current), or
  a dummy arrangement that cancels the summing node's injection; measure the held peak at both
  supplies in a block run (R4).

### c1_powerup (attempt 1 of 3)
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

### The planted fault cs_ci_swap is not caught (attempt 1 of 3)
- Seen: the faults check of the sign-off run of 17c9a10: with Cs (5 units) and Ci (2 units) swapped,
  start-up still settles within 2 periods at every corner that completed (1.5 at tt, code 254).
- Cause: G = Cs/Ci = 2.5, 2.0 with the held cap's charge sharing, sits at the stability edge only if
  the whole charge moves in each update; the slow integrator (design note F4) moves about two thirds
  within the 0.8 us window, so the effective factor 1 - G_eff stays inside the unit circle.
- Next: once the OTA settles within the window (its budget), G_eff rises to G and the swap fails
  settle as planned; until then the fault stays listed as a miss, unchanged (a design is never made
  weaker so that a fault gets caught).
