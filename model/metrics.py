"""Figures from per-cycle records of the loop: lock time, two-period locks and loop bandwidth."""

import math

import numpy as np

TOLERANCE_PS = 15.0
HOLD_CYCLES = 40
FIT_FLOOR_PS = 4.0


class MetricError(Exception):
    """A record from which the figure cannot be read."""


def _check(cycles, errors, ratios=None):
    cycles = np.asarray(cycles, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if len(cycles) == 0 or len(cycles) != len(errors) or (ratios is not None and len(ratios) != len(cycles)):
        raise MetricError("empty record, or columns of unequal length")
    if not np.all(np.isfinite(errors)) or np.any(np.diff(cycles) <= 0):
        raise MetricError("non-finite error or cycles out of order")
    return cycles, errors


def lock_cycle(cycles, errors, ratios, tolerance=TOLERANCE_PS, hold=HOLD_CYCLES):
    """First cycle from which every later edge lies within tolerance of the reference edge with the
    line near one period, or None when the record does not end with hold such cycles."""
    cycles, errors = _check(cycles, errors, ratios)
    good = (np.abs(errors) <= tolerance) & (np.abs(np.asarray(ratios, dtype=float) - 1.0) < 0.5)
    if not good[-1]:
        return None
    bad = np.flatnonzero(~good)
    first = 0 if len(bad) == 0 else bad[-1] + 1
    if cycles[-1] - cycles[first] + 1 < hold:
        return None
    return float(cycles[first])


def two_period_lock(ratios, errors, last=HOLD_CYCLES, tolerance=TOLERANCE_PS):
    """True when the record ends settled with the line near two periods."""
    ratios = np.asarray(ratios, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if len(ratios) < last or len(errors) != len(ratios):
        raise MetricError(f"a record of {len(ratios)} cycles is shorter than the {last} it is judged on")
    tail_ratio, tail_error = ratios[-last:], errors[-last:]
    return bool(np.all(np.abs(tail_ratio - 2.0) < 0.25) and np.all(np.abs(tail_error) <= tolerance))


def decay_ratio(errors, floor=FIT_FLOOR_PS):
    """Per-cycle ratio r of an error that decays as r**n after a step, fitted to ln|e| until the
    error first falls below floor or changes sign. The correction reaches the line a cycle late, so
    the first edges can hold the whole step: the fit starts at the last of the first four edges
    within 5 % of the largest of them."""
    errors = np.asarray(errors, dtype=float)
    if len(errors) < 4 or not np.all(np.isfinite(errors)):
        raise MetricError("too few or non-finite errors after the step")
    first = np.abs(errors[:4])
    start = int(np.flatnonzero(first >= 0.95 * first.max())[-1])
    sign = np.sign(errors[start])
    if abs(errors[start]) <= floor:
        raise MetricError(f"the step response peaks at {errors[start]:.3g} ps, within the {floor} ps floor")
    tail = errors[start:]
    below = np.flatnonzero((np.abs(tail) < floor) | (np.sign(tail) != sign))
    stop = below[0] if len(below) else len(tail)
    if stop < 3:
        raise MetricError(f"only {stop} edges above the {floor} ps floor after the step")
    slope = np.polyfit(np.arange(stop), np.log(np.abs(tail[:stop])), 1)[0]
    return float(math.exp(slope))


def bandwidth_fraction(ratio):
    """-3 dB bandwidth over the reference frequency of a sampled first-order loop whose error falls
    by ratio each cycle (loop gain beta = 1 - ratio)."""
    if not 0.0 < ratio < 1.0:
        raise MetricError(f"decay ratio {ratio:.4g} is not that of a settling loop")
    beta = 1.0 - ratio
    argument = 1.0 - beta * beta / (2.0 * (1.0 - beta))
    return math.acos(max(-1.0, argument)) / (2.0 * math.pi)
