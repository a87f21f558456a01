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
- Fix: `sel` is made combinationally in simrel_latch, sel = qa + not(Q + qb), from the two one-sided
  dead-time delays it already has; simrel_tcap has no state.

### F3. Five-transistor OTA gain with this kit's 1.2 V devices
- Seen: a plain five-transistor OTA gave about 33 dB (simrel_ota block runs, ota_loop, tt).
- Cause: the lv NMOS intrinsic gain is only 40 to 80 even at L = 10 to 30 um.
- Fix: each device of the five-transistor topology is a self-cascode (a long lower device under a wide
  upper one on the same gate), with no extra bias line or current. Still below 60 dB at vth = 0.55 V
  (58.7 dB tt, 43.8 dB ff_hot); what R4 needs, the OTA's input shift per volt of vdd, is 0.4 to 0.5 mV/V
  at all three corners, under the 1.2 mV/V budget. Listed in signoff/pending as a budget miss.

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
  list), at 6 to 40 us, with `.options method=gear reltol=1e-4`. Block benches ran.
- Tried (each a full 58-period run at tt, code 254): reltol 1e-3 and 5e-3, vntol, abstol, gmin,
  rshunt, KLU, pivot tolerances, itl4 = 100, trapezoidal integration, smaller maximum steps, a larger
  capacitance on iref, no charge-injection dummies, no pump-gate load, long-L output drivers, no
  m-multiplied devices, capping L at 10 um: each still stopped somewhere. Runs that completed:
  `trtol=1` (20 min), `chgtol=1e-16` (25 min), both giving 132.31 kHz (+0.17%) at code 254.
- Cause, as far as seen: a Newton failure at a fast edge, after which the step is cut until the matrix
  is too ill-conditioned to converge (every node then fails, which is why the first node is named).
  Tightening the truncation-error control (trtol, chgtol) keeps the step small through the edges, so
  the first failure does not happen.
- Fix: the configuration's [spice] options carry the tighter truncation-error control; CI time grows.
