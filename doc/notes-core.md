# Core notes: the settled peak offset, the held path and the OTA's input pair

## The held path and the flip, as built

Each timing cap now reaches Cs through its own update switch. The path is CA, a 1/0.13 um
transmission gate on s1 (the latch raises s1 only in the true update window), a small middle node (ha
or hb), the 0.3/0.13 um held select, and then P of Cs. The shared node is P itself, which s2 returns to
vref every cycle. The held cap's reset therefore never reaches P, and P never meets a held cap from
0 V. The integrator's own P switch (S1a) is gone, so the transfer still passes two switches in series,
as before.

The cap that stops at a rising sel is cut off by NMOS switches whose gate is a local complement of sel
(selbn, from a 1/0.13 um NMOS and a 0.3/0.13 um PMOS in simrel_tcap). The latch's selb falls one
driver delay after sel rises, and in that overlap the NMOS switches of both caps were on at once, so
the stopping cap shared charge with the fresh one through idac, the ramp net and the held net. The
skewed inverter switches early on a rising sel, so the stopping cap is cut off first. The PMOS switches
keep the latch's selb, and at a falling sel the order was already right. The DAC output still never
floats, because at each edge one of its two steering paths stays on.

| Net or node | What it connects | Level between updates |
|---|---|---|
| ca, cb | timing caps (now core nets, probed by sci_update and jitter) | ramp or held peak, reset to 0 V |
| ha, hb | update switch to held select, about 7 fF each | follows P while its cap is held, else floats near the last level |
| p | plate P of Cs, both held selects (the old held net's wiring is on it now) | vref from s2 |
| selbn | local complement of sel, NMOS gates of steering, ramp select and held select | logic |

## Where the offset came from

V_OS is the model's settled peak offset, fitted from the updates of benches/model_core.sp (the core and
the latch, with the loop opened at the latch's input). We split it by runs on scratch copies of that
deck, each with one part taken out of the extracted netlist of the design as it stood (`signoff sim
signoff/simrel.toml model_codes --corner tt --samples 0 -j 1`, 2026-12-22, extracted core, DAC and latch
as schematic). The held cap's voltage was also probed directly around each flip.

| Scratch copy at tt | V_OS (mV) | Share (mV) |
|---|---|---|
| as it stood | 5.68 | |
| the comparator's vth input through an ideal buffer (no kick on vth) | 5.69 | 0.0 |
| every integrator switch ideal (no injection on P, Q or sum) | 5.95 | -0.3 |
| the held net's 37 fF of wiring removed | 3.92 | 1.8 |
| selb replaced by an ideal complement of sel (no overlap at the flip) | 2.88 | 2.8 |
| both of the last two | 0.71 | 4.97 together |
| a real skewed inverter for the NMOS gates, as built | 2.77 | |
| that inverter and no held-net wiring | 0.56 | |

The two large parts are both charge that the held cap loses at the flip. Probed on CB at tt, its
voltage fell 6.9 mV within 5 ns of a rising sel (0.5941 to 0.5872 V), of which the held net from 0 V
explains about 2.2 mV and the overlap the rest. At a falling sel CA lost only 2.2 mV. The comparator's
kick does move vth at the flip, but the OTA restores it before the next update samples it, so it adds
nothing to V_OS. The remaining 0.5 to 0.7 mV is mostly the OTA's systematic offset (the summing node
sits 0.4 to 0.7 mV above vref before each update in the same run).

We split each update as well, in the run as it stood, into the change of vth from the trip to s1, across
the s1 window and from the end of s1 to the next trip. At a held peak equal to vref these were 0.01,
1.27 and 1.04 mV. The flip itself (the kick) contributes nothing.

## Results after the change

`signoff sim signoff/simrel.toml model_codes --corner C --samples 0 -j 1` (2026-12-22, extracted core,
DAC and latch as schematic). V_OS is now printed as v_os_mv and held by the project row
settled_peak_offset at 2 mV.

| Corner | V_OS before (mV) | V_OS after (mV) | G_EFF after | C_T after (pF) |
|---|---|---|---|---|
| tt | 5.68 | -0.05 | 0.339 | 9.98 |
| ss_cold | 2.9 | -0.88 | 0.306 | 10.97 |
| ff_hot | 8.2 | 1.00 | 0.333 | 9.00 |

On the schematic at tt V_OS went from 3.26 to 0.47 mV (`--schematic`, same day). The model's G_EFF
fell from 0.41 to 0.34 at tt. The fit through alternating peaks used to see the larger loss of the cap
that stops at a rising sel as a steeper slope, and the jitter bench's own one-update run, which has no
flip, barely moved (g_share below).

Drift. The same scratch deck of the tt run, with its header at 0, 27 and 70 C (the ramp current and the
leakage kept at their 27 C values) gives V_OS = 0.018, -0.053 and -0.071 mV, so V_OS now moves 0.089
mV over 0 to 70 C, about 2.1 ppm/C of f by the box method. The design review's figures for the old core
were 5.59, 5.68 and 5.88 mV, about 6.9 ppm/C. The budget is 3 ppm/C.

## Other rows on the new core

All from `signoff sim signoff/simrel.toml BENCH --corner tt,ss_cold,ff_hot --samples 0 -j 1`
(2026-12-22, extracted core).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| sci_update ratio, ratio2 (r1_update_sign) | 1.001, 0.956 | 1.020, 0.939 | 0.852, 1.053 |
| sci_update share_ts1u | 0.978 | 0.911 | 0.936 |
| sci_update vpk_offset_mv | -0.23 | -0.42 | 0.92 |
| cmp_step recovery_ns (r2_cmp_recovery) | 29.8 | 30.0 | 28.3 |
| ota_loop dc_gain_db | 59.98 | 58.76 | 57.18 |
| ota_loop pm_deg (ota_pm) | 83.6 | 80.5 | 82.7 |
| ota_loop ugf_khz | 593 | 771 | 517 |
| jitter g_share | 0.938 | 0.825 | 0.899 |
| jitter period_jitter_pct (jitter254) | 0.0210 | 0.0237 | 0.0229 |

sci_update now reads the held level on cb, because P sits at vref until s1. Its title line says what it
leaves out: it loads CB from a source, so it has no ramp step and no charge shared at a flip, and its
vpk_offset_mv is not the loop's V_OS.

## The jitter bench's transfer run

With the new core the jitter bench's one-update transient stopped with "timestep too small", at the
first step at tt (node ibc) and at the second core's s2 edge at ss_cold (vdbo#branch). The static core
in the same deck sits at its comparator's trip point, held there by a DC loop through 1 GH, and a
transient cannot hold that point. The failure followed any small change of the netlist (removing the
1 fF couplings of ha and hb, or tying them to p through 1 G, each made it pass), so it is numerical.
The fix releases the static core's preset before the transient, which moves its comparator off the
trip point. The second core, which is the one measured, is untouched, and g_eff is the same to four
digits as in the passing scratch variants (0.340, 0.299, 0.326).

## The OTA's input pair drawn ABBA

Each lower input device (2.8/5 um) is now two 1.4/5 um halves in the schematic and in the layout. The
lower row places them as dummy, M1a, M2a, M2b, M1b, dummy, with the dummies 1.4/2 um and tied to vss,
so the centroids of M1 and M2 coincide and a linear threshold gradient along the row cancels to first
order. The upper 40/2 um devices and the mirror stay whole, side by side between end dummies, because
splitting the upper devices cost gain in the kit's model (F9). With the halves the OTA's DC gain is
59.97 dB at tt on the schematic (59.5 dB before) and 59.98 dB extracted. Mismatch runs cannot show a
gradient, so the placement is the evidence.

## Layout

The update switches and the local inverter sit in the upper row with the other timing-cap switches, and
ha, hb and selbn have their own channel tracks (ha and hb at the top next to the upper row, between vss
shields, selbn with the clocks). ca and cb are labelled as probed nets. `make layout` and `signoff run
signoff/simrel_core.toml --only drc,lvs` (2026-12-22) give no DRC violation and an LVS match.

The core is now 261.7 x 201.6 um, 0.0528 mm2, over the 0.05 mm2 budget. The upper row starts where the
lower row's stubs end, so the width is the sum of the two rows. The ABBA halves add 12 um to the lower
row and the six new switch devices (less the two integrator switches removed) add 8.6 um to the upper
one.
