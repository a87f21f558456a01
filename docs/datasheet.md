# SIMREL datasheet

Digitally controlled relaxation oscillator with integrated error feedback, IHP SG13G2, 1.2 V devices.
f = N x 0.52 kHz for an 8-bit code N. Every figure names its source: **schematic** (the blocks as
transistors, with estimated wire loads), **extracted** (a drawn and extracted layout; none yet) or
**model** (the real-number model; not built yet). The run that made each figure is named beside it;
the sign-off figures are in the README's results table.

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

See the README's results table for every row at every corner. Block figures (schematic, 2026-12-21):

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
