# Core notes: the settled peak offset, the held path, the threshold ripple and the OTA's pair

## The held path and the flip, as built

Each timing cap now reaches Cs through its own update switch. The path is the cap, a 1/0.13 um
transmission gate on s1 (the latch raises s1 only in the true update window), a small middle node (ha
or hb), the 0.3/0.13 um held select, and then P of Cs. The shared node is P itself, which s2 returns to
vref every cycle. The held cap's reset therefore never reaches P, and P never meets a held cap from
0 V. The integrator's own P switch (S1a) is gone, so the transfer still passes two switches in series,
as before.

The cap that stops at a rising sel is now cut off by NMOS switches whose gate is a local complement of
sel (selbn, from a 1/0.13 um NMOS and a 0.3/0.13 um PMOS in simrel_tcap). The latch's selb falls one
driver delay after sel rises, and in that overlap the NMOS switches of both caps were on at once, so
the stopping cap shared charge with the fresh one through idac, the ramp net and the old held net. The
skewed inverter switches early on a rising sel, so the stopping cap is cut off first. The PMOS switches
keep the latch's selb. At a falling sel the order was already right.

| Net | What it connects | Level between updates |
|---|---|---|
| ca, cb | timing caps, now core nets (sci_update and jitter read the held level here) | ramp or held peak, reset to 0 V |
| ha, hb | update switch to held select, 11 and 15 fF extracted | follows P while its cap is held, else keeps the last level |
| p | plate P of Cs and both held selects (81 fF extracted, the old held net's wiring included) | vref from s2 |
| selbn | NMOS gates of CB's steering and ramp select and of CA's held select | logic |

## Where the offset came from

V_OS is the model's settled peak offset, fitted from the updates of benches/model_core.sp (the core and
the latch, with the loop opened at the latch's input). We split it by runs on scratch copies of that
deck, each with one part taken out of the extracted netlist of the core as it stood, and we probed the
held cap's voltage around each flip (deck and netlist from `signoff sim signoff/simrel.toml model_codes
--corner tt --samples 0 -j 1`, 2026-12-22, extracted core, DAC and latch as schematic).

| Scratch copy at tt | V_OS (mV) | Share (mV) |
|---|---|---|
| as it stood | 5.68 | |
| the comparator's vth input through an ideal buffer (no kick on vth) | 5.69 | 0.0 |
| every integrator switch ideal (no injection on P, Q or sum) | 5.95 | -0.3 |
| the held net's 37 fF of wiring removed | 3.92 | 1.8 |
| selb replaced by an ideal complement of sel (no overlap at the flip) | 2.88 | 2.8 |
| both of the last two | 0.71 | 5.0 together |
| a real skewed inverter for the NMOS gates, as now built | 2.77 | |
| that inverter and no held-net wiring | 0.56 | |

The two large parts are both charge that the held cap loses at the flip. Probed on CB at tt, its
voltage fell 6.9 mV within 5 ns of a rising sel (0.5941 to 0.5872 V). The held net from 0 V explains
about 2.2 mV of this and the overlap the rest. At a falling sel CA lost only 2.2 mV. The comparator's
kick does move vth at the flip, but it leaves no lasting change once the OTA has restored vth, so it
adds nothing to V_OS. What remains is mostly the OTA's systematic offset (the summing node sits 0.4 to
0.7 mV above vref before each update in the same run).

We split each update as well, into the change of vth from the trip to the start of s1, across the s1
window and from the end of s1 to the next trip. At a held peak equal to vref these were 0.01, 1.27 and
1.04 mV, so the flip itself contributes nothing.

## Results

`signoff sim signoff/simrel.toml model_codes --corner C --samples 0 -j 1` (2026-12-22, extracted core,
DAC and latch as schematic, the netlist of commit 7508a4f). V_OS is printed as v_os_mv and held by the
project row settled_peak_offset at 2 mV.

| Corner | V_OS before (mV) | V_OS after (mV) | G_EFF after | C_T after (pF) |
|---|---|---|---|---|
| tt | 5.68 | -0.05 | 0.339 | 9.98 |
| ss_cold | 2.9 | -0.88 | 0.306 | 10.97 |
| ff_hot | 8.2 | 1.00 | 0.333 | 9.00 |

On the schematic at tt V_OS went from 3.26 to 0.47 mV (`--schematic`, same day). The model's G_EFF
fell from 0.41 to 0.34 at tt. The fit through alternating peaks used to see the larger loss of the cap
that stops at a rising sel as a steeper slope. The jitter bench's own one-update run, which has no
flip, gives g_share 0.82 to 0.94 (below).

Drift. The scratch deck of the tt run, with its header at 0, 27 and 70 C (ramp current and leakage kept
at their 27 C values), gives V_OS = 0.018, -0.053 and -0.071 mV. V_OS then moves 0.089 mV over 0 to
70 C, about 2.1 ppm/C of f by the box method, against the 3 ppm/C budget. The design review's figures
for the old core were 5.59, 5.68 and 5.88 mV, about 6.9 ppm/C.

Block runs: `signoff sim signoff/simrel.toml ota_loop sci_update cmp_step --corner tt,ss_cold,ff_hot
--samples 0 -j 1` and `signoff sim signoff/simrel.toml jitter --corner tt,ss_cold,ff_hot --samples 0
-j 1` (2026-12-22, extracted core, the jitter run with the bench change below).

| Figure (row) | tt | ss_cold | ff_hot |
|---|---|---|---|
| sci_update ratio, ratio2 (r1_update_sign) | 1.001, 0.956 | 1.020, 0.939 | 0.852, 1.053 |
| sci_update share_ts1u | 0.978 | 0.911 | 0.936 |
| sci_update vpk_offset_mv | -0.23 | -0.42 | 0.92 |
| cmp_step delay_ns | 116.2 | 112.8 | 123.4 |
| cmp_step recovery_ns (r2_cmp_recovery) | 29.8 | 30.0 | 28.3 |
| ota_loop dc_gain_db | 59.98 | 58.76 | 57.18 |
| ota_loop pm_deg (ota_pm) | 83.6 | 80.5 | 82.7 |
| ota_loop ugf_khz | 593 | 771 | 517 |
| jitter g_share (at least 0.8) | 0.938 | 0.825 | 0.899 |
| jitter period_jitter_pct (jitter254) | 0.0210 | 0.0237 | 0.0229 |

sci_update now reads the held level on cb, because P sits at vref until s1. Its title line says what it
leaves out: CB is loaded from a source, so there is no ramp step and no charge shared at a flip, and
its vpk_offset_mv is not the loop's V_OS.

## Whole-circuit runs

`signoff sim signoff/simrel.toml osc --corner C --at code=N --samples 0 -j 1` and `signoff sim
signoff/simrel.toml psens --corner ss_cold --samples 0 -j 1` (2026-12-22, commit 9983902, extracted
core, DAC and latch as schematic). The "before" column is the README's sign-off run of commit 77c3c77.

| Figure (row) | Corner, code | After | Before |
|---|---|---|---|
| frequency (f254) | tt, 254 | 131.81 kHz | |
| frequency (f254) | ss_cold, 254 | 122.18 kHz | 121.79 kHz |
| frequency (f254) | ff_hot, 254 | 142.33 kHz | 141.43 kHz |
| error against N x 0.52 kHz (func_typ) | tt, 110 / 182 / 254 | -0.17 / -0.19 / -0.21 % | -0.77 to -0.76 % |
| supply sensitivity (psens) | ss_cold | 0.115 %/V | |
| psens resolution (r9_psens_resolution) | ss_cold | 0.022 %/V | |
| supply current (idd254) | tt, 254 | 6.99 uA | 6.98 uA |
| dead time at the pump gates (nonoverlap) | tt, ss_cold, ff_hot, 254 | 27.0, 24.7, 34.0 ns | |
| shortest phase pulse (r2_one_flip) | tt, 254 | 3,758 ns | |

At tt f rose by about 0.6% (func_typ from -0.77 to -0.2%), less than the old V_OS alone (0.95% of
vref). The charge that the held cap lost at a flip went into the fresh cap, so part of it came back in
the next ramp, which the model shows as a C_T that is now 0.3% higher. C_T (vref + V_OS) from the
model's tt parameters falls by 0.62%, which matches the rise in f.

## The threshold ripple (attempt 2 of 3)

The first attempt is in the design notes ("Threshold ripple"). With the gated held path, startup at tt,
code 254 gives vth_span_mv = 4.75 (`signoff sim signoff/simrel.toml startup --corner tt --at code=254
--samples 0 -j 1`, 2026-12-22, extracted core), against 4.5 to 8.1 mV over both codes and three
corners before. In that run vth dips about 4 mV within 100 ns of each phase edge and is back
within 0.3 mV after about 1.5 us. The same run gives first_edge_periods 0.53 and settle_periods 2.59.

The comparator's kick adds nothing to V_OS, but it is most of the ripple. We measured it in a scratch
copy of model_core in which both trip levels are vref - 5 mV, so the held peaks sit near vref, the
updates nearly vanish and the loop looks settled, and took vth's span over the last period (extracted
netlist of commit 7508a4f, tt).

| Scratch copy | vth span over a period (mV) |
|---|---|
| core of commit 7508a4f | 4.40 |
| the comparator's vth input through an ideal buffer | 2.73 |
| NMOS cascodes (4/0.5 um) over both input devices, ideal 0.75 V bias | 3.97 |
| the same and the 0.9 fF wiring between o1 and vth removed | 3.82 |
| an NMOS clamp (1/1 um) from vdd to o1, gate d1 | 2.73 |

A cascode does little, because the kick does not come through M2's gate-drain capacitance. When the
ramp drops to 0 V at a flip, M1 and with it the mirror turn off, and M2, still on at vth, pulls o1 and
the tail to 0 V within about 100 ns (tail 0.35 to 0.00 V, o1 0.63 to 0.00 V). M2 goes deep into triode
and the charge of its channel comes from vth, about 4 fC, a 3 to 4 mV dip that the OTA restores over
about 1 us. The clamp kept the tail at 0.32 V and took the dip away in that deck, where the latch
follows its own ideal comparator.

The clamp failed in the whole circuit. With M1 off for most of a ramp, d1 rises to 1.17 V, so the
clamp held o1 at 0.78 V, too high for the second stage to switch, and the comparator's output stayed
high. The oscillator then ran at 585 kHz at code 254 (`signoff sim signoff/simrel.toml osc --corner tt
--at code=254 --samples 0 -j 1`, commit 7209a29, extracted core, 2026-12-22), and we removed the clamp.
A clamp level that keeps M2 saturated (o1 above about 0.43 V) leaves little room for the second stage
at 1.08 V, where M5 must pull o2 up against M6 with o1 well below 0.58 V, so we did not try a lower
level in the time we had. The next attempt should keep the tail from collapsing with a second stage
that switches at a higher o1, or give the ramp net a precharge near vth before it meets the
comparator, which D6 also suggests. The 1 mV budget is not met and stays on the pending list.

## The jitter bench's transfer run

With the new core the jitter bench's one-update transient stopped with "timestep too small", at the
first step at tt (node ibc) and at the second core's s2 edge at ss_cold (vdbo#branch). The static core
in the same deck sits at its comparator's trip point, held there by a DC loop through 1 GH, and a
transient cannot hold that point. The failure followed any small change of the netlist (removing the
1 fF couplings of ha and hb, or tying them to p through 1 G, each made it pass), so it is numerical.
The bench now releases the static core's preset before the transient, which moves its comparator off
the trip point. The second core, which is the one measured, is untouched, and g_eff is the same to
four digits as in the passing scratch variants (0.340, 0.299, 0.326).

## The OTA's input pair drawn ABBA

Each lower input device (2.8/5 um) is now two 1.4/5 um halves in the schematic and in the layout. The
lower row places them as dummy, M1a, M2a, M2b, M1b, dummy, with the dummies 1.4/2 um and tied to vss,
so the centroids of M1 and M2 coincide and a linear threshold gradient along the row cancels to first
order. The upper 40/2 um devices and the mirror stay whole, side by side between end dummies, because
splitting the upper devices cost gain in the kit's model (F9). With the halves the OTA's DC gain is
59.97 dB at tt on the schematic (59.5 dB before) and 59.98 dB extracted. Mismatch runs cannot show a
gradient, so the placement is the evidence.

## Layout

The update switches and the local inverter sit in the upper row with the other timing-cap switches.
ha and hb have their own channel tracks at the top next to the upper row, each between vss shields,
and selbn runs with the clocks at the bottom. ca and cb are labelled as probed nets, and s1b is now a
core net shared by the integrator and the timing caps.

| Check (2026-12-22, commit 9983902) | Command | Result |
|---|---|---|
| DRC, LVS | `make layout`, then `signoff run signoff/simrel_core.toml --only drc,lvs` | no violation, match |
| layout fault layout_ota_gate (both halves of M2 gated from vref) | `signoff run signoff/simrel_core.toml --only lvs,faults` | caught by lvs |
| fault cs_ci_swap_update in a patched copy of commit 6fdff0f | `signoff sim signoff/simrel.toml sci_update --corner tt --samples 0 -j 1` | r1_update_sign 5.21, missed, so the fault is caught |

The three fault patches were regenerated against the new files (same slips, clean hunks). cs_ci_swap
applies and is left as the listed miss, not rerun.

The core is now 261.7 x 201.6 um, 0.0528 mm2, over the 0.05 mm2 budget. The upper row starts where
the lower row's stubs end, so the width is the sum of the two rows. The ABBA halves add 12 um to the
lower row and the new switch devices (less the two integrator switches removed) add 8.6 um to the upper
one. We tried the new devices in the lower row and other orders in the upper row, and none was
narrower.
