# Latch notes: simulation cost, the regenerative detectors, and the drawn latch

The latch (simrel_latch) keeps its sequence: one flip per comparator pulse through the Q and Qd level
latches, the T_s window from the one-shot ramp r, the dead time from the starved inverter into x, the
first-flip skip, en low forcing both phases low, and the power-on hold. It is now drawn
(layout/simrel_latch.py) and every whole-circuit row runs on it extracted, next to the extracted core.

What changed in the schematic:

- The s1/s2 gap delay ud is a starved inverter of small gates (0.15/0.13 um switches, 0.5/0.5 um
  sources on pb and ib) that snaps once uad has tripped. The old inverter of L = 6 um coupled ua's
  edge through its own gate charge and drove ud from -0.74 to +1.90 V (F12); now ud stays within
  -0.10 and +1.21 V.
- rd snaps low once the window has closed and rd has passed trb's trip (XTD4n to XTD6n), so the
  preset's slow fall through the l = 16 um pull-down ends at trb's trip.
- The estimated wire loads are gone, because the drawn latch brings its own. The timer cap XCT is
  80 fF (was 108) and the dead-time cap XCX is removed, so that r and x carry about the same total
  as before once the extracted wiring (about 24 fF on r, 17 fF on x) is added. The gap delay's
  pull-down source is 0.5/0.5 um, so that the gap at the window's end stays above 10 ns as drawn.
- The hold's 160 um weak pull-up is two 80 um devices in series (XHP1, XHP2), one in each row.

## Simulation cost

Each cost figure comes from a copy of an osc run's deck (tt, code 254, extracted core, 21 nominal
periods) with `rusage all` after `run`. CPU-s are ngspice's transient analysis time, and every column
is divided by the 21 periods. The machine was shared with other runs, and the first "before" ran on a
quieter machine than the other two, so only the second "before" and "after" compare in CPU-s.

| run | latch | CPU-s a period | accepted a period | rejected a period | iterations a point |
|---|---|---|---|---|---|
| before, 2026-12-22 23:36 (`build/before254`) | schematic, with wire loads | 12.0 | 2,006 | 863 | 3.10 |
| before again, 2026-12-23 00:56 | schematic, with wire loads | 14.6 | 2,006 | 863 | 3.10 |
| after, 2026-12-23 00:50 (`build/B_osc254`, attempt 5 below) | extracted | 19.1 | 1,979 | 819 | 3.09 |

The 5 CPU-s target is not met, and the extracted latch makes a period about 31% dearer than the
schematic one although it takes 2% fewer timepoints. Each Newton iteration costs more: the extraction
brings 988 coupling capacitors (the core has 270), and the circuit has 18 more PSP instances (284
against 266): 10 are the drawn copies of the m-devices, 8 the new gap delay, rd's snap and the split
pull-up. Device loading took 1.90 ms an iteration against 1.50 ms, and the matrix
factor 33 s against 13 s. A netlist of our own for the latch (the `extracted` key, holding at least half
of Magic's capacitance) with the coupling capacitors to quiet nets lumped to ground and each m-device
merged again would win most of that back.

The regenerative detectors did not save timepoints: in 7-period scratch runs of the same deck (tt,
code 254, every node saved, 2026-12-22) the first version of this latch (schematic, snaps on cmpb, r, x
and ud, rd snapping low) took 19,009 timepoints against 19,141 before, and 94.9 against 92.3 CPU-s.
Counted by the time from the last phase edge, a flip costs about the same before and after:

| points a flip | -20 to 0 ns | 0 to 30 ns | 30 to 100 ns | 300 to 1000 ns |
|---|---|---|---|---|
| before | 102 | 148 | 285 | 366 |
| with snaps | 105 | 139 | 296 | 353 |

A snap shortens an edge, but the simulator spends 30 to 50 points on every edge whatever its speed
(F12), and the points after each flip sit on internal nodes of the series stacks (s1a, s2a, wo, wq,
u1, u2), on rdy and on the core's comparator (o1, o2, cmp) and held net, not on the slow ramps. Half of
the devices that each Newton iteration loads are the latch's, so only a latch with fewer devices and
fewer stacked gates would cut the cost, together with a cheaper comparator recovery in the core.

## Attempts

1. Snaps on cmpb, r, x and ud (a full-strength pull in parallel with each starved source, gated by the
   detector's output), rd snapping low. The r snap was gated by rd (0.3/0.13 um): at ff_hot T_s fell
   from 779 to 723 ns because the snap pulled r before rd reached the old trip. Not kept.
2. The same r snap as 0.15/2 um: 656 ns at ff_hot, so the longer device conducts at an even lower rd.
   Not kept.
3. The r snap gated by tr: at ff_hot r jumped back by 0.3 V every time tr began to rise, so the window
   never closed (latch_seq: one flip of three, no first-flip skip). Removed.
4. Snaps on cmpb, x and ud, rd snapping low (schematic with wire loads). latch_seq kept its sequence at
   every corner, osc at tt, code 254 moved by 0.013 points of frequency error, but psens at ss_cold read
   0.251 %/V against 0.106 before. No timepoints saved (table above). Taken to the layout, then reduced
   to attempt 5.
5. As drawn, with and without the snaps on cmpb and x (both extracted, XCT 84 fF): psens at ss_cold
   0.082 %/V with them and 0.079 %/V without. Because they save nothing and cost four devices, the
   snaps on cmpb and x are dropped. Kept: the ud snap and rd snapping low.
6. Attempt 5 as drawn gave T_s up to 975 ns at ss_cold and a gap of 0.5 ns between s1's fall and s2's
   rise at ff_hot (latch_seq on the extracted latch). XCT went from 84 to 80 fF and the gap delay's
   pull-down source from 1.5/0.5 to 0.5/0.5 um. This is the latch as committed.

## Figures before and after

"Before" is HEAD 2d0eba0 (extracted core, latch as schematic with wire loads): latch_seq at tt and
ff_hot run on 2026-12-22 and at ss_cold on 2026-12-23 from a clean copy, osc at tt, code 254 run on
2026-12-22, the rest from the sign-off run of 77c3c77 in README.md. "After" is this branch as committed,
with the latch extracted, run on 2026-12-23, except where the note names attempt 5. Commands:
`signoff sim signoff/simrel.toml BENCH --corner C [--at code=N] --samples 0 -j 1 --out build/X` for the
whole-circuit benches and `signoff run signoff/simrel_latch.toml` (latch_seq on the extracted latch).

| figure | corner | before | after | note |
|---|---|---|---|---|
| T_s (ns) | tt | 869.2 | 873.2 to 873.3 | latch_seq, latch alone |
| T_s (ns) | ss_cold | 941.6 | 943.8 to 945.0 | |
| T_s (ns) | ff_hot | 778.8 to 779.1 | 780.2 to 781.5 | |
| dead time at the phases, least and most (ns) | tt | 26.1, 33.3 | 31.9, 33.9 | x carries 17 fF of wiring against 14.4 fF of cap and load before |
| dead time (ns) | ss_cold | 24.5, 37.0 | 30.0, 35.8 | |
| dead time (ns) | ff_hot | 31.1, 31.5 | 32.2, 45.2 | nonoverlap_latch met (at least 5) |
| s1/s2 gap (ns) | tt, ss_cold, ff_hot | 4.1, 5.0, 3.8 | 15.4, 15.0, 16.8 | the starved gap delay |
| idle current, en high (uA) | tt, ss_cold, ff_hot | 0.403, 0.330, 0.691 | 0.783, 0.542, 1.316 | the drawn wiring is charged at every edge |
| first_skip, flips | every corner | 1, as expected | 1, as expected | r6_first_skip met |
| freq_err_pct (%) | tt, 254 | -0.75643 | -0.78515 | moved by -0.029 points (290 ppm), more than the row's resolution; it moves with the dead time, 5.9 ns longer, and the same shift shows at code 110 (attempt 5); not isolated further |
| nonoverlap_ns | tt, 254 | 26.808 | 32.717 | the dead time above |
| idd_ua | tt, 254 | 6.9812 | 7.3142 | the latch's idle current above |
| pulse_min_ns | tt, 254 | 3781.1 | 3774.1 | one flip per ramp (r2_one_flip met), shorter by the added dead time |
| freq_err_pct, nonoverlap_ns, idd_ua, pulse_min_ns | tt, 110 | -0.76746 (sign-off run of 77c3c77) | -0.80071, 32.62, 6.9116, 8760 | attempt 5 (XCT 84 fF) |
| psens (%/V) | ss_cold | +0.106 (sign-off run of 77c3c77) | G_PSENS | resolution G_RES %/V |
| c1_powerup (periods), edges in the last 10 | ss_cold, 254 | 1.43, 9 (sign-off run of 77c3c77) | 1.92, 9 | attempt 5; hs, ha and hr carry 13 to 79 fF of wiring, so en is released later |

## The drawn latch

The latch is two rows around one Metal3 channel: the lower row faces up, the upper row faces down,
and each row is split into groups under one tap rail (an NMOS group on ptap1, a PMOS group under one
well with ntap1). Every device is the kit's PCell with one finger, and each terminal goes straight to
its net's track: Metal2 from the lower row, Metal4 from the upper one, so the two never meet. Nets
whose stubs do not overlap share a track (left-edge packing with 1.5 um between them), which brings the
channel from 70 tracks to 21. The bias lines ib and pb run beside the supplies: in a first
placement pb's track ran between switching nets for 290 um, one flip's x edge slowed to 73 ns and its
window to 1,094 ns.

The small caps (pb, ib, hs, r) sit in the upper row next to their devices, their plates brought down on
Metal4 like the stubs. The hold's 36 um cap and its rppd sit left of the rows. The rppd is 16 segments
of 0.5 x 30 um joined on Metal1, which LVS merges into the schematic's one 0.5 x 480 um device.

| item | value |
|---|---|
| size | 396.4 x 53.9 um, 21,368 um2 (the target of 10,000 um2 is not met) |
| DRC, LVS, extraction | pass (`signoff run signoff/simrel_latch.toml`) |
| extracted wiring | 1.21 pF in 977 capacitors, 24 fF on r, 17 fF on x, 19 fF on ud |
| layout fault | layout_latch_write: XD5n's gate on trb in place of tr, caught by lvs |

The area is over because the rows are one band, 400 um long, and the hold's cap is 36 um high. Two
bands of half the length, with the inter-band nets on Metal5, would bring it near 10,000 um2.
