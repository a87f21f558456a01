# SIMREL plan review: what shows each finding closed

The plan review's nine findings (R1 to R9) and the second review's cases (C1, C2), each with the run or
figure that shows it closed, or why it is not closed yet. Rows named in backticks are rows of
`signoff/simrel.toml` (the project's own rows r1_* to r9_* sit beside the locked ones); every figure
is from the schematic, from the run named in the README's results table unless a line names another.

| finding | what was done | what shows it | status |
|---|---|---|---|
| R1 integrator sign | s1 puts Cs between the held cap and the summing node; s2 returns both plates to vref (simrel_sci) | `r1_update_sign`, `r1_update_sign_low`: sci_update prints the update against -G x (V_pk - vref) for a held peak 10 mV above and below vref: ratio near +1 at all three corners (dvth about -3 mV for +8.5 mV, +3.7 mV for -10 mV; G = 0.364) | closed |
| R2 chatter at the flip | the state toggles in a master-slave flip-flop gated by the closed update window; a cmp that stays high cannot toggle it back within T_s | `r2_cmp_recovery` (cmp_step: 6 to 7 ns against 500); `r2_one_flip` (osc: shortest phase pulse after en at least 100 ns, codes 110 and 254); latch_seq prints flips_short and flips_held | see the results table |
| R3 iref follows vdd | iref enters an NMOS diode (pin at 0.39 to 0.63 V, referred to vss); the bench feeds 1 uA with 2 G and 1 pF | psens and drift benches; dac_dc prints the DAC current (i254_ua) per corner | psens/drift: see the results table; the 20 Meg run (f at code 254 falls 2.6%, 132.28 to 128.88 kHz, tt) is in the datasheet as the integration limit |
| R4 OTA gain puts vdd into the peak | self-cascoded five-transistor OTA (no extra bias line) | `ota_pm`: ota_loop prints dc_gain_db beside pm_deg (55 to 59.5 dB, under the 60 dB budget; listed); psens prints vth at both supplies | gain budget open (listed in signoff/pending) |
| R5 timing capacitance; reset before steering | the capacitance reset each half-period is each cap's own node (cap_cmim, its switch junctions and wire); reset falls with the flip, steering (sel) a dead time later; the DAC keeps charging the old cap through the dead time, never floats | design notes F1; latch_seq prints rel_steer_ns (reset release to steering) | closed for the circuit; the model, which uses it, is not built |
| R6 first update after enable | en low presets vth = vref and sets a flag that skips the first flip's update | `first_edge`, `settle` at codes 110 and 254, every corner; startup writes vth and prints its range after en; latch_seq prints first_skip | see the results table |
| R7 DAC bits under the kit's per-instance W and L draws | each bit is one device of 2^k fingers of the unit width (w draw falls as 1/2^k) with L = 40 um (148 x 2 nm / L = 0.007 LSB) | `step_min`, `step_max` over 40 samples; unit sigma 0.82% (dac_dc, 40 samples, tt) | see the results table |
| R8 planted faults | DAC MSB with 129 units (tests/faults/dac_bit_units.patch, fails spec:step_max); Cs and Ci swapped (tests/faults/cs_ci_swap.patch, meant to fail spec:settle); both [[fault]] entries in signoff/simrel.toml | the faults check of `signoff run` (sign-off run of 17c9a10): dac_bit_units caught (step_max about 2 LSB); cs_ci_swap not caught: G is 2.0 by sizes but a transfer window moves only about two thirds of the charge, so the loop's factor stays inside the unit circle and it still settles (1.5 periods at tt) | dac_bit_units closed; cs_ci_swap a listed miss in signoff/pending; the layout fault layout_ota_gate (signoff/simrel_core.toml) is caught by lvs (`signoff run signoff/simrel_core.toml --only drc,lvs,pex,faults`, 2026-12-22) |
| R9 budgets | the psens bench measures 20 periods at each supply after 40 to settle and prints its own resolution (the two halves of one window at one supply) | `r9_psens_resolution` (at most 0.05 %/V, a tenth of the limit); CI time in the closing note | see the results table |
| C1 en tied high at power-up | the latch flips on a cmp that is high once the window has closed, not only on an edge | `c1_powerup_running` (powerup bench: en tied to vdd, supply 0 to vdd in 20 us, code 254, every corner: 8 to 10 edges in the last 10 periods, no lock-up); `c1_powerup` (first edge within 3 periods of the supply's 90% point: 2.8 ff_hot, 5.1 tt, 8.1 ss_cold); latch_seq's flips_reen | lock-up closed; the start time is listed in signoff/pending |
| C2 jitter: integrator noise builds up | the jitter bench divides the update noise power by G: variance 2 v_cmp^2 + 2 w^2 / G, w^2 = w_s1^2 + G^2 v_cs^2 (the sums of squares of the loop's impulse responses) | `jitter254` | see the results table |
