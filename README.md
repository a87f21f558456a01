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
was high; then the held cap is reset until the next flip. Blocks, ports and budgets:
`docs/datasheet.md`; design failures and their fixes: `docs/design-notes.md`; the plan review's
findings and what shows each closed: `docs/review.md`.

## Results

<!-- results: written by docs/results.py; do not edit by hand -->
Not run yet.
<!-- end of results -->

## Tools this project needs

- `signoff`, the sign-off command installed on the machine (`signoff help`). It judges every row of the
  specification at each corner; the project writes no runner or judge of its own. Only a last line of
  **SIGNOFF PASS** is signed off; SIGNOFF OPEN means every failure is on `signoff/pending`.
- ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (models compiled for ngspice), Python 3 with
  pytest (installed by `.ci/run`), GNU make.

## Use

```
make typ      # the whole circuit at typical, codes 110, 182 and 254: each frequency
make test     # the project's own tests (measurement code)
make corners  # every whole-circuit bench at tt, ss_cold and ff_hot
make mc       # DAC steps over 40 mismatch samples, f(254) over 10
make sweep    # frequency against code at typical
make signoff  # signoff run signoff/simrel.toml, as CI runs it
```

`make layout`, `make pex` and `make model-check` belong to parts not built yet and fail, as listed in
`signoff/pending`. CI (`.ci/run`) installs what it uses, runs `make test`, then `signoff run` whole on
each configuration in `signoff/`.

## Files

- `spice/`: one block a file (simrel_dac, simrel_tcap, simrel_cmp, simrel_ota, simrel_sci, simrel_latch),
  simrel_core (the error-feedback core) and simrel (the top level, included by the benches).
- `benches/`: plain ngspice decks, one a bench; `frame.inc` is the whole-circuit bench frame (sources,
  code pins, pump-gate load); `oscmeas.py` measures the whole-circuit transients.
- `signoff/`: `simrel.toml` (kind models), `simrel.limits.toml` (an unchanged copy of the locked
  limits), `pending` (every figure not yet met and every part not yet built).
- `tests/`: tests of the measurement code; `tests/faults/` holds the planted faults (patches).
- `docs/`: datasheet, design notes, review table, plots.
