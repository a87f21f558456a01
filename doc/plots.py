#!/usr/bin/env python3
"""Draws the datasheet's plots from a sign-off run (generator of doc/startup.png, code.png, supply_temp.png).

    python3 doc/plots.py RUN_FOLDER [LABEL]     e.g. build/signoff/simrel/spec "commit abc1234"

- doc/startup.png: from the startup bench's waveforms (startup.dat in each startup run folder), the
  length of each period after en against the final one, per code and corner (core, latch and DAC extracted).
- doc/code.png: the model's frequency at every code (model_codes.csv of each model_codes run) with the
  transistors' frequencies at 110, 182 and 254 (the model bench's f_spice_N_khz), and the error of each
  against N x 0.52 kHz.
- doc/supply_temp.png: the frequency at code 254 at both ends of each corner's psens window (psens:
  f_lo_khz, f_hi_khz at v_lo, v_hi) and at code 182 at 0, 27 and 70 C (drift at tt), core, latch and DAC extracted.
Each plot's title names the run (LABEL, or the run folder). A missing run folder or figure stops it.
"""
import csv
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import oscmeas  # noqa: E402


def startup_plot(run_folder, out, label):
    bench = os.path.join(run_folder, "startup")
    if not os.path.isdir(bench):
        raise SystemExit(f"no startup runs in {run_folder}")
    fig, ax = plt.subplots(figsize=(7, 4))
    drawn = 0
    for name in sorted(os.listdir(bench)):
        path = os.path.join(bench, name, "startup.dat")
        if not os.path.isfile(path):
            continue
        table = oscmeas.read_table(path)
        vdd = oscmeas.supply_level(table)
        t_en = oscmeas.enable_time(table, vdd)
        edges = oscmeas.phase_edges(table, "v(phi2)", vdd, True, t_en)
        periods = [b - a for a, b in zip(edges, edges[1:])]
        final = sum(periods[-10:]) / 10
        ax.plot(range(1, len(periods) + 1), [(p / final - 1) * 100 for p in periods], label=name)
        drawn += 1
    if not drawn:
        raise SystemExit(f"no startup.dat under {bench}")
    ax.axhspan(-1, 1, color="0.9", label="within 1%")
    ax.axvline(40, color="0.5", linestyle="--", linewidth=0.8)
    ax.set_xlabel("period after en")
    ax.set_ylabel("period against the final one (%)")
    ax.set_title(f"SIMREL start-up from en, core, latch and DAC extracted ({label})", fontsize=9)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


CORNERS = ("tt", "ss_cold", "ff_hot")


def figures(folder):
    """`name = value` lines of the post.log and command.log in one run folder."""
    found = {}
    for log in ("post.log", "command.log"):
        path = os.path.join(folder, log)
        if os.path.isfile(path):
            with open(path) as handle:
                for line in handle:
                    match = re.match(r"^(\w+) = (\S+)$", line.strip())
                    if match:
                        found[match.group(1)] = float(match.group(2))
    return found


def run_of(run_folder, bench, corner):
    """The figures of bench's run at corner (the folder whose name starts with the corner)."""
    base = os.path.join(run_folder, bench)
    names = sorted(n for n in os.listdir(base) if n == corner or n.startswith(corner + "_code")) \
        if os.path.isdir(base) else []
    if not names:
        raise SystemExit(f"no {bench} run at {corner} in {run_folder}")
    return figures(os.path.join(base, names[0]))


def need(found, name, where):
    if name not in found:
        raise SystemExit(f"no {name} in {where}")
    return found[name]


def code_plot(run_folder, out, label):
    fig, (top, low) = plt.subplots(2, 1, figsize=(7, 5.5), sharex=True)
    colors = {"tt": "C0", "ss_cold": "C1", "ff_hot": "C2"}
    for corner in CORNERS:
        path = os.path.join(run_folder, "model_codes", corner, "model_codes.csv")
        if not os.path.isfile(path):
            raise SystemExit(f"no {path}")
        with open(path) as handle:
            rows = [(int(r["code"]), float(r["f_hz"])) for r in csv.DictReader(handle)]
        codes = [n for n, f in rows if n >= 1 and f > 0]
        freqs = [f for n, f in rows if n >= 1 and f > 0]
        top.plot(codes, [f / 1e3 for f in freqs], color=colors[corner], linewidth=1, label=f"model, {corner}")
        low.plot(codes, [(f / (n * 520.0) - 1) * 100 for n, f in zip(codes, freqs)], color=colors[corner],
                 linewidth=1)
        spice = run_of(run_folder, "model", corner)
        points = [(n, need(spice, f"f_spice_{n}_khz", f"model at {corner}")) for n in (110, 182, 254)]
        top.plot([n for n, _ in points], [f for _, f in points], "o", color=colors[corner], markersize=5,
                 label=f"transistors, {corner}")
        low.plot([n for n, _ in points], [(f * 1e3 / (n * 520.0) - 1) * 100 for n, f in points], "o",
                 color=colors[corner], markersize=5)
    top.plot([1, 255], [0.52, 255 * 0.52], "k--", linewidth=0.7, label="N x 0.52 kHz")
    top.set_ylabel("f (kHz)")
    top.legend(fontsize=7, ncol=2)
    low.set_xlabel("code N")
    low.set_ylabel("against N x 0.52 kHz (%)")
    low.set_ylim(-15, 15)
    # two lines: a run label of a commit and a date does not fit beside the title at this width
    top.set_title(f"SIMREL frequency against code: model and transistors\n({label})", fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


def supply_temp_plot(run_folder, out, label):
    fig, (left, right) = plt.subplots(1, 2, figsize=(7, 3.2))
    for corner in CORNERS:
        found = run_of(run_folder, "psens", corner)
        volts = [need(found, "v_lo", f"psens at {corner}"), need(found, "v_hi", f"psens at {corner}")]
        freqs = [need(found, "f_lo_khz", f"psens at {corner}"), need(found, "f_hi_khz", f"psens at {corner}")]
        left.plot(volts, freqs, "o-", label=corner)
    left.set_xlabel("supply (V)")
    left.set_ylabel("f at code 254 (kHz)")
    left.legend(fontsize=7)
    found = run_of(run_folder, "drift", "tt")
    temps = [0, 27, 70]
    right.plot(temps, [need(found, f"f_{t}c_khz", "drift at tt") for t in temps], "o-")
    right.set_xlabel("temperature (C)")
    right.set_ylabel("f at code 182, tt (kHz)")
    fig.suptitle(f"SIMREL frequency against supply (each corner's psens window) and temperature,\n"
                 f"core, latch and DAC extracted ({label})", fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__, file=sys.stderr)
        return 2
    here = os.path.dirname(os.path.abspath(__file__))
    label = argv[2] if len(argv) == 3 else argv[1]
    startup_plot(argv[1], os.path.join(here, "startup.png"), label)
    code_plot(argv[1], os.path.join(here, "code.png"), label)
    supply_temp_plot(argv[1], os.path.join(here, "supply_temp.png"), label)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
