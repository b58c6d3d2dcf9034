"""Loop gain a cycle at the lock points, beta = |K_line| I_cp / C, from the line bench's tuning
curves, the model bench's pump tables and the lock vc of the loop bench's runs."""

import os
import re
import sys

import numpy as np

from meas.edges import MeasError, column, read_table, read_text, read_wrdata
from meas.k27 import read_curves
from meas.line import band_curve

SETTLED_PERIODS = 10  # last reference periods of a loop run averaged for the lock vc


def local_fit(levels, values, vc):
    """Value and slope at vc of the parabola through the three table points nearest vc."""
    levels = np.asarray(levels, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(levels) < 3:
        raise MeasError(f"{len(levels)} table points, need three or more")
    if not levels[0] <= vc <= levels[-1]:
        raise MeasError(f"vc {vc:.3f} V lies outside the table's {levels[0]:.2f} to {levels[-1]:.2f} V")
    nearest = np.sort(np.argsort(np.abs(levels - vc))[:3])
    fit = np.polyfit(levels[nearest], values[nearest], 2)
    return float(np.polyval(fit, vc)), float(np.polyval(np.polyder(fit), vc))


def lock_point(folder):
    """fref, band and settled vc of one loop bench run folder."""
    log = read_text(os.path.join(folder, "command.log"))
    found = re.search(r"fref ([0-9.eE+-]+) Hz, band (\d+)", log)
    if not found:
        raise MeasError(f"{folder}: command.log names no fref and band")
    fref, band = float(found.group(1)), int(found.group(2))

    path = os.path.join(folder, "loop.txt")
    data = read_wrdata(path)
    t = data["time"]
    vc = column(data, "vc", path)
    settled = t >= t[-1] - SETTLED_PERIODS / fref
    if t[-1] - t[0] < SETTLED_PERIODS / fref:
        raise MeasError(f"{path}: shorter than {SETTLED_PERIODS} reference periods")
    return fref, band, float(np.mean(vc[settled]))


def pump_current(model_folder, band, vc):
    """Mean of the static up and down currents in normal mode at vc, in A."""
    currents = []
    for side, sign in (("up", 1), ("dn", -1)):
        path = os.path.join(model_folder, f"pump_b{band}_{side}.txt")
        table = read_table(path, ["vc_v", "current"])
        if np.any(sign * table["current"] <= 0):
            raise MeasError(f"{path}: the {side} current has the wrong sign")
        value, _ = local_fit(table["vc_v"], sign * table["current"], vc)
        currents.append(value)
    return 0.5 * sum(currents) * 1e-6


def loop_cap(model_folder):
    """LOOP_CAP_FF of the model bench's tables, in F."""
    path = os.path.join(model_folder, "dll_tables.svh")
    found = re.search(r"LOOP_CAP_FF\s*=\s*([0-9.eE+-]+)", read_text(path))
    if not found:
        raise MeasError(f"{path}: no LOOP_CAP_FF")
    value = float(found.group(1)) * 1e-15
    if value <= 0:
        raise MeasError(f"{path}: LOOP_CAP_FF is not positive")
    return value


def band_reader(curves_path):
    """Band -> (vc, delay in ns) from a line_curves.csv, or from one band's record of a line run
    folder, so that a run whose post refused another band still gives the bands it measured."""
    if os.path.isdir(curves_path):
        def read(band):
            levels, delays = band_curve(os.path.join(curves_path, f"line_band{band}.txt"))
            return levels, delays * 1e9
        return read
    curves = read_curves(curves_path)
    return lambda band: curves[band]


def measure(curves_path, model_folder, loop_folders):
    curve_of = band_reader(curves_path)
    cap = loop_cap(model_folder)
    rows = []
    for folder in loop_folders:
        fref, band, vc = lock_point(folder)
        if not 0 <= band <= 7:
            raise MeasError(f"{folder}: band {band} is not 0 to 7")
        levels, delays = curve_of(band)
        delay, slope = local_fit(levels, delays * 1e-9, vc)
        if slope >= 0:
            raise MeasError(f"{curves_path}: band {band} does not fall with vc at {vc:.3f} V")
        current = pump_current(model_folder, band, vc)
        rows.append({
            "fref_mhz": fref * 1e-6,
            "band": band,
            "lock_vc_v": vc,
            "delay_ns": delay * 1e9,
            "k_line_ns_per_v": slope * 1e9,
            "pump_ua": current * 1e6,
            "cap_ff": cap * 1e15,
            "beta": abs(slope) * current / cap,
        })
    return rows


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    try:
        if len(args) < 3:
            raise MeasError("usage: python3 -m meas.beta CURVES.csv|LINE_FOLDER MODEL_FOLDER LOOP_FOLDER...")
        rows = measure(args[0], args[1], args[2:])
    except (MeasError, OSError, ValueError) as error:
        print(f"meas.beta: error: {error}", file=sys.stderr)
        return 1
    names = list(rows[0])
    print(",".join(names))
    for row in rows:
        print(",".join(str(row[name]) if name == "band" else f"{row[name]:.4g}" for name in names))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
