"""Figures from per-cycle records of the loop: lock time, two-period locks and loop bandwidth."""

import math

import numpy as np

TOLERANCE_PS = 15.0
HOLD_CYCLES = 40


class MetricError(Exception):
    """A record from which the figure cannot be read."""


def _check(cycles, errors, ratios=None):
    cycles = np.asarray(cycles, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if len(cycles) == 0 or len(cycles) != len(errors) or (ratios is not None and len(ratios) != len(cycles)):
        raise MetricError("empty record, or columns of unequal length")
    # Two 360-degree edges can land in one reference cycle while vc moves fast, so cycles may repeat.
    if not np.all(np.isfinite(errors)) or np.any(np.diff(cycles) < 0):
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


def step_bandwidth(errors, before, step_ps, points=4000):
    """-3 dB bandwidth, over the reference frequency, of the loop's phase transfer taken from its
    response to a reference step. errors are the per-cycle errors from the first edge after the
    step, before the settled error ahead of it, step_ps the step (positive: reference later). The
    output phase moves by step + error - before, so its normalised step response s[n] gives the
    impulse response h = diff(s), and the bandwidth is the first frequency where |H| falls below
    one over root two."""
    errors = np.asarray(errors, dtype=float)
    if len(errors) < 20 or not np.all(np.isfinite(errors)) or not math.isfinite(before) or step_ps == 0:
        raise MetricError("the step response needs twenty or more finite errors and a nonzero step")
    response = 1.0 + (errors - before) / step_ps
    if abs(response[0]) > 0.5:
        raise MetricError(f"the first edge after the step carries {1 - response[0]:.3f} of it, not the whole step")
    settled = np.mean(response[-10:])
    if abs(settled - 1.0) > 0.2:
        raise MetricError(f"the output phase settled at {settled:.3f} of the step, not at the step")
    impulse = np.diff(np.concatenate(([0.0], response)))
    omega = np.linspace(math.pi / points, math.pi, points)
    gain = np.abs(np.exp(-1j * np.outer(omega, np.arange(len(impulse)))) @ impulse)
    below = np.flatnonzero(gain < 1.0 / math.sqrt(2.0))
    if not len(below):
        raise MetricError("the phase transfer never falls 3 dB below its low-frequency value")
    first = below[0]
    if first == 0:
        return float(omega[0] / (2.0 * math.pi))
    level = 1.0 / math.sqrt(2.0)
    fraction = (gain[first - 1] - level) / (gain[first - 1] - gain[first])
    return float((omega[first - 1] + fraction * (omega[first] - omega[first - 1])) / (2.0 * math.pi))


def bandwidth_fraction(ratio):
    """-3 dB bandwidth over the reference frequency of a sampled first-order loop whose error falls
    by ratio each cycle (loop gain beta = 1 - ratio)."""
    if not 0.0 < ratio < 1.0:
        raise MetricError(f"decay ratio {ratio:.4g} is not that of a settling loop")
    beta = 1.0 - ratio
    argument = 1.0 - beta * beta / (2.0 * (1.0 - beta))
    return math.acos(max(-1.0, argument)) / (2.0 * math.pi)
