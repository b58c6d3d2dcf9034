"""k27 and band span from the 27 C tuning curves at the slow and fast process and supply corners."""

import csv
import sys

import numpy as np

from meas.edges import MeasError, format_figures

BANDS = 8
VC_CENTRE = 0.73


def read_curves(path):
    """Band -> (vc, delay) from a line_curves.csv that meas.line wrote."""
    curves = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["band", "vc_v", "delay_ns"]:
            raise MeasError(f"{path}: expected the columns band, vc_v, delay_ns")
        for row in reader:
            band = int(row["band"])
            curves.setdefault(band, []).append((float(row["vc_v"]), float(row["delay_ns"])))
    if sorted(curves) != list(range(BANDS)):
        raise MeasError(f"{path}: bands {sorted(curves)}, need 0 to {BANDS - 1}")
    result = {}
    for band, points in curves.items():
        levels, delays = np.array(sorted(points)).T
        if not levels[0] <= VC_CENTRE <= levels[-1]:
            raise MeasError(f"{path}: band {band} does not span vc = {VC_CENTRE} V")
        result[band] = (levels, delays)
    return result


def delay_at_centre(curve):
    levels, delays = curve
    return float(np.interp(VC_CENTRE, levels, delays))


def measure(slow_path, fast_path):
    slow = read_curves(slow_path)
    fast = read_curves(fast_path)
    ratios = [delay_at_centre(slow[band]) / delay_at_centre(fast[band]) for band in range(BANDS)]
    if min(ratios) <= 1:
        raise MeasError("the slow curves are not slower than the fast ones; check the argument order")
    span = [delay_at_centre(curves[BANDS - 1]) / delay_at_centre(curves[0]) for curves in (slow, fast)]
    return [
        ("k27", max(ratios)),
        ("k27_band0", ratios[0]),
        ("span_min", min(span)),
        ("band0_slow_ns", delay_at_centre(slow[0])),
        ("band7_fast_ns", delay_at_centre(fast[BANDS - 1])),
    ]


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    try:
        if len(args) != 2:
            raise MeasError("usage: python3 -m meas.k27 SLOW_CURVES.csv FAST_CURVES.csv")
        lines = format_figures(measure(*args))
    except (MeasError, OSError, ValueError) as error:
        print(f"meas.k27: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
