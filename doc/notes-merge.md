# The DAC's merged netlist and its placement gradient

## Merged extracted netlist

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
array's dummies, shorted MIM dummies). Every capacitor, resistor and other line is kept as it is, so the
merged netlist holds all of the extraction's wiring capacitance.

A line that can't be read stops the script with its line number and writes no output: an instance
without nodes, a parameter without a value, a transistor without four nodes or without w and l, a
size that is not a number, a fractional ng, a capacitor without a value, a line that is no SPICE
element, or a file cut off before `.ends`.

`make pex` extracts the core, the latch and the DAC and then writes
`build/extracted/simrel_dac_merged.spice`. The top cell has its own target, `make pex-top`, which
extracts `build/gds/simrel.gds` with `signoff/simrel_top.toml` and writes
`build/extracted/simrel_merged.spice`. It stops with a message when that GDS has not been drawn.

### The DAC as drawn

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

### The top cell

`make pex-top` was tried in a scratch copy of commit 88374c8, which draws the top cell, with this
Makefile and script, after drawing build/gds/simrel.gds. Magic's netlist of the top holds 1,176 instances. The merge
drops 142 dummies, merges 987 transistors into 260 and keeps 1,844 capacitors (14,081.7 fF). `signoff run
signoff/simrel_top.toml --only lvs,pex -v` there passes pex (1.408e+04 fF and 16 resistors) and, once
the schematic's ideal XWcmp load is taken out of that copy of spice/simrel.spice, LVS (294 devices and
15 ports match). With XWcmp in place LVS refuses the schematic, as the top's own pending row says.

### What a period costs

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

## Placement gradient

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

### Results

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
to the locked step rows (0.26 and 0.31 LSB in the sign-off run of a055273, schematic DAC). A row on
step_shift at 0.25 LSB would catch the fault with room on both sides, since the drawn placement gives
0.0004.
