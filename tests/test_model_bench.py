import numpy as np
import pytest

from conftest import ROOT
from meas.edges import MeasError
from model import bench, blocks, metrics, run, tables

SMALL = ROOT + "/tests/cases/model/line_small.csv"
VDD = 1.8


def small_corner(cap_ff=2000.0, up=100.0, dn=100.0, boost=2.5):
    """line_small.csv with a flat pump of the given currents and an ideal DAC, at 27 C."""
    line = tables.read_line_table(SMALL)
    grid = [0.3, 1.5]
    pump = {"vc": grid}
    for suffix, scale in (("", 1.0), ("_boost", boost)):
        pump["main_up" + suffix] = [[up * scale] * 2] * 8
        pump["main_dn" + suffix] = [[dn * scale] * 2] * 8
        pump["late" + suffix] = [[0.5 * scale] * 2] * 8
        pump["early" + suffix] = [[-0.5 * scale] * 2] * 8
    pump["off"] = [[0.0] * 2] * 8
    fit = {"threshold_ps": 1.0, "t0_ps": 200.0, "up_ua": up, "dn_ua": dn, "offset_fc": 0.0, "extra_fc": 0.0,
           "static_up_ua": up, "static_dn_ua": dn, "pump_ua": 0.5 * (up + dn), "sampler_ps": 500.0,
           "dn_delay_ps": 300.0}
    low = dict(fit, pump_ua=0.25 * (up + dn))
    top = dict(fit, pump_ua=0.75 * (up + dn))
    mid = dict(fit, pump_ua=0.375 * (up + dn))
    return bench.Corner(VDD, 27.0, line, pump, [fit, low, top, mid], [c * VDD / 64 for c in range(64)], 7000.0, 0.0,
                        cap_ff)


# loop gain and bandwidth

def test_loop_gain_is_line_gain_times_current_over_capacitance():
    corner = small_corner()
    vc = 0.9
    slope = (tables.line_delay_ps(corner.line, 0, vc - 0.002, 27.0) - tables.line_delay_ps(corner.line, 0, vc + 0.002, 27.0)) / 0.004
    assert bench.loop_gain(corner, 0, vc, False) == pytest.approx(slope * 100e-3 / 2000.0, rel=1e-9)
    assert bench.loop_gain(corner, 0, vc, True) == pytest.approx(2.5 * bench.loop_gain(corner, 0, vc, False))
    assert bench.loop_gain(small_corner(cap_ff=4000.0), 0, vc, False) == pytest.approx(
        0.5 * bench.loop_gain(corner, 0, vc, False))


def test_loop_gain_takes_the_mean_of_up_and_down():
    assert bench.loop_gain(small_corner(up=150.0, dn=50.0), 2, 0.9, False) == pytest.approx(
        bench.loop_gain(small_corner(), 2, 0.9, False))


def test_bandwidth_points_cover_both_ends_inside_the_range():
    points = bench.bandwidth_points(small_corner())
    for band, fref, vc in points:
        assert 250e6 - 1 <= fref <= 500e6 + 1
        delay = tables.line_delay_ps(small_corner().line, band, vc, 27.0)
        assert delay == pytest.approx(1e12 / fref, rel=1e-6)
    bands = [band for band, _, _ in points]
    assert [bands.count(band) for band in range(8)] == [2] * 7 + [0]   # band 7 is 4.35 ns at 1.4 V
    best = bench.check_point(small_corner(), points)
    assert all(bench.loop_gain(small_corner(), best[0], best[2], False) >= bench.loop_gain(small_corner(), band, vc, False)
               for band, _, vc in points)


def test_slow_end_point_sits_on_the_first_level_of_a_flat_ended_band():
    corner = small_corner()
    levels = corner.line[(27.0, 0)][0]
    corner.line[(27.0, 0)] = (levels, [2600.0, 2500.0, 2050.0, 1900.0, 1850.0])   # flat below 0.4 V
    band, fref, vc = bench.bandwidth_points(corner)[0]
    assert (band, fref) == (0, pytest.approx(1e12 / 2600.0))
    assert vc == pytest.approx(0.4, abs=1e-6)
    assert bench.loop_gain(corner, band, vc, True) > 0.0


# relock reference

@pytest.mark.parametrize("nominal", [250e6, 500e6])
def test_relock_reference_sits_just_below_a_code(nominal):
    corner = small_corner()
    band = 5 if nominal == 250e6 else 0
    fref = bench.relock_reference(corner, band, nominal)
    assert 250e6 <= fref <= 500e6
    vc = tables.vc_for_delay(corner.line, band, 27.0, 1e12 / fref)
    lsb = VDD / 64
    above = np.ceil(vc / lsb) * lsb
    assert above - vc == pytest.approx(bench.BELOW_BOUNDARY_LSB * lsb, abs=1e-6)
    nominal_vc = tables.vc_for_delay(corner.line, band, 27.0, 1e12 / nominal)
    assert abs(vc - nominal_vc) < lsb


# judging runs

def record(errors, ratio=1.0, start=1):
    result = run.Result()
    cycles = np.arange(start, start + len(errors), dtype=float)
    result.trace = np.column_stack([cycles, errors, np.full(len(errors), ratio * 2.0), np.full(len(errors), 2.0),
                                    np.full(len(errors), 0.8)])
    result.values = {"assertions": 0.0}
    return result


def test_cold_starts_take_the_worst_end_of_the_range():
    settle = lambda n: np.concatenate((np.full(n, 80.0), np.full(200, 3.0)))
    results = {("cold", 250e6, 0.5): record(settle(120)), ("cold", 500e6, 0.5): record(settle(90)),
               ("cold", 300e6, 0.5): record(settle(300))}
    worst, false_locks, failed = bench.judge_cold(results)
    assert worst == 121.0
    assert false_locks == 0 and failed == []
    results[("cold", 500e6, 0.5)], results[("cold", 250e6, 0.5)] = record(settle(120)), record(settle(90))
    assert bench.judge_cold(results)[0] == 121.0


def test_cold_starts_count_two_period_locks():
    results = {("cold", 250e6, 0.5): record(np.full(200, 2.0)), ("cold", 500e6, 0.5): record(np.full(200, 2.0), ratio=2.0),
               ("cold", 400e6, 0.47): record(np.full(200, 1.0), ratio=2.0)}
    worst, false_locks, failed = bench.judge_cold(results)
    assert false_locks == 2
    assert worst == bench.COLD_CYCLES + 1
    assert len(failed) == 2


def test_failed_calibration_is_no_two_period_lock():
    failed = record(np.full(200, 2.0), ratio=2.0)
    failed.events["cal_fail"] = 1.0
    results = {("cold", 250e6, 0.5): record(np.full(200, 2.0)), ("cold", 480e6, 0.5): failed}
    worst, false_locks, unlocked = bench.judge_cold(results)
    assert false_locks == 0 and unlocked == ["480 MHz, duty 0.5"]


def test_cold_start_that_crashed_fails():
    results = {("cold", 250e6, 0.5): run.ModelError("vvp exit 1"), ("cold", 500e6, 0.5): record(np.full(200, 2.0))}
    worst, _, failed = bench.judge_cold(results)
    assert worst == bench.COLD_CYCLES + 1 and failed == ["250 MHz, duty 0.5"]


def test_relock_is_the_worst_case():
    cases = [(260e6, 5, -40.0), (490e6, 0, -40.0)]
    results = {("relock", 260e6, -40.0, 0): record(np.concatenate((np.full(25, 60.0), np.full(100, 2.0)))),
               ("relock", 490e6, -40.0, 3): record(np.concatenate((np.full(12, 60.0), np.full(100, 2.0))))}
    assert bench.judge_relock(results, cases) == 26.0
    results[("relock", 490e6, -40.0, 3)] = record(np.full(100, 30.0))
    assert bench.judge_relock(results, cases) == bench.RELOCK_CYCLES + 1


def test_relock_without_a_band_fails():
    assert bench.judge_relock({}, [(250e6, None, None)]) == bench.RELOCK_CYCLES + 1


def test_step_fraction_reads_the_edges_around_the_step():
    errors = np.concatenate((np.full(60, 4.0), 4.0 - 50.0 * 0.85 ** np.arange(140)))
    result = record(errors)
    expected = metrics.bandwidth_fraction(0.85)
    assert bench.step_fraction(result.cycle, result.error_ps, 60, 50.0) == pytest.approx(expected, rel=2e-3)


def test_run_jobs_keep_each_result_or_error(monkeypatch):
    def simulate(vvp, **plusargs):
        if plusargs["fref"] == "bad":
            raise run.ModelError("vvp exit 1")
        return run.Result(values={"fref": float(plusargs["fref"])})

    monkeypatch.setattr(bench.run, "simulate", simulate)
    jobs = bench.Jobs(2)
    results = {}
    bench.add_run_jobs(jobs, results, [(("cold", 1), "x.vvp", {"fref": "250e6"}), (("cold", 2), "x.vvp", {"fref": "bad"})])
    jobs.run()
    assert results[("cold", 1)].values["fref"] == 250e6
    assert isinstance(results[("cold", 2)], run.ModelError)


def ramp_parameters(low, mid, high, top):
    parameters = {"RAMP_LOW_UA": (25.0, ""), "RAMP_MID_UA": (75.0, ""), "RAMP_HIGH_UA": (150.0, ""),
                  "RAMP_TOP_UA": (300.0, "")}
    parameters |= {"GAIN_LOW": (low, ""), "GAIN_MID": (mid, ""), "GAIN_HIGH": (high, ""), "GAIN_TOP": (top, "")}
    return parameters


def test_by_current_follows_the_four_ramps_and_holds_beyond():
    parameters = ramp_parameters(2.0, 4.0, 3.0, 1.0)
    assert bench.by_current(parameters, "GAIN", 10.0) == pytest.approx(2.0)
    assert bench.by_current(parameters, "GAIN", 50.0) == pytest.approx(3.0)
    assert bench.by_current(parameters, "GAIN", 75.0) == pytest.approx(4.0)
    assert bench.by_current(parameters, "GAIN", 112.5) == pytest.approx(3.5)
    assert bench.by_current(parameters, "GAIN", 150.0) == pytest.approx(3.0)
    assert bench.by_current(parameters, "GAIN", 225.0) == pytest.approx(2.0)
    assert bench.by_current(parameters, "GAIN", 600.0) == pytest.approx(1.0)


def test_by_current_does_not_skip_the_middle_ramp():
    # a model that went straight from the low to the high ramp would give 2.4 at 75 uA
    parameters = ramp_parameters(2.0, 1.0, 3.0, 3.0)
    assert bench.by_current(parameters, "GAIN", 75.0) == pytest.approx(1.0)
    assert bench.by_current(parameters, "GAIN", 50.0) == pytest.approx(1.5)


def ramps(high, low, top, mid):
    """check_ramp_currents's input, in the deck's order of RAMP_POINTS."""
    return [{"pump_ua": high}, {"pump_ua": low}, {"pump_ua": top}, {"pump_ua": mid}]


def test_ramp_points_run_in_the_order_that_the_fits_are_read():
    assert [point for point in blocks.RAMP_POINTS] == [(0, 0.9), (7, 0.7), (0, 1.3), (2, 0.9)]


@pytest.mark.parametrize("currents", [(25.0, 75.0, 150.0, 300.0)])
def test_ramp_currents_in_order_pass(currents):
    low, mid, high, top = currents
    bench.check_ramp_currents(ramps(high, low, top, mid))


@pytest.mark.parametrize("high, low, top, mid", [(30.0, 25.0, 300.0, 27.0), (150.0, 25.0, 160.0, 75.0),
                                                 (150.0, 25.0, 100.0, 75.0), (25.0, 150.0, 300.0, 75.0),
                                                 (150.0, 25.0, 300.0, 30.0), (150.0, 25.0, 300.0, 140.0),
                                                 (150.0, 75.0, 300.0, 25.0)])
def test_ramp_currents_out_of_order_fail(high, low, top, mid):
    with pytest.raises(MeasError):
        bench.check_ramp_currents(ramps(high, low, top, mid))


def test_a_detector_record_that_cannot_be_fitted_stops_the_bench_before_the_decision_deck(monkeypatch):
    ran = []

    class FakeBench:
        folder, vdd, temp = ROOT, 1.8, 27.0

        def run(self, name, deck, texts=(), may_fail=()):
            ran.append(name)
            return ""

    def refuse(folder, pump, vdd):
        raise MeasError("charge does not rise with the error")

    monkeypatch.setattr(bench, "line_by_band", lambda b, temps, bands: [])
    monkeypatch.setattr(bench, "detector_fits", refuse)
    for name in ("dac_deck", "pump_deck", "detector_deck", "decision_deck", "bias_deck"):
        monkeypatch.setattr(bench.blocks, name, lambda b: "deck")
    monkeypatch.setattr(bench.blocks, "read_dac", lambda folder, vdd: None)
    monkeypatch.setattr(bench.blocks, "read_pump", lambda folder: None)
    monkeypatch.setattr(bench.blocks, "model_pump", lambda pump: {})
    jobs = bench.Jobs(1)
    bench.add_block_jobs(jobs, FakeBench())
    with pytest.raises(MeasError, match="does not rise"):
        jobs.run()
    assert ran == ["dac", "pump", "detector"]
