# DAC notes: reference drift, the second DC state and the cost of extraction

## The reference leg as it stands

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

## Temperature drift (G1)

### Where the drift came from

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

### Attempts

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

### Results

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

### Whole-circuit drift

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

### Loop stability and power-up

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

## The second DC state (G4)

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

## Cost of a unit-by-unit DAC (H1)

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
