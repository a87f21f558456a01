# The drawn DAC (simrel_dac)

layout/simrel_dac.py draws simrel_dac from the kit's PCells, in the style of the latch: explicit
coordinates, one PCell a finger, and the latch's `Row` class for the devices outside the array. The cell
is 449.0 x 129.7 um, 58,249 um2 (0.058 mm2, within the 0.06 mm2 budget). DRC has no errors, LVS matches
(77 devices and 15 ports after the dummies are dropped and parallel fingers merged) and extraction gives
10.7 pF of wiring capacitance, most of it between vbp, vcp, vdd and the array's middle nodes. These
figures come from `signoff run signoff/simrel_dac.toml --only drc,lvs,pex` on commit 1e39d28
(2026-12-23), extracted layout.

![simrel_dac](dac.png)

## Floorplan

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

### The unit array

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

### Placement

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

### Steering and the idac trunk

The steering switches and the inverters are drawn one slice a bit at the left end of band 1's upper
row. In channel 1 the idac trunk lies right under the tracks of the code lines (b7 to b0, bn7 to bn0)
and of nd7 to nd0. The upper row's stubs to the code tracks end above the trunk, and the trunk's own
way down to the idac pin only crosses bias and supply tracks, so no code line crosses the trunk. Every
other line that comes down through channel 1 keeps at least 3 um clear of the steering block. Note
that the XMO drain stubs still pass over the code tracks on their way down to the trunk. The
extraction of commit 1e39d28 gives idac 31 fF in all, of which 2.1 fF to bn4 is the largest share to a
code line.

### Pins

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

## Checks and figures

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
(-5.05 and -5.02 on the earlier commits 7942c57 and d628d7b). That row of signoff/simrel.toml runs on
the DAC's schematic today and will see the drawn DAC once its merged netlist is in. We looked for the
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

### Simulation cost

The unit-level extraction has 889 devices, 101 of them dummies, which the sign-off simulates like the
rest. One dac_dc run at tt without mismatch took 90.7 CPU-s on it (about 6 s of it the extraction)
against 9.3 CPU-s on the schematic (`time signoff sim signoff/simrel_dac.toml dac_dc --corner tt
--samples 0 -j 1`, commit 1e39d28, and the same with signoff/simrel.toml, commit a0ac6c5, 2026-12-23).
With the dummies' cascodes, at 990 devices, it took 98.7 CPU-s. So step_min_dac and step_max_dac, 40
samples at three corners, will cost about 120 x 90 CPU-s, some 180 core-minutes, nearly the whole 200
core-minute CI budget (ci-time in signoff/pending).

## Faults

| Fault | What it changes | What catches it |
|---|---|---|
| layout_dac_open | the ns7 bus is left out, so each column's MSB units have their own middle node | lvs (and DRC's Metal2 minimum area at the via pads left behind) |
| dac_centroid | the MSB's 64 units in the right half swap places with bits 6 to 0 in the left half: the MSB's centroid moves 87.2 um left, bits 6 to 0 move 65 to 153 um right | only the placement-gradient bench (not on this branch), since LVS still matches |
| dac_bit_units | the spare place becomes a 129th MSB unit, in the layout script and the schematic together | dac_dc's step_max, and the model's model_step_max (the faults of signoff/simrel.toml, not rerun here) |

Each was checked by applying it to a copy of the tree, running `make layout` and
`signoff run signoff/simrel_dac.toml --only drc,lvs` there: layout_dac_open fails lvs and drc,
dac_centroid and dac_bit_units pass both.

While checking dac_bit_units we found that LVS still matches when only the layout script is patched
(129 MSB units drawn, 128 in the schematic): 103.2 um against 102.4 um of width is 0.8 %, inside the
1 % that LVS allows after merging parallel devices. So LVS cannot see one unit too many or too few in
the MSB. By the same arithmetic one unit is 1.6 % of bit 6 and more of the smaller bits, outside that
tolerance. For the MSB the step rows are what catch such a slip.

## Attempts and failures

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
