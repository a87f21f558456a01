# SIMREL datasheet

Digitally controlled relaxation oscillator with integrated error feedback, IHP SG13G2, 1.2 V devices.
f = N x 0.52 kHz for an 8-bit code N. Every figure names its source: **schematic** (the blocks as
transistors, with estimated wire loads), **extracted** (the drawn core extracted, the other blocks as
schematic; no figure below is one yet) or **model** (the real-number model; not built yet). The run
that made each figure is named beside it; the sign-off figures are in the README's results table.

## Pins

| pin | dir | description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| iref | in | 1 uA sunk into an NMOS diode to vss; the pin sits at 0.39 V (ff_hot) to 0.63 V (ss_cold), referred to vss (dac_dc, schematic). Source impedance needed: see below |
| vref | in | 0.6 V reference; the integrator samples against it, and the period is T = 2 C_T vref / I_DAC |
| b7 .. b0 | in | static code N, b7 the MSB; CMOS levels |
| en | in | high runs; low stops: both phases low, caps reset, integrator preset, first-flip flag set |
| phi1, phi2 | out | non-overlapping phases to the charge pump's switch gates; phi1 high while CA charges |

## Conditions

Corners of the sign-off: tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, 0 C, res/cap wcs), ff_hot (ff, 1.32 V,
70 C, res/cap bcs). Bench: iref 1 uA from vdd with 2 G and 1 pF at the pin; vref through 2 k with 2 pF;
code pins through 1 k; en edge 5 ns through 1 k; load per phase the pump's switch gates
(phi1: 4 x 0.45/0.13 + 1 x 0.90/0.13 um, phi2: 3 x 0.45/0.13 + 2 x 0.90/0.13 um) plus 20 fF.

## Source impedance of iref

The pin sits at an NMOS Vgs referred to vss (0.52 V at tt), so a reference's finite output impedance
R_s to vss takes V_iref / R_s from the 1 uA; that scales every frequency but does not move with vdd.
With the bench's 2 G it is 0.26 nA (0.03% of f). Integration limit, from a run: with R_s = 20 Meg the
frequency at code 254 falls from 132.28 kHz to 128.88 kHz (-2.6%; osc, tt, code 254, schematic,
2026-12-21, the bench's 2 G changed to 20 Meg in a scratch copy). Keep R_s above 200 Meg for 0.3%.

## Figures

See the README's results table for every row at every corner. Whole circuit (schematic; osc runs of the
sign-off run of commit 17c9a10, 2026-12-21, `signoff run signoff/simrel.toml`, measured by
benches/oscmeas.py from each run's waveforms):

| code | corner | f | error against N x 0.52 kHz | dead time | supply current |
|---|---|---|---|---|---|
| 110 | tt | 57.33 kHz | +0.22% | 26.0 ns | 5.99 uA |
| 182 | tt | 94.82 kHz | +0.19% | 26.0 ns | 6.05 uA |
| 254 | tt | 132.29 kHz | +0.16% | 26.0 ns | 6.11 uA |
| 110 | ss_cold | 52.65 kHz | -7.9% | 23.6 ns | 5.91 uA |
| 254 | ss_cold | 121.52 kHz | -8.0% | 23.6 ns | 5.98 uA |
| 254 | ff_hot | 143.55 kHz | +8.7% | 33.2 ns | 6.39 uA |
| 254 | tt, 10 mismatch samples | 129.03 to 134.23 kHz | -2.3 to +1.6% | 24.9 to 28.6 ns | 5.93 to 6.38 uA |

The corner spread is the timing capacitors' (cap_cmim wcs and bcs, +-10%) and the DAC reference's
(+1.2% at ss_cold, -2.1% at ff_hot): untrimmed, as the specification states. Under mismatch the spread
is mostly the integrator OTA's offset (sigma 2.3 mV in its block runs, 0.4% of f a sigma) and the DAC.

Start-up from en (startup bench, codes 110 and 254, every corner; schematic, the same sign-off run):
the first phi2 edge comes 0.47 to 0.57 nominal periods after en, and every period after the ninth is
within 1% of the final one (settle 1.4 to 2.8 periods, against 40).

![start-up](startup.png)

Supply sensitivity at code 254 (psens): 0.253 %/V tt, 0.260 ff_hot, 0.519 ss_cold (over the 0.5 limit,
listed); drift at code 182, 0 to 70 C: 20.6 ppm/C (tt). Both from the same sign-off run, schematic.

Block figures (schematic, 2026-12-21):

| block | figure | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|---|
| DAC | I_DAC(254) | 1.5875 uA | 1.6041 uA | 1.5530 uA | `signoff sim signoff/simrel.toml dac_dc --corner C` |
| DAC | compliance, I(254) from 0.3 to 0.7 V out | -0.0018% | -0.0008% | -0.023% | same |
| DAC | unit current sigma (bit 0 against the mean unit) | 0.82% | | | dac_dc, `--samples 40`, tt |
| comparator | delay at code 254's slope | 55 ns | 54 ns | 58 ns | cmp_step |
| comparator | recovery after the input falls to 0 V | 6.8 ns | 6.3 ns | 6.8 ns | cmp_step |
| OTA | DC gain | 59.5 dB | 58.7 dB | 54.9 dB | ota_loop |
| OTA | phase margin, unity feedback (lower bound) | 87 deg | 89 deg | 87 deg | ota_loop |
| integrator | update against -G (V_pk - vref), peak 8.5 mV high | 0.96 | 1.01 | 0.75 | sci_update |
| latch | update window T_s | 870 ns | 944 ns | 779 ns | latch_seq |
| latch | dead time between phases | 26.8 ns | 29.0 ns | 25.2 ns | latch_seq |
| jitter | period jitter at code 254 (estimate from .noise) | 0.028% | 0.030% | 0.031% | jitter |
