#!/usr/bin/env python3
"""Draws the datasheet's plots from the waveforms of a sign-off run (generator of doc/*.png).

    python3 doc/plots.py RUN_FOLDER [LABEL]     e.g. build/signoff/simrel/spec "commit abc1234"

It reads the startup bench's waveforms (startup.dat in each startup run folder) and writes
doc/startup.png: the length of each period after en against the final one, per code and corner.
The core is the extracted layout; the plot's title names the run (LABEL, or the run folder).
"""
import os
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
    ax.set_title(f"SIMREL start-up from en, extracted core ({label})", fontsize=9)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__, file=sys.stderr)
        return 2
    here = os.path.dirname(os.path.abspath(__file__))
    label = argv[2] if len(argv) == 3 else argv[1]
    startup_plot(argv[1], os.path.join(here, "startup.png"), label)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
