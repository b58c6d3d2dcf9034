"""Writes dll_tables.svh, the model's parameters for one corner, from block measurements."""

import csv
import math

import numpy as np

BANDS = 8
CODES = 64
PUMP_KINDS = ("main_up", "main_dn", "main_up_boost", "main_dn_boost", "late", "early", "late_boost",
              "early_boost", "off")
INCLUDE = "dll_tables.svh"


class TableError(Exception):
    """A table that the model cannot use."""


# Parameters that no block bench of the model measures. They set event timing only and are
# the same at every corner. The defaults of the measured ones let the model run the band search
# alone, where the pump is off and the comparator is not used.
FIXED = {
    "BUFFER_PS": (150.0, "receiver and replica buffer, which the phase buffers match"),
    "DIVIDER_PS": (300.0, "receiver to clk_div"),
    "COMPARATOR_PS": (500.0, "strobe to the comparator's latch output"),
    "WAKE_PS": (20000.0, "line bias start after pdn falls"),
    "REF_LOST_PS": (200000.0, "ref_monitor timeout, 100 to 300 ns in the architecture"),
    "LONG_CYCLES": (128, "cycles of pump on a delay past 1.5 periods before the guard fires"),
}

NOMINAL = {
    "LOOP_CAP_FF": (2000.0, "nominal, not measured"),
    "PRESET_OHM": (10000.0, "nominal, not measured"),
    "PULSE_T0_PS": (100.0, "nominal, not measured"),
    "RAMP_HIGH_UA": (100.0, "nominal, not measured"),
    "RAMP_LOW_UA": (25.0, "nominal, not measured"),
    "PULSE_UP_GAIN_HIGH": (1.0, "nominal, not measured"),
    "PULSE_DN_GAIN_HIGH": (1.0, "nominal, not measured"),
    "PULSE_UP_GAIN_LOW": (1.0, "nominal, not measured"),
    "PULSE_DN_GAIN_LOW": (1.0, "nominal, not measured"),
    "OFFSET_CHARGE_HIGH_FC": (0.0, "nominal, not measured"),
    "OFFSET_CHARGE_LOW_FC": (0.0, "nominal, not measured"),
    "RAMP_TOP_UA": (200.0, "nominal, not measured"),
    "PULSE_UP_GAIN_TOP": (1.0, "nominal, not measured"),
    "PULSE_DN_GAIN_TOP": (1.0, "nominal, not measured"),
    "OFFSET_CHARGE_TOP_FC": (0.0, "nominal, not measured"),
    "EXTRA_CHARGE_HIGH_FC": (0.0, "nominal, not measured"),
    "EXTRA_CHARGE_LOW_FC": (0.0, "nominal, not measured"),
    "EXTRA_CHARGE_TOP_FC": (0.0, "nominal, not measured"),
    "RAMP_MID_UA": (50.0, "nominal, not measured"),
    "PULSE_UP_GAIN_MID": (1.0, "nominal, not measured"),
    "PULSE_DN_GAIN_MID": (1.0, "nominal, not measured"),
    "OFFSET_CHARGE_MID_FC": (0.0, "nominal, not measured"),
    "EXTRA_CHARGE_MID_FC": (0.0, "nominal, not measured"),
    "SAMPLER_LATE_PS": (0.0, "nominal, not measured"),
    "SAMPLER_EARLY_PS": (0.0, "nominal, not measured"),
    "DECIDE_LATE_D0_PS": (100.0, "nominal, not measured"),
    "DECIDE_LATE_TAU_PS": (0.0, "nominal, not measured"),
    "DECIDE_EARLY_D0_PS": (100.0, "nominal, not measured"),
    "DECIDE_EARLY_TAU_PS": (0.0, "nominal, not measured"),
    "DECIDE_X_MIN_PS": (0.01, "nominal, not measured"),
    "DECIDE_X_MAX_PS": (12.0, "nominal, not measured"),
    "EXTRA_RISE_PS": (0.0, "nominal, not measured"),
    "EXTRA_FALL_PS": (0.0, "nominal, not measured"),
    "SAMPLER_PS": (100.0, "nominal, not measured"),
    "PULSE_DELAY_PS": (0.0, "nominal, not measured"),
    "COMPARATOR_OFFSET_V": (0.0, "nominal, not measured"),
    "BIAS_TAU1_PS": (0.0, "nominal, not measured"),
    "BIAS_TAU2_PS": (0.0, "nominal, not measured"),
}


def read_line_table(path):
    """Rows of a line_table CSV as {(temp, band): (vc levels, delays in ps)}, checked."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except FileNotFoundError:
        raise TableError(f"{path}: file not found") from None
    except (UnicodeDecodeError, csv.Error) as error:
        raise TableError(f"{path}: not a CSV table ({error})") from None
    if not rows:
        raise TableError(f"{path}: no rows")
    missing = {"band", "vc_v", "temp_c", "delay_ns"} - set(rows[0])
    if missing:
        raise TableError(f"{path}: missing column {', '.join(sorted(missing))}")

    curves = {}
    for number, row in enumerate(rows, 2):
        try:
            band, vc, temp, delay = int(row["band"]), float(row["vc_v"]), float(row["temp_c"]), float(row["delay_ns"])
        except (TypeError, ValueError):
            raise TableError(f"{path}:{number}: unreadable row {row}") from None
        if not all(math.isfinite(value) for value in (vc, temp, delay)):
            raise TableError(f"{path}:{number}: value not finite")
        if not 0 <= band < BANDS or delay <= 0:
            raise TableError(f"{path}:{number}: band {band} or delay {delay} out of range")
        curves.setdefault((temp, band), []).append((vc, delay * 1000.0))

    levels = None
    table = {}
    for key, points in sorted(curves.items()):
        points.sort()
        vcs = [vc for vc, _ in points]
        delays = [delay for _, delay in points]
        if len(vcs) < 3 or len(set(vcs)) != len(vcs):
            raise TableError(f"{path}: band {key[1]} at {key[0]:g} C needs three or more distinct vc levels")
        if levels is None:
            levels = vcs
        elif not np.allclose(vcs, levels, atol=1e-4):
            raise TableError(f"{path}: band {key[1]} at {key[0]:g} C has other vc levels than the rest")
        if np.any(np.diff(delays) >= 0):
            raise TableError(f"{path}: band {key[1]} at {key[0]:g} C does not fall with vc")
        table[key] = (vcs, delays)
    return table


def line_delay_ps(table, band, vc, temp):
    """The model's delay for one band, vc and table temperature, for the Python side of the benches.
    Matches dll_analog: Fritsch-Carlson Hermite curves in ln(delay), straight past the ends."""
    levels, delays = table[(temp, band)]
    x = np.asarray(levels)
    y = np.log(delays)
    slopes = hermite_slopes(x, y)
    if vc <= x[0]:
        return float(np.exp(y[0] + slopes[0] * (vc - x[0])))
    if vc >= x[-1]:
        return float(np.exp(y[-1] + slopes[-1] * (vc - x[-1])))
    k = int(np.searchsorted(x, vc) - 1)
    h = x[k + 1] - x[k]
    t = (vc - x[k]) / h
    value = ((2 * t ** 3 - 3 * t ** 2 + 1) * y[k] + (t ** 3 - 2 * t ** 2 + t) * h * slopes[k] +
             (-2 * t ** 3 + 3 * t ** 2) * y[k + 1] + (t ** 3 - t ** 2) * h * slopes[k + 1])
    return float(np.exp(value))


def hermite_slopes(x, y):
    h = np.diff(x)
    d = np.diff(y) / h
    slopes = np.zeros(len(x))
    for k in range(1, len(x) - 1):
        if d[k - 1] * d[k] > 0:
            slopes[k] = 3 * (h[k - 1] + h[k]) / ((2 * h[k] + h[k - 1]) / d[k - 1] + (h[k] + 2 * h[k - 1]) / d[k])

    def end(h0, h1, d0, d1):
        s = ((2 * h0 + h1) * d0 - h0 * d1) / (h0 + h1)
        if s * d0 <= 0:
            return 0.0
        if d0 * d1 <= 0 and s * s > 9 * d0 * d0:
            return 3 * d0
        return s

    slopes[0] = end(h[0], h[1], d[0], d[1])
    slopes[-1] = end(h[-1], h[-2], d[-1], d[-2])
    return slopes


def vc_for_delay(table, band, temp, delay_ps):
    """Control voltage at which the model's curve reaches delay_ps, by bisection over 0.3 to 1.6 V."""
    low, high = 0.3, 1.6

    # A curve whose end slope comes out at zero is flat past that end level, where every vc gives
    # the end's delay. Search only up to the end level then, so that the end's own delay is found
    # on the table and not at the far end of the flat part.
    levels, delays = table[(temp, band)]
    slopes = hermite_slopes(np.asarray(levels), np.log(delays))
    if slopes[0] == 0.0:
        low = max(low, levels[0])
    if slopes[-1] == 0.0:
        high = min(high, levels[-1])

    # An end's own delay, handed back through a frequency, may differ from it in the last digit.
    if not line_delay_ps(table, band, high, temp) * (1 - 1e-12) <= delay_ps <= \
            line_delay_ps(table, band, low, temp) * (1 + 1e-12):
        return None
    for _ in range(60):
        middle = 0.5 * (low + high)
        if line_delay_ps(table, band, middle, temp) > delay_ps:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def _real(value):
    value = float(value)
    if not math.isfinite(value):
        raise TableError(f"parameter value {value} is not finite")
    text = f"{value:.9g}"
    return text if any(mark in text for mark in ".en") else text + ".0"


def render(line, vdd, source, measured=None, pump=None, dac_levels=None):
    """Text of dll_tables.svh. line is read_line_table's result, pump {kind: [[uA] * levels] * 8}
    with a "vc" grid, measured {NAME: (value, note)} for the parameters in NOMINAL."""
    temps = sorted({temp for temp, _ in line})
    levels = next(iter(line.values()))[0]
    parameters = dict(NOMINAL) | (measured or {})
    unknown = set(parameters) - set(NOMINAL)
    if unknown:
        raise TableError(f"unknown parameters {', '.join(sorted(unknown))}")
    if pump is None:
        pump = {"vc": [0.0, vdd]} | {kind: [[0.0, 0.0]] * BANDS for kind in PUMP_KINDS}
    if dac_levels is None:
        dac_levels = [code * vdd / CODES for code in range(CODES)]
    if len(dac_levels) != CODES:
        raise TableError(f"{len(dac_levels)} DAC levels, need {CODES}")
    for kind in PUMP_KINDS:
        if len(pump[kind]) != BANDS or any(len(row) != len(pump["vc"]) for row in pump[kind]):
            raise TableError(f"pump table {kind} is not {BANDS} bands by {len(pump['vc'])} levels")

    lines = [f"// Generated by model/tables.py from {source}. Do not edit.",
             f"localparam int LINE_TEMPS = {len(temps)};",
             f"localparam int LINE_LEVELS = {len(levels)};",
             f"localparam int PUMP_LEVELS = {len(pump['vc'])};"]
    lines += [f"localparam int PUMP_{kind.upper()} = {index};" for index, kind in enumerate(PUMP_KINDS)]
    lines.append(f"localparam real VDD_V = {_real(vdd)};")
    for name, (value, note) in list(parameters.items()) + list(FIXED.items()):
        kind = "int" if isinstance(value, int) and not isinstance(value, bool) else "real"
        text = str(value) if kind == "int" else _real(value)
        lines.append(f"localparam {kind} {name} = {text};  // {note}")
    lines += ["",
              "real line_temp [0:LINE_TEMPS-1];",
              "real line_vc [0:LINE_LEVELS-1];",
              "real line_ps [0:LINE_TEMPS-1][0:7][0:LINE_LEVELS-1];",
              "bit  line_known [0:LINE_TEMPS-1][0:7];",
              "real pump_vc [0:PUMP_LEVELS-1];",
              f"real pump_ua [0:{len(PUMP_KINDS) - 1}][0:7][0:PUMP_LEVELS-1];",
              f"real dac_level_v [0:{CODES - 1}];",
              "",
              "task automatic load_tables();"]
    body = []
    for index, temp in enumerate(temps):
        body.append(f"line_temp[{index}] = {_real(temp)};")
    for index, level in enumerate(levels):
        body.append(f"line_vc[{index}] = {_real(level)};")
    for t, temp in enumerate(temps):
        for band in range(BANDS):
            known = (temp, band) in line
            body.append(f"line_known[{t}][{band}] = {int(known)};")
            delays = line[(temp, band)][1] if known else [1.0] * len(levels)
            body += [f"line_ps[{t}][{band}][{k}] = {_real(delay)};" for k, delay in enumerate(delays)]
    for index, level in enumerate(pump["vc"]):
        body.append(f"pump_vc[{index}] = {_real(level)};")
    for kind_index, kind in enumerate(PUMP_KINDS):
        for band in range(BANDS):
            body += [f"pump_ua[{kind_index}][{band}][{k}] = {_real(value)};"
                     for k, value in enumerate(pump[kind][band])]
    body += [f"dac_level_v[{code}] = {_real(level)};" for code, level in enumerate(dac_levels)]
    lines += ["    " + line for line in body]
    lines += ["endtask", ""]
    return "\n".join(lines)


def main(argv=None):
    """python3 -m model.tables --run FOLDER --out FILE [--source TEXT]: dll_tables.svh again from the
    files that a model bench run left in its folder."""
    import argparse
    import sys
    from pathlib import Path

    from meas.edges import MeasError
    from model import bench

    parser = argparse.ArgumentParser(prog="model.tables", description="dll_tables.svh from a model bench run folder")
    parser.add_argument("--run", required=True, help="the model bench's run folder (spec/model/CORNER)")
    parser.add_argument("--out", required=True, help="include file to write")
    parser.add_argument("--source", help="what the first line names as the run (default: the folder)")
    args = parser.parse_args(argv)
    try:
        corner, line = bench.corner_from_run(Path(args.run))
        source = args.source or f"the model bench run in {args.run}"
        Path(args.out).write_text(corner.include(source, line))
    except (TableError, MeasError, OSError) as error:
        print(f"model.tables: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
