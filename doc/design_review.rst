SIMREL design review
====================

Five reviews found these faults: the plan review (R1 to R9, with the cases C1 to C3 found later), the
review of the first circuit (D1 to D6), the review of the revised plan (E1 to E5), the review of
the built design (G1 to G7) and the review of the drawing phase (H1 to H5). Each row gives the
failing case, how bad it is, what we did, and the row or run that shows it. Rows named in the last
column are rows of ``signoff/simrel.toml`` (the specification's and our own) or of
``signoff/simrel_core.toml``, ``signoff/simrel_latch.toml``, ``signoff/simrel_dac.toml`` and
``signoff/simrel_top.toml``; their figures are in the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Id
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - R1
     - The integrator as first written raised vth for a high peak: the loop ran away to the rail.
     - fatal
     - s1 puts Cs between the held cap and the summing node, s2 returns both plates to vref.
     - r1_update_sign, r1_update_sign_low (sci_update); fault cs_ci_swap_update
   * - R2
     - A comparator output still high after the flip toggled the latch back (chatter, runt phases).
     - fatal
     - The state latch flips once per window; the comparator recovers from the 0.6 V step in ns.
     - r2_cmp_recovery (cmp_step), r2_one_flip (osc), latch_seq
   * - R3
     - A PMOS iref input put vdd across the reference's shunt: 5 %/V.
     - major
     - iref enters an NMOS diode, so the pin is referred to vss.
     - psens, drift182; the datasheet's source-impedance note
   * - R4
     - Finite OTA gain moves the settled peak with vdd.
     - major
     - Self-cascoded OTA. Its gain is 56.9 to 59.7 dB, under the 60 dB budget (listed), and psens,
       which the budget serves, is met at every corner.
     - ota_loop (dc_gain_db), psens (vth at both supplies)
   * - R5
     - The model's timing capacitance counted nets that only hand their charge over.
     - minor
     - C_T is the capacitance reset each half-period; reset releases before the DAC is steered in. The
       model's C_T is the charge per peak of a block run of the extracted core (model_core), over
       whole pairs of halves, so what the ramp net and the held net take from each cap is in it.
     - latch_seq (rel_steer_ns); model_match (model, every corner)
   * - R6
     - The first update after enable read a freshly reset cap and pushed vth out of range.
     - fatal
     - en low presets vth = vref and the first flip skips the update.
     - r6_first_skip (latch_seq), first_edge, settle
   * - R7
     - A DAC bit drawn as one wide device keeps the full sigma_L/L.
     - major
     - Each bit is one device of 2^k unit fingers with L = 40 um.
     - step_min, step_max (40 samples); fault dac_bit_units
   * - R8
     - The planted faults as first listed were not caught.
     - major
     - DAC unit count on the DC bench; Cs/Ci swap on sci_update; a layout slip in the drawn core.
     - the faults check of both configurations; cs_ci_swap on settle stays a listed miss (E2)
   * - R9
     - psens at ss_cold needs a bench that resolves 0.005 %.
     - minor
     - psens measures 20 periods at each supply and prints its own resolution.
     - r9_psens_resolution
   * - C1
     - en tied to vdd at power-up: the first phase came 5.1 to 8.1 periods after the supply.
     - major
     - Power-on hold in the latch with a start-up aid on the DAC reference.
     - c1_powerup, c1_powerup_running (powerup)
   * - C2
     - The jitter estimate ignored the build-up of integrator noise.
     - minor
     - The estimate sums the loop's impulse response: 2 v_cmp^2 + 2 w^2 / G_eff.
     - jitter254, jitter254_core
   * - C3
     - The datasheet's psens and tied-en power-up figures lacked their conditions.
     - minor
     - The datasheet names them; en tied to vdd needs a supply rising in 20 us or longer, with iref
       following it.
     - psens, c1_powerup (powerup)
   * - D1
     - The DAC reference's mirror cascode passed vdd into I_DAC: 0.57 %/V at ss_cold.
     - major
     - A cascode with more gain on the reference leg.
     - dac_psens (dac_dc), psens
   * - D2
     - The bench returned the reference's 2 G to vss, hiding 0.05 %/V.
     - minor
     - The 2 G goes to vdd in benches/frame.inc, as in dac_dc.
     - psens
   * - D3
     - Leakage at 70 C bends f at low codes and nothing measured it.
     - minor
     - The leak bench gives both nodes' leakage at each corner; the datasheet states the usable code
       range from a long run at code 8. The model takes the ramp node's leakage at each corner.
     - leak; the code-8 run in doc/design-notes.md; the model's curve in doc/datasheet.md
   * - D4
     - A DAC bit drawn as one strip cannot be common-centroid.
     - minor
     - None yet: the DAC is not drawn (the specification draws the core only).
     - none (the DAC has no layout)
   * - D5
     - Route coupling onto Cs's plate and the held net's own capacitance are invisible in the
       schematic.
     - major
     - P, Q and the summing node are short and shielded in the drawn core, with no switch clock beside
       them.
     - psens and osc on the extracted core
   * - D6
     - vth swung about 7 mV in every settled period, and updates sampled an unsettled OTA.
     - major
     - A faster OTA (1 uA tail) settles each transfer within T_s and holds vth flat between updates.
       The kick at each update remains (see the design notes).
     - jitter (g_share), sci_update (share_ts1u), startup (vth_span_mv)
   * - E1
     - The CI budget did not close: about 350 core-minutes against 200.
     - fatal (CI)
     - Settle windows sized from the settle row. A latch with fewer edges a flip was not taken
       because it raised psens; the budget is still missed and listed. The DAC fault's model entry
       runs on model_codes, which has no whole-circuit run; the model bench's nine transistor runs
       are 11.5 periods each.
     - the CPU sum that .ci/run prints; ci-time in signoff/pending; fault dac_bit_units_model
       (model_step_max)
   * - E2
     - The settle row cannot catch Cs and Ci swapped: whole periods hide an alternating error.
     - minor
     - cs_ci_swap stays a listed miss; the same slip also fails r1_update_sign on sci_update; a row
       times settling on half-periods.
     - settle_half (startup); fault cs_ci_swap_update
   * - E3
     - C_T from the extracted netlist misses the corner of cap_cmim.
     - major (model)
     - C_T, G_eff and the peak offset come from a short run of the extracted core and the latch at
       each corner (model_core: the flip's 0.6 V step, the T_s window, the held net from 0 V).
     - model_match at every corner (model)
   * - E4
     - A power-on hold alone only adds time while the DAC reference charges.
     - major
     - The start-up aid charges vbp and vcp while the hold is on.
     - c1_powerup
   * - E5
     - Once the core is drawn a schematic patch reaches no simulated netlist.
     - major
     - Faults inside the core patch the layout script and the schematic together, with build =
       "make layout"; vth, held and sum are labelled in the top cell.
     - the faults check
   * - G1
     - The DAC's reference mirror drifts: the regulated leg held nx2 at MN2A's own Vgs, 23 to 33 mV
       below nx1, so I_DAC(182) fell 2,411 ppm from 0 to 70 C, most of drift182's 44 ppm/C.
     - major
     - A PMOS pair holds nx2 at nx1 and the leg runs at 0.4 uA, so the gate leakage of vbp is a
       quarter of its former share; dac_drift182 -3.9 ppm/C, drift182 13.4 ppm/C at tt (F24).
     - dac_drift182 (dac_dc), drift182; the split in the design notes
   * - G2
     - The loop settled the held peak 2.9 to 8.2 mV above vref, which sci_update could not see.
     - major
     - Each cap reaches Cs through its own s1 switch (P, returned to vref, is the shared node), and a
       local complement of sel cuts the stopping cap off first (F25). The drawn latch's slow sel edge
       raised V_OS to 2.21 mV at ff_hot, and two inverters before the sel driver brought it back: -0.82
       to 0.43 mV over the corners (F29).
     - settled_peak_offset (model_codes), vth_span_mv (startup); the shares in the design notes
   * - G3
     - The OTA's input pair was drawn side by side, so a linear gradient went straight into its offset.
     - minor
     - The lower 2.8/5 um devices are ABBA halves; the upper 40/2 um devices stay whole (F9).
     - LVS of simrel_core.toml, ota_loop; the placement in the design notes
   * - G4
     - A DC solution of the DAC with the core attached has vbp at 0.905 V and 2.05 uA of supply.
     - major
     - Not reproduced: every operating point and a sweep of vbp find one state (0.806 V). Started from
       vbp at vdd - 0.295 V and ibo at 0.2 V, the clock starts within 0.6 to 1.0 periods at every corner,
       so the start-up aid needed no change.
     - benches/dac_checks.toml (dac_state, dac_restart), not in CI; the design notes
   * - G5
     - At code 0 phi1 stays high for good.
     - minor
     - Kept and documented (a code-0 detector would turn a skewed code step into an en-low glitch, H3).
     - held-out run code0 (make heldout); the datasheet's code range
   * - G6
     - The latch, not the analog blocks, set the simulation cost: 10 to 12 CPU-s a period.
     - major (CI)
     - Snapping detectors saved no timepoints, and the drawn latch adds about 31% a period; the budget is
       missed (F27, F28).
     - the CPU sum that .ci/run prints; ci-time in signoff/pending
   * - G7
     - Held-out cases (model at codes the sign-off never runs, en dropped mid-ramp, code 1).
     - none
     - Found sound; no fix.
     - the review's own runs
   * - H1
     - The DAC extracted unit by unit would make every timepoint about 3.4 times dearer.
     - major (CI)
     - Measured before the DAC was drawn (53.0 against 12.0 CPU-s a period) and again on the drawn DAC
       (102.4 against 19.4). Every whole-circuit row now simulates the extraction with each bit's units
       merged into one device (layout/merge_units.py, ``make pex``), 20.5 CPU-s a period, each net's
       capacitance kept; simrel_dac.toml keeps the unit-level extraction.
     - the DAC's ``extracted`` key in simrel.toml and simrel_top.toml; tests/test_merge_units.py
   * - H2
     - A cascode drawn above its unit makes 2^k middle nodes where the schematic has one.
     - major
     - Each bit's middle nodes (ns0 to ns7, npr) and cascode drains are joined by Metal2 buses under the
       array. The DAC is 449.0 x 129.7 um, 0.058 mm2, within its 0.06 mm2; the areas are in the datasheet.
     - lvs of simrel_dac.toml and simrel_top.toml
   * - H3
     - A code-0 detector turns a skewed code step into an en-low glitch.
     - major
     - No code-0 detector. The datasheet states the code pins' timing.
     - held-out run codestep (make heldout)
   * - H4
     - The held net's precharge could not be told apart with sel and the resets.
     - major
     - Not needed: s1 is high only in the true update window, so the held path is gated by each
       cap's own s1 switch.
     - settled_peak_offset (model_codes)
   * - H5
     - The DAC's locked rows cannot see the placement.
     - major
     - benches/dac_gradient.py reads the layout's placement table and puts it under 1 mV/mm in x and y.
       The drawn placement moves a step by 0.0004 LSB. Since no placement in this array moves a step by
       0.5 LSB, a third row holds the shift to 0.15 LSB, inside the margin that mismatch leaves (F31).
     - grad_step_min, grad_step_max, grad_step_shift (simrel_dac.toml); the fault dac_centroid
