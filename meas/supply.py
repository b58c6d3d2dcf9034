"""Deterministic jitter of the last phase under a supply tone, from the supply bench."""

import math
import os

import numpy as np

from meas.edges import MeasError, column, crossings, read_text, read_wrdata, run
from meas.spacing import parse_search

MIN_EDGES = 12
TREND_ORDER = 2


def parse_tone(path):
    """Tone start, window and cycles per tone period from the line the supply deck writes."""
    text = read_text(path, missing="file not found (the tone window never ran)")
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) != 1 or len(lines[0]) != 5 or lines[0][0] != "tone":
        raise MeasError(f"{path}: expected one line 'tone ON START STOP CYCLES'")
    try:
        on, start, stop, cycles = map(float, lines[0][1:])
    except ValueError:
        raise MeasError(f"{path}: non-numeric field") from None
    if not all(math.isfinite(value) for value in (on, start, stop, cycles)):
        raise MeasError(f"{path}: non-finite field")
    if not (on <= start < stop) or cycles < 2 or not float(cycles).is_integer():
        raise MeasError(f"{path}: garbled tone window")
    return {"on": on, "start": start, "stop": stop, "cycles": int(cycles)}


def edge_offsets(reference, last, period):
    """Time of the last phase after each reference edge, taking for every edge the phase edge
    nearest to the common offset so that no edge wraps into the next cycle."""
    angles = []
    for edge in reference:
        later = last[last >= edge]
        if not len(later):
            raise MeasError(f"no phase15 edge after the reference edge at {edge * 1e9:.3f} ns")
        angles.append(2 * np.pi * ((later[0] - edge) % period) / period)
    centre = (np.angle(np.mean(np.exp(1j * np.array(angles)))) % (2 * np.pi)) * period / (2 * np.pi)

    offsets = []
    for edge in reference:
        aim = edge + centre
        near = last[np.abs(last - aim) <= period / 2]
        if not len(near):
            raise MeasError(f"no phase15 edge within half a period of {aim * 1e9:.3f} ns")
        offsets.append(near[np.argmin(np.abs(near - aim))] - edge)
    return np.array(offsets)


def tone_pattern(offsets, cycles):
    """Split the offsets into a smooth trend (a quadratic over the window) and a pattern that repeats
    every tone period. Returns the pattern at each cycle of one tone period, the trend and the
    residual."""
    count = len(offsets)
    index = np.arange(count)
    x = (index - (count - 1) / 2) / count
    columns = [x ** power for power in range(TREND_ORDER + 1)]
    for harmonic in range(1, cycles // 2 + 1):
        phase = 2 * np.pi * harmonic * index / cycles
        columns.append(np.cos(phase))
        if 2 * harmonic != cycles:
            columns.append(np.sin(phase))
    basis = np.column_stack(columns)
    if np.linalg.matrix_rank(basis) < basis.shape[1]:
        raise MeasError(f"{count} edges are too few to separate the trend from the tone")
    solution, *_ = np.linalg.lstsq(basis, offsets, rcond=None)
    trend = basis[:, :TREND_ORDER + 1] @ solution[:TREND_ORDER + 1]
    periodic = basis[:, TREND_ORDER + 1:] @ solution[TREND_ORDER + 1:]
    residual = offsets - trend - periodic
    return periodic[:cycles], trend, residual


def measure(folder):
    search = parse_search(os.path.join(folder, "search.log"))
    period = search["period"]
    tone = parse_tone(os.path.join(folder, "tone.log"))
    path = os.path.join(folder, "supply.txt")
    data = read_wrdata(path)
    t = data["time"]
    if t[-1] < tone["stop"]:
        raise MeasError(f"{path}: record ends at {t[-1]:.4g} s, before the tone window ends")

    threshold = np.median(column(data, "vdd", path)) / 2
    if not threshold > 0:
        raise MeasError(f"{path}: vdd column is not a positive supply")
    reference = crossings(t, column(data, "refd", path), 0.0, rising=True)
    reference = reference[(reference >= tone["start"]) & (reference < tone["stop"] - period / 2)]
    if len(reference) < MIN_EDGES:
        raise MeasError(f"{path}: {len(reference)} reference edges in the tone window, need {MIN_EDGES}")
    spacing = np.diff(reference)
    if np.max(np.abs(spacing - period)) > 0.01 * period:
        raise MeasError(f"{path}: reference edges are not one period apart")

    last = crossings(t, column(data, "phase15", path), threshold, rising=True)
    offsets = edge_offsets(reference, last, period)
    pattern, trend, residual = tone_pattern(offsets, tone["cycles"])

    return [
        ("dj_pp_ps", float(np.ptp(pattern)) * 1e12),
        ("trend_ps", float(np.ptp(trend)) * 1e12),
        ("residual_rms_ps", float(np.sqrt(np.mean(residual ** 2))) * 1e12),
        ("edges", len(offsets)),
        ("vc_v", search["reads"][-1]["vc"]),
        ("band", int(search["reads"][-1]["band"])),
    ]


def main(argv=None):
    return run(measure, "meas.supply", argv)


if __name__ == "__main__":
    raise SystemExit(main())
