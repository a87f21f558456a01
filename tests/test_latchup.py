"""Tests of layout/latchup.py on small layouts drawn here, whose distances are worked out by hand."""
import math
import os
import re
import subprocess
import sys

import klayout.db as db
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "layout"))
import latchup  # noqa: E402

SCRIPT = os.path.join(ROOT, "layout", "latchup.py")
ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)


def gds(path, shapes, cells=1):
    """Writes shapes [(layer, x1, y1, x2, y2) in um] into one top cell (and cells - 1 empty ones)."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("t")
    for k in range(1, cells):
        layout.create_cell("other%d" % k)
    for spec, x1, y1, x2, y2 in shapes:
        top.shapes(layout.layer(*spec)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return str(path)


def ptap(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2), (PSD, x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)]


def run(*paths):
    return subprocess.run([sys.executable, SCRIPT, *paths], capture_output=True, text=True)


def test_n_strip_beyond_one_tie_known_answer(tmp_path):
    # tie top edge at y = -1: the strip is in reach up to y = 19, its far corners 31 um from the tie
    path = gds(tmp_path / "a.gds", [(ACTIV, 0, 0, 1, 30)] + ptap(0, -2, 1, -1))
    name, found = latchup.misses(path)
    assert name == "t" and len(found) == 1
    rule, box, far = found[0]
    assert rule == "LU.b"
    assert (box.left, box.right, box.top) == pytest.approx((0, 1, 30), abs=1e-3)
    assert box.bottom == pytest.approx(19.0, abs=0.01)
    assert far == pytest.approx(31.0, abs=0.1)


def test_a_polygon_partly_in_reach_is_still_a_miss_and_a_second_tie_clears_it(tmp_path):
    one = gds(tmp_path / "one.gds", [(ACTIV, 0, 0, 1, 30)] + ptap(0, -2, 1, -1))
    both = gds(tmp_path / "both.gds", [(ACTIV, 0, 0, 1, 30)] + ptap(0, -2, 1, -1) + ptap(0, 31, 1, 32))
    assert run(one).returncode == 1
    result = run(both)
    assert result.returncode == 0, result.stdout
    assert "LU.b 0 parts" in result.stdout


@pytest.mark.parametrize("top, missed", [(19.0, False), (19.2, True)])
def test_twenty_um_itself(tmp_path, top, missed):
    path = gds(tmp_path / "b.gds", [(ACTIV, 0, 0, 1, top)] + ptap(0, -2, 1, -1))
    assert bool(latchup.misses(path)[1]) == missed


@pytest.mark.parametrize("distance, missed", [(19.6, False), (20.5, True)])
def test_reach_is_a_straight_line_not_an_octagon(tmp_path, distance, missed):
    # an N+ square 22.5 degrees off the axis from a small tie, where a grown octagon reaches 21.6 um
    dx, dy = distance * math.cos(math.pi / 8), distance * math.sin(math.pi / 8)
    path = gds(tmp_path / "c.gds", [(ACTIV, 0.5 + dx, 0.5 + dy, 0.7 + dx, 0.7 + dy)] + ptap(0, 0, 0.5, 0.5))
    found = latchup.misses(path)[1]
    assert bool(found) == missed
    if missed:
        far = math.hypot(dx + 0.2, dy + 0.2)
        assert found[0][2] == pytest.approx(far, abs=0.08)


def test_p_active_and_n_active_in_a_well_are_not_judged(tmp_path):
    # a P+ device in an n-well and its well tie: LU.a is the kit's full deck's; the well tie is no N+
    # active outside the wells
    shapes = [(NWELL, 0, 0, 10, 60), (ACTIV, 2, 1, 3, 59), (PSD, 1.8, 0.8, 3.2, 59.2), (ACTIV, 6, 1, 7, 2),
              (ACTIV, 20, 0, 21, 1)] + ptap(20, -2, 21, -1)
    assert latchup.misses(gds(tmp_path / "d.gds", shapes))[1] == []


def test_no_tie_at_all(tmp_path):
    path = gds(tmp_path / "e.gds", [(ACTIV, 0, 0, 1, 1)])
    assert latchup.misses(path)[1][0][2] is None
    result = run(path)
    assert result.returncode == 1 and "no tie within 200 um" in result.stdout


@pytest.mark.parametrize("order", [0, 1])
def test_the_farther_part_is_printed_first_in_either_order(tmp_path, order):
    near = [(ACTIV, 0, 21, 1, 22)]          # 22 um from the tie at its top
    far = [(ACTIV, 0, -41, 1, -40)]         # 40 um from the tie at its bottom
    parts = near + far if order == 0 else far + near
    result = run(gds(tmp_path / "f.gds", parts + ptap(0, -1, 1, 0)))
    lines = [line for line in result.stdout.splitlines() if "LU.b part" in line]
    assert result.returncode == 1 and len(lines) == 2
    distance = [float(re.search(r"farthest point ([\d.]+) um", line).group(1)) for line in lines]
    assert "(0.00, -41.00;" in lines[0] and distance[0] == pytest.approx(40.0, abs=0.1)
    assert "(0.00, 21.00;" in lines[1] and distance[1] == pytest.approx(22.0, abs=0.1)


def test_missing_garbled_or_unsuited_files_fail(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    two = gds(tmp_path / "two.gds", [(ACTIV, 0, 0, 1, 1)] + ptap(0, 2, 1, 3), cells=2)
    empty = gds(tmp_path / "empty.gds", [(NWELL, 0, 0, 10, 10)])
    for path, why in ((str(tmp_path / "none.gds"), "can't read it"), (str(garbled), "can't read it"),
                      (two, "2 top cells"), (empty, "no Activ")):
        result = run(path)
        assert result.returncode == 1 and why in result.stdout, (path, result.stdout)
    assert run().returncode == 2
