# SIMREL datasheet

SIMREL is a digitally controlled relaxation oscillator for IHP SG13G2 that clocks the switched-capacitor
charge pump of a piezoelectric harvester. An 8-bit code N sets f = N x 0.52 kHz (57.2 kHz at code 110,
132 kHz at code 254). Integrated error feedback trims the comparator's delay and offset out of the
period, so T = 2 C_T vref / I_DAC(N). The integrator OTA's offset stays in the period, untrimmed.

Each figure says where it comes from: **extracted** (the drawn core's extracted netlist with the DAC and
the latch as schematic), **schematic** (every block as drawn in SPICE with estimated wire loads) or
**model** (the real-number model, not built yet). The run that made a figure is named beside it.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| iref | in | 1 uA sunk into an NMOS diode; the pin sits near 0.5 V, referred to vss |
| vref | in | 0.6 V reference, sampled by the integrator |
| b7 ... b0 | in | static code N, b7 the MSB, CMOS levels |
| en | in | high runs; low stops with both phases low, caps reset and the integrator preset |
| phi1, phi2 | out | non-overlapping phases to the pump's switch gates; phi1 is high while CA charges |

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

RESULTS

## Curves

CURVES

## Jitter budget

JITTER

## Integration notes

NOTES
