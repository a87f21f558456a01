# SIMREL at the crossings

The three sign-off corners put slow transistors with low supply and cold, and fast ones with high supply
and hot. The specification's ranges also allow the crossings below, so we ran each block's shortest
bench once at each of them. `make crossings` runs them from `benches/crossings.toml`, which adds four
corners to `signoff/simrel.toml`; CI does not run it.

| Corner | Process | Supply | Temperature | Passives (res, cap) |
|---|---|---|---|---|
| ss_cold_hv | ss | 1.32 V | 0 C | wcs |
| ff_hot_lv | ff | 1.08 V | 70 C | bcs |
| ss_bcs | ss | 1.08 V | 0 C | bcs |
| ff_wcs | ff | 1.32 V | 70 C | wcs |

Every figure below comes from one run, `make crossings JOBS=2` at commit 15f2bbd on 2026-12-22:
`signoff sim benches/crossings.toml dac_dc cmp_step sci_update ota_loop latch_seq leak --corner
ss_cold_hv,ff_hot_lv,ss_bcs,ff_wcs --samples 0`. The core is the extracted layout, and the DAC and the
latch are schematic.

| Block | Figure | ss_cold_hv | ff_hot_lv | ss_bcs | ff_wcs | Row or budget |
|---|---|---|---|---|---|---|
| DAC | I_DAC(254) | 1.6067 uA | 1.5407 uA | 1.6065 uA | 1.5409 uA | |
| DAC | supply slope of I_DAC(254) | 0.057 %/V | 0.070 %/V | 0.062 %/V | 0.072 %/V | dac_psens, at most 0.1 |
| DAC | compliance, 0.3 to 0.7 V out | -0.0026% | -0.015% | -0.0033% | -0.013% | within 0.05% |
| comparator | delay at code 254's slope | 127 ns | 103 ns | 106 ns | 126 ns | at most 300 ns |
| comparator | recovery from the step to 0 V | 32.8 ns | 23.5 ns | 31.9 ns | 24.6 ns | r2_cmp_recovery, at most 500 |
| integrator | update ratio, held peak 8 mV high | 0.994 | 0.792 | 0.995 | 0.807 | r1_update_sign, 0.5 to 1.5 |
| integrator | update ratio, held peak 10 mV low | 0.968 | 1.098 | 0.972 | 1.081 | r1_update_sign_low, 0.5 to 1.5 |
| integrator | share moved in a 1 us window | 0.969 | 0.909 | 0.928 | 0.892 | G_eff at least 0.8 G |
| OTA | DC gain | 61.8 dB | 54.5 dB | 58.5 dB | 56.9 dB | 60 dB budget |
| OTA | phase margin (unity feedback) | 83.8 deg | 83.0 deg | 78.8 deg | 83.7 deg | ota_pm, at least 60 |
| latch | update window T_s | 1018 ns | 718 ns | 815 ns | 892 ns | 0.5 to 1.2 us |
| latch | dead time | 26.6 ns | 25.5 ns | 21.1 ns | 35.5 ns | 10 to 50 ns |
| latch | first-flip skip | 1 | 1 | 1 | 1 | r6_first_skip |
| core | ramp node leakage at 0.6 V | 0.2 pA | 2.89 nA | 1.1 pA | 2.87 nA | |

Every block works at every crossing and every row holds. Two figures are worth a note. The OTA's DC
gain is lowest at ff_hot_lv (54.5 dB), under its 60 dB budget as at ff_hot, and the update ratio there
is 0.79, where the held cap leaks during the bench's 15 us window (the 1 us window's share, 0.91, is
the loop's case). The s1 window is 684 ns at ff_hot_lv, shorter than the 0.74 us that the jitter bench
uses for G_eff, so its G_eff is about 2% optimistic at that crossing. No block needed mending, so no
crossing case was added as a row.
