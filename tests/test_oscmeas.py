"""Tests of benches/oscmeas.py on two-phase clocks whose answers are known by construction."""
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import oscmeas  # noqa: E402

VDD = 1.2
TR = 1e-9          # edge time of the synthetic phases


def clock(periods, t_en, code=254, dead12=20e-9, dead21=30e-9, idd=-5e-6, vdd=VDD, vth=None,
          supply=None):
    """Rows of a wrdata table: phi1 high from each period's start, phi2 high in its second half.

    periods: whole-period lengths; each starts with a rising edge of phi2 at half-supply. dead12 is the
    time from phi1 falling below 10% to phi2 rising above 10% (dead21 the other way).
    supply(t) -> vdd may replace the constant supply.
    """
    points = {}   # time -> [phi1, phi2]

    def ramp(name, start, up):
        index = 0 if name == "phi1" else 1
        return [(start, index, 0.0 if up else 1.0), (start + TR, index, 1.0 if up else 0.0)]

    events = []
    t = t_en + 2e-6
    # phi2 rising at half-supply at t: its ramp starts TR/2 earlier
    edges = []
    for period in periods:
        edges.append(t)
        t += period
    edges.append(t)
    for k, start in enumerate(edges[:-1]):
        period = edges[k + 1] - start
        r2 = start - TR / 2                       # phi2 ramp start
        f1 = r2 + 0.1 * TR - dead12 - 0.9 * TR    # phi1 fall start: 10% points dead12 apart
        f2 = r2 + period / 2                      # phi2 fall start
        r1 = f2 + 0.9 * TR + dead21 - 0.1 * TR    # phi1 rise start
        events += ramp("phi1", f1, False) + ramp("phi2", r2, True) + ramp("phi2", f2, False)
        events += ramp("phi1", r1, True)
    state = [1.0, 0.0]
    rows = []
    times = sorted({e[0] for e in events})
    by_time = {}
    for time, index, level in events:
        by_time.setdefault(time, []).append((index, level))
    rows.append((0.0, 1.0, 0.0))
    for time in times:
        for index, level in by_time[time]:
            state[index] = level
        rows.append((time, state[0], state[1]))
    end = times[-1] + 1e-6
    rows.append((end, state[0], state[1]))
    table = {"time": [], "v(phi1)": [], "v(phi2)": [], "v(en)": [], "v(vdd)": [], "v(ncode)": [],
             "i(vsup)": []}
    if vth is not None:
        table["v(xdut.xcore.vth)"] = []
    # en: low, then a 5 ns edge at t_en; add its corner points
    all_times = sorted({r[0] for r in rows} | {t_en - 2.5e-9, t_en + 2.5e-9})
    last = rows[0]
    lookup = {r[0]: r for r in rows}
    for time in all_times:
        if time in lookup:
            last = lookup[time]
        v = supply(time) if supply else vdd
        en = 0.0 if time <= t_en - 2.5e-9 else (1.0 if time >= t_en + 2.5e-9 else 0.5)
        table["time"].append(time)
        table["v(phi1)"].append(last[1] * v)
        table["v(phi2)"].append(last[2] * v)
        table["v(en)"].append(en * v)
        table["v(vdd)"].append(v)
        table["v(ncode)"].append(float(code))
        table["i(vsup)"].append(idd)
        if vth is not None:
            table["v(xdut.xcore.vth)"].append(vth(time))
    return table, edges


def write(table, path):
    names = list(table)
    with open(path, "w") as out:
        out.write(" ".join(names) + "\n")
        for i in range(len(table["time"])):
            out.write(" ".join(f"{table[n][i]:.15e}" for n in names) + "\n")


def lower(table):
    return {k.lower(): v for k, v in table.items()}


def test_osc_known_frequency_dead_time_and_current():
    nominal = 1 / (254 * 520.0)
    table, _ = clock([nominal / 1.01] * 55, t_en=2e-6, dead12=20e-9, dead21=30e-9, idd=-5e-6)
    figures = oscmeas.measure_osc(lower(table))
    assert figures["freq_khz"] == pytest.approx(254 * 0.52 * 1.01, rel=1e-6)
    assert figures["freq_err_pct"] == pytest.approx(1.0, abs=1e-4)
    assert figures["nonoverlap_ns"] == pytest.approx(20.0, abs=1e-3)
    assert figures["idd_ua"] == pytest.approx(5.0, rel=1e-9)
    assert figures["pulse_min_ns"] < nominal / 2 * 1e9


def test_osc_dead_time_other_order_and_current_sign():
    nominal = 1 / (110 * 520.0)
    table, _ = clock([nominal] * 55, t_en=2e-6, code=110, dead12=45e-9, dead21=12e-9, idd=+3e-6)
    figures = oscmeas.measure_osc(lower(table))
    assert figures["nonoverlap_ns"] == pytest.approx(12.0, abs=1e-3)
    assert figures["freq_err_pct"] == pytest.approx(0.0, abs=1e-4)
    # a supply that sinks current reads as negative: the sign is not folded away
    assert figures["idd_ua"] == pytest.approx(-3.0, rel=1e-9)


def test_osc_measures_periods_9_to_14_not_the_start():
    nominal = 1 / (254 * 520.0)
    periods = [nominal * 1.5] * 8 + [nominal] * 8
    table, _ = clock(periods, t_en=2e-6)
    assert oscmeas.measure_osc(lower(table))["freq_err_pct"] == pytest.approx(0.0, abs=1e-4)
    # one slow period more, and it is the first measured one: 5 periods of which one is 1.5x
    periods = [nominal * 1.5] * 9 + [nominal] * 7
    table, _ = clock(periods, t_en=2e-6)
    assert oscmeas.measure_osc(lower(table))["freq_err_pct"] == pytest.approx((5 / 5.5 - 1) * 100, abs=1e-4)


def test_osc_fails_with_too_few_periods_and_on_overlap():
    nominal = 1 / (254 * 520.0)
    table, _ = clock([nominal] * 12, t_en=2e-6)
    with pytest.raises(oscmeas.MeasureError):
        oscmeas.measure_osc(lower(table))
    table, _ = clock([nominal] * 55, t_en=2e-6, dead12=-10e-9)
    with pytest.raises(oscmeas.MeasureError, match="both high"):
        oscmeas.measure_osc(lower(table))


def test_startup_first_edge_and_settle():
    code = 110
    nominal = 1 / (code * 520.0)
    periods = [nominal * (1 + 0.05 * 0.8 ** k) for k in range(90)]
    table, edges = clock(periods, t_en=2e-6, code=code, vth=lambda t: 0.6 - 0.01 * (t > 3e-6))
    figures = oscmeas.measure_startup(lower(table))
    # the first edge comes 2 us after en, as built
    assert figures["first_edge_periods"] == pytest.approx(2e-6 / nominal, rel=1e-6)
    # periods 0..7 are more than 1% off the final one; period 7 ends at edges[8]
    final = sum(periods[-10:]) / 10
    last = max(k for k, p in enumerate(periods) if abs(p / final - 1) > 0.01)
    assert last == 7
    assert figures["settle_periods"] == pytest.approx((edges[last + 1] - 2e-6) / nominal, rel=1e-6)
    assert figures["vth_min_v"] == pytest.approx(0.59)
    assert figures["vth_max_v"] == pytest.approx(0.6)


def test_startup_settled_from_the_start_and_short_window():
    nominal = 1 / (254 * 520.0)
    table, _ = clock([nominal] * 90, t_en=2e-6)
    assert oscmeas.measure_startup(lower(table))["settle_periods"] == 0.0
    table, _ = clock([nominal] * 60, t_en=2e-6)
    with pytest.raises(oscmeas.MeasureError, match="80 needed"):
        oscmeas.measure_startup(lower(table))


def psens_table(rise, after=66, kick=None):
    """65 periods at 1.14 V, then the supply steps to 1.26 V over 5 us and `after` periods follow,
    faster by `rise`. kick: the length of the first period after the supply starts to move, which then
    ends inside the supply's ramp (the loop's disturbance)."""
    nominal = 1 / (254 * 520.0)
    t_step = 2e-6 + 2e-6 + 65 * nominal
    periods = [nominal] * 65 + [nominal / (1 + rise)] * after
    if kick is not None:
        periods[65] = kick

    def supply(t):
        if t <= t_step:
            return 1.14
        if t >= t_step + 5e-6:
            return 1.26
        return 1.14 + 0.12 * (t - t_step) / 5e-6
    table, _ = clock(periods, t_en=2e-6, supply=supply)
    return lower(table)


def test_psens_sign_and_size():
    up = oscmeas.measure_psens(psens_table(+0.003))
    assert up["psens_pct_per_v"] == pytest.approx(0.3 / 0.12, rel=1e-3)
    down = oscmeas.measure_psens(psens_table(-0.003))
    assert down["psens_pct_per_v"] == pytest.approx(-0.3 / 0.12, rel=1e-3)
    assert up["psens_res_pct_per_v"] == pytest.approx(0.0, abs=1e-6)


def test_psens_leaves_out_the_periods_of_the_supply_ramp():
    # a 2 us period ends 2 us into the 5 us ramp, before its midpoint: in neither window
    for rise in (+0.003, -0.003):
        kicked = oscmeas.measure_psens(psens_table(rise, kick=2e-6))
        assert kicked["psens_pct_per_v"] == pytest.approx(rise * 100 / 0.12, rel=1e-3)
        assert kicked["psens_res_pct_per_v"] == pytest.approx(0.0, abs=1e-6)


def test_drift_settles_12_periods_at_each_temperature():
    nominal = 1 / (182 * 520.0)
    def table(slow):
        return lower(clock([nominal * 1.5] * slow + [nominal] * 20, t_en=2e-6, code=182)[0])
    # 12 slow periods are all left out; with a 13th the first measured period is 1.5x long
    flat = oscmeas.measure_drift({0: table(12), 27: table(12), 70: table(12)})
    assert flat["drift_ppm_per_c"] == pytest.approx(0.0, abs=1e-3)
    hot_slow = oscmeas.measure_drift({0: table(12), 27: table(12), 70: table(13)})
    assert hot_slow["drift_ppm_per_c"] == pytest.approx((1 - 5 / 5.5) * 1e6 / 70, rel=1e-3)


def test_drift_box_method_both_orders():
    nominal = 1 / (182 * 520.0)
    def table(f_rel):
        return lower(clock([nominal / f_rel] * 55, t_en=2e-6, code=182)[0])
    hot_high = oscmeas.measure_drift({0: table(1.0), 27: table(1.001), 70: table(1.007)})
    cold_high = oscmeas.measure_drift({0: table(1.007), 27: table(1.001), 70: table(1.0)})
    expected = 0.007 / 1.001 / 70 * 1e6
    assert hot_high["drift_ppm_per_c"] == pytest.approx(expected, rel=1e-4)
    assert cold_high["drift_ppm_per_c"] == pytest.approx(expected, rel=1e-4)


def run_script(mode, folder):
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "oscmeas.py"), mode, folder],
                          capture_output=True, text=True)


def test_script_prints_figures(tmp_path):
    nominal = 1 / (254 * 520.0)
    table, _ = clock([nominal] * 55, t_en=2e-6)
    write(table, tmp_path / "osc.dat")
    done = run_script("osc", str(tmp_path))
    assert done.returncode == 0, done.stderr
    assert "freq_khz = 132.08" in done.stdout


def test_script_fails_on_missing_file_garbled_line_and_missing_column(tmp_path):
    assert run_script("osc", str(tmp_path)).returncode == 1
    nominal = 1 / (254 * 520.0)
    table, _ = clock([nominal] * 55, t_en=2e-6)
    write(table, tmp_path / "osc.dat")
    text = (tmp_path / "osc.dat").read_text().split("\n")
    text[100] = text[100].replace("e", "x", 1)
    (tmp_path / "osc.dat").write_text("\n".join(text))
    assert run_script("osc", str(tmp_path)).returncode == 1
    del table["i(vsup)"]
    write(table, tmp_path / "osc.dat")
    done = run_script("osc", str(tmp_path))
    assert done.returncode == 1 and "i(vsup)" in done.stderr
    assert run_script("nomode", str(tmp_path)).returncode == 2
    assert run_script("drift", str(tmp_path)).returncode == 1


def test_psens_fails_without_enough_periods_after_the_step():
    with pytest.raises(oscmeas.MeasureError, match="high supply"):
        oscmeas.measure_psens(psens_table(0.0, after=25))


def test_powerup_first_edge_and_running_tail():
    nominal = 1 / (254 * 520.0)

    def supply(t):
        return VDD * min(1.0, t / 20e-6)
    # clock edges start 2 us after "en" (placed at 1 us); the supply is at 90% at 18 us
    table, edges = clock([nominal] * 40, t_en=1e-6 + 18e-6, supply=supply)
    figures = oscmeas.measure_powerup(lower(table))
    first = [e for e in edges if e > 18e-6][0]
    assert figures["first_edge_periods"] == pytest.approx((first - 18e-6) / nominal, rel=1e-6)
    assert 9 <= figures["tail_edges"] <= 11


def test_powerup_fails_when_the_clock_never_starts():
    nominal = 1 / (254 * 520.0)
    table, _ = clock([nominal] * 40, t_en=1e-6 + 18e-6, supply=lambda t: VDD * min(1.0, t / 20e-6))
    flat = lower(table)
    flat["v(phi2)"] = [0.0] * len(flat["v(phi2)"])
    with pytest.raises(oscmeas.MeasureError, match="never rises"):
        oscmeas.measure_powerup(flat)
    # a supply that never comes up fails too
    table, _ = clock([nominal] * 40, t_en=1e-6 + 18e-6)
    with pytest.raises(oscmeas.MeasureError, match="90%"):
        oscmeas.measure_powerup(lower(table))


def halves_clock(halves, t_en=2e-6, code=254, dead=20e-9, vth=None):
    """Two phases from a list of half-periods: phi1 high in the even ones, phi2 in the odd ones, each
    rising `dead` after its half-period starts and falling `dead` before it ends."""
    starts = [t_en]
    for half in halves:
        starts.append(starts[-1] + half)
    points = [(0.0, 0.0, 0.0), (t_en - 2.5e-9, 0.0, 0.0), (t_en + 2.5e-9, 0.0, 0.0)]
    for k, (a, b) in enumerate(zip(starts, starts[1:])):
        up = (1.0, 0.0) if k % 2 == 0 else (0.0, 1.0)
        points += [(a + dead - TR / 2, 0.0, 0.0), (a + dead + TR / 2, *up),
                   (b - dead - TR / 2, *up), (b - dead + TR / 2, 0.0, 0.0)]
    points.append((starts[-1] + 1e-6, 0.0, 0.0))
    table = {"time": [], "v(phi1)": [], "v(phi2)": [], "v(en)": [], "v(vdd)": [], "v(ncode)": []}
    if vth is not None:
        table["v(xdut.xcore.vth)"] = []
    for time, p1, p2 in points:
        table["time"].append(time)
        table["v(phi1)"].append(p1 * VDD)
        table["v(phi2)"].append(p2 * VDD)
        table["v(en)"].append(0.0 if time < t_en else VDD)  # en crosses vdd/2 at t_en
        table["v(vdd)"].append(VDD)
        table["v(ncode)"].append(float(code))
        if vth is not None:
            table["v(xdut.xcore.vth)"].append(vth(time))
    return table, starts


def test_settle_half_sees_an_alternation_that_whole_periods_hide():
    nominal = 1 / (254 * 520.0)
    for sign in (+1, -1):
        halves = [nominal / 2 * (1 + sign * 0.02 * (-1) ** k) for k in range(180)]
        table, starts = halves_clock(halves)
        figures = oscmeas.measure_startup(lower(table))
        assert figures["settle_periods"] == 0.0
        # the last measured half-period ends at the last rising edge, `dead` after starts[-2]
        assert figures["settle_half_periods"] == pytest.approx((starts[-2] + 20e-9 - 2e-6) / nominal,
                                                               rel=1e-6)


def test_settle_half_of_a_decaying_alternation_both_signs():
    nominal = 1 / (254 * 520.0)
    for sign in (+1, -1):
        halves = [nominal / 2 * (1 + sign * 0.05 * (-0.8) ** k) for k in range(180)]
        table, starts = halves_clock(halves)
        figures = oscmeas.measure_startup(lower(table))
        # 0.05 x 0.8^k > 0.01 up to k = 7; half-period 7 ends at the edge `dead` after starts[8]
        assert figures["settle_half_periods"] == pytest.approx((starts[8] + 20e-9 - 2e-6) / nominal,
                                                               rel=1e-6)


def test_settle_half_fails_when_the_phases_do_not_alternate():
    nominal = 1 / (254 * 520.0)
    table, _ = halves_clock([nominal / 2] * 180)
    twice = lower(table)
    twice["v(phi1)"] = [max(a, b) for a, b in zip(twice["v(phi1)"], twice["v(phi2)"])]
    with pytest.raises(oscmeas.MeasureError, match="alternate"):
        oscmeas.settle_half(twice, VDD, 2e-6, nominal)


def test_vth_span_over_the_last_period():
    nominal = 1 / (254 * 520.0)
    halves = [nominal / 2] * 180
    end = 2e-6 + 90 * nominal
    table, _ = halves_clock(halves, vth=lambda t: 0.6 - 0.004 * (t > end - nominal))
    assert oscmeas.measure_startup(lower(table))["vth_span_mv"] == pytest.approx(4.0, rel=1e-6)


def step_table(after_rel, skew=10e-9, step_in=10):
    """A clock at code 127 whose periods after the step are after_rel x the code-128 nominal, with b0
    falling 0.3 of the way into period `step_in` and b7 rising `skew` later."""
    t127, t128 = 1 / (127 * 520.0), 1 / (128 * 520.0)
    periods = [t127] * (step_in + 1) + [t128 * r for r in after_rel]
    table, edges = clock(periods, t_en=2e-6, code=127)
    t_step = edges[step_in] + 0.3 * t127
    times = table["time"]

    def pin(rise_at, rising):
        low, high = (0.0, VDD) if rising else (VDD, 0.0)
        return [low if t <= rise_at - 0.5e-9 else (high if t >= rise_at + 0.5e-9 else VDD / 2)
                for t in times]

    # the grid already has points 1 ns apart at the phase edges; add the pins' own corners
    for corner in (t_step - 0.5e-9, t_step + 0.5e-9, t_step + skew - 0.5e-9, t_step + skew + 0.5e-9):
        index = next(i for i, t in enumerate(times) if t > corner)
        for name in table:
            if name == "time":
                continue
            a, b = table[name][index - 1], table[name][index]
            ta, tb = times[index - 1], times[index]
            table[name].insert(index, a + (b - a) * (corner - ta) / (tb - ta))
        times.insert(index, corner)
    table["v(b0)"] = pin(t_step, False)
    table["v(b7)"] = pin(t_step + skew, True)
    return table, edges, t_step


def test_codestep_periods_skew_and_settling():
    t127, t128 = 1 / (127 * 520.0), 1 / (128 * 520.0)
    table, edges, _ = step_table([1.03, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0])
    figures = oscmeas.measure_codestep(lower(table))
    assert figures["skew_ns"] == pytest.approx(10.0, abs=1e-3)
    assert figures["f_before_khz"] == pytest.approx(1 / t127 / 1e3, rel=1e-6)
    # the first whole period after the step is the one that starts at the first phi2 edge after it
    assert figures["f_after1_khz"] == pytest.approx(1 / (1.03 * t128) / 1e3, rel=1e-6)
    assert figures["f_after2_khz"] == pytest.approx(1 / t128 / 1e3, rel=1e-6)
    assert figures["step_settle_periods"] == 1.0
    assert figures["nonoverlap_ns"] == pytest.approx(20.0, abs=0.01)


def test_codestep_settling_takes_the_last_period_off_in_either_order():
    late = step_table([1.0, 1.0, 0.98, 1.0, 1.0, 1.0, 1.0])[0]
    early = step_table([0.98, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0])[0]
    assert oscmeas.measure_codestep(lower(late))["step_settle_periods"] == 3.0
    assert oscmeas.measure_codestep(lower(early))["step_settle_periods"] == 1.0


def test_codestep_fails_without_b7_or_enough_periods(tmp_path):
    table = step_table([1.0] * 7)[0]
    broken = dict(table)
    del broken["v(b7)"]
    with pytest.raises(oscmeas.MeasureError):
        oscmeas.measure_codestep(lower(broken))
    flat = dict(table)
    flat["v(b7)"] = [0.0] * len(table["time"])
    with pytest.raises(oscmeas.MeasureError):
        oscmeas.measure_codestep(lower(flat))
    short = step_table([1.0] * 3)[0]
    with pytest.raises(oscmeas.MeasureError):
        oscmeas.measure_codestep(lower(short))
    write(table, tmp_path / "codestep.dat")
    assert run_script("codestep", tmp_path).returncode == 0
