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
was high; then the held cap is reset until the next flip. The datasheet (`doc/datasheet.md`) gives pins,
conditions and curves; `doc/design-notes.md` explains the design and records each failure with its fix;
`doc/design_review.rst` lists the review findings and what covers each.

## Results

<!-- results: written by doc/results.py; do not edit by hand -->
Sign-off run of commit 17c9a10, 2026-12-21: `bash .ci/run` on a fresh clone (`signoff run signoff/simrel.toml`), every figure from the schematic (no layout is drawn yet; no figure comes from the model, which is not built). Worst values over the corners tt, ss_cold and ff_hot and the mismatch samples the rows name.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| frequency at code 254 (132 kHz nominal, within 20%, untrimmed), whole circuit on transistors | at least 105.6, at most 158.4 | 143.55 | kHz | ff_hot code=254 | 121.52 | 143.55 | met on the schematic |
| frequency at code 254 under mismatch, untrimmed (integrator OTA offset included) | at least 105.6, at most 158.4 | 129.03 | kHz | tt code=254 sample 6 | 129.03 | 134.23 | met on the schematic |
| frequency error against N x 0.52 kHz at codes 110, 182 and 254, typical corner | at least -5, at most 5 | 0.22083 | % | tt code=110 | 0.15553 | 0.22083 | met on the schematic |
| dead time between the two phases at the charge-pump switch gates, codes 110 and 254 | at least 5 | 23.552 | ns | ss_cold code=110 | 23.552 | 33.198 | met on the schematic |
| supply current at typical, 1.2 V, code 254, averaged over whole periods of a settled transient | at most 12 | 6.1077 | uA | tt code=254 | 6.1077 | 6.1077 | met on the schematic |
| smallest code step from 110 to 254, as a share of the nominal step | at least 0.5 | 0.81398 | LSB | tt sample 3 | 0.81398 | 0.99224 | met on the schematic |
| largest code step from 110 to 254, as a share of the nominal step | at most 1.5 | 1.2161 | LSB | tt sample 28 | 1.0124 | 1.2161 | met on the schematic |
| frequency drift at code 182 over 0 to 70 C (box method), typical process, extracted core | at most 150 | 20.607 | ppm/C | tt | 20.607 | 20.607 | met on the schematic |
| drift at code 182, stretch goal | at most 50 | 20.607 | ppm/C | tt | 20.607 | 20.607 | met on the schematic (stretch) |
| supply sensitivity at code 254, between max(1.08, vdd - 0.06) and min(1.32, vdd + 0.06) V | at least -0.5, at most 0.5 | 0.51862 | %/V | ss_cold | 0.25313 | 0.51862 | missed on the schematic |
| period jitter at code 254, estimate from .noise of comparator and integrator, extracted core | at most 0.05 | 0.031065 | % rms | ff_hot | 0.028493 | 0.031065 | met on the schematic |
| period jitter at code 254, stretch goal | at most 0.025 | 0.031065 | % rms | ff_hot | 0.028493 | 0.031065 | missed on the schematic (stretch) |
| enable to the first completed ramp (first rising edge of phi2), in nominal periods | at most 3 | 0.56567 | periods | ss_cold code=254 | 0.47488 | 0.56567 | met on the schematic |
| last period outside 1% of the final frequency, in a window of at least 80 periods; shows the error loop stable | at most 40 | 2.7827 | periods | ss_cold code=254 | 1.4086 | 2.7827 | met on the schematic |
| phase margin of the integrator OTA in its feedback configuration during charge transfer | at least 60 | 87.144 | deg | ff_hot | 87.144 | 88.873 | met on the schematic |
| real-number model against transistors, frequency error at codes 110, 182 and 254 | at least -1, at most 1 |  | % |  |  |  | not measured |
| integrator update against -G x (held peak - vref): +1 is the right sign and size (R1) | at least 0.5, at most 1.5 | 0.75067 | 1 | ff_hot | 0.75067 | 1.0062 | met on the schematic |
| the same with the held peak below vref: vth must rise (R1) | at least 0.5, at most 1.5 | 1.1634 | 1 | ff_hot | 1.0008 | 1.1634 | met on the schematic |
| comparator output low again after its input steps from the peak to 0 V (R2) | at most 500 | 6.871 | ns | ff_hot | 6.401 | 6.871 | met on the schematic |
| shortest phase pulse after enable: one flip per ramp, no chatter (R2) | at least 100 | 3441 | ns | ff_hot code=254 | 3441 | 9461.1 | met on the schematic |
| the latch skips the integrator update at the first flip after en and makes it at the second (R6) | at least 1, at most 1 | 1 | 1 | tt | 1 | 1 | met on the schematic |
| the psens bench's own resolution: two halves of one window at one supply, in %/V (R9) | at most 0.05 | 0.0015387 | %/V | ff_hot | 1.3587e-05 | 0.0015387 | met on the schematic |
| en tied to vdd, supply rising from 0 V in 20 us: the supply's 90% point to the first rising edge of phi2 (no lock-up) | at most 3 | 8.1492 | periods | ss_cold code=254 | 2.7778 | 8.1492 | missed on the schematic |
| en tied to vdd: rising edges of phi2 in the run's last 10 nominal periods (the clock keeps running) | at least 8 | 8 | edges | ss_cold code=254 | 8 | 10 | met on the schematic |
<!-- end of results -->

## Tools this project needs

- `signoff`, the sign-off command installed on the machine (`signoff help`). It judges every row of the
  specification at each corner, runs DRC, LVS and extraction of the drawn core (KLayout, Magic and
  netgen), and plants the faults; the project writes no runner or judge of its own. Only a last line of
  **SIGNOFF PASS** is signed off; SIGNOFF OPEN means every failure is on `signoff/pending`.
- ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (models compiled for ngspice).
- KLayout's Python module (`$PYTHON_EXE`, default /opt/eda/bin/python3) for `make layout`.
- Python 3 with pytest (installed by `make test` and `.ci/run` when missing), GNU make.

## Use

```
make typ        # the whole circuit at typical, codes 110, 182 and 254: each frequency
make test       # the project's own tests (measurement code)
make layout     # draws the core into build/gds/simrel_core.gds and renews doc/layout.png
make pex        # extracts the drawn core (build/extracted/simrel_core.spice)
make corners    # every whole-circuit bench at tt, ss_cold and ff_hot
make mc         # DAC steps over 40 mismatch samples, f(254) over 10
make sweep      # frequency against code at typical, seven codes from 64 to 255
make crossings  # each block's shortest bench at the four crossing corners (doc/crossings.md)
make signoff    # signoff run signoff/simrel.toml, as CI runs it
```

The simulations run on the extracted core once `make layout` has built the GDS; run it first on a fresh
clone. `make model-check` belongs to a part not built yet and fails, as listed in `signoff/pending`.
CI (`.ci/run`) installs what it uses, runs `make test` and `make layout`, then `signoff run` whole on
each configuration in `signoff/`, and prints the CPU time of everything it ran.

## Files

- `spice/`: one block a file (simrel_dac, simrel_tcap, simrel_cmp, simrel_ota, simrel_sci, simrel_latch),
  simrel_core (the error-feedback core, one drawn cell) and simrel (the top level, included by the benches).
- `benches/`: plain ngspice decks, one a bench; `frame.inc` is the whole-circuit frame (sources, code pins,
  pump-gate load); `oscmeas.py` measures the whole-circuit transients; `crossings.toml` adds the crossing
  corners for `make crossings`.
- `layout/`: `simrel_core.py` draws the core from the kit's PCells; `picture.py` makes doc/layout.png.
- `signoff/`: `simrel.toml` (kind models), `simrel_core.toml` (kind analog: the drawn core's DRC, LVS,
  extraction, its jitter row and the layout fault), the `*.limits.toml` files (unchanged copies of the
  locked limits), `pending` (every figure not yet met and every part not yet built).
- `tests/`: tests of the measurement code; `tests/faults/` holds the planted faults (patches).
- `doc/`: datasheet, design notes, review table, crossings, plots and the scripts that make them.
