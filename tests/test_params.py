"""Tests of the model's parameter writer (model/params.py) and the model bench's figures (benches/model.py).

The block-run waveform here is made by a few lines of arithmetic with known C_T, G_EFF, V_OS and delays,
so every parameter has a known answer; the other tests hand the functions small inputs.
"""
import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import model as bench  # noqa: E402  benches/model.py
import params  # noqa: E402

VDD = 1.2
NO_LEAK = {"I_LEAK_RAMP": 0.0, "I_LEAK_SUM": 0.0}


def core_table(c=10e-12, i=1.0e-6, gain=0.4, v_os=0.004, share=0.0, t_cmp=60e-9, t_latch=40e-9,
               t_dead=30e-9, vth0=0.598, levels=(0.02, -0.01), flips=7, step=2e-9, i_leak_sum=0.0,
               c_i=2.5e-12):
    """model_core's columns for an ideal loop opened at the latch (see benches/model_core.sp).

    CA (sel high) charges first from en; the latch trips when the ramp reaches 0.6 + levels[0] (CA)
    or 0.6 + levels[1] (CB); the old phase falls t_latch later, sel turns and the new phase rises
    t_dead after the fall. The core's comparator output rises t_cmp after the ramp passes vth. From the
    second flip, vth moves by -gain (peak - 0.6 - v_os) 0.5 us after the sel edge; the summing node's
    leakage moves it by -i_leak_sum t / c_i all the time. The new cap starts at share x the last peak."""
    t_en = 3e-6
    events = []          # (trip, fall, sel edge, rise, cross, peak, vth before update, new vth)
    t, sel_high, start_v, vth = t_en, True, 0.0, vth0
    flip = 0
    segments = []        # (t0, t1, v0, slope, sel_high)
    vth_steps = []       # (time, dv)
    while flip < flips:
        level = 0.6 + (levels[0] if sel_high else levels[1])
        trip = t + (level - start_v) * c / i
        cross = t + (vth - start_v) * c / i if vth > start_v else None
        fall = trip + t_latch
        edge = fall + t_dead - 2e-9
        rise = fall + t_dead
        peak = start_v + (edge - t) * i / c
        segments.append((t, edge, start_v, i / c, sel_high))
        flip += 1
        if flip >= 2:
            dv = -gain * (peak - 0.6 - v_os)
            vth_steps.append((edge + 0.5e-6, dv))
        events.append((trip, fall, edge, rise, cross, peak, flip))
        t, sel_high, start_v = edge, not sel_high, share * peak
        # vth at the next crossing: apply the update now for the crossing estimate
        vth = vth0 + sum(dv for _, dv in vth_steps) - i_leak_sum * (t + 3e-6 - t_en) / c_i
    t_stop = t + 1e-6
    times = [k * step for k in range(int(t_stop / step) + 1)]

    def vth_at(x):
        v = vth0 - i_leak_sum * max(0.0, x - t_en) / c_i
        for when, dv in vth_steps:
            v += dv * min(1.0, max(0.0, (x - when) / 200e-9))
        return v

    def ramp_at(x):
        for t0, t1, v0, slope, _ in segments:
            if t0 <= x < t1:
                return v0 + slope * (x - t0)
        return 0.0 if x < t_en else segments[-1][2] + segments[-1][3] * (x - segments[-1][0])

    def sel_at(x):
        if x < t_en:
            return VDD
        for t0, t1, _, _, high in segments:
            if t0 <= x < t1:
                return VDD if high else 0.0
        return VDD if not segments[-1][4] else 0.0

    def pulse(x, start, width):
        return VDD if start <= x < start + width else 0.0

    columns = {name: [] for name in ("time", "v(en)", "v(xc.ramp)", "v(xc.vth)", "v(xc.p)", "v(sel)",
                                     "v(s1)", "v(cmpc)", "v(cmpx)", "v(phi1)", "v(phi2)")}
    for x in times:
        columns["time"].append(x)
        columns["v(en)"].append(VDD if x >= t_en else 0.0)
        columns["v(xc.ramp)"].append(ramp_at(x))
        columns["v(xc.vth)"].append(vth_at(x))
        columns["v(sel)"].append(sel_at(x))
        held = s1 = cmpc = cmpx = 0.0
        phi1 = phi2 = 0.0
        for n, (trip, fall, edge, rise, cross, peak, number) in enumerate(events):
            start = t_en if n == 0 else events[n - 1][3]
            ca = n % 2 == 0
            if start <= x < fall:
                if ca:
                    phi1 = VDD
                else:
                    phi2 = VDD
            if trip <= x < edge:
                cmpx = VDD
            if cross is not None and cross + t_cmp <= x < edge:
                cmpc = VDD
            if edge <= x < edge + 1e-6:
                held = peak
            if number >= 2:
                s1 = max(s1, pulse(x, edge + 10e-9, 800e-9))
        if x >= events[-1][3]:            # the half that the last flip starts
            if len(events) % 2 == 0:
                phi1 = VDD
            else:
                phi2 = VDD
        columns["v(xc.p)"].append(held)
        columns["v(s1)"].append(s1)
        columns["v(cmpc)"].append(cmpc)
        columns["v(cmpx)"].append(cmpx)
        columns["v(phi1)"].append(phi1)
        columns["v(phi2)"].append(phi2)
    return columns


@pytest.mark.parametrize("v_os", [0.004, -0.003])
def test_core_params_known_answer(v_os):
    found = params.core_params(core_table(v_os=v_os), 1.0e-6, NO_LEAK)
    assert found["C_T"] == pytest.approx(10e-12, rel=2e-3)
    assert found["G_EFF"] == pytest.approx(0.4, rel=1e-2)
    assert found["V_OS"] == pytest.approx(v_os, abs=2e-4)
    assert found["T_CMP"] == pytest.approx(100e-9, abs=5e-9)
    assert found["T_DEAD"] == pytest.approx(30e-9, abs=4e-9)
    assert found["VTH_EN"] == pytest.approx(0.598, abs=1e-6)


def test_core_params_scale_with_current_and_cap():
    # twice the capacitance at the same current: C_T doubles, the rest stays
    one = params.core_params(core_table(c=8e-12), 1.0e-6, NO_LEAK)
    two = params.core_params(core_table(c=16e-12), 1.0e-6, NO_LEAK)
    assert two["C_T"] / one["C_T"] == pytest.approx(2.0, rel=2e-3)
    assert two["G_EFF"] == pytest.approx(one["G_EFF"], rel=1e-2)


def test_core_params_ramp_share_is_part_of_c_t():
    # the ramp net hands 2% of the last peak to the new cap: at rest the charge per peak is 0.98 C
    found = params.core_params(core_table(share=0.02), 1.0e-6, NO_LEAK)
    assert found["C_T"] == pytest.approx(0.98 * 10e-12, rel=2e-3)


def test_core_params_take_out_the_summing_leakage():
    # 2 pA into the summing node moves vth down between updates; the fit must not read it as V_OS
    leak = {"I_LEAK_RAMP": 0.0, "I_LEAK_SUM": 2e-12}
    c_i = params.CI_OVER_CT * 10e-12
    found = params.core_params(core_table(i_leak_sum=2e-12, c_i=c_i), 1.0e-6, leak)
    assert found["V_OS"] == pytest.approx(0.004, abs=3e-4)


def test_core_params_wrong_sign_fails():
    with pytest.raises(params.ParamError, match="wrong sign"):
        params.core_params(core_table(gain=-0.3), 1.0e-6, NO_LEAK)


def test_core_params_missing_column_or_short_run_fails():
    table = core_table()
    del table["v(s1)"]
    with pytest.raises(params.ParamError):
        params.core_params(table, 1.0e-6, NO_LEAK)
    with pytest.raises(params.ParamError):
        params.core_params(core_table(flips=3), 1.0e-6, NO_LEAK)


def test_core_params_update_at_the_first_flip_fails():
    table = core_table()
    # s1 pulses after the first flip too: the latch did not skip it
    time = table["time"]
    edges = [t for t, a, b in zip(time[1:], table["v(sel)"], table["v(sel)"][1:]) if a != b]
    for n, t in enumerate(time):
        if edges[0] + 10e-9 <= t < edges[0] + 800e-9:
            table["v(s1)"][n] = VDD
    with pytest.raises(params.ParamError, match="first flip"):
        params.core_params(table, 1.0e-6, NO_LEAK)


def test_fit_update_both_orders():
    peaks = [0.62, 0.59, 0.61, 0.60]
    steps = [-0.4 * (p - 0.605) for p in peaks]
    gain, rest = params.fit_update(peaks, steps)
    assert gain == pytest.approx(0.4) and rest == pytest.approx(0.605)
    gain, rest = params.fit_update(peaks[::-1], steps[::-1])
    assert gain == pytest.approx(0.4) and rest == pytest.approx(0.605)
    with pytest.raises(params.ParamError):
        params.fit_update([0.6, 0.6, 0.6], [0.0, 0.0, 0.0])


def test_rest_cap_pairs():
    # alternating peaks after a 5% share: the charge over whole pairs gives C (1 - share)
    c, share = 10e-12, 0.05
    peaks, charges, last = [], [], 0.6
    for q in [6.2e-12, 5.9e-12] * 3:
        peak = share * last + q / c
        peaks.append(peak)
        charges.append(q)
        last = peak
    assert params.rest_cap(charges, peaks) == pytest.approx(c * (1 - share), rel=2e-3)


def test_read_values():
    text = "x = 1\nbit_na_0 = 6.2\nnoise\n ioff_pa = 3.9 \n"
    assert params.read_values(text, ["bit_na_0", "ioff_pa"], "t") == {"bit_na_0": 6.2, "ioff_pa": 3.9}
    with pytest.raises(params.ParamError, match="no ioff_pa"):
        params.read_values("bit_na_0 = 6.2\n", ["bit_na_0", "ioff_pa"], "t")
    with pytest.raises(params.ParamError, match="not a number"):
        params.read_values("bit_na_0 = 6.2x\nioff_pa = 1\n", ["bit_na_0", "ioff_pa"], "t")
    with pytest.raises(params.ParamError, match="twice"):
        params.read_values("ioff_pa = 1\nioff_pa = 2\n", ["ioff_pa"], "t")
    with pytest.raises(params.ParamError, match="finite"):
        params.read_values("ioff_pa = nan\n", ["ioff_pa"], "t")


def test_dac_currents_by_bit():
    dac = {"ioff_pa": 4.0, **{f"bit_na_{k}": 6.0 * 2 ** k for k in range(8)}}
    currents = params.dac_params(dac)
    assert params.dac_current(currents, 0) == pytest.approx(4e-12)
    assert params.dac_current(currents, 1) == pytest.approx(4e-12 + 6e-9)
    assert params.dac_current(currents, 128) == pytest.approx(4e-12 + 768e-9)
    assert params.dac_current(currents, 182) == pytest.approx(4e-12 + 182 * 6e-9)
    dac["bit_na_3"] = -1.0
    with pytest.raises(params.ParamError):
        params.dac_params(dac)


def test_leak_signs():
    # leak.sp gives both currents positive out of the node; the model's I_LEAK_SUM is into the node
    found = params.leak_params({"leak_ramp_0v3_pa": 31.0, "leak_sum_pa": 2.5})
    assert found["I_LEAK_RAMP"] == pytest.approx(31e-12)
    assert found["I_LEAK_SUM"] == pytest.approx(-2.5e-12)


def test_write_svh(tmp_path):
    values = {name: 1.0 + n for n, name in enumerate(params.ORDER)}
    out = tmp_path / "tt.svh"
    params.write_svh(values, str(out), "tt", "test")
    text = out.read_text()
    assert "Generated by model/params.py" in text
    for name in params.ORDER:
        line = next(l for l in text.splitlines() if f" {name} " in l)
        assert float(line.split("=")[1].rstrip(";")) == values[name]
    del values["C_T"]
    with pytest.raises(params.ParamError, match="C_T"):
        params.write_svh(values, str(out), "tt", "test")


def test_writer_main_fails_on_missing_input(tmp_path, capsys):
    missing = str(tmp_path / "none.log")
    assert params.main(["params.py", missing, missing, missing, "1e-6", "tt", str(tmp_path / "o.svh")]) == 1
    assert not (tmp_path / "o.svh").exists()


def test_read_codes():
    text = "VCD info\ncode 1 f_hz 520\ncode 2 f_hz 1.04e3\ncode 3 f_hz 0\n"
    assert bench.read_codes(text, 1, 3) == {1: 520.0, 2: 1040.0, 3: 0.0}
    with pytest.raises(bench.BenchError):
        bench.read_codes("code 1 f_hz 520\n", 1, 2)
    with pytest.raises(bench.BenchError):
        bench.read_codes("code 1 f_hz 520\ncode 2 f_hz abc\n", 1, 2)
    with pytest.raises(bench.BenchError):
        bench.read_codes("code 1 f_hz 520\ncode 1 f_hz 520\n", 1, 1)


def test_step_figures():
    freqs = {n: n * 520.0 for n in range(1, 256)}
    assert bench.step_figures(freqs) == pytest.approx((1.0, 1.0))
    # the MSB one unit heavy: 127 -> 128 is two steps, 128 and up all shifted
    bad = {n: (n + (n >= 128)) * 520.0 for n in range(1, 256)}
    low, high = bench.step_figures(bad)
    assert high == pytest.approx(2.0) and low == pytest.approx(1.0)
    # one unit light: 127 -> 128 is no step at all
    bad = {n: (n - (n >= 128)) * 520.0 for n in range(1, 256)}
    assert bench.step_figures(bad) == pytest.approx((0.0, 1.0))


def test_worst_error_picks_size_and_keeps_sign():
    spice = {110: 57200.0, 182: 94640.0, 254: 132080.0}
    model = {110: 57200.0 * 1.002, 182: 94640.0 * 0.995, 254: 132080.0 * 1.001}
    errors, worst = bench.worst_error(model, spice)
    assert worst == pytest.approx(-0.5)
    assert errors[110] == pytest.approx(0.2)
    model = {110: 57200.0 * 0.998, 182: 94640.0 * 1.005, 254: 132080.0}
    assert bench.worst_error(model, spice)[1] == pytest.approx(0.5)
    with pytest.raises(bench.BenchError):
        bench.worst_error(model, {110: 0.0})
