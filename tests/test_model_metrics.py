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


def test_repeated_cycle_is_read():
    cycles = np.concatenate(([1.0, 1.0], np.arange(2.0, 80.0)))
    errors = np.concatenate(([40.0, 30.0], np.full(78, 2.0)))
    assert metrics.lock_cycle(cycles, errors, np.ones(80)) == 2.0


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

def first_order(ratio, step, before=0.0, cycles=200):
    """Errors after a reference step into a first-order loop: e = before - step * ratio**n."""
    return before - step * ratio ** np.arange(cycles)


@pytest.mark.parametrize("ratio", [0.9, 0.75])
@pytest.mark.parametrize("step", [50.0, -30.0])
def test_step_bandwidth_of_a_first_order_loop(ratio, step):
    expected = metrics.bandwidth_fraction(ratio)
    assert metrics.step_bandwidth(first_order(ratio, step, before=6.0), 6.0, step) == pytest.approx(expected, rel=2e-3)


def test_step_bandwidth_of_a_loop_with_one_cycle_of_delay():
    # e[n+1] = e[n] - beta e[n-1] after the reference moves by 50 ps: a peaking second-order response
    beta, errors = 0.3, [-50.0, -50.0]
    for _ in range(200):
        errors.append(errors[-1] - beta * errors[-2])
    fraction = metrics.step_bandwidth(errors, 0.0, 50.0)
    omega = np.linspace(1e-4, math.pi, 200000)
    z = np.exp(1j * omega)
    gain = np.abs(beta / (z * z - z + beta))
    assert fraction == pytest.approx(omega[np.flatnonzero(gain < 1 / math.sqrt(2))[0]] / (2 * math.pi), rel=2e-3)
    assert fraction > metrics.bandwidth_fraction(1 - beta)


def test_step_bandwidth_refuses_a_loop_that_does_not_follow():
    with pytest.raises(metrics.MetricError, match="settled"):
        metrics.step_bandwidth(np.full(100, -50.0), 0.0, 50.0)
    with pytest.raises(metrics.MetricError, match="first edge"):
        metrics.step_bandwidth(first_order(0.9, 50.0), 0.0, -50.0)


def test_step_bandwidth_refuses_bad_records():
    with pytest.raises(metrics.MetricError):
        metrics.step_bandwidth(first_order(0.9, 50.0)[:10], 0.0, 50.0)
    errors = first_order(0.9, 50.0)
    errors[5] = math.nan
    with pytest.raises(metrics.MetricError):
        metrics.step_bandwidth(errors, 0.0, 50.0)
    with pytest.raises(metrics.MetricError):
        metrics.step_bandwidth(first_order(0.9, 50.0), 0.0, 0.0)


def test_bandwidth_fraction():
    assert metrics.bandwidth_fraction(0.9) == pytest.approx(math.acos(1 - 0.01 / 1.8) / (2 * math.pi))
    assert metrics.bandwidth_fraction(0.9) == pytest.approx(0.0168, abs=2e-4)
    assert metrics.bandwidth_fraction(0.8) == pytest.approx(0.0356, abs=2e-4)


def test_bandwidth_refuses_a_growing_error():
    with pytest.raises(metrics.MetricError):
        metrics.bandwidth_fraction(1.05)
    with pytest.raises(metrics.MetricError):
        metrics.bandwidth_fraction(0.0)
