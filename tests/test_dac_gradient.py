"""Tests of benches/dac_gradient.py: code steps under a gradient worked out by hand, and bad inputs."""
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import dac_gradient  # noqa: E402
from model import BenchError  # noqa: E402

SCRIPT = os.path.join(ROOT, "benches", "dac_gradient.py")
# bit 7's 128 units at x = +127 um, bits 0 to 6 (127 units) at x = -128 um, the reference at x = 0,
# so the centroid is at x = 0; four dummies off to the side
MSB_RIGHT = os.path.join(HERE, "cases", "dac_placement_msb_right.csv")
GM_ID = 20.0

# By hand, at 1 mV/mm and gm/Id = 20 /V: |Vth| is 0.127 mV higher under bit 7, so each of its units
# gives 1 - 20 x 127e-6 = 0.99746, each lower unit 1 + 20 x 128e-6 = 1.00256, the reference 1.
# Step 127 -> 128 = 128 x 0.99746 - 127 x 1.00256 = 0.34976 nominal steps; with the sign reversed
# 128 x 1.00254 - 127 x 0.99744 = 1.65024.
STEP_127_PLUS_X = 0.34976
STEP_127_MINUS_X = 1.65024


def placement_lines():
    with open(MSB_RIGHT) as handle:
        return handle.read().split("\n")


def write(tmp_path, lines, name="placement.csv"):
    path = tmp_path / name
    path.write_text("\n".join(lines))
    return str(path)


def test_msb_on_one_side_gives_the_step_worked_by_hand():
    units = dac_gradient.read_placement(MSB_RIGHT)
    plus = dac_gradient.code_steps(dac_gradient.bit_currents(units, GM_ID, "x", 1))
    minus = dac_gradient.code_steps(dac_gradient.bit_currents(units, GM_ID, "x", -1))
    assert plus[127 - dac_gradient.FIRST] == pytest.approx(STEP_127_PLUS_X, abs=1e-9)
    assert minus[127 - dac_gradient.FIRST] == pytest.approx(STEP_127_MINUS_X, abs=1e-9)
    # every other step changes only the lower units' count by one
    assert plus[0] == pytest.approx(1.00256, abs=1e-9)
    assert len(plus) == 144


def test_blank_lines_are_no_units(tmp_path):
    lines = placement_lines()
    units = dac_gradient.read_placement(write(tmp_path, lines[:5] + [""] + lines[5:] + ["", ""]))
    assert len(units["7"]) == 128 and len(units["ref"]) == 64


def test_no_gradient_gives_unit_steps():
    units = dac_gradient.read_placement(MSB_RIGHT)
    steps = dac_gradient.code_steps(dac_gradient.bit_currents(units, GM_ID, "x", 1, gradient=0.0))
    assert min(steps) == pytest.approx(1.0, abs=1e-12) and max(steps) == pytest.approx(1.0, abs=1e-12)


def test_reference_sets_the_gain(tmp_path):
    # The reference moved beside bit 7 (x = +127 um, above it) and bits 0 to 6 to x = -192 um keep the centroid at
    # 0. Bit 7 then moves with the reference and keeps exactly 128 units; by hand the lower units give
    # 1.00384 / 0.99746 each, so step 127 -> 128 = 128 - 127 x 1.006396 = 0.18768 (0.1872 if the
    # reference did not set the gain).
    lines = [placement_lines()[0]]
    for line in placement_lines()[1:]:
        if line:
            unit, bit, x, y = line.split(",")
            x = {"ref": "127", "dummy": x, "7": x}.get(bit, "-192")
            y = f"{float(y) + 200:g}" if bit == "ref" else y
            lines.append(f"{unit},{bit},{x},{y}")
    units = dac_gradient.read_placement(write(tmp_path, lines))
    bits = dac_gradient.bit_currents(units, GM_ID, "x", 1)
    assert bits[7] == pytest.approx(128, abs=1e-9)
    step = dac_gradient.code_steps(bits)[127 - dac_gradient.FIRST]
    assert step == pytest.approx(128 - 127 * 1.00384 / 0.99746, abs=1e-9)
    assert step == pytest.approx(0.18768, abs=1e-5)


@pytest.mark.parametrize("mirror", [False, True])
def test_worst_over_the_four_cases_in_either_order(tmp_path, mirror):
    lines = placement_lines()
    if mirror:
        flipped = [lines[0]]
        for line in lines[1:]:
            if line:
                unit, bit, x, y = line.split(",")
                flipped.append(f"{unit},{bit},{-float(x):g},{y}")
        lines = flipped
    units = dac_gradient.read_placement(write(tmp_path, lines))
    cases = [dac_gradient.code_steps(dac_gradient.bit_currents(units, GM_ID, axis, sign))
             for axis, sign in dac_gradient.CASES]
    low, high, shift = dac_gradient.worst_steps(cases)
    assert low == pytest.approx(STEP_127_PLUS_X, abs=1e-9)
    assert high == pytest.approx(STEP_127_MINUS_X, abs=1e-9)
    assert shift == pytest.approx(1 - STEP_127_PLUS_X, abs=1e-9)


def test_worst_steps_picks_across_cases_and_codes():
    first = [1.0, 0.8, 1.1]
    second = [0.9, 1.3]
    assert dac_gradient.worst_steps([first, second]) == pytest.approx((0.8, 1.3, 0.3))
    assert dac_gradient.worst_steps([second[::-1], first[::-1]]) == pytest.approx((0.8, 1.3, 0.3))
    # the departure below nominal is the larger one here
    assert dac_gradient.worst_steps([[0.6, 1.2]])[2] == pytest.approx(0.4)
    assert dac_gradient.worst_steps([[1.2, 0.6]])[2] == pytest.approx(0.4)
    with pytest.raises(BenchError):
        dac_gradient.worst_steps([[], []])


def bad_tables():
    lines = placement_lines()
    msb = next(k for k, line in enumerate(lines) if ",7," in line)
    bit3 = next(k for k, line in enumerate(lines) if ",3," in line)
    ref = next(k for k, line in enumerate(lines) if ",ref," in line)
    dummy = next(k for k, line in enumerate(lines) if ",dummy," in line)
    return {
        "empty": [],
        "header only": [lines[0]],
        "wrong header": ["unit,bit,x,y"] + lines[1:],
        "position not a number": lines[:msb] + [lines[msb].replace(",127,", ",east,")] + lines[msb + 1:],
        "short row": lines[:msb] + ["u0,7,127"] + lines[msb + 1:],
        "bit 8": lines[:msb] + [lines[msb].replace(",7,", ",8,")] + lines[msb + 1:],
        "bit 3 one unit short": lines[:bit3] + [lines[bit3].replace(",3,", ",dummy,")] + lines[bit3 + 1:],
        "bit 3 one unit too many": lines[:dummy] + [lines[dummy].replace(",dummy,", ",3,")] + lines[dummy + 1:],
        "reference one unit short": lines[:ref] + [lines[ref].replace(",ref,", ",dummy,")] + lines[ref + 1:],
        "repeated unit": lines + [lines[msb].replace(",127,", ",300,")],
        "two units on one spot": lines[:msb] + [lines[msb], lines[msb].replace("u0,", "u999,")] + lines[msb + 1:],
    }


@pytest.mark.parametrize("case", sorted(bad_tables()))
def test_bad_placement_fails(tmp_path, case):
    path = write(tmp_path, bad_tables()[case])
    with pytest.raises(BenchError):
        dac_gradient.read_placement(path)


@pytest.mark.parametrize("case", ["missing", "empty", "bit 3 one unit short"])
def test_bench_exits_with_no_figure(tmp_path, case):
    path = str(tmp_path / "none.csv") if case == "missing" else write(tmp_path, bad_tables()[case])
    env = {**os.environ, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n"}
    done = subprocess.run([sys.executable, SCRIPT, path], capture_output=True, text=True, env=env, cwd=ROOT)
    assert done.returncode != 0
    assert "step_min" not in done.stdout and "step_max" not in done.stdout


LOG = """Circuit: dac_gradient
vbp_v = 0.80629
vns_v = 1.0315
i254_ua = 1.568
i_unit_na = 6.1731
gm_id_per_v = 17.893
"""


def test_operating_point_read_from_the_log():
    found = dac_gradient.read_op(LOG)
    assert found["gm_id_per_v"] == pytest.approx(17.893)
    assert found["i_unit_na"] == pytest.approx(6.1731)


@pytest.mark.parametrize("old, new", [
    ("gm_id_per_v = 17.893\n", ""),
    ("gm_id_per_v = 17.893", "gm_id_per_v = nan"),
    ("gm_id_per_v = 17.893", "gm_id_per_v = -17.893"),
    ("i_unit_na = 6.1731", "i_unit_na = 12.35"),
    ("vbp_v = 0.80629", "vbp_v = 0.80629\nvbp_v = 0.8"),
    ("i254_ua = 1.568", "i254_ua = 1.5.68"),
])
def test_bad_operating_point_fails(old, new):
    with pytest.raises(BenchError):
        dac_gradient.read_op(LOG.replace(old, new))
