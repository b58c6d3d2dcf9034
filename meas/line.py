"""Tuning curves, range and band overlap from the line bench."""

import csv
import os

import numpy as np

from meas.edges import MeasError, column, crossings, read_wrdata, run

BANDS = 8
VC_LOW = 0.4
VC_MID = 0.9
VC_HIGH = 1.4
FLAT_TOLERANCE = 1e-3  # V of vc change allowed while one edge is in flight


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
    outputs = crossings(t, vout, 0.0, rising=True)
    if len(inputs) < 2 or len(outputs) < 1:
        raise MeasError(f"{path}: too few edges ({len(inputs)} in, {len(outputs)} out)")

    # The line passes every edge, so the n-th output edge belongs to the n-th input edge even
    # when the delay is longer than the clock period. Both ends must start low and the record
    # must end after the last output edge for that.
    if vin[0] > 0.5 * vin.min() or vout[0] > 0.5 * vout.min():
        raise MeasError(f"{path}: line input or output does not start low")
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

    return [
        ("min_delay_ns", min(high) * 1e9),
        ("max_delay_ns", max(low) * 1e9),
        ("band_overlap_pct", max(overlap, -100.0)),
        ("tuning_ratio_min", min(l / h for l, h in zip(low, high))),
        ("band_step_max", max(middle[band + 1] / middle[band] for band in range(BANDS - 1))),
    ]


def main(argv=None):
    return run(measure, "meas.line", argv)


if __name__ == "__main__":
    raise SystemExit(main())
