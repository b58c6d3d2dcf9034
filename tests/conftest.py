"""Shared helpers for the measurement tests."""

import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "meas")
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)


def write_wrdata_file(path, columns):
    """Write columns (time first) in the layout of ngspice wrdata with wr_singlescale and wr_vecnames."""
    names = list(columns)
    table = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    with open(path, "w") as handle:
        handle.write(" " + " ".join(name.ljust(15) for name in names) + "\n")
        for row in table:
            handle.write("".join(f"{value: .8e} " for value in row) + "\n")


def square_points(rises, falls, low, high, edge):
    """Breakpoints of a trapezoid wave whose mid-level crossings fall exactly at rises and falls."""
    events = sorted([(time, True) for time in rises] + [(time, False) for time in falls])
    times, values = [], []
    for time, rising in events:
        times += [time - edge / 2, time + edge / 2]
        values += [low, high] if rising else [high, low]
    return np.array(times), np.array(values)


def merge_signals(signals, stop, start=0.0):
    """Sample piecewise-linear signals, each (times, values) or a constant, on one time axis."""
    grid = {start, stop}
    for signal in signals.values():
        if isinstance(signal, tuple):
            grid.update(signal[0][(signal[0] > start) & (signal[0] < stop)].tolist())
    time = np.unique([float(f"{value:.8e}") for value in grid])
    columns = {"time": time}
    for name, signal in signals.items():
        if isinstance(signal, tuple):
            columns[name] = np.interp(time, *signal)
        else:
            columns[name] = np.full(len(time), float(signal))
    return columns


def run_module(module, *args, env=None):
    environment = dict(os.environ, PYTHONPATH=ROOT)
    environment.pop("SIGNOFF_DIR", None)
    environment.update(env or {})
    return subprocess.run([sys.executable, "-m", module, *args], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def figure_lines(text):
    return [line for line in text.splitlines() if " = " in line]
