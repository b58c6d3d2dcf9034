import math

import numpy as np
import pytest

from model import metrics


def settling(start=120.0, ratio=0.8, cycles=200, floor=2.0):
    errors = start * ratio ** np.arange(cycles)
    return np.where(np.abs(errors) < floor, floor * np.sign(start) * 0.5, errors)


# lock time

def test_lock_cycle_of_a_decay():
    errors = settling()                     # 120 * 0.8**n first falls to 15 ps or less at n = 10
    cycles = np.arange(len(errors)) + 1.0
    assert metrics.lock_cycle(cycles, errors, np.ones(len(errors))) == 11.0


def test_lock_cycle_counts_the_last_excursion():
    errors = settling()
    errors[50] = -16.0
    cycles = np.arange(len(errors)) + 1.0
    assert metrics.lock_cycle(cycles, errors, np.ones(len(errors))) == 52.0


def test_no_lock_when_it_ends_outside():
    errors = settling()
    errors[-1] = 20.0
    assert metrics.lock_cycle(np.arange(200.0), errors, np.ones(200)) is None


def test_no_lock_on_two_periods():
    errors = settling()
    assert metrics.lock_cycle(np.arange(200.0), errors, np.full(200, 2.0)) is None


def test_no_lock_without_enough_held_cycles():
    errors = np.full(60, 50.0)
    errors[-30:] = 1.0
    assert metrics.lock_cycle(np.arange(60.0), errors, np.ones(60)) is None


def test_bad_records_fail():
    with pytest.raises(metrics.MetricError):
        metrics.lock_cycle([], [], [])
    with pytest.raises(metrics.MetricError):
        metrics.lock_cycle([1.0, 2.0], [1.0], [1.0, 1.0])
    with pytest.raises(metrics.MetricError):
        metrics.lock_cycle([1.0, 2.0], [1.0, math.nan], [1.0, 1.0])
    with pytest.raises(metrics.MetricError):
        metrics.lock_cycle([2.0, 1.0], [1.0, 1.0], [1.0, 1.0])


# two-period locks

def test_two_period_lock():
    errors = np.full(100, 3.0)
    assert metrics.two_period_lock(np.full(100, 2.01), errors)
    assert not metrics.two_period_lock(np.full(100, 1.0), errors)
    assert not metrics.two_period_lock(np.full(100, 2.01), np.full(100, 40.0))


def test_two_period_lock_needs_a_long_record():
    with pytest.raises(metrics.MetricError):
        metrics.two_period_lock(np.full(10, 2.0), np.zeros(10))


# bandwidth

@pytest.mark.parametrize("ratio", [0.9, 0.7])
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_decay_ratio(ratio, sign):
    errors = sign * 30.0 * ratio ** np.arange(40)
    assert metrics.decay_ratio(errors) == pytest.approx(ratio, abs=1e-9)


def test_decay_ratio_skips_a_held_first_edge():
    errors = np.concatenate(([30.0], 30.0 * 0.8 ** np.arange(30)))
    assert metrics.decay_ratio(errors) == pytest.approx(0.8, abs=1e-9)


def test_decay_ratio_stops_at_the_floor():
    errors = 30.0 * 0.8 ** np.arange(40)
    errors[12:] = 3.0 * (-1) ** np.arange(28)
    assert metrics.decay_ratio(errors) == pytest.approx(0.8, abs=1e-9)


def test_decay_ratio_refuses_a_step_in_the_noise():
    with pytest.raises(metrics.MetricError):
        metrics.decay_ratio(np.full(20, 2.0))
    with pytest.raises(metrics.MetricError):
        metrics.decay_ratio([30.0, 1.0, 0.5, 0.2])
    with pytest.raises(metrics.MetricError):
        metrics.decay_ratio([30.0, math.nan, 20.0, 10.0])


def test_bandwidth_fraction():
    assert metrics.bandwidth_fraction(0.9) == pytest.approx(math.acos(1 - 0.01 / 1.8) / (2 * math.pi))
    assert metrics.bandwidth_fraction(0.9) == pytest.approx(0.0168, abs=2e-4)
    assert metrics.bandwidth_fraction(0.8) == pytest.approx(0.0356, abs=2e-4)


def test_bandwidth_refuses_a_growing_error():
    with pytest.raises(metrics.MetricError):
        metrics.bandwidth_fraction(1.05)
    with pytest.raises(metrics.MetricError):
        metrics.bandwidth_fraction(0.0)
