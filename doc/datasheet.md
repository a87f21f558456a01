# SIMREL datasheet

SIMREL is a digitally controlled relaxation oscillator for IHP SG13G2 that clocks the switched-capacitor
charge pump of a piezoelectric harvester. An 8-bit code N sets f = N x 0.52 kHz (57.2 kHz at code 110,
132 kHz at code 254). Integrated error feedback trims the comparator's delay and offset out of the
period, so T = 2 C_T vref / I_DAC(N). The integrator OTA's offset stays in the period, untrimmed.

Each figure says where it comes from: **extracted** (the drawn blocks' extracted netlists, the DAC's
with each bit's units merged into one device; **extracted top** where the whole top cell is extracted
with its wires between blocks), **schematic** (every block as written in SPICE) or
**model** (the real-number SystemVerilog model, model/simrel.sv, with the parameters of
model/params/CORNER.svh). The run that made a figure is named beside it.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| iref | in | 1 uA sunk into an NMOS diode; the pin sits near 0.5 V, referred to vss |
| vref | in | 0.6 V reference, sampled by the integrator |
| b7 ... b0 | in | code N, b7 the MSB, CMOS levels; static, or changed as under Integration notes |
| en | in | high runs; low stops with both phases low, caps reset and the integrator preset |
| phi1, phi2 | out | non-overlapping phases to the pump's switch gates; phi1 is high while CA charges |

The top cell `simrel` (build/gds/simrel.gds from `make layout`, 737.7 x 289.3 um) has one labelled pin a
port, at its edge. Positions are the label points in um from the cell's lower left corner, read from the
GDS of `make layout` on 2026-12-23. The code pins and iref leave at the top edge, the rest at the right
edge. vdd and vss also run as 3 um Metal5 rings around the cell, which a supply grid can join anywhere.

| Pin | Layer | x | y |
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

## Conditions

| Quantity | Value |
|---|---|
| supply | 1.08 to 1.32 V |
| temperature | 0 to 70 C |
| corners signed off | tt (1.2 V, 27 C); ss_cold (ss, 1.08 V, 0 C, passives wcs); ff_hot (ff, 1.32 V, 70 C, passives bcs) |
| reference current | 1 uA from vdd, 2 G and 1 pF at the pin |
| reference voltage | 0.6 V through 2 k, 2 pF at the pin |
| load per phase | the pump's switch gates (phi1: 4 x 0.45/0.13 + 1 x 0.90/0.13 um, phi2: 3 x 0.45/0.13 + 2 x 0.90/0.13 um) and 20 fF |

## Results

Every row of the specification at every corner is in the README's results table, from the sign-off run
of commit 8772e6c (`bash .ci/run` on a fresh clone, 2026-12-25). The whole-circuit figures below come
from the same run, with the core, the latch and the DAC extracted (each extraction merged, with
couplings under 0.5 fF lumped to vss, `make pex`); the osc, startup and powerup decks run at reltol
3e-4, the others at the configuration's 1e-4 or their own; block figures name their bench.

| Code | Corner | f | Error against N x 0.52 kHz | Dead time | Supply current |
|---|---|---|---|---|---|
| 110 | tt | 56.81 kHz | -0.68% | 36.6 ns | 7.21 uA |
| 182 | tt | 93.97 kHz | -0.71% | 36.7 ns | 7.38 uA |
| 254 | tt | 131.10 kHz | -0.74% | 36.9 ns | 7.55 uA |
| 110 | ss_cold | 51.82 kHz | -9.41% | 33.6 ns | 7.16 uA |
| 254 | ss_cold | 119.62 kHz | -9.43% | 33.6 ns | 7.37 uA |
| 110 | ff_hot | 62.43 kHz | +9.15% | 38.9 ns | 7.48 uA |
| 254 | ff_hot | 144.17 kHz | +9.16% | 39.3 ns | 8.14 uA |
| 254 | tt, 10 mismatch samples | 129.53 to 132.35 kHz | -1.93 to +0.20% | 33.8 to 42.1 ns | 7.48 to 7.66 uA |

The corner spread comes from cap_cmim (0.9x and 1.1x of its typical capacitance at bcs and wcs) and the
DAC's reference. Under mismatch it is mostly the integrator OTA's offset, which stays in the period.

| Figure | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| supply sensitivity at code 254, over the corner's supply +-0.06 V within 1.08 to 1.32 V | -0.203 %/V (1.14 to 1.26 V) | +0.240 %/V (1.08 to 1.14 V) | -0.453 %/V (1.26 to 1.32 V) | psens |
| first phase edge after en, code 254 | 0.55 periods | 0.59 periods | 0.51 periods | startup |
| last period outside 1%, code 254 | 2.62 periods | 2.86 periods | 2.41 periods | startup |
| first edge after the supply, en tied to vdd; supply from 0 V in 20 us, the 1 uA reference present from the start | 0.56 periods | 1.39 periods | 0.55 periods | powerup |
| DAC current at code 254 | 1.568 uA | 1.572 uA | 1.561 uA | dac_dc |
| DAC supply slope, 2 G included | 0.064 %/V | 0.069 %/V | 0.072 %/V | dac_dc |
| DAC current at code 182 over 0 to 70 C | -3.7 ppm/C (unit-level extraction: -5.0) | | | dac_dc |
| comparator delay at code 254's slope | 116 ns | 112 ns | 123 ns | cmp_step |
| OTA DC gain, phase margin | 60.0 dB, 84 deg | 58.8 dB, 81 deg | 57.2 dB, 83 deg | ota_loop |
| update moved in a 1 us window | 0.92 | 0.77 | 1.02 | sci_update |
| update window T_s, dead time at the latch | 868 ns, 36.1 ns | 940 ns, 33.8 ns | 776 ns, 36.1 ns | latch_seq (latch extracted) |
| frequency drift at code 182, 0 to 70 C | 10.3 ppm/C | | | drift |

The supply sensitivity's slope is steeper between the windows of its row: at ss_cold it is over
0.5 %/V between 1.14 and 1.20 V (whole-circuit runs at code 254 on the circuits of 344798d, with the
core, the latch and the DAC extracted and the supply held at 1.14 and at 1.20 V).

## The real-number model

model/simrel.sv has the top's logic ports (b7..b0, en, phi1, phi2) and reads like the loop's equations:
each half-period the ramp charges C_T at I_DAC(N) less the ramp node's leakage, crosses vth, and the
phases change T_CMP and T_DEAD later; each held peak but the first after en moves vth by
-G_EFF (V_held - VREF - V_OS). At rest T = 2 C_T (VREF + V_OS) / I_DAC(N). Compile it with a corner's
parameters:

    iverilog -g2012 -DSIMREL_PARAMS=\"$PWD/model/params/tt.svh\" -o simrel.vvp model/simrel.sv YOUR_TB.sv

model/params/CORNER.svh is written by `make model-params` from block runs of the extracted core, the
DAC and the latch at that corner (benches/model.py, doc/design-notes.md "The real-number model").
`make sweep` prints the model's frequency at every code (CORNER=ss_cold or ff_hot for the others).

| Corner | C_T | V_OS | G_EFF | T_CMP | T_DEAD | I_DAC(254) | ramp leakage at 0.3 V |
|---|---|---|---|---|---|---|---|
| tt | 9.99 pF | -0.17 mV | 0.35 | 165 ns | 38 ns | 1.568 uA | 28 pA |
| ss_cold | 10.97 pF | -0.44 mV | 0.32 | 156 ns | 38 ns | 1.572 uA | -0.9 pA |
| ff_hot | 9.01 pF | 0.78 mV | 0.34 | 186 ns | 45 ns | 1.561 uA | 1.67 nA |

Model against transistors, the same whole periods of phi2 (four after the first rising edge, then the
mean of four), model bench of the sign-off run named under Results (transistors: extracted core, latch
and DAC, merged as in that run):

| Corner | code 110, model / transistors | code 182 | code 254 | worst error (model_match, limit 1%) |
|---|---|---|---|---|
| tt | 56.663 / 56.791 kHz | 93.739 / 93.924 kHz | 130.80 / 131.02 kHz | -0.226% |
| ss_cold | 51.749 / 51.790 kHz | 85.603 / 85.658 kHz | 119.44 / 119.50 kHz | -0.079% |
| ff_hot | 62.277 / 62.403 kHz | 103.12 / 103.27 kHz | 143.94 / 144.06 kHz | -0.202% |

Linearity from the model (model_codes): every step f(N + 1) - f(N) from 110 to 254 is 0.90 to 1.09 of
the nominal 0.52 kHz over the three corners (model_step_min, model_step_max, limits 0.5 and 1.5). The
model gives the transistors' settled frequency; it starts up a little faster than the circuit, whose
integrator transfer is spread over the half-period.

## Curves

Frequency against code from the model at each corner, with the transistors' frequencies at 110, 182
and 254 (model and model_codes benches of the sign-off run named under Results, drawn by `make plots`).
At ff_hot the ramp node's leakage takes the low codes down:

![frequency against code](code.png)

Frequency against supply at code 254 (both ends of each corner's psens window) and against temperature
at code 182, tt (drift), extracted core, same run:

![frequency against supply and temperature](supply_temp.png)

Start-up from en at codes 110 and 254 at every corner, each period against the final one (extracted
core, the sign-off run above, drawn by `make plots`):

![start-up](startup.png)

The drawn core, 261.7 x 201.6 um (`make layout`): the timing-cap array on the left, the integrator's
caps on the right, the transistor rows and their routing channel along the bottom.

![layout of the core](layout.png)

The drawn latch, 400.6 x 53.9 um (`make layout`): the power-on hold's capacitor and its folded rppd on
the left, then two rows of transistors around one routing channel.

![layout of the latch](latch.png)

The drawn DAC, 449.0 x 129.7 um (`make layout`): 319 unit sources and their cascodes in an 8 x 40
common-centroid array inside a ring of dummies, and below it the steering switches, the input mirror, the
regulated reference leg and the bias legs. The outputs leave at the lower left, the code pins at the top.

![layout of the DAC](dac.png)

The top cell, 737.7 x 289.3 um (`make layout`): the DAC at the upper left (mirrored), the core at the
right, the latch along the bottom (mirrored), a routing channel between the latch and the core, and the
vdd and vss rings.

![layout of the top cell](top.png)

| Block | Drawn size | Area | Budget |
|---|---|---|---|
| simrel_core | 261.7 x 201.6 um | 0.0528 mm2 | 0.05 mm2 (over, listed) |
| simrel_latch | 400.6 x 53.9 um | 0.0216 mm2 | 0.01 mm2 (over, listed) |
| simrel_dac | 449.0 x 129.7 um | 0.0582 mm2 | 0.06 mm2 |
| simrel (top cell) | 737.7 x 289.3 um | 0.2134 mm2 | 0.13 mm2 (over, listed) |

## Jitter budget

The period jitter is an estimate from .noise at the blocks' operating points (benches/jitter.sp, the
derivation is in the design notes). The row's figure counts the comparator and the integrator; the
DAC's current noise and the timing caps' reset noise are printed beside it. Core, latch and DAC
extracted, from the sign-off run named under Results:

| Term | tt | ss_cold | ff_hot |
|---|---|---|---|
| comparator and integrator (row jitter254) | 0.0215% | 0.0240% | 0.0234% |
| DAC current noise over one period | 0.0224% | 0.0225% | 0.0224% |
| reset noise of the timing caps | 0.0024% | 0.0023% | 0.0026% |
| total, root sum of squares | 0.0311% | 0.0329% | 0.0325% |
| G_eff against G by sizes, in the 0.74 us update | 0.936 | 0.826 | 0.899 |

The limit is 0.05% rms (stretch 0.025%).

## Integration notes

- **Reference current.** iref is sunk into an NMOS diode, so the pin sits near 0.5 V whatever vdd is. A
  source whose output resistance R_s returns to vdd adds delta vdd / R_s to the 1 uA: with the bench's
  2 G that is 0.05 %/V of supply sensitivity, a tenth of the 0.5 %/V limit. Keep R_s at 2 G or above,
  or budget 100 / (R_s in G) x 0.05 %/V of psens for it. A resistance to vss only scales every
  frequency: with 20 Meg at the pin, f at code 254 fell 2.6% (osc, tt, schematic, 2026-12-21).
- **vref.** The integrator samples vref at every update and the period is proportional to it, so its
  noise and drift go straight into f. Drive it from a buffer with at least 2 pF at the pin, as the
  benches do (2 k, 2 pF).
- **Load.** The phases drive the charge pump's ten switch gates and 20 fF of route each. More load
  slows the phase edges but not the period; the dead time shrinks by the extra edge time.
- **Code range.** f = N x 0.52 kHz holds from code 1 to 255 at tt and ss_cold (the model at ss_cold,
  `make sweep CORNER=ss_cold`: -9.69% at code 1 against -9.50% at 254, the corner's scale). At 70 C the
  ramp node leaks about 1.7 nA at 0.3 V (fast corner), which takes 3.6% off f at code 8 and 0.9% at
  code 30 against the corner's scale (`make sweep CORNER=ff_hot`, model); both with the parameters in
  model/params from the sign-off run named under Results. Use codes 40 to 255 there for an error from
  leakage under 1% with margin. Code 0 steers every DAC bit to the dump, so the ramp never reaches
  vth and the clock stops with phi1 high and phi2 low until the code changes. In a whole-circuit run
  at tt (`make heldout`, extracted core and latch, commit a055273, 2026-12-23) phi1 stays at 1.2 V and
  phi2 under 1 uV from 0.1 to 1 ms after en, with 6.30 uA of supply current. A pump switch is then
  held on. Use en to stop the clock with both phases low; there is no code-0 detector, because it
  would turn a skewed code step through 0 into an en-low glitch.
- **Code pins' timing.** The code pins are static by specification, but a change while running is
  harmless: the new code takes effect at the ramp in progress. Stepping from 127 to 128 with b7 10 ns
  after b6 to b0 (the same run) left no runt phase (shortest pulse 7.53 us, dead time 33.1 ns), and the
  first whole period after the step was within 0.01% of the settled 66.05 kHz. Avoid passing through
  code 0 for longer than a ramp, which stops the clock as above.
- **Enable and power-up.** en low stops the clock with both phases low. A power-on hold in the latch
  keeps the en-low state until the latch's bias current has arrived. en may be tied to vdd where the
  supply rises from 0 V in 20 us or longer and the reference current rises with it. With a faster
  supply, or a reference current that arrives after the supply, the first edge can come later than 3
  nominal periods at ss_cold, because the DAC's reference line is still settling when the hold lets
  go; there, drive en high once the supply and iref have settled.
- **Untrimmed errors.** The OTA's offset and the corners of the timing caps and the DAC stay in f;
  there is no trim. Their spread is in the results (f254 over corners, f254_mismatch over 10 samples).
