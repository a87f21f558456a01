#!/usr/bin/env python3
"""SIMREL model's parameter writer: the block runs of one corner in, model/params/CORNER.svh out.

Three block runs feed it (benches/model.py runs them through the sign-off's header and netlist):
- dac_dc (benches/dac_dc.sp), DC at idac = 0.3 V, the ramp's mean voltage: the off-state current
  ioff_pa, each bit's own current bit_na_0..7 (without ioff), and the bias legs ibc_ua, ibo_ua, ibl_ua.
- leak (benches/leak.sp), DC: leak_ramp_0v3_pa, the current that the ramp node loses at 0.3 V, and
  leak_sum_pa, the current that the summing node loses at 0.6 V (both positive out of the node).
- model_core (benches/model_core.sp), a transient of simrel_core and simrel_latch charged by an ideal
  iramp, with the latch's input on a comparator of the ramp against two levels in turn (the loop
  opened). Its waveforms give:
    C_T     (iramp - leak) x half-period / peak, each half from one sel edge to the next and the peak
            the stopped cap's voltage at the sel edge that stops it (the ramp net carried on to the
            edge): the capacitance reset each half-period, with what the ramp net and the held path
            take from it, as the loop sees it.
    G_EFF, V_OS   a line through the updates: the change of vth from one flip to the next (without the
            summing node's leakage) against the held peak, dvth = -G_EFF (v_held - VREF - V_OS).
    T_CMP   the core comparator's delay (ramp crossing vth to its output at vdd/2) plus the latch's
            (its input at vdd/2 to the old phase falling through vdd/2).
    T_DEAD  the old phase falling to the new phase rising, both at vdd/2.
    VTH_EN  vth as en rises.
C_I only scales the summing node's leakage; it is C_T times the area ratio of Ci (5 units of
18.25 x 18.25 um) to C_T (8 units of 28.45 x 28.45 um): both are cap_cmim, so the corner's capacitance per
area cancels.

Any missing or garbled input, or a waveform without the events named above, raises ParamError.
"""
import math
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import oscmeas  # noqa: E402  (the waveform reader and edge finder of the whole-circuit benches)

VREF = 0.6                                     # the reference's level in every bench
CI_OVER_CT = (5 * 18.25 ** 2) / (8 * 28.45 ** 2)
PEAK_FIT = 105e-9                              # the peak is carried on from the ramp over this window ...
HOLDOFF = 0.3e-6                               # no trip this soon after a sel edge (a tenth of a half)
PEAK_GAP = 5e-9                                # ... which ends this long before the sel edge
VTH_BEFORE_TRIP = 100e-9                       # vth is read this long before each flip's trip
DAC_NAMES = ["ioff_pa"] + [f"bit_na_{k}" for k in range(8)] + ["ibc_ua", "ibo_ua", "ibl_ua"]
LEAK_NAMES = ["leak_ramp_0v3_pa", "leak_sum_pa"]
ORDER = ["VREF", "C_T", "V_OS", "G_EFF", "T_CMP", "T_DEAD", "VTH_EN", "I_CODE0"] + \
        [f"I_BIT{k}" for k in range(8)] + ["I_LEAK_RAMP", "I_LEAK_SUM", "C_I"]


class ParamError(Exception):
    """An input that can't give a parameter."""


def read_values(text, names, source):
    """The figures `names` from lines `name = value` (an ngspice log); each must be there once, finite."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$", line)
        if not match or match.group(1) not in names:
            continue
        name, field = match.groups()
        try:
            value = float(field)
        except ValueError:
            raise ParamError(f"{source}: {name} = {field!r} is not a number") from None
        if not math.isfinite(value):
            raise ParamError(f"{source}: {name} = {field} is not finite")
        if name in found and found[name] != value:
            raise ParamError(f"{source}: {name} given twice, {found[name]} and {value}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ParamError(f"{source}: no {', '.join(missing)}")
    return found


def dac_params(dac):
    """I_CODE0 and I_BIT0..7 (A) from dac_dc's figures."""
    out = {"I_CODE0": dac["ioff_pa"] * 1e-12}
    for k in range(8):
        out[f"I_BIT{k}"] = dac[f"bit_na_{k}"] * 1e-9
        if out[f"I_BIT{k}"] <= 0:
            raise ParamError(f"bit {k}'s current is {out[f'I_BIT{k}']:g} A, not positive")
    return out


def dac_current(params, code):
    """I_DAC(code) as the model builds it: the off-state current plus the bits that are set."""
    return params["I_CODE0"] + sum(params[f"I_BIT{k}"] for k in range(8) if code >> k & 1)


def leak_params(leak):
    """The model's leakage terms (A): I_LEAK_RAMP out of the ramp node, I_LEAK_SUM into the summing node."""
    return {"I_LEAK_RAMP": leak["leak_ramp_0v3_pa"] * 1e-12, "I_LEAK_SUM": -leak["leak_sum_pa"] * 1e-12}


def interpolate(time, values, at):
    """values at time `at`, linear between the points."""
    if not time[0] <= at <= time[-1]:
        raise ParamError(f"time {at:.9g} s is outside the data")
    lo, hi = 0, len(time) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if time[mid] <= at:
            lo = mid
        else:
            hi = mid
    if time[hi] == time[lo]:
        return values[lo]
    return values[lo] + (values[hi] - values[lo]) * (at - time[lo]) / (time[hi] - time[lo])


def fit_update(peaks, steps):
    """G and VREF + V_OS from steps = -G (peaks - VREF - V_OS), by least squares."""
    if len(peaks) != len(steps) or len(peaks) < 3:
        raise ParamError(f"{len(peaks)} updates; three or more are needed")
    n = len(peaks)
    mx, my = sum(peaks) / n, sum(steps) / n
    sxx = sum((x - mx) ** 2 for x in peaks)
    if sxx < (1e-3) ** 2:
        raise ParamError("the held peaks do not spread by 1 mV: no slope")
    slope = sum((x - mx) * (y - my) for x, y in zip(peaks, steps)) / sxx
    gain = -slope
    if gain <= 0:
        raise ParamError(f"the updates move vth with the held peak (G = {gain:.4g}): wrong sign")
    return gain, mx + my / gain


def peak_at(time, ramp, edge):
    """The charging cap's voltage at the sel edge that stops it: the ramp net (which has no DC path
    to the cap) read from PEAK_FIT before the edge to PEAK_GAP before it, carried on to the edge along
    that line. The ramp net itself steps with the switches at the edge."""
    start, stop = edge - PEAK_FIT, edge - PEAK_GAP
    v0, v1 = interpolate(time, ramp, start), interpolate(time, ramp, stop)
    return v1 + (v1 - v0) * PEAK_GAP / (stop - start)


def rest_cap(charges, peaks):
    """C_T = sum of charges / sum of peaks over the last even number of halves.

    The ramp net carries each cap's peak into the next cap at the sel edge, so a half that follows a
    higher peak ends a little higher. Over whole pairs of the two alternating levels, the carried peaks
    add up to the peaks themselves, as at rest, where the model's C_T is charge / peak."""
    if len(charges) != len(peaks) or len(peaks) < 2:
        raise ParamError(f"{len(peaks)} halves; two or more are needed")
    n = len(peaks) - len(peaks) % 2
    return sum(charges[-n:]) / sum(peaks[-n:])


def first_after(times, after, before=math.inf):
    for t in times:
        if after < t < before:
            return t
    return None


def core_params(table, iramp, leak, vref=VREF):
    """C_T, G_EFF, V_OS, T_CMP, T_DEAD and VTH_EN from model_core's waveforms (see the module text)."""
    try:
        time = oscmeas.time_of(table)
        col = {name: oscmeas.column(table, f"v({name})") for name in
               ("en", "xc.ramp", "xc.vth", "xc.p", "sel", "s1", "cmpc", "cmpx", "phi1", "phi2")}
    except oscmeas.MeasureError as err:
        raise ParamError(f"model_core: {err}") from None
    vdd = max(col["en"])
    if vdd < 0.5:
        raise ParamError("model_core: en never rises")
    half = vdd / 2
    t_en = oscmeas.crossings(time, col["en"], half, True)[0]
    sel = sorted(t for rising in (True, False) for t in oscmeas.crossings(time, col["sel"], half, rising)
                 if t > t_en)
    # a trip is the first rise of the latch's input more than HOLDOFF after en or after a sel edge (it
    # rings as the ramp net steps at the sel edge)
    ups = oscmeas.crossings(time, col["cmpx"], half, True)
    trips = [t for t in (first_after(ups, start + HOLDOFF) for start in [t_en] + sel) if t is not None]
    s1 = [t for t in oscmeas.crossings(time, col["s1"], 0.1 * vdd, True) if t > t_en]
    falls = sorted(t for name in ("phi1", "phi2") for t in oscmeas.crossings(time, col[name], half, False))
    rises = sorted(t for name in ("phi1", "phi2") for t in oscmeas.crossings(time, col[name], half, True))
    if len(trips) < 5 or len(sel) < 5:
        raise ParamError(f"model_core: {len(trips)} trips and {len(sel)} sel edges after en; 5 of each needed")
    if any(not trips[k] < sel[k] < trips[k + 1] for k in range(min(len(trips), len(sel)) - 1)):
        raise ParamError("model_core: trips and sel edges do not alternate")
    if first_after(s1, sel[0], trips[1]) is not None:
        raise ParamError("model_core: s1 samples at the first flip after en, which the latch skips")

    # halves 2..: sel edge k-1 to sel edge k; the held peak before the s1 that follows sel edge k
    i_net = iramp - leak["I_LEAK_RAMP"]
    charges, peaks, steps = [], [], []
    for k in range(1, len(sel)):
        if k + 1 >= len(trips):
            break
        if first_after(s1, sel[k], trips[k + 1]) is None:
            raise ParamError(f"model_core: no s1 sample after flip {k + 1}")
        peak = peak_at(time, col["xc.ramp"], sel[k])
        charges.append(i_net * (sel[k] - sel[k - 1]))
        vth_before = interpolate(time, col["xc.vth"], trips[k] - VTH_BEFORE_TRIP)
        vth_after = interpolate(time, col["xc.vth"], trips[k + 1] - VTH_BEFORE_TRIP)
        peaks.append(peak)
        steps.append((vth_after - vth_before, trips[k + 1] - trips[k]))
    if len(peaks) < 3:
        raise ParamError(f"model_core: {len(peaks)} whole halves after the first flip; 3 needed")
    c_t = rest_cap(charges, peaks)
    c_i = CI_OVER_CT * c_t
    # the summing node's leakage moves vth by -I_LEAK_SUM t / C_I between updates; the model adds it
    # on its own, so it is taken out of each step before the fit
    updates = [dv + leak["I_LEAK_SUM"] * dt / c_i for dv, dt in steps]
    gain, v_rest = fit_update(peaks, updates)

    # delays: comparator (ramp over vth to cmpc), latch (cmpx to the old phase falling), dead time
    over = [a - b for a, b in zip(col["xc.ramp"], col["xc.vth"])]
    cmp_up = oscmeas.crossings(time, col["cmpc"], half, True)
    cmp_delays, latch_delays, dead = [], [], []
    for k, trip in enumerate(trips[:len(sel)]):
        start = sel[k - 1] if k else t_en
        cross = [t for t in oscmeas.crossings(time, over, 0.0, True) if start + 0.5e-6 < t < sel[k]]
        if cross:
            out = first_after(cmp_up, cross[-1], sel[k])
            if out is not None:
                cmp_delays.append(out - cross[-1])
        fall = first_after(falls, trip)
        rise = first_after(rises, fall) if fall is not None else None
        if fall is None or rise is None:
            raise ParamError(f"model_core: no phase edges after trip {k + 1}")
        latch_delays.append(fall - trip)
        dead.append(rise - fall)
    if len(cmp_delays) < 2:
        raise ParamError(f"model_core: the comparator switched in {len(cmp_delays)} halves; 2 needed")
    return {
        "VREF": vref,
        "C_T": c_t,
        "V_OS": v_rest - vref,
        "G_EFF": gain,
        "T_CMP": sum(cmp_delays) / len(cmp_delays) + sum(latch_delays) / len(latch_delays),
        "T_DEAD": sum(dead) / len(dead),
        "VTH_EN": interpolate(time, col["xc.vth"], t_en),
        "C_I": c_i,
        "ct_spread_pct": 100 * (max(q / v for q, v in zip(charges, peaks)) -
                                min(q / v for q, v in zip(charges, peaks))) / c_t,
    }


def write_svh(params, path, corner, runs):
    """model/params/CORNER.svh: the model's localparams, with a header that says how it was made."""
    missing = [name for name in ORDER if name not in params]
    if missing:
        raise ParamError(f"no {', '.join(missing)}")
    lines = [
        f"// SIMREL model parameters, corner {corner}. Generated by model/params.py from block runs",
        f"// ({runs}); do not edit: make model-params writes it again (make model-check, tt only).",
    ]
    for name in ORDER:
        value = params[name]
        if not math.isfinite(value):
            raise ParamError(f"{name} = {value} is not finite")
        lines.append(f"localparam real {name:<11} = {value:.9e};")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main(argv):
    """params.py DAC_LOG LEAK_LOG CORE_DAT IRAMP CORNER OUT.svh: the writer on its own."""
    if len(argv) != 7:
        print(main.__doc__, file=sys.stderr)
        return 2
    dac_log, leak_log, core_dat, iramp, corner, out = argv[1:]
    try:
        with open(dac_log) as handle:
            dac = read_values(handle.read(), DAC_NAMES, dac_log)
        with open(leak_log) as handle:
            leak = leak_params(read_values(handle.read(), LEAK_NAMES, leak_log))
        table = oscmeas.read_table(core_dat)
        params = {**dac_params(dac), **leak, **core_params(table, float(iramp), leak)}
        write_svh(params, out, corner, f"{dac_log}, {leak_log}, {core_dat}")
    except (OSError, ValueError, ParamError, oscmeas.MeasureError) as err:
        print(f"params: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
