#!/usr/bin/env python3
"""SIMREL model benches: the real-number model's parameters from block runs, then the model itself.

    python3 benches/model.py match     block runs, model at every code, whole circuit at 110, 182, 254
    python3 benches/model.py codes     block runs and the model at every code (no whole-circuit run)

A command bench of signoff/simrel.toml: it starts in the project's root with SIGNOFF_DIR, SIGNOFF_HEADER,
SIGNOFF_NETLIST (simrel_dac, simrel_core and simrel_latch as the sign-off configured them) and
SIGNOFF_CORNER set, and prints `name = value` lines. Each simulation runs in its own folder under
SIGNOFF_DIR, one after the other:
- dac/   benches/dac_dc.sp: the DAC's bit currents at idac = 0.3 V and its bias legs
- leak/  benches/leak.sp: the ramp node's and the summing node's leakage
- core/  benches/model_core.sp at code 182's DAC current: C_T, G_EFF, V_OS and the delays
- osc_N/ benches/model_osc.sp (match only): the whole circuit at code N
model/params.py writes CORNER.svh from the first three; Icarus Verilog runs model/simrel.sv with
model/tb_codes.sv on it. The model and the transistors are measured on the same whole periods of phi2:
SKIP periods after the first rising edge after en, then MEAN periods.

Figures:
- match: err_pct, the model's frequency against the transistors' at 110, 182 and 254, the one of the
  largest size (with its sign); f_model_N_khz and f_spice_N_khz, err_N_pct for each code.
- codes: model_step_min and model_step_max, the smallest and largest step f(N + 1) - f(N) for N from
  110 to 253 in units of the nominal step 0.52 kHz; model_codes.csv (code, f_hz) for every code.
Both print v_os_mv (V_OS in mV) and the parameters. A simulation that fails, a missing figure or an edge
that isn't there ends the bench with exit status 1 and no figure.
"""
import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "model"))
import oscmeas  # noqa: E402
import params  # noqa: E402

F_LSB_HZ = 520.0
MATCH_CODES = (110, 182, 254)
CORE_CODE = 182            # the block run's ramp current is the DAC's at this code
LEVEL_A = 0.020            # the latch trips at vref + LEVEL_A while CA charges ...
LEVEL_B = -0.010           # ... and at vref + LEVEL_B while CB charges
CORE_HALVES = 8.5          # the block run's length after en, in nominal half-periods (10 pF, 0.6 V)
T_EN = 3e-6                # en rises here in the block run
SKIP = 4                   # whole periods of phi2 left to settle ...
MEAN = 4                   # ... and whole periods measured, in the model and on the transistors
OSC_PERIODS = 11.5         # the whole-circuit run's length after en, in nominal periods
STEP_FIRST, STEP_LAST = 110, 254


class BenchError(Exception):
    """A run that failed or a figure that can't be made."""


def deck_text(body_path, header, netlist, param_lines):
    """A deck: the body's title, the sign-off's header and netlist, our .param lines, the body's rest."""
    with open(body_path) as handle:
        lines = handle.read().split("\n")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + param_lines + lines[1:])


def run_spice(folder, name, text):
    """Run one ngspice deck in folder; its log is NAME.log. A non-zero exit or an abort is an error."""
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        out = handle.read()
    for bad in ("simulation(s) aborted", "Timestep too small", "doAnalyses:", "Error:"):
        if bad.lower() in out.lower():
            raise BenchError(f"{deck}: ngspice says '{bad}' (see {log})")
    if done.returncode != 0:
        raise BenchError(f"{deck}: ngspice exited with {done.returncode} (see {log})")
    return out


def block_runs(env):
    """The three block runs and the written parameters, as a dict."""
    work, header, netlist = env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    dac_log = run_spice(os.path.join(work, "dac"), "dac_dc",
                        deck_text(os.path.join(HERE, "dac_dc.sp"), header, netlist, []))
    dac = params.read_values(dac_log, params.DAC_NAMES, "dac_dc")
    leak = params.leak_params(params.read_values(
        run_spice(os.path.join(work, "leak"), "leak",
                  deck_text(os.path.join(HERE, "leak.sp"), header, netlist, [])),
        params.LEAK_NAMES, "leak"))
    currents = params.dac_params(dac)
    iramp = params.dac_current(currents, CORE_CODE)
    tstop = T_EN + CORE_HALVES * 10e-12 * 0.6 / iramp
    core_dir = os.path.join(work, "core")
    run_spice(core_dir, "model_core", deck_text(
        os.path.join(HERE, "model_core.sp"), header, netlist,
        [f".param iramp={iramp:.9e} ibc={dac['ibc_ua']:.6e}u ibo={dac['ibo_ua']:.6e}u "
         f"ibl={dac['ibl_ua']:.6e}u",
         f".param da={LEVEL_A} db={LEVEL_B} ten={T_EN:.3e} tstop={tstop:.6e}"]))
    table = oscmeas.read_table(os.path.join(core_dir, "model_core.dat"))
    found = {**currents, **leak, **params.core_params(table, iramp, leak)}
    corner = env.get("SIGNOFF_CORNER", "")
    if not corner:
        raise BenchError("no SIGNOFF_CORNER")
    svh = os.path.join(work, f"{corner}.svh")
    params.write_svh(found, svh, corner, "benches/model.py: dac_dc, leak, model_core")
    return found, svh


def model_frequencies(svh, work, first, last):
    """{code: f_hz} from the model on the parameter file svh (0 where it does not oscillate)."""
    vvp = os.path.join(work, "tb_codes.vvp")
    build = subprocess.run(["iverilog", "-g2012", f"-DSIMREL_PARAMS=\"{svh}\"", "-o", vvp,
                            os.path.join(ROOT, "model", "simrel.sv"), os.path.join(ROOT, "model", "tb_codes.sv")],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"iverilog: {build.stderr.strip() or build.stdout.strip()}")
    run = subprocess.run(["vvp", "-n", vvp, f"+first={first}", f"+last={last}", f"+skip={SKIP}",
                          f"+mean={MEAN}"], capture_output=True, text=True)
    if run.returncode != 0:
        raise BenchError(f"vvp: exit {run.returncode}: {run.stdout.strip()} {run.stderr.strip()}")
    return read_codes(run.stdout, first, last)


def read_codes(text, first, last):
    """tb_codes' lines `code N f_hz X` into {N: X}; every code from first to last exactly once."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "code":
            continue
        if len(fields) != 4 or fields[2] != "f_hz":
            raise BenchError(f"tb_codes: can't read {line!r}")
        try:
            code, freq = int(fields[1]), float(fields[3])
        except ValueError:
            raise BenchError(f"tb_codes: can't read {line!r}") from None
        if code in found or not first <= code <= last or not freq >= 0:
            raise BenchError(f"tb_codes: unexpected {line!r}")
        found[code] = freq
    if len(found) != last - first + 1:
        raise BenchError(f"tb_codes: {len(found)} codes of {last - first + 1}")
    return found


def step_figures(freqs, first=STEP_FIRST, last=STEP_LAST):
    """Smallest and largest f(N + 1) - f(N), N = first .. last - 1, in nominal steps."""
    steps = [(freqs[n + 1] - freqs[n]) / F_LSB_HZ for n in range(first, last)]
    return min(steps), max(steps)


def worst_error(model, spice):
    """{code: error %} of model against spice, and the one of the largest size."""
    errors = {}
    for code, f_spice in spice.items():
        if not f_spice > 0:
            raise BenchError(f"no transistor frequency at code {code}")
        errors[code] = 100 * (model[code] / f_spice - 1)
    worst = max(errors.values(), key=abs)
    return errors, worst


def spice_frequency(env, code):
    work = env["SIGNOFF_DIR"]
    folder = os.path.join(work, f"osc_{code}")
    run_spice(folder, "model_osc", deck_text(os.path.join(HERE, "model_osc.sp"), env["SIGNOFF_HEADER"],
                                             env["SIGNOFF_NETLIST"], [f".param code={code} nper={OSC_PERIODS}"]))
    table = oscmeas.read_table(os.path.join(folder, "model_osc.dat"))
    vdd = oscmeas.supply_level(table)
    if oscmeas.code_of(table) != code:
        raise BenchError(f"osc_{code}: the run's code is {oscmeas.code_of(table)}")
    t_en = oscmeas.enable_time(table, vdd)
    edges = oscmeas.phase_edges(table, "v(phi2)", vdd, True, t_en)
    return oscmeas.settled_frequency(edges, SKIP, MEAN)[0]


def main(argv):
    if len(argv) != 2 or argv[1] not in ("match", "codes"):
        print("usage: model.py match|codes", file=sys.stderr)
        return 2
    env = os.environ
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        if not env.get(name):
            print(f"model: no {name}", file=sys.stderr)
            return 2
    try:
        found, svh = block_runs(env)
        lines = [f"param_{name.lower()} = {found[name]:.6g}" for name in params.ORDER]
        lines.append(f"ct_spread_pct = {found['ct_spread_pct']:.4g}")
        lines.append(f"v_os_mv = {found['V_OS'] * 1e3:.4g}")
        if argv[1] == "codes":
            freqs = model_frequencies(svh, env["SIGNOFF_DIR"], 1, 255)
            with open(os.path.join(env["SIGNOFF_DIR"], "model_codes.csv"), "w") as handle:
                handle.write("code,f_hz\n" + "".join(f"{n},{freqs[n]:.9e}\n" for n in sorted(freqs)))
            low, high = step_figures(freqs)
            lines += [f"model_step_min = {low:.6g}", f"model_step_max = {high:.6g}",
                      f"model_f254_khz = {freqs[254] / 1e3:.6g}"]
        else:
            model = model_frequencies(svh, env["SIGNOFF_DIR"], 1, 255)
            spice = {code: spice_frequency(env, code) for code in MATCH_CODES}
            errors, worst = worst_error(model, spice)
            for code in MATCH_CODES:
                lines += [f"f_model_{code}_khz = {model[code] / 1e3:.6g}",
                          f"f_spice_{code}_khz = {spice[code] / 1e3:.6g}",
                          f"err_{code}_pct = {errors[code]:.4g}"]
            lines.append(f"err_pct = {worst:.4g}")
    except (OSError, BenchError, params.ParamError, oscmeas.MeasureError) as err:
        print(f"model: {err}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
