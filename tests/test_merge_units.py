"""Tests of layout/merge_units.py on a small extraction whose merged form is worked out by hand."""
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "layout"))
import merge_units  # noqa: E402

CASE = os.path.join(HERE, "cases", "merge_units_small.spice")
SCRIPT = os.path.join(ROOT, "layout", "merge_units.py")


def case_text():
    with open(CASE) as handle:
        return handle.read()


def devices(text):
    """{name: (nodes, model, {param: value})} of the X lines."""
    found = {}
    for line in text.split("\n"):
        if line.startswith("X"):
            device = merge_units.Device(0, [line], line)
            values = {key: merge_units.spice_number(value) for key, value in device.params
                      if key in ("w", "l", "ng", "ad", "as", "pd", "ps")}
            found[device.name] = (device.nodes, device.model, values)
    return found


def test_four_units_become_one_device_of_four_fingers():
    merged, _ = merge_units.merge(case_text())
    found = devices(merged)
    nodes, model, values = found["X0"]
    assert nodes == ["ns", "vbp", "vdd", "vdd"] and model == "sg13_lv_pmos"
    assert values["w"] == pytest.approx(3.2e-6, rel=1e-9)
    assert values["ng"] == 4
    assert values["l"] == pytest.approx(40e-6, rel=1e-9)
    # X2 is drawn the other way round, so its as is on ns; X3 shares its source diffusion (as = 0)
    assert values["ad"] == pytest.approx(0.8e-12, rel=1e-9)
    assert values["as"] == pytest.approx(0.3e-12, rel=1e-9)
    assert values["pd"] == pytest.approx(5.2e-6, rel=1e-9)
    assert values["ps"] == pytest.approx(3.3e-6, rel=1e-9)
    for name in ("X1", "X2", "X3"):
        assert name not in found


def test_other_length_other_net_and_cascode_are_kept_as_drawn():
    original = case_text().split("\n")
    merged, _ = merge_units.merge(case_text())
    kept = merged.split("\n")
    for name in ("X4", "X5", "X6", "X9"):
        line = next(line for line in original if line.startswith(name + " "))
        assert line in kept


def test_drain_and_source_order_does_not_matter():
    lines = case_text().split("\n")
    flipped = next(k for k, line in enumerate(lines) if line.startswith("X2 "))
    first = next(k for k, line in enumerate(lines) if line.startswith("X0 "))
    lines.insert(first, lines.pop(flipped))
    merged, _ = merge_units.merge("\n".join(lines))
    found = devices(merged)
    nodes, _, values = found["X2"]
    assert nodes == ["vdd", "vbp", "ns", "vdd"]
    assert values["w"] == pytest.approx(3.2e-6, rel=1e-9)
    assert values["ng"] == 4
    assert values["as"] == pytest.approx(0.8e-12, rel=1e-9)
    assert values["ad"] == pytest.approx(0.3e-12, rel=1e-9)
    assert values["ps"] == pytest.approx(5.2e-6, rel=1e-9)
    assert "X0" not in found


def test_dummies_dropped_and_every_capacitor_kept():
    merged, summary = merge_units.merge(case_text())
    found = devices(merged)
    assert "X7" not in found and "X8" not in found
    kept = merged.split("\n")
    for line in case_text().split("\n"):
        if line[:1] in ("C", "R", "."):
            assert line in kept
    assert "2 dummies dropped" in summary
    assert "7 transistors merged into 4" in summary
    assert "3 capacitors (3.75 fF)" in summary


@pytest.mark.parametrize("old, new", [
    ("w=0.8u l=20u", "w= l=20u"),
    ("X5 out vbp vdd vdd", "X5 out vbp vdd"),
    ("w=0.8u l=20u", "w=wide l=20u"),
    ("C1 ns out 0.25f", "C1 ns out"),
    ("C2 vbp vdd 2e-15", "C2 vbp vdd two"),
    ("X6 out vcp ns vdd sg13_lv_pmos", "X6 out vcp ns vdd sg13_lv_pmos w=0.5u ng=1.5"),
    (".ends dac4", ""),
    ("Rfloat0 net_1 0 1e15", "% net_1 0 1e15"),
])
def test_garbled_netlist_fails(old, new):
    text = case_text()
    assert old in text
    with pytest.raises(merge_units.NetlistError):
        merge_units.merge(text.replace(old, new, 1))


def test_command_writes_the_merged_netlist(tmp_path):
    out = tmp_path / "merged.spice"
    done = subprocess.run([sys.executable, SCRIPT, CASE, str(out)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "7 transistors merged into 4" in done.stdout
    assert "X0 ns vbp vdd vdd sg13_lv_pmos" in out.read_text()


def test_missing_or_garbled_file_fails_and_writes_nothing(tmp_path):
    out = tmp_path / "merged.spice"
    done = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "none.spice"), str(out)],
                          capture_output=True, text=True)
    assert done.returncode == 1 and "none.spice" in done.stderr
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(case_text().replace("l=40u", "l=", 1))
    done = subprocess.run([sys.executable, SCRIPT, str(garbled), str(out)], capture_output=True, text=True)
    assert done.returncode == 1 and "line 3" in done.stderr
    assert not out.exists()


# --- --lump: small couplings between signal nets to vss, and the caps to vss merged one a net ---
LUMP_CASE = os.path.join(HERE, "cases", "merge_units_lump.spice")


def lump_text():
    with open(LUMP_CASE) as handle:
        return handle.read()


def capacitors(text):
    """{(net, net): farads} of the C lines, each pair sorted."""
    found = {}
    for line in text.split("\n"):
        if line[:1] in ("C", "c"):
            _, one, other, value = line.split()
            key = tuple(sorted((one, other)))
            found[key] = found.get(key, 0.0) + merge_units.spice_number(value)
    return found


def test_lump_known_answer():
    merged, summary = merge_units.merge(lump_text(), 0.5e-15)
    caps = capacitors(merged)
    # a: 2 + 0.5 to vss, and 0.2 + 0.3 from its two small couplings to b; b: 1 to vss, the same 0.5 and
    # 0.1 from its coupling to the port out, which gets 0.1 to vss
    assert caps[("a", "vss")] == pytest.approx(3.0e-15, rel=1e-6)
    assert caps[("b", "vss")] == pytest.approx(1.6e-15, rel=1e-6)
    assert caps[("out", "vss")] == pytest.approx(0.1e-15, rel=1e-6)
    # kept as written: at the threshold (C8), above it (C4), and to the supply (C6 to vdd)
    assert caps[("b", "b2")] == pytest.approx(0.5e-15, rel=1e-6)
    assert caps[("a", "b2")] == pytest.approx(0.8e-15, rel=1e-6)
    assert caps[("a", "vdd")] == pytest.approx(0.05e-15, rel=1e-6)
    assert ("a", "b") not in caps and ("b", "out") not in caps
    assert len(caps) == 6 and sum(1 for line in merged.split("\n") if line[:1] == "C") == 6
    assert "9 capacitors (5.45 fF) written as 6 (6.05 fF): 3 couplings under 0.5 fF" in summary
    assert "1 dummies dropped" in summary and "X4 " not in merged


def test_lump_does_not_depend_on_the_order_of_a_capacitor_nets():
    swapped = lump_text().replace("C2 a b 0.2f", "C2 b a 0.2f").replace("C1 vss a 0.5f", "C1 a vss 0.5f")
    assert capacitors(merge_units.merge(swapped, 0.5e-15)[0]) == capacitors(merge_units.merge(lump_text(), 0.5e-15)[0])


def test_unequal_couplings_both_orders_reach_the_right_nets():
    text = lump_text().replace("C3 b a 0.3e-15", "C3 b b2 0.3e-15")
    caps = capacitors(merge_units.merge(text, 0.5e-15)[0])
    assert caps[("a", "vss")] == pytest.approx(2.7e-15, rel=1e-6)
    assert caps[("b", "vss")] == pytest.approx(1.6e-15, rel=1e-6)
    assert caps[("b2", "vss")] == pytest.approx(0.3e-15, rel=1e-6)


def test_without_lump_every_capacitor_is_kept():
    merged, summary = merge_units.merge(lump_text())
    for line in lump_text().split("\n"):
        if line[:1] == "C":
            assert line in merged.split("\n")
    assert "9 capacitors (5.45 fF) kept" in summary


@pytest.mark.parametrize("old, new", [
    (".subckt lump4 vdd vss in out", ".subckt lump4 vdd gnd in out"),
    ("C2 a b 0.2f", "C2 a b small"),
    (".ends lump4", ".ends lump4\n.subckt two vdd vss\nC9 p vss 1f\n.ends two"),
])
def test_lump_garbled_or_unsuited_netlist_fails(old, new):
    assert old in lump_text()
    with pytest.raises(merge_units.NetlistError):
        merge_units.merge(lump_text().replace(old, new, 1), 0.5e-15)


def test_lump_command(tmp_path):
    out = tmp_path / "lumped.spice"
    done = subprocess.run([sys.executable, SCRIPT, "--lump", "0.5", LUMP_CASE, str(out)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert capacitors(out.read_text())[("a", "vss")] == pytest.approx(3.0e-15, rel=1e-6)
    for bad in (["--lump", "0"], ["--lump", "half"], ["--lump"]):
        done = subprocess.run([sys.executable, SCRIPT, *bad, LUMP_CASE, str(out)], capture_output=True, text=True)
        assert done.returncode == 2
