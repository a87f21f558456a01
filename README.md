# SIMREL

SIMREL is analog IP on IHP SG13G2: a digitally controlled relaxation oscillator whose 8-bit code N sets
f = N x 0.52 kHz (code 110: 57.2 kHz, code 254: 132 kHz). It clocks the switched-capacitor charge pump
of a piezoelectric energy harvester, whose input resistance, and so the harvester's operating point,
follows the clock. A relaxation oscillator's comparator delay and offset normally add into every
period; SIMREL removes them by integrated error feedback: each ramp peak is held on its ping-pong
timing capacitor, a switched-capacitor integrator compares it with the 0.6 V reference and trims the
comparator's threshold until the peak equals the reference, so the period is T = 2 C_T vref / I_DAC(N).
The integrator OTA's own offset remains and is reported untrimmed. Hand-written SPICE, 1.2 V sg13_lv
devices, cap_cmim and rppd, supply 1.08 to 1.32 V, 0 to 70 C.

## Block diagram

```
 iref (1 uA) ─┐  b7..b0                      ┌──────────── simrel_core ─────────────────────────┐
              ▼     ▼                idac    │ simrel_tcap: CA, CB (10 pF cap_cmim), steering,    │
        ┌──────────────────┐────────────────►│   reset and select switches ── ramp ─┐  held ─┐   │
 vdd ──►│ simrel_dac       │  ibc, ibo       │ simrel_cmp: 2-stage CT comparator ◄──┘        │   │
        │ cascoded PMOS,   ├────────────────►│   ramp vs vth ──► cmp                         │   │
        │ 8 binary bits,   │                 │ simrel_sci + simrel_ota: SC integrator ◄──────┘   │
        │ bias legs        │  ibl            │   (held peak - vref) x G lowers vth; vref ──►    │
        └──────────────────┘──────┐          └───────────────▲─────────────────────────┬────────┘
                                   ▼   sel selb rsta rstb s1 s2 pre                      │ cmp
        en ──────────────► ┌───────────────────────────────────┴─────┐◄─────────────────┘
                           │ simrel_latch: state toggle with update │
                           │ window, dead times, first-flip skip,   ├──► phi1, phi2 (pump switch gates)
                           │ non-overlapping two-phase driver       │
                           └────────────────────────────────────────┘
```

One half-period: the DAC charges one cap (the ramp) while the other holds the peak it reached; the
comparator fires when the ramp crosses vth; the latch flips, and for the update window T_s the
integrator moves G (V_pk - vref) from the held cap onto its integration cap, lowering vth when the peak
was high; then the held cap is reset until the next flip.

Every block is drawn and the three are assembled in one top cell, 737.7 x 289.3 um (layout/simrel.py):
the DAC, a common-centroid array of 319 unit sources, at the upper left, the core at the right, the latch
along the bottom, with the latch's controls to the core in one channel and idac between vss shields. The datasheet (`doc/datasheet.md`) gives pins,
conditions and curves; `doc/design-notes.md` explains the design and records each failure with its fix;
`doc/design_review.rst` lists the review findings and what covers each.

## Results

<!-- results: written by doc/results.py; do not edit by hand -->
Sign-off run of commit 8772e6c, 2026-12-25: `bash .ci/run` on a fresh clone with an empty HOME, from 17:01, six jobs a core for simrel.toml and one a core for the smaller configurations. `signoff/simrel.toml`: spec 28 of 28 met (4,376 s), faults 3 of 4 caught (cs_ci_swap is the listed miss, 2,424 s), verdict SIGNOFF OPEN. `signoff/simrel_core.toml`, `signoff/simrel_dac.toml`, `signoff/simrel_latch.toml` and `signoff/simrel_top.toml`: SIGNOFF PASS, each with DRC, LVS, extraction, its locked rows and its layout faults. The whole .ci/run exited 0 after 114m25s on 8 cores and 811.2 core-minutes of CPU, over the 200 that a 2-core machine allows (ci-time in signoff/pending; the machine ran about 1.5 times slower that day than on 2026-12-24). Every whole-circuit row of simrel.toml ran on the extracted core, latch and DAC, each extraction merged (parallel units into one device, dummies dropped) and with couplings under 0.5 fF between signal nets lumped to vss at both ends (layout/merge_units.py, make pex), which signoff marks "met"; the osc, startup and powerup decks at reltol 3e-4, the others at 1e-4 or their own; f254_top ran on the extracted top cell, merged the same way, with its wires between blocks, and step_min_dac and step_max_dac on the DAC's unit-level extraction. model_match compares the real-number model, whose parameters come from block runs at each corner, with those transistors; model_step_min, model_step_max and settled_peak_offset come from the block runs and the model; grad_step_* from the DAC's placement table and the unit's gm/Id. Worst values over tt, ss_cold and ff_hot and the mismatch samples the rows name.

`signoff/simrel.toml`:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| frequency at code 254 (132 kHz nominal, within 20%, untrimmed), whole circuit on transistors | at least 105.6, at most 158.4 | 119.62 | kHz | ss_cold code=254 | 119.62 | 144.17 | met |
| frequency at code 254 under mismatch, untrimmed (integrator OTA offset included) | at least 105.6, at most 158.4 | 129.53 | kHz | tt code=254 sample 6 | 129.53 | 132.35 | met |
| frequency error against N x 0.52 kHz at codes 110, 182 and 254, typical corner | at least -5, at most 5 | -0.73821 | % | tt code=254 | -0.73821 | -0.67967 | met |
| dead time between the two phases at the charge-pump switch gates, codes 110 and 254 | at least 5 | 33.588 | ns | ss_cold code=110 | 33.588 | 39.253 | met |
| supply current at typical, 1.2 V, code 254, averaged over whole periods of a settled transient | at most 12 | 7.5503 | uA | tt code=254 | 7.5503 | 7.5503 | met |
| smallest code step from 110 to 254, as a share of the nominal step | at least 0.5 | 0.72815 | LSB | tt sample 39 | 0.72815 | 0.99322 | met |
| largest code step from 110 to 254, as a share of the nominal step | at most 1.5 | 1.2242 | LSB | tt sample 26 | 1.014 | 1.2242 | met |
| frequency drift at code 182 over 0 to 70 C (box method), typical process, extracted core | at most 150 | 10.261 | ppm/C | tt | 10.261 | 10.261 | met |
| drift at code 182, stretch goal | at most 50 | 10.261 | ppm/C | tt | 10.261 | 10.261 | met (stretch) |
| supply sensitivity at code 254, between max(1.08, vdd - 0.06) and min(1.32, vdd + 0.06) V | at least -0.5, at most 0.5 | -0.453 | %/V | ff_hot | -0.453 | 0.23959 | met |
| period jitter at code 254, estimate from .noise of comparator and integrator, extracted core | at most 0.05 | 0.023972 | % rms | ss_cold | 0.021482 | 0.023972 | met |
| period jitter at code 254, stretch goal | at most 0.025 | 0.023972 | % rms | ss_cold | 0.021482 | 0.023972 | met (stretch) |
| enable to the first completed ramp (first rising edge of phi2), in nominal periods | at most 3 | 0.59473 | periods | ss_cold code=254 | 0.49175 | 0.59473 | met |
| last period outside 1% of the final frequency, in a window of at least 80 periods; shows the error loop stable | at most 40 | 2.8648 | periods | ss_cold code=254 | 1.5614 | 2.8648 | met |
| phase margin of the integrator OTA in its feedback configuration during charge transfer | at least 60 | 80.596 | deg | ss_cold | 80.596 | 83.624 | met |
| real-number model against transistors, frequency error at codes 110, 182 and 254 | at least -1, at most 1 | -0.2264 | % | tt | -0.2264 | -0.07921 | met |
| integrator update against -G x (held peak - vref): +1 is the right sign and size (R1) | at least 0.5, at most 1.5 | 0.85257 | 1 | ff_hot | 0.85257 | 1.0195 | met |
| the same with the held peak below vref: vth must rise (R1) | at least 0.5, at most 1.5 | 0.93055 | 1 | ss_cold | 0.93055 | 1.0394 | met |
| comparator output low again after its input steps from the peak to 0 V (R2) | at most 500 | 29.671 | ns | ss_cold | 27.914 | 29.671 | met |
| shortest phase pulse after enable: one flip per ramp, no chatter (R2) | at least 100 | 3420.9 | ns | ff_hot code=254 | 3420.9 | 9600.4 | met |
| last half-period outside 1% of the final one, in a window of at least 80 periods: an alternating error that whole periods hide | at most 40 | 2.8753 | periods | ff_hot code=254 | 1.7021 | 2.8753 | met |
| the latch skips the integrator update at the first flip after en and makes it at the second (R6) | at least 1, at most 1 | 1 | 1 | tt | 1 | 1 | met |
| the psens bench's own resolution: two halves of one window at one supply, in %/V (R9) | at most 0.05 | 0.0007446 | %/V | ss_cold | 2.8693e-05 | 0.0007446 | met |
| DAC current at code 254 against vdd over the corner's psens window, the bench's 2 G to vdd included: the DAC's share of psens (D1) | at least -0.1, at most 0.1 | 0.072352 | %/V | ff_hot | 0.063706 | 0.072352 | met |
| DAC current at code 182 over 0 to 70 C (box method, signed), the DAC's share of drift182 | at least -5, at most 5 | -3.7293 | ppm/C | tt | -3.7293 | -3.7293 | met |
| the model's smallest frequency step f(N + 1) - f(N), N from 110 to 253, in nominal steps of 0.52 kHz: the DAC's linearity as the whole oscillator sees it | at least 0.5 | 0.90363 | 1 | ss_cold | 0.90363 | 1.087 | met |
| the model's largest frequency step f(N + 1) - f(N), N from 110 to 253, in nominal steps of 0.52 kHz | at most 1.5 | 1.0914 | 1 | ff_hot | 0.90446 | 1.0914 | met |
| the settled peak's offset from vref (V_OS) in the model bench's block run of the core, which has the loop's own steps at each flip (G2) | at least -2, at most 2 | 0.7773 | mV | ff_hot | -0.4376 | 0.7773 | met |
| en tied to vdd, supply rising from 0 V in 20 us: the supply's 90% point to the first rising edge of phi2 (no lock-up) | at most 3 | 1.3917 | periods | ss_cold code=254 | 0.55112 | 1.3917 | met |
| en tied to vdd: rising edges of phi2 in the run's last 10 nominal periods (the clock keeps running) | at least 8 | 9 | edges | tt code=254 | 9 | 11 | met |

`signoff/simrel_dac.toml`:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| smallest code step from 110 to 254 of the extracted DAC, as a share of the nominal step | at least 0.5 | 0.68238 | LSB | tt sample 13 | 0.68238 | 0.99136 | met |
| largest code step from 110 to 254 of the extracted DAC, as a share of the nominal step | at most 1.5 | 1.2589 | LSB | tt sample 3 | 1.0224 | 1.2589 | met |
| smallest code step from 110 to 254 under a 1 mV/mm threshold gradient in x or y, either sign, from the drawn placement and the unit's gm/Id (H5) | at least 0.5 | 0.99959 | LSB | ss_cold | 0.99959 | 0.99964 | met |
| largest code step from 110 to 254 under the same gradients (H5) | at most 1.5 | 1.0004 | LSB | ss_cold | 1.0004 | 1.0004 | met |
| largest departure of a code step from the nominal one under the same gradients, against the margin that mismatch leaves (H5) | at most 0.15 | 0.0004132 | LSB | ss_cold | 0.0003577 | 0.0004132 | met |

`signoff/simrel_top.toml`:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| frequency at code 254 (132 kHz nominal, within 20%, untrimmed), the whole oscillator drawn and extracted | at least 105.6, at most 158.4 | 119.64 | kHz | ss_cold code=254 | 119.64 | 144.16 | met |

`signoff/simrel_core.toml`:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| period jitter at code 254, estimate from .noise of the extracted core's comparator and integrator | at most 0.05 | 0.023688 | % rms | ss_cold | 0.021019 | 0.023688 | met |
| period jitter at code 254 on the extracted core, stretch goal | at most 0.025 | 0.023688 | % rms | ss_cold | 0.021019 | 0.023688 | met (stretch) |

`signoff/simrel_latch.toml`:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| dead time between phi1 and phi2 at the pump's switch gates, both edges, from the extracted latch alone | at least 5 | 33.577 | ns | ss_cold | 33.577 | 35.02 | met |
<!-- end of results -->

## Tools this project needs

- `signoff`, the sign-off command installed on the machine (`signoff help`). It judges every row of the
  specification at each corner, runs DRC, LVS and extraction of the drawn blocks and the top cell
  (KLayout, Magic and netgen), and plants the faults; the project writes no runner or judge of its own. Only a last line of
  **SIGNOFF PASS** is signed off; SIGNOFF OPEN means every failure is on `signoff/pending`.
- ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (models compiled for ngspice).
- KLayout's Python module (`$PYTHON_EXE`, default /opt/eda/bin/python3) for `make layout` and `make
  latchup`, and in the Python 3 that runs `make test`.
- Icarus Verilog (`iverilog -g2012`, `vvp`) for the real-number model (installed by `.ci/run` when
  missing).
- Python 3 with pytest (installed by `make test` and `.ci/run` when missing), matplotlib for `make
  plots` (installed by it when missing), GNU make.

## Use

```
make typ        # the whole circuit at typical, codes 110, 182 and 254: each frequency
make test       # the project's own tests (measurement code)
make layout     # draws the core, the latch, the DAC and the top cell into build/gds/, and their pictures in doc/
make latchup    # LU.b for every part of each drawn cell's N+ active: within 20 um of a substrate tie
make pex        # extracts the drawn blocks (build/extracted/) and merges the DAC's units (simrel_dac_merged.spice)
make pex-top    # extracts the top cell and merges its DAC units (simrel_merged.spice, for simrel_top.toml)
make corners    # every whole-circuit bench at tt, ss_cold and ff_hot
make mc         # DAC steps over 40 mismatch samples, f(254) over 10
make sweep      # the real-number model's frequency at every code (CORNER=tt, ss_cold or ff_hot)
make sweep-spice   # the whole circuit at typical, seven codes from 64 to 255
make model-check   # the model bench at typical: model and transistors at 110, 182, 254, and the error
make model-params  # the model's parameters at every corner from block runs (model/params/CORNER.svh)
make crossings  # each block's shortest bench at the four crossing corners (doc/crossings.md)
make heldout    # the whole circuit at code 0 for 1 ms and across a code step 127 to 128 (not in CI)
make plots      # the datasheet's plots from the last sign-off run (make signoff first)
make signoff    # signoff run signoff/simrel.toml, as CI runs it
```

The simulations run on the extracted core, latch and DAC; the targets that simulate draw and extract
them first when they are missing. `make sweep` needs Icarus Verilog (`iverilog`, `vvp`), which `.ci/run` installs.
CI (`.ci/run`) installs what it uses, runs `make test`, `make layout`, `make latchup` and `make pex pex-top`, then
`signoff run` whole on each configuration in `signoff/` (the smaller ones once simrel.toml's spec check
has ended, one job a core and at nice 10), and prints the CPU time of everything it ran.

## Known issues

- signoff's DRC does not show every LU.b miss (N+ active outside the n-wells farther than 20 um from a
  substrate tie). The kit's KLayout deck that it runs tests LU.b for each N+ active polygon as a whole,
  so a polygon passes once any part of it is in reach, and grows the ties as octagons, which reach
  21.6 um off the axes. `make latchup` (`layout/latchup.py`), which CI runs after `make layout`,
  measures every part in straight lines. In the .ci/run of 8772e6c (2026-12-25) it found no part out of
  reach in simrel_core, simrel_latch, simrel_dac or the top cell simrel, so
  simrel_core:drc:simrel_core/LU.b and simrel_top:drc:simrel/LU.b are met. LU.a (P+ active in an n-well) is measured for each part by the kit's full deck, which
  signoff also runs.

## Files

- `spice/`: one block a file (simrel_dac, simrel_tcap, simrel_cmp, simrel_ota, simrel_sci, simrel_latch),
  simrel_core (the error-feedback core, one drawn cell) and simrel (the top level, included by the benches).
- `benches/`: plain ngspice decks, one a bench; `frame.inc` is the whole-circuit frame (sources, code pins,
  pump-gate load); `oscmeas.py` measures the whole-circuit transients; `model.py` is the model bench
  (block runs, parameters, the model and the short whole-circuit runs, decks `model_core.sp` and
  `model_osc.sp`); `dac_gradient.py` puts the DAC's placement table under a 1 mV/mm threshold gradient
  (deck `dac_gradient.sp`); `crossings.toml` adds the crossing corners for `make crossings`; `heldout.toml` (code 0
  and a code step) and `dac_checks.toml` (the DAC reference's DC states and a start from a starved
  reference) are runs outside CI.
- `layout/`: `simrel_core.py`, `simrel_latch.py` and `simrel_dac.py` draw the blocks from the kit's PCells
  (`kit.py` loads them; the DAC's script also writes its placement table,
  build/simrel_dac_placement.csv); `simrel.py` assembles the top cell from the three GDS;
  `merge_units.py` merges parallel unit devices in an extraction, drops dummies and, with `--lump`, lumps
  couplings under 0.5 fF to vss (the netlists that simrel.toml simulates); `latchup.py` measures how far
  each part of a cell's N+ active lies from a substrate tie (`make latchup`); `picture.py` makes the PNG pictures.
- `signoff/`: `simrel.toml` (kind models: every row on the three drawn blocks, extracted and merged),
  `simrel_core.toml`, `simrel_latch.toml`, `simrel_dac.toml` and `simrel_top.toml` (kind analog: each drawn
  cell's DRC, LVS, extraction, its own locked rows and its layout faults), the `*.limits.toml` files
  (unchanged copies of the locked limits), `pending` (every figure not yet met and every part not yet
  built).
- `model/`: the real-number SystemVerilog model (`simrel.sv`), its testbenches (`tb_simrel.sv`, which
  checks itself, and `tb_codes.sv`, the frequency of every code), the parameter writer (`params.py`) and
  the parameters it wrote for each corner (`params/CORNER.svh`, generated; `make model-params`).
- `tests/`: tests of the measurement code and the model; `tests/cases/` holds inputs we wrote,
  `tests/faults/` the planted faults (patches).
- `doc/`: datasheet, design notes, review table, crossings, plots and the scripts that make them.
