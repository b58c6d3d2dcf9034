"""Short line against the whole sixteen-cell line, same edges and loads, at the bench's corner.

Run from a command bench: python3 -m model.line_check
"""

import sys

from meas.edges import MeasError
from model import line_table
from model.spice import Bench, SpiceError

BANDS = (0, 3, 7)
CODE = 26


def compare(short, full):
    """Rows of (band, vc, short ns, full ns, error %) and the largest error magnitude in %."""
    full_delay = {(band, round(vc, 5)): delay for band, vc, _, delay in full}
    rows = []
    for band, vc, _, delay in short:
        key = (band, round(vc, 5))
        if key not in full_delay:
            raise MeasError(f"band {band} at {vc:g} V has no whole-line point")
        rows.append((band, vc, delay, full_delay[key], 100.0 * (delay / full_delay[key] - 1.0)))
    if len(rows) != len(full):
        raise MeasError(f"{len(rows)} short-line points against {len(full)} whole-line points")
    return rows, max(abs(row[4]) for row in rows)


def main():
    try:
        bench = Bench()
        levels = [0.4, round(CODE * bench.vdd / 64, 5), 0.9, 1.4]
        short = line_table.measure(bench, [bench.temp], bands=BANDS, levels=levels, name="short")
        full = line_table.measure(bench, [bench.temp], bands=BANDS, levels=levels, full=True, name="full")
        rows, worst = compare(short, full)
    except (SpiceError, MeasError, OSError) as error:
        print(f"model.line_check: error: {error}", file=sys.stderr)
        return 1
    for band, vc, short_delay, full_delay, error in rows:
        print(f"band {band}, vc {vc:.4f} V: short {short_delay:.4f} ns, whole {full_delay:.4f} ns, {error:+.2f} %",
              file=sys.stderr)
    print(f"short_line_error_pct = {worst:.4g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
