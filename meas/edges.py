"""Readers, edge finding and the command-line wrapper shared by the measurements."""

import math
import os
import sys

import numpy as np


class MeasError(Exception):
    """An input that cannot give a trustworthy figure."""


# Readers

def _parse_rows(path, lines, width):
    rows = []
    for number, line in lines:
        fields = line.split()
        if len(fields) != width:
            raise MeasError(f"{path}:{number}: {len(fields)} fields, header has {width}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasError(f"{path}:{number}: non-numeric field in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasError(f"{path}:{number}: NaN or infinite value")
        rows.append(values)
    if not rows:
        raise MeasError(f"{path}: no data rows")
    return np.array(rows, dtype=float)


def read_text(path, missing="file not found"):
    """The whole of an ASCII file, or a MeasError that says why it can't be read."""
    try:
        with open(path, encoding="ascii") as handle:
            return handle.read()
    except FileNotFoundError:
        raise MeasError(f"{path}: {missing}") from None
    except UnicodeDecodeError:
        raise MeasError(f"{path}: not a text file") from None


def _read_lines(path):
    text = read_text(path)
    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasError(f"{path}: empty file")
    return lines


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    lines = _read_lines(path)
    names = lines[0][1].split()
    if not names or names[0] != "time":
        raise MeasError(f"{path}: header must start with 'time' (set wr_singlescale and wr_vecnames)")
    if len(set(names)) != len(names):
        raise MeasError(f"{path}: repeated column name in header")
    table = _parse_rows(path, lines[1:], len(names))
    # wrdata prints 9 digits, so two very close time points late in a long run can print
    # alike. Keep the later row of such a pair and reject only time that runs backwards.
    step = np.diff(table[:, 0])
    if np.any(step < 0):
        raise MeasError(f"{path}: time runs backwards")
    table = table[np.append(step > 0, True)]
    if len(table) < 2:
        raise MeasError(f"{path}: fewer than two time points")
    return {name: table[:, index] for index, name in enumerate(names)}


def read_table(path, columns):
    """Read a whitespace table with a header line and return the named columns."""
    lines = _read_lines(path)
    names = lines[0][1].split()
    missing = [name for name in columns if name not in names]
    if missing:
        raise MeasError(f"{path}: missing column {', '.join(missing)}")
    if len(set(names)) != len(names):
        raise MeasError(f"{path}: repeated column name in header")
    table = _parse_rows(path, lines[1:], len(names))
    return {name: table[:, names.index(name)] for name in columns}


def column(data, name, source="input"):
    """Column by name, accepting the v(name) spelling that wrdata gives node voltages."""
    for key in (name, f"v({name})"):
        if key in data:
            return data[key]
    raise MeasError(f"{source}: missing column {name} (have {', '.join(data)})")


# Edges

def crossings(t, v, level, rising):
    """Linearly interpolated times where v crosses level in the given direction."""
    t = np.asarray(t, dtype=float)
    above = np.asarray(v, dtype=float) - level
    high = above >= 0
    if rising:
        index = np.flatnonzero(~high[:-1] & high[1:])
    else:
        index = np.flatnonzero(high[:-1] & ~high[1:])
    before, after = above[index], above[index + 1]
    return t[index] + (t[index + 1] - t[index]) * (-before) / (after - before)


def duty_cycles(t, v, level):
    """Duty of each whole cycle, rising edge to rising edge, as a fraction."""
    rises = crossings(t, v, level, rising=True)
    falls = crossings(t, v, level, rising=False)
    duties = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if len(inside) != 1:
            raise MeasError(f"cycle at {start:.4g} s has {len(inside)} falling edges")
        duties.append((inside[0] - start) / (stop - start))
    return np.array(duties)


def mean_over(t, v, start, stop):
    """Time-weighted mean of v over [start, stop], for unevenly spaced samples."""
    if not t[0] <= start < stop <= t[-1]:
        raise MeasError(f"averaging window {start:.4g} to {stop:.4g} s lies outside the record")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return area / (stop - start)


# Command line

def run_folder(args):
    if len(args) > 1:
        raise MeasError(f"expected at most one folder argument, got {len(args)}")
    folder = args[0] if args else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasError("no run folder given and SIGNOFF_DIR is not set")
    if not os.path.isdir(folder):
        raise MeasError(f"{folder}: not a folder")
    return folder


def format_figures(figures):
    lines = []
    for name, value in figures:
        value = float(value)
        if not math.isfinite(value):
            raise MeasError(f"{name} is not a finite number")
        text = str(int(value)) if value.is_integer() and abs(value) < 1e15 else f"{value:.6g}"
        lines.append(f"{name} = {text}")
    return lines


def run(measure, program, argv=None):
    """Run measure(folder) and print its figures, or nothing and exit 1 on any fault."""
    args = sys.argv[1:] if argv is None else argv
    try:
        lines = format_figures(measure(run_folder(args)))
    except (MeasError, OSError, ValueError) as error:
        print(f"{program}: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0
