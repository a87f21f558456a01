# Top cell notes

The top cell `simrel` (layout/simrel.py, build/gds/simrel.gds) holds the three drawn blocks as instances of
their own GDS and wires them by explicit coordinates. The script reads every block's size and pins from its
GDS (the labels on metal and the shape under each label), so a block may change its outline or move a pin
without an edit here. `make layout` draws it after the blocks, and doc/top.png is its picture.

## Floorplan

The latch lies at the bottom, mirrored top to bottom, so that its lower row, which has no Metal4, faces up
into a routing channel of 14 Metal3 tracks. The core sits above the channel. The latch is shifted so that
its sel track lies under the core's sel track, and then six of the eight bus nets drop straight from one
block to the other. The latch is 135 um longer than the core, and its far end sticks out to the left. The
DAC sits left of the core, mirrored left to right because its outputs are on its lower edge at one end and
that end must face the core. Its lower edge lies just above the core's idac track, so that idac, ibc and
ibo run straight along the core's own tracks and under that edge into the DAC's pins.

The sizes are as built by `make layout` at the top's commit with the DAC of dac-2 at 5f0e0b5 (2026-12-23).

| Cell | Size (um) | Area (mm2) | Lower left corner in the top (um) | Orientation |
|---|---|---|---|---|
| simrel (top) | 737.7 x 289.3 | 0.2134 | (0, 0) | |
| simrel_dac | 449.0 x 129.7 | 0.0582 | (10.5, 143.0) | mirrored in x |
| simrel_core | 261.7 x 201.6 | 0.0528 | (463.5, 75.2) | as drawn |
| simrel_latch | 396.4 x 53.9 | 0.0214 | (314.2, 10.5) | mirrored in y |

The top misses its 0.13 mm2 budget by 64%. The three blocks alone take 0.132 mm2. The rest is the rings
(12.5 um on each side), the channel, and the space under the DAC, which is 72 um shorter than the core and
hangs at the core's idac level. We kept this arrangement for its short bus and comparator line. A more
compact one puts the latch and the DAC in one column right of the core (about 0.175 mm2 by hand), but
then every control runs along the core's own channel to its right edge and on to the latch, and cmp would
be about 270 um long.

## Wiring between blocks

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

## Attempts and failures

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

## Checks

`signoff run signoff/simrel_top.toml --only drc,lvs,pex` (DAC of 5f0e0b5, 2026-12-23) gives zero DRC
errors and a passing extraction (14,082 fF of wiring in the merged netlist), but lvs fails on one line of
the schematic:

    fail simrel: the schematic holds ideal elements, which can't be drawn: XWcmp

spice/simrel.spice keeps `XWcmp cmp vss cparasitic c=20f`, the estimated route from the comparator to the
latch, for simrel.toml, where the blocks are wired by the netlist. The sign-off refuses a cparasitic in a
schematic that LVS compares. The same GDS matches a copy of the top netlist without that line (a scratch
configuration with the same cells and `--only lvs`: "Circuits match uniquely"). The proposed change is to
delete XWcmp and its comment from spice/simrel.spice. The drawn route is 14.7 fF (below), which is close
to the estimate, and the loop trims the comparator's delay out of the period anyway, so simrel.toml loses
little. `signoff sim` on this configuration is not affected, because its own match of the extraction
passes and the extracted netlist replaces the schematic.

The layout fault layout_top_open leaves rstb out of the bus list, which opens rstb between the latch and the
core. On the scratch configuration without XWcmp, lvs fails on the patched layout with rstb unmatched. In
simrel_top.toml it cannot be caught while lvs already fails on the clean copy (`signoff run
signoff/simrel_top.toml --only faults`: "no item of lvs went from pass to fail").

The configuration signs off on the merged extraction, build/extracted/simrel_merged.spice, in which each
DAC bit's units are one device (1,176 devices merged into 307, every capacitor kept). Note that with
`extracted` set, `signoff extract` on this configuration hands back that file instead of running Magic, and
fails when it is missing. The path therefore comes from [vars], and `make pex-top` sets it empty for the
extraction that feeds the merge:

    signoff extract signoff/simrel_top.toml simrel -D merged=
    python3 layout/merge_units.py build/extracted/simrel.spice build/extracted/simrel_merged.spice

CI runs `make layout` and not `make pex-top`, so the merged file must also be made before `signoff run`
there.

## Wires between blocks, extracted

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

## f254_top at typical

`signoff sim signoff/simrel_top.toml osc --corner tt --at code=254 --samples 0 -j 1 --out build/top_tt`
ran on the merged extraction of the whole top (DAC of 5f0e0b5, 2026-12-23). The reference is the same run
of signoff/simrel.toml (`--out build/ref_tt2`), with the DAC as its schematic, the core and the latch
extracted and the blocks wired by the netlist. The two ran side by side, because CPU time on this shared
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
