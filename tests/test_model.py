"""Tests of the real-number model model/simrel.sv and its two testbenches under Icarus Verilog."""
import os
import re
import shutil
import subprocess

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
MODEL = os.path.join(ROOT, "model", "simrel.sv")
TB_SIMREL = os.path.join(ROOT, "model", "tb_simrel.sv")
TB_CODES = os.path.join(ROOT, "model", "tb_codes.sv")
CASE = os.path.join(HERE, "cases", "model_params.svh")
TIMEOUT = 120
TOLERANCE = 5e-4


def compile_bench(tmp_path, params, bench, model=MODEL):
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog and vvp must be on PATH"
    image = tmp_path / (os.path.basename(bench) + ".vvp")
    return subprocess.run(["iverilog", "-g2012", f'-DSIMREL_PARAMS="{params}"', "-o", str(image),
                           str(model), bench],
                          capture_output=True, text=True, timeout=TIMEOUT), image


def run_bench(tmp_path, params, bench, model=MODEL, args=()):
    build, image = compile_bench(tmp_path, params, bench, model)
    assert build.returncode == 0, build.stdout + build.stderr
    return subprocess.run(["vvp", "-n", str(image), *args], capture_output=True, text=True,
                          timeout=TIMEOUT)


def read_params(path):
    values = {}
    for line in open(path):
        match = re.match(r"\s*localparam\s+real\s+(\w+)\s*=\s*([^;]+);", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def settled_freq(params, code):
    current = params["I_CODE0"] + sum(params[f"I_BIT{k}"] for k in range(8) if code >> k & 1)
    current -= params["I_LEAK_RAMP"]
    return current / (2 * params["C_T"] * (params["VREF"] + params["V_OS"]))


def edit_copy(source, destination, old, new):
    text = open(source).read()
    assert old in text, f"{old!r} not found in {source}"
    destination.write_text(text.replace(old, new))
    return str(destination)


def test_tb_simrel_passes(tmp_path):
    run = run_bench(tmp_path, CASE, TB_SIMREL)
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stdout.count("PASS ") == 7 and "FAIL" not in run.stdout, run.stdout


def test_tb_codes_known_answers(tmp_path):
    run = run_bench(tmp_path, CASE, TB_CODES)
    assert run.returncode == 0, run.stdout + run.stderr
    lines = run.stdout.splitlines()
    assert len(lines) == 256, run.stdout
    freqs = {}
    for code, line in enumerate(lines):
        match = re.fullmatch(r"code (\d+) f_hz (0|\d\.\d{9}e[+-]\d\d)", line)
        assert match and int(match.group(1)) == code, line
        freqs[code] = float(match.group(2))

    assert freqs[0] == 0
    params = read_params(CASE)
    for code in (1, 40, 128, 255):
        expected = settled_freq(params, code)
        assert freqs[code] == pytest.approx(expected, rel=TOLERANCE), code


def test_tb_codes_range(tmp_path):
    run = run_bench(tmp_path, CASE, TB_CODES, args=["+first=100", "+last=102"])
    assert run.returncode == 0, run.stdout + run.stderr
    assert [line.split()[1] for line in run.stdout.splitlines()] == ["100", "101", "102"]


def test_tb_codes_reports_no_oscillation(tmp_path):
    # The ramp leaks more than bits 0 and 1 supply, so codes 0 to 3 never oscillate.
    params = edit_copy(CASE, tmp_path / "leaky.svh", "I_LEAK_RAMP = 0.5e-9", "I_LEAK_RAMP = 20e-9")
    run = run_bench(tmp_path, params, TB_CODES, args=["+first=0", "+last=4"])
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stdout.splitlines()[:4] == [f"code {n} f_hz 0" for n in range(4)]
    assert float(run.stdout.splitlines()[4].split()[3]) > 0


def test_tb_codes_time_limit(tmp_path):
    # The first ramp to a 100 V threshold lasts about 80 nominal periods, past the bench's limit of 40.
    params = edit_copy(CASE, tmp_path / "stuck.svh", "VTH_EN      = 0.55", "VTH_EN      = 100.0")
    run = run_bench(tmp_path, params, TB_CODES, args=["+first=1", "+last=2"])
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stdout.splitlines() == ["code 1 f_hz 0", "code 2 f_hz 0"]


def test_missing_parameter_fails_to_compile(tmp_path):
    garbled = tmp_path / "garbled.svh"
    garbled.write_text("".join(line for line in open(CASE) if "C_I " not in line))
    build, _ = compile_bench(tmp_path, str(garbled), TB_SIMREL)
    assert build.returncode != 0


@pytest.mark.parametrize("old, new", [
    ("G_EFF       = 0.35", "G_EFF       = 1.2"),
    ("V_OS        = 2e-3", "V_OS        = -4e-3"),
    ("T_CMP       = 80e-9", "T_CMP       = 300e-9"),
])
def test_answer_follows_parameters(tmp_path, old, new):
    params = edit_copy(CASE, tmp_path / "changed.svh", old, new)
    run = run_bench(tmp_path, params, TB_SIMREL)
    assert run.returncode == 0, run.stdout + run.stderr


@pytest.mark.parametrize("old, new", [
    ("v_held - VREF - V_OS", "v_held - VREF + V_OS"),
    ("i_eff = i_dac - I_LEAK_RAMP;", "i_eff = i_dac;"),
])
def test_wrong_model_is_caught(tmp_path, old, new):
    model = edit_copy(MODEL, tmp_path / "simrel.sv", old, new)
    run = run_bench(tmp_path, CASE, TB_SIMREL, model=model)
    assert run.returncode != 0
    assert "FAIL frequency" in run.stdout
