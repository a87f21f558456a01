#!/usr/bin/env python3
"""Measurements of SIMREL's whole-circuit transients (osc, startup, psens, drift benches).

Each bench writes its waveforms with ngspice's wrdata (wr_singlescale, wr_vecnames) into the run
folder; this script reads them and prints figures as `name = value`, which signoff judges.

    python3 benches/oscmeas.py MODE [RUN_DIR]       MODE: osc, startup, psens, drift, powerup, codestep

RUN_DIR defaults to $SIGNOFF_DIR. Any missing file, column or edge, or a line that does not parse,
ends the script with a message and exit status 1: a figure that can't be measured is never printed.

Definitions (all edges at half of the supply, linear interpolation between the simulator's points):
- period: from one rising edge of phi2 to the next (a whole period: CA and CB each charge once).
- freq_khz: 5 whole periods, from the 9th rising edge of phi2 after en to the 14th (drift: from the
  13th to the 18th at each temperature).
- freq_err_pct: freq against N x 0.52 kHz.
- nonoverlap_ns: dead time at the switch gates, the smaller of phi1 falling below 10% of vdd to phi2
  rising above 10%, and phi2 falling below 10% to phi1 rising above 10%, over the measured periods.
- idd_ua: mean supply current over the same whole periods.
- pulse_min_ns: shortest high pulse of phi1 or phi2 after en (one flip per ramp, R2).
- first_edge_periods: en rising to the first rising edge of phi2, in nominal periods 1/(N 0.52 kHz).
- settle_periods: from en to the end of the last period more than 1% from the final period (the mean
  of the last 10), in nominal periods; 0 when none is.
- codestep: the code steps from 127 to 128 while running; the step is b0 falling, and skew_ns is b7
  rising after it. f_before_khz is over the last 3 whole periods before the step, f_after1_khz to
  f_after6_khz the first six whole periods that start after it, and step_settle_periods counts whole
  periods from the step to the end of the last one more than 1% from 128 x 0.52 kHz.
"""
import math
import os
import sys

F_LSB_HZ = 520.0          # f = N x 0.52 kHz
# The settle row's worst figure is 2.9 periods (ss_cold, code 254). In the startup runs of the sign-off
# run of 0458cad, 5 periods measured after 8 of settling read within 62 ppm of the final frequency at
# every corner, codes 110 and 254 (ss_cold, code 254, is the slowest; 12 periods: within 3 ppm), far
# inside every osc row's limit. drift, whose figure is a difference of a few hundred ppm, keeps 12
# (doc/design-notes.md, "Simulation cost (attempts 1 to 6)").
OSC_SETTLE = 8            # periods allowed to settle before the measured ones (osc)
DRIFT_SETTLE = 12         # the same at each temperature (drift)
OSC_MEASURED = 5          # whole periods measured (osc, drift)
MEASURED = 10             # whole periods that make the final one (startup, settle_half)


class MeasureError(Exception):
    """A figure that can't be measured from the data."""


def read_table(path):
    """Read a wrdata file (one time column, a header line of vector names) into {name: [floats]}."""
    if not os.path.isfile(path):
        raise MeasureError(f"no data file {path}")
    with open(path) as handle:
        lines = handle.read().split("\n")
    rows = [line.split() for line in lines if line.strip()]
    if len(rows) < 3:
        raise MeasureError(f"{path}: fewer than two data lines")
    names = [name.lower() for name in rows[0]]
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column names {names}")
    columns = {name: [] for name in names}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(names):
            raise MeasureError(f"{path}:{number}: {len(row)} fields, header has {len(names)}")
        try:
            values = [float(field) for field in row]
        except ValueError as err:
            raise MeasureError(f"{path}:{number}: {err}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns[names[0]]
    if any(b <= a for a, b in zip(time, time[1:])):
        raise MeasureError(f"{path}: time does not increase")
    return columns


def column(table, name):
    """A column by its vector name, as wrdata writes it (v(phi1), i(vsup))."""
    key = name.lower()
    if key not in table:
        raise MeasureError(f"no column {name}; have {sorted(table)}")
    return table[key]


def time_of(table):
    return next(iter(table.values()))


def crossings(time, values, level, rising):
    """Times at which values cross level upward (rising) or downward, linearly interpolated."""
    found = []
    for i in range(1, len(values)):
        a, b = values[i - 1], values[i]
        if rising and a < level <= b or not rising and a > level >= b:
            found.append(time[i - 1] + (level - a) * (time[i] - time[i - 1]) / (b - a))
    return found


def supply_level(table):
    vdd = column(table, "v(vdd)")
    return sum(vdd) / len(vdd)


def code_of(table):
    values = column(table, "v(ncode)")
    code = values[0]
    if abs(code - round(code)) > 1e-6 or not 1 <= code <= 255 or max(values) - min(values) > 1e-6:
        raise MeasureError(f"code column is not one whole code 1..255: {code}")
    return int(round(code))


def enable_time(table, vdd):
    edges = crossings(time_of(table), column(table, "v(en)"), vdd / 2, True)
    if not edges:
        raise MeasureError("en never rises")
    return edges[0]


def phase_edges(table, name, vdd, rising, after):
    return [t for t in crossings(time_of(table), column(table, name), vdd / 2, rising) if t > after]


def mean_between(time, values, start, stop):
    """Time average of a piecewise-linear waveform from start to stop."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"average window {start}..{stop} outside the data")
    area = 0.0
    for i in range(1, len(time)):
        t0, t1 = max(time[i - 1], start), min(time[i], stop)
        if t1 <= t0:
            continue
        slope = (values[i] - values[i - 1]) / (time[i] - time[i - 1])
        v0 = values[i - 1] + slope * (t0 - time[i - 1])
        v1 = values[i - 1] + slope * (t1 - time[i - 1])
        area += 0.5 * (v0 + v1) * (t1 - t0)
    return area / (stop - start)


def dead_times(table, vdd, start, stop):
    """Dead times at 10% of vdd: phi1 falling to phi2 rising and phi2 falling to phi1 rising."""
    time = time_of(table)
    low = 0.1 * vdd
    gaps = []
    for first, second in (("v(phi1)", "v(phi2)"), ("v(phi2)", "v(phi1)")):
        falls = [t for t in crossings(time, column(table, first), low, False) if start <= t <= stop]
        rises = crossings(time, column(table, second), low, True)
        for fall in falls:
            later = [t for t in rises if t >= fall]
            if later:
                gaps.append(later[0] - fall)
        if not falls:
            raise MeasureError(f"{first} never falls in {start}..{stop}")
    if not gaps:
        raise MeasureError("no dead time measured")
    return gaps


def overlap_check(table, vdd, start, stop):
    """Fail if both phases are above 10% of vdd at any point between start and stop."""
    time = time_of(table)
    p1, p2 = column(table, "v(phi1)"), column(table, "v(phi2)")
    low = 0.1 * vdd
    for t, a, b in zip(time, p1, p2):
        if start <= t <= stop and a > low and b > low:
            return t
    return None


def pulses(table, name, vdd, after):
    """High pulse widths of a phase after `after` (complete pulses only)."""
    rises = phase_edges(table, name, vdd, True, after)
    falls = phase_edges(table, name, vdd, False, after)
    widths = []
    for rise in rises:
        later = [t for t in falls if t > rise]
        if later:
            widths.append(later[0] - rise)
    return widths


def settled_frequency(edges, first_edge_index=OSC_SETTLE, count=OSC_MEASURED):
    """Frequency over `count` whole periods starting at rising edge number first_edge_index + 1."""
    if len(edges) < first_edge_index + count + 1:
        raise MeasureError(
            f"{len(edges)} rising edges of phi2; {first_edge_index + count + 1} needed "
            f"({first_edge_index} to settle, {count} measured)")
    start, stop = edges[first_edge_index], edges[first_edge_index + count]
    return count / (stop - start), start, stop


def measure_osc(table):
    vdd = supply_level(table)
    code = code_of(table)
    t_en = enable_time(table, vdd)
    edges = phase_edges(table, "v(phi2)", vdd, True, t_en)
    freq, start, stop = settled_frequency(edges)
    nominal = code * F_LSB_HZ
    both = overlap_check(table, vdd, t_en, stop)
    if both is not None:
        raise MeasureError(f"phi1 and phi2 both high at {both:.9g} s")
    gaps = dead_times(table, vdd, start, stop)
    supply = column(table, "i(vsup)")
    idd = -mean_between(time_of(table), supply, start, stop)
    widths = pulses(table, "v(phi1)", vdd, t_en) + pulses(table, "v(phi2)", vdd, t_en)
    if not widths:
        raise MeasureError("no complete phase pulse")
    return {
        "freq_khz": freq / 1e3,
        "freq_err_pct": (freq / nominal - 1) * 100,
        "nonoverlap_ns": min(gaps) * 1e9,
        "idd_ua": idd * 1e6,
        "pulse_min_ns": min(widths) * 1e9,
    }


def measure_startup(table, window_periods=80):
    vdd = supply_level(table)
    code = code_of(table)
    t_en = enable_time(table, vdd)
    tnom = 1 / (code * F_LSB_HZ)
    edges = phase_edges(table, "v(phi2)", vdd, True, t_en)
    if not edges:
        raise MeasureError("phi2 never rises after en")
    if (edges[-1] - t_en) / tnom < window_periods or len(edges) < MEASURED + 2:
        raise MeasureError(
            f"the run covers {(edges[-1] - t_en) / tnom:.1f} nominal periods after en; "
            f"{window_periods} needed")
    periods = [b - a for a, b in zip(edges, edges[1:])]
    final = sum(periods[-MEASURED:]) / MEASURED
    settle = 0.0
    for index, period in enumerate(periods):
        if abs(period / final - 1) > 0.01:
            settle = (edges[index + 1] - t_en) / tnom
    result = {
        "first_edge_periods": (edges[0] - t_en) / tnom,
        "settle_periods": settle,
        "settle_half_periods": settle_half(table, vdd, t_en, tnom),
        "final_freq_khz": 1 / final / 1e3,
    }
    vth_name = "v(xdut.xcore.vth)"
    if vth_name in table:
        time = time_of(table)
        trace = [v for t, v in zip(time, table[vth_name]) if t >= t_en]
        result["vth_min_v"] = min(trace)
        result["vth_max_v"] = max(trace)
        last = [v for t, v in zip(time, table[vth_name]) if edges[-2] <= t <= edges[-1]]
        result["vth_span_mv"] = (max(last) - min(last)) * 1e3
    return result


def settle_half(table, vdd, t_en, tnom):
    """Settling on half-periods, in nominal periods from en: the end of the last half-period more than
    1% from the mean of the last 2 x MEASURED. A half-period runs from a rising edge of one phase to the
    next rising edge of the other, so a loop factor near -1, whose error alternates in sign from one
    half-period to the next, shows here although whole periods look settled."""
    merged = sorted([(t, 1) for t in phase_edges(table, "v(phi1)", vdd, True, t_en)]
                    + [(t, 2) for t in phase_edges(table, "v(phi2)", vdd, True, t_en)])
    for (_, a), (t, b) in zip(merged, merged[1:]):
        if a == b:
            raise MeasureError(f"the phases do not alternate at {t:.9g} s")
    times = [t for t, _ in merged]
    halves = [b - a for a, b in zip(times, times[1:])]
    if len(halves) < 2 * MEASURED + 1:
        raise MeasureError(f"{len(halves)} half-periods; {2 * MEASURED + 1} needed")
    final = sum(halves[-2 * MEASURED:]) / (2 * MEASURED)
    settle = 0.0
    for index, half in enumerate(halves):
        if abs(half / final - 1) > 0.01:
            settle = (times[index + 1] - t_en) / tnom
    return settle


def measure_psens(table, settle=20, resettle=16, count=10):
    """Supply sensitivity from one run whose supply steps from a low to a high value.

    Window A: the `count` whole periods that end at the last phi2 edge before the supply starts to
    move (1% of the step), after at least `settle` periods from en at the low supply; window B: the
    `count` periods that end the run, after at least `resettle` periods from the supply's arrival
    within 1% of the high level (the loop only re-settles from the step's small disturbance). No
    period that overlaps the supply's ramp is in either window: the periods around the ramp move by
    up to 1.1% while the loop follows it (F34). The resolution is the difference between the two halves of
    window A at one supply, expressed as the same %/V. In the psens runs of the sign-off run of 0458cad,
    windows of 10 periods moved psens by at most 0.0004 %/V against 20, and from the 16th period after
    the supply's arrival on every period is within 2 ppm of the final one.
    """
    time = time_of(table)
    vdd_trace = column(table, "v(vdd)")
    lo, hi = vdd_trace[0], vdd_trace[-1]
    if hi - lo < 0.01:
        raise MeasureError(f"the supply does not step up ({lo} V to {hi} V)")
    # the supply's ramp: from 1% of the step above the low level to 1% below the high one
    moves = crossings(time, vdd_trace, lo + 0.01 * (hi - lo), True)
    arrives = crossings(time, vdd_trace, hi - 0.01 * (hi - lo), True)
    if len(moves) != 1 or len(arrives) != 1:
        raise MeasureError("the supply must step once")
    t_move, t_arrive = moves[0], arrives[0]
    t_en = enable_time(table, lo)
    # edges at half of the supply of each window
    edges_a = [t for t in crossings(time, column(table, "v(phi2)"), lo / 2, True) if t_en < t < t_move]
    edges_b = [t for t in crossings(time, column(table, "v(phi2)"), hi / 2, True) if t > t_arrive]
    for name, edges, wait in (("low", edges_a, settle), ("high", edges_b, resettle)):
        if len(edges) < wait + count + 1:
            raise MeasureError(f"{len(edges)} phi2 edges at the {name} supply; {wait + count + 1} needed")
    fa = count / (edges_a[-1] - edges_a[-1 - count])
    fb = count / (edges_b[-1] - edges_b[-1 - count])
    half = count // 2
    fa1 = half / (edges_a[-1 - half] - edges_a[-1 - count])
    fa2 = half / (edges_a[-1] - edges_a[-1 - half])
    va = mean_between(time, vdd_trace, edges_a[-1 - count], edges_a[-1])
    vb = mean_between(time, vdd_trace, edges_b[-1 - count], edges_b[-1])
    result = {
        "psens_pct_per_v": (fb / fa - 1) * 100 / (vb - va),
        "psens_res_pct_per_v": abs(fa2 / fa1 - 1) * 100 / (vb - va),
        "f_lo_khz": fa / 1e3,
        "f_hi_khz": fb / 1e3,
        "v_lo": va,
        "v_hi": vb,
    }
    vth_name = "v(xdut.xcore.vth)"
    if vth_name in table:
        vth = table[vth_name]
        result["vth_lo_mv"] = mean_between(time, vth, edges_a[-1 - count], edges_a[-1]) * 1e3
        result["vth_hi_mv"] = mean_between(time, vth, edges_b[-1 - count], edges_b[-1]) * 1e3
    return result


def measure_drift(tables, settle=DRIFT_SETTLE):
    """Box-method drift from runs at several temperatures: {temp_c: table}, each measured over the
    OSC_MEASURED whole periods after `settle`."""
    if len(tables) < 2:
        raise MeasureError("drift needs runs at two temperatures at least")
    freqs = {}
    for temp, table in sorted(tables.items()):
        vdd = supply_level(table)
        t_en = enable_time(table, vdd)
        edges = phase_edges(table, "v(phi2)", vdd, True, t_en)
        freqs[temp] = settled_frequency(edges, settle)[0]
    temps = sorted(freqs)
    if 27 not in freqs:
        raise MeasureError("drift needs a run at 27 C")
    span = temps[-1] - temps[0]
    result = {"drift_ppm_per_c": (max(freqs.values()) - min(freqs.values())) / freqs[27] / span * 1e6}
    for temp in temps:
        result[f"f_{temp}c_khz"] = freqs[temp] / 1e3
    return result


def measure_powerup(table, tail_periods=10):
    """Start-up with en tied to a rising supply: supply at 90% to the first rising edge of phi2, and
    the rising edges of phi2 in the last `tail_periods` nominal periods (about that many when it runs)."""
    time = time_of(table)
    vdd = column(table, "v(vdd)")
    final = vdd[-1]
    ready = crossings(time, vdd, 0.9 * final, True)
    if not ready:
        raise MeasureError("the supply never reaches 90% of its final value")
    tnom = 1 / (code_of(table) * F_LSB_HZ)
    edges = [t for t in crossings(time, column(table, "v(phi2)"), final / 2, True) if t > ready[0]]
    if not edges:
        raise MeasureError("phi2 never rises after the supply is up")
    if time[-1] - ready[0] < 2 * tail_periods * tnom:
        raise MeasureError("the run is too short after the supply is up")
    tail = [t for t in edges if t >= time[-1] - tail_periods * tnom]
    return {
        "first_edge_periods": (edges[0] - ready[0]) / tnom,
        "tail_edges": float(len(tail)),
    }


def measure_codestep(table, before=3, after=6, code_after=128):
    """A code step while running: phase pulses and dead times across it, and the periods around it."""
    vdd = supply_level(table)
    time = time_of(table)
    t_en = enable_time(table, vdd)
    low_bits = crossings(time, column(table, "v(b0)"), vdd / 2, False)
    high_bit = crossings(time, column(table, "v(b7)"), vdd / 2, True)
    if len(low_bits) != 1 or len(high_bit) != 1:
        raise MeasureError("b0 must fall once and b7 rise once")
    t_step = low_bits[0]
    edges = phase_edges(table, "v(phi2)", vdd, True, t_en)
    ahead = [t for t in edges if t < t_step]
    later = [t for t in edges if t > t_step]
    if len(ahead) < before + 1 or len(later) < after + 1:
        raise MeasureError(f"{len(ahead)} phi2 edges before the step and {len(later)} after; "
                           f"{before + 1} and {after + 1} needed")
    both = overlap_check(table, vdd, t_en, time[-1])
    if both is not None:
        raise MeasureError(f"phi1 and phi2 both high at {both:.9g} s")
    widths = pulses(table, "v(phi1)", vdd, t_en) + pulses(table, "v(phi2)", vdd, t_en)
    if not widths:
        raise MeasureError("no complete phase pulse")
    result = {
        "skew_ns": (high_bit[0] - t_step) * 1e9,
        "pulse_min_ns": min(widths) * 1e9,
        "nonoverlap_ns": min(dead_times(table, vdd, t_step, later[after])) * 1e9,
        "f_before_khz": before / (ahead[-1] - ahead[-1 - before]) / 1e3,
    }
    nominal = code_after * F_LSB_HZ
    settle = 0
    for index in range(after):
        freq = 1 / (later[index + 1] - later[index])
        result[f"f_after{index + 1}_khz"] = freq / 1e3
        if abs(freq / nominal - 1) > 0.01:
            settle = index + 1
    result["step_settle_periods"] = float(settle)
    return result


def main(argv):
    modes = ("osc", "startup", "psens", "drift", "powerup", "codestep")
    if len(argv) < 2 or argv[1] not in modes:
        print("usage: oscmeas.py " + "|".join(modes) + " [RUN_DIR]", file=sys.stderr)
        return 2
    mode = argv[1]
    run_dir = argv[2] if len(argv) > 2 else os.environ.get("SIGNOFF_DIR", "")
    if not run_dir:
        print("oscmeas: no run folder (argument or $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        if mode == "drift":
            tables = {temp: read_table(os.path.join(run_dir, f"drift_{temp}.dat")) for temp in (0, 27, 70)}
            figures = measure_drift(tables)
        else:
            table = read_table(os.path.join(run_dir, f"{mode}.dat"))
            figures = {"osc": measure_osc, "startup": measure_startup, "psens": measure_psens,
                       "powerup": measure_powerup, "codestep": measure_codestep}[mode](table)
    except MeasureError as err:
        print(f"oscmeas {mode}: {err}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
