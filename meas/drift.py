"""Lock control voltage over temperature on the band chosen at 27 C, from the drift bench."""

import csv
import math
import os
import re
import sys

import numpy as np

from meas.edges import MeasError, read_text, run

FREQUENCIES = (250e6, 500e6)
TEMPERATURES = (-40.0, 27.0, 125.0)
SEARCH_TEMP = 27.0
COLUMNS = ("band", "vc_v", "temp_c", "delay_ns")
TABLES = ("line_table.csv", "line_table_ends.csv")

# A segment whose delay falls by less than 10 % of one period a volt counts as flat. The lock
# point is read only where the segments around it fall faster than that.
MIN_FALL_PER_V = 0.10


class OutsideTable(MeasError):
    """One period lies beyond the table's delays at one end of the control range."""

    def __init__(self, message, side):
        super().__init__(message)
        self.side = side


def read_line_table(path):
    """Curves D(vc) of the table, keyed by (band, temp), each sorted by vc."""
    rows = list(csv.reader(read_text(path).splitlines()))
    rows = [row for row in rows if any(field.strip() for field in row)]
    if not rows or tuple(field.strip() for field in rows[0]) != COLUMNS:
        raise MeasError(f"{path}: header must be {','.join(COLUMNS)}")

    curves = {}
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(COLUMNS):
            raise MeasError(f"{path}:{number}: {len(row)} fields, expected {len(COLUMNS)}")
        try:
            band, vc, temp, delay = (float(field) for field in row)
        except ValueError:
            raise MeasError(f"{path}:{number}: non-numeric field") from None
        if not all(math.isfinite(value) for value in (band, vc, temp, delay)):
            raise MeasError(f"{path}:{number}: non-finite field")
        if not band.is_integer() or not 0 <= band <= 7 or delay <= 0:
            raise MeasError(f"{path}:{number}: band {band:g} or delay {delay:g} ns out of range")
        curves.setdefault((int(band), temp), []).append((vc, delay * 1e-9))
    if not curves:
        raise MeasError(f"{path}: no data rows")

    table = {}
    for key, points in curves.items():
        points.sort()
        levels = np.array([vc for vc, _ in points])
        if len(levels) < 2 or np.any(np.diff(levels) <= 0):
            raise MeasError(f"{path}: band {key[0]} at {key[1]:g} C needs two or more distinct vc points")
        table[key] = (levels, np.array([delay for _, delay in points]))
    return table


def lock_vc(levels, delays, target, where="curve"):
    """Control voltage at which the curve's delay equals target, by linear interpolation between
    the table's points. A target outside the curve's delays is an error, never a clipped value,
    and so is a curve that is flat or rising on the segment of the crossing or next to it."""
    above = delays - target
    if np.all(above > 0):
        raise OutsideTable(f"{where}: one period ({target * 1e9:.4g} ns) lies below the table's shortest "
                           f"delay {delays.min() * 1e9:.4g} ns, so the lock vc is above {levels[-1]:.3f} V",
                           "above")
    if np.all(above < 0):
        raise OutsideTable(f"{where}: one period ({target * 1e9:.4g} ns) lies above the table's longest "
                           f"delay {delays.max() * 1e9:.4g} ns, so the lock vc is below {levels[0]:.3f} V",
                           "below")
    signs = np.sign(above)
    changes = [index for index in range(len(signs) - 1) if signs[index] * signs[index + 1] < 0]
    exact = [index for index in range(len(signs)) if signs[index] == 0]
    if len(changes) + len(exact) != 1:
        raise MeasError(f"{where}: the delay meets one period {len(changes) + len(exact)} times")
    if exact:
        low, high = exact[0] - 1, exact[0]
    else:
        low, high = changes[0] - 1, changes[0] + 1
    check_falling(levels, delays, target, range(max(low, 0), min(high, len(levels) - 2) + 1), where)
    if exact:
        return float(levels[exact[0]])
    first = changes[0]
    weight = above[first] / (above[first] - above[first + 1])
    return float(levels[first] + weight * (levels[first + 1] - levels[first]))


def check_falling(levels, delays, target, segments, where):
    """The delay must fall on every given segment, by MIN_FALL_PER_V of one period a volt or more.
    A flat or rising stretch elsewhere in the curve is left alone."""
    for index in segments:
        fall = (delays[index] - delays[index + 1]) / (levels[index + 1] - levels[index]) / target
        if fall < MIN_FALL_PER_V:
            raise MeasError(f"{where}: the delay falls {fall * 100:.1f} % of one period a volt from "
                            f"{levels[index]:.3f} to {levels[index + 1]:.3f} V, at the lock point, "
                            f"against {MIN_FALL_PER_V * 100:.0f} % or more")


def read_search(path):
    """Band and cal_fail that model.search printed."""
    text = read_text(path)
    values = dict(re.findall(r"^\s*(band|code|cal_fail)\s*=\s*(-?\d+)\s*$", text, re.M))
    missing = [name for name in ("band", "code", "cal_fail") if name not in values]
    if missing:
        raise MeasError(f"{path}: no {', '.join(missing)} in the search's output")
    band, code, cal_fail = (int(values[name]) for name in ("band", "code", "cal_fail"))
    if cal_fail not in (0, 1) or not 0 <= band <= 7 or not 0 <= code <= 63:
        raise MeasError(f"{path}: band {band}, code {code} or cal_fail {cal_fail} out of range")
    return band, cal_fail


def search_file(fref):
    return f"search_{fref / 1e6:.0f}mhz.txt"


def rail_for(side):
    """Rail at which a point outside the table is given: vss when the lock vc lies below the
    table, vdd when it lies above, so that the drift rows fail."""
    if side == "below":
        return 0.0
    try:
        supply = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise MeasError("a lock vc lies above the table and SIGNOFF_VDD gives no supply to place it at") from None
    if not math.isfinite(supply) or supply <= 0:
        raise MeasError(f"SIGNOFF_VDD {supply:g} is not a supply")
    return supply


def measure(folder):
    table = {}
    for name in TABLES:
        part = read_line_table(os.path.join(folder, name))
        repeated = set(part) & set(table)
        if repeated:
            band, temp = sorted(repeated)[0]
            raise MeasError(f"{name}: band {band} at {temp:g} C is in two tables")
        table.update(part)
    figures = []
    locks = []
    outside = 0
    for fref in FREQUENCIES:
        band, cal_fail = read_search(os.path.join(folder, search_file(fref)))
        if cal_fail:
            raise MeasError(f"the band search at {fref / 1e6:.0f} MHz and {SEARCH_TEMP:g} C failed calibration")
        figures.append((f"band_{fref / 1e6:.0f}mhz", band))
        for temp in TEMPERATURES:
            if (band, temp) not in table:
                raise MeasError(f"the table has no band {band} at {temp:g} C")
            levels, delays = table[(band, temp)]
            where = f"band {band} at {temp:g} C and {fref / 1e6:.0f} MHz"

            # A real miss of the line still gives a figure, one that fails its row.
            try:
                vc = lock_vc(levels, delays, 1 / fref, where)
            except OutsideTable as miss:
                vc = rail_for(miss.side)
                outside += 1
                print(f"meas.drift: {miss}; this point is given as {vc:g} V", file=sys.stderr)
            locks.append(vc)
            figures.append((f"vc_{fref / 1e6:.0f}mhz_{'m' if temp < 0 else ''}{abs(temp):.0f}c_v", vc))
    return [("vc_min_v", min(locks)), ("vc_max_v", max(locks)), ("points_outside", outside)] + figures


def main(argv=None):
    return run(measure, "meas.drift", argv)


if __name__ == "__main__":
    raise SystemExit(main())
