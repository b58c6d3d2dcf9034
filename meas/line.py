"""Tuning curves, range and band overlap from the line bench."""

import csv
import os

import numpy as np

from meas.edges import MeasError, column, crossings, mean_over, read_wrdata, run

BANDS = 8
VC_LOW = 0.4
VC_MID = 0.9
VC_HIGH = 1.4
FLAT_TOLERANCE = 1e-3  # V of vc change allowed while one edge is in flight
INJECTED_SKEW = 20e-12
SKEW_TOLERANCE = 5e-12  # how far the skew seen at clk/clkb may sit from the injected 20 ps
SKEW_EDGES = 2  # last edges of each direction that are read
LEG_WINDOW = 0.5e-9  # each leg crosses this close to the differential crossing of its edge


def step_key(vc):
    return int(round(vc * 100))


def band_curve(path):
    """Delay of the last settled input edge on each vc step, as (vc, delay) sorted by vc."""
    data = read_wrdata(path)
    t = data["time"]
    vin = column(data, "vin", path)
    vout = column(data, "vout", path)
    vc = column(data, "vc", path)

    inputs = crossings(t, vin, 0.0, rising=True)
    if len(inputs) < 2:
        raise MeasError(f"{path}: too few input edges ({len(inputs)})")

    # The line passes every edge, so the n-th output edge after the first rising input edge
    # belongs to the n-th input edge even when the delay is longer than the clock period. Both
    # ends must sit at a real low level at that first edge, not on the balanced state of the
    # chain, and the record must end after the last output edge.
    first = inputs[0]
    if vin[t < first].min() > 0.5 * vin.min():
        raise MeasError(f"{path}: line input never low before its first rising edge")
    if np.interp(first, t, vout) > 0.5 * vout.min():
        raise MeasError(f"{path}: line output not low at the first rising input edge")
    outputs = crossings(t, vout, 0.0, rising=True)
    outputs = outputs[outputs > first]
    if len(outputs) < 1:
        raise MeasError(f"{path}: no output edge after the first input edge")
    if len(outputs) != len(inputs):
        raise MeasError(f"{path}: {len(inputs)} input edges but {len(outputs)} output edges")
    if np.any(outputs <= inputs):
        raise MeasError(f"{path}: an output edge comes before its input edge")

    # last flat edge of each step
    steps = {}
    counts = {}
    for start, stop in zip(inputs, outputs):
        inside = vc[(t > start) & (t < stop)]
        ends = np.interp([start, stop], t, vc)
        span = np.concatenate((ends, inside))
        if span.max() - span.min() > FLAT_TOLERANCE:
            continue
        key = step_key(ends[0])
        steps[key] = (ends[0], stop - start)
        counts[key] = counts.get(key, 0) + 1

    short = [key / 100 for key, count in counts.items() if count < 2]
    if short:
        raise MeasError(f"{path}: vc steps with fewer than two input edges: {short}")
    for level in (VC_LOW, VC_MID, VC_HIGH):
        if step_key(level) not in steps:
            raise MeasError(f"{path}: no settled step at vc = {level} V")

    keys = sorted(steps)
    levels = np.array([steps[key][0] for key in keys])
    delays = np.array([steps[key][1] for key in keys])
    if np.any(np.diff(delays) >= 0):
        raise MeasError(f"{path}: delay does not fall monotonically with vc")
    return levels, delays


def delay_at(curve, level):
    levels, delays = curve
    index = np.flatnonzero(np.array([step_key(v) for v in levels]) == step_key(level))
    return delays[index[0]]


def vc_for_delay(curve, delay):
    """Control voltage at which the curve reaches delay, extrapolated from the end segments."""
    levels, delays = curve
    if delay > delays[0]:
        first, second = 0, 1
    elif delay < delays[-1]:
        first, second = -2, -1
    else:
        return float(np.interp(delay, delays[::-1], levels[::-1]))
    slope = (delays[second] - delays[first]) / (levels[second] - levels[first])
    return levels[first] + (delay - delays[first]) / slope


def overlap_pct(fast, slow):
    """Overlap of two adjacent bands as a share of the control range, in percent."""
    on_fast = vc_for_delay(fast, delay_at(slow, VC_HIGH)) - VC_LOW
    on_slow = VC_HIGH - vc_for_delay(slow, delay_at(fast, VC_LOW))
    return 100 * min(on_fast, on_slow) / (VC_HIGH - VC_LOW)


def leg_edges(t, plus, minus, level):
    """Skew of the minus leg against the plus leg, minus time less plus time at level, for the
    last SKEW_EDGES rising and falling edges of plus - minus."""
    skews = {}
    for rising in (True, False):
        found = []
        for edge in crossings(t, plus - minus, 0.0, rising):
            ups = crossings(t, plus, level, rising)
            downs = crossings(t, minus, level, not rising)
            ups = ups[np.abs(ups - edge) < LEG_WINDOW]
            downs = downs[np.abs(downs - edge) < LEG_WINDOW]
            if len(ups) == 1 and len(downs) == 1:
                found.append(downs[0] - ups[0])
        if len(found) < SKEW_EDGES:
            name = "rising" if rising else "falling"
            raise MeasError(f"only {len(found)} clean {name} edges with both legs")
        skews[rising] = np.mean(found[-SKEW_EDGES:])
    return skews


def skew_record(path):
    """Leg skews at the line input (clk, clkb) and at t4, by edge direction."""
    data = read_wrdata(path)
    t = data["time"]
    clk, clkb = column(data, "clk", path), column(data, "clkb", path)
    tap_p, tap_n = column(data, "t4p", path), column(data, "t4n", path)
    vddl = column(data, "vddl", path)
    late = t > 0.5 * t[-1]
    if vddl[late].min() < 0.5:
        raise MeasError(f"{path}: vddl is {vddl[late].min():.3f} V, the line is not powered")
    middle = 0.5 * (clk[late].max() + clk[late].min())
    try:
        inputs = leg_edges(t, clk, clkb, middle)
        taps = leg_edges(t, tap_p, tap_n, 0.5 * vddl[late].mean())
    except MeasError as error:
        raise MeasError(f"{path}: {error}") from None
    return inputs, taps


def leg_skew(folder):
    """Skew left at t4 from a 20 ps leg skew injected at the line input, and the skew seen at
    the input itself, both against the run without it."""
    even_in, even_tap = skew_record(os.path.join(folder, "line_skew0.txt"))
    late_in, late_tap = skew_record(os.path.join(folder, "line_skew20.txt"))
    injected = [late_in[edge] - even_in[edge] for edge in (True, False)]
    for value in injected:
        if abs(value - INJECTED_SKEW) > SKEW_TOLERANCE:
            raise MeasError(f"skew injected at clk/clkb reads {value * 1e12:.1f} ps, not 20 ps")
    left = max(abs(late_tap[edge] - even_tap[edge]) for edge in (True, False))
    return min(injected), left


def powerdown_current(folder):
    """Mean current into the line_bias pin over the second half of the power-down run, which
    must have settled to within a tenth between its third and last quarters."""
    path = os.path.join(folder, "line_pdn.txt")
    data = read_wrdata(path)
    t = data["time"]
    current = column(data, "ibias", path)
    value = mean_over(t, current, 0.5 * t[-1], t[-1])
    third = mean_over(t, current, 0.5 * t[-1], 0.75 * t[-1])
    last = mean_over(t, current, 0.75 * t[-1], t[-1])
    if abs(third - last) > 0.1 * abs(last):
        raise MeasError(f"{path}: current still moving ({third:.3g} then {last:.3g} A)")
    if value < 0:
        raise MeasError(f"{path}: the line_bias pin gives current back ({value:.3g} A)")
    return value


def measure(folder):
    curves = [band_curve(os.path.join(folder, f"line_band{band}.txt")) for band in range(BANDS)]

    middle = [delay_at(curve, VC_MID) for curve in curves]
    for band in range(BANDS - 1):
        if middle[band + 1] <= middle[band]:
            raise MeasError(f"band {band + 1} is not slower than band {band} at vc = {VC_MID} V")

    low = [delay_at(curve, VC_LOW) for curve in curves]
    high = [delay_at(curve, VC_HIGH) for curve in curves]
    overlap = min(overlap_pct(curves[band], curves[band + 1]) for band in range(BANDS - 1))

    with open(os.path.join(folder, "line_curves.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vc_v", "delay_ns"])
        for band, (levels, delays) in enumerate(curves):
            for level, delay in zip(levels, delays):
                writer.writerow([band, f"{level:.4f}", f"{delay * 1e9:.6f}"])

    injected, left = leg_skew(folder)
    return [
        ("min_delay_ns", min(high) * 1e9),
        ("max_delay_ns", max(low) * 1e9),
        ("band_overlap_pct", max(overlap, -100.0)),
        ("tuning_ratio_min", min(l / h for l, h in zip(low, high))),
        ("band_step_max", max(middle[band + 1] / middle[band] for band in range(BANDS - 1))),
        ("leg_skew_in_ps", injected * 1e12),
        ("leg_skew_t4_ps", left * 1e12),
        ("pdn_current_ua", powerdown_current(folder) * 1e6),
    ]


def main(argv=None):
    return run(measure, "meas.line", argv)


if __name__ == "__main__":
    raise SystemExit(main())
