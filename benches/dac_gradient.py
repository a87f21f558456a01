#!/usr/bin/env python3
# DAC code steps under a linear threshold gradient across the drawn array (command bench of simrel_dac).
#
#     python3 benches/dac_gradient.py [build/simrel_dac_placement.csv]
import csv
import math
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from model import BenchError, deck_text, run_spice  # noqa: E402

PLACEMENT = "build/simrel_dac_placement.csv"
HEADER = ["unit", "bit", "x_um", "y_um"]
UNITS = {**{str(k): 2 ** k for k in range(8)}, "ref": 64}
# 1 mV/mm, that is 1 V/m: the rise of the PMOS threshold's magnitude |Vth| along the axis
GRADIENT_V_PER_M = 1.0
CASES = [("x", 1), ("x", -1), ("y", 1), ("y", -1)]
FIRST, LAST = 110, 254
OP_NAMES = ("vbp_v", "vns_v", "i254_ua", "i_unit_na", "gm_id_per_v")
# the lone unit must carry the array's own unit current, or it is not at the DAC's bias
UNIT_MATCH = 0.05


def read_placement(path):
    """{bit label: [(x_m, y_m), ...]} for bits 0..7 and ref; dummies are left out."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise BenchError(f"placement table: {error}") from None
    if not rows:
        raise BenchError(f"{path}: empty")
    if [field.strip() for field in rows[0]] != HEADER:
        raise BenchError(f"{path}: the header is {rows[0]}, not {HEADER}")
    units, names, places = {label: [] for label in UNITS}, set(), set()
    for number, row in enumerate(rows[1:], 2):
        if not row:
            continue
        if len(row) != 4:
            raise BenchError(f"{path} line {number}: {len(row)} fields, not 4")
        name, label = row[0].strip(), row[1].strip()
        try:
            place = (float(row[2]) * 1e-6, float(row[3]) * 1e-6)
        except ValueError:
            raise BenchError(f"{path} line {number}: can't read the position {row[2:]}") from None
        if not all(map(math.isfinite, place)):
            raise BenchError(f"{path} line {number}: the position is not finite")
        if not name or name in names:
            raise BenchError(f"{path} line {number}: the unit name {name!r} is empty or repeated")
        if place in places:
            raise BenchError(f"{path} line {number}: a second unit at {row[2]}, {row[3]} um")
        names.add(name)
        places.add(place)
        if label == "dummy":
            continue
        if label not in UNITS:
            raise BenchError(f"{path} line {number}: the bit {label!r} is not 0 to 7, ref or dummy")
        units[label].append(place)
    for label, count in UNITS.items():
        if len(units[label]) != count:
            raise BenchError(f"{path}: {label} has {len(units[label])} units, not {count}")
    return units


def bit_currents(units, gm_id, axis, sign, gradient=GRADIENT_V_PER_M):
    """Each bit's current in nominal units (I_ref / 64) under the gradient.

    A unit's current is I_unit (1 - gm/Id d|Vth|), d|Vth| = sign x gradient x (position - the array's
    centroid). The reference sets vbp, so every bit is scaled by 64 over the reference's own sum.
    """
    index = {"x": 0, "y": 1}[axis]
    every = [place[index] for places in units.values() for place in places]
    centre = sum(every) / len(every)
    sums = {label: sum(1 - gm_id * sign * gradient * (place[index] - centre) for place in places)
            for label, places in units.items()}
    scale = UNITS["ref"] / sums["ref"]
    return [sums[str(k)] * scale for k in range(8)]


def code_steps(bits, first=FIRST, last=LAST):
    """I(N + 1) - I(N) for N = first .. last - 1, with I(N) = sum of the bits set in N."""
    current = [sum(bits[k] for k in range(8) if code >> k & 1) for code in range(first, last + 1)]
    return [high - low for low, high in zip(current, current[1:])]


def worst_steps(cases):
    """The smallest and the largest step over every case's list of steps, and the largest departure
    of any step from the nominal one."""
    every = [step for steps in cases for step in steps]
    if not every:
        raise BenchError("no code steps")
    return min(every), max(every), max(abs(step - 1) for step in every)


def read_op(text):
    """The operating-point figures of benches/dac_gradient.sp's log, each exactly once."""
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        if equals and name.strip() in OP_NAMES:
            if name.strip() in found:
                raise BenchError(f"dac_gradient.sp: {name.strip()} printed twice")
            try:
                found[name.strip()] = float(value)
            except ValueError:
                raise BenchError(f"dac_gradient.sp: can't read {line!r}") from None
    missing = [name for name in OP_NAMES if name not in found]
    if missing:
        raise BenchError(f"dac_gradient.sp: no {', '.join(missing)} in the log")
    if not all(map(math.isfinite, found.values())):
        raise BenchError("dac_gradient.sp: a figure is not finite")
    unit_in_array = found["i254_ua"] * 1e3 / 254
    if not found["gm_id_per_v"] > 0 or not found["i_unit_na"] > 0:
        raise BenchError(f"dac_gradient.sp: gm/Id {found['gm_id_per_v']:.4g} /V, unit "
                         f"{found['i_unit_na']:.4g} nA; both must be positive")
    if abs(found["i_unit_na"] / unit_in_array - 1) > UNIT_MATCH:
        raise BenchError(f"dac_gradient.sp: the lone unit gives {found['i_unit_na']:.4g} nA, the array "
                         f"{unit_in_array:.4g} nA a unit")
    return found


def main(argv):
    env = os.environ
    try:
        units = read_placement(argv[1] if len(argv) > 1 else PLACEMENT)
        for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not env.get(name):
                raise BenchError(f"no {name}")
        log = run_spice(os.path.join(env["SIGNOFF_DIR"], "unit"), "dac_gradient",
                        deck_text(os.path.join(HERE, "dac_gradient.sp"), env["SIGNOFF_HEADER"],
                                  env["SIGNOFF_NETLIST"], []))
        found = read_op(log)
        cases = [code_steps(bit_currents(units, found["gm_id_per_v"], axis, sign)) for axis, sign in CASES]
        low, high, shift = worst_steps(cases)
    except BenchError as error:
        print(f"dac_gradient: {error}", file=sys.stderr)
        return 1
    for name in OP_NAMES:
        print(f"{name} = {found[name]:.6g}")
    for (axis, sign), steps in zip(CASES, cases):
        print(f"case {'+' if sign > 0 else '-'}{axis}: steps {min(steps):.6f} to {max(steps):.6f}")
    print(f"step_min = {low:.6g}")
    print(f"step_max = {high:.6g}")
    print(f"step_shift = {shift:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
