import re

import numpy as np
import pytest

from conftest import square_points, write_wrdata_file
from meas.edges import MeasError
from model import agreement, metrics, run

PERIOD = 1.0 / agreement.FREF
VDD = 1.8


def test_period_step_in_the_reference():
    rises = agreement.reference_rises(PERIOD, 50, 45, 50e-12)
    assert np.allclose(np.diff(rises)[:44], PERIOD)
    assert np.allclose(np.diff(rises)[44:], PERIOD + 50e-12)
    assert rises[0] == pytest.approx(PERIOD / 4)


def test_reference_legs_cross_at_the_rises():
    text = agreement.reference_pwl(PERIOD, 6, +1, 3, 50e-12)
    values = np.array([float(word) for word in text.replace("\n+ ", " ").split()]).reshape(-1, 2)
    starts = np.flatnonzero(np.diff(values[:, 1]) > 0)
    mids = 0.5 * (values[starts, 0] + values[starts + 1, 0])
    expected = agreement.reference_rises(PERIOD, 6, 3, 50e-12)
    assert np.allclose(mids[1:], expected[1:], atol=1e-15)
    assert len(mids) == 6


def loop_record(path, errors, levels, lag=300e-12, step_cycle=agreement.STEP_CYCLE):
    """ref_buf edges lagging the reference by lag, phase15 edges errors later, and vc stepping
    to levels[k] a quarter period after edge k."""
    cycles = agreement.STOP_CYCLE
    rises = agreement.reference_rises(PERIOD, cycles + 2, step_cycle, agreement.STEP_PS * 1e-12)[:cycles]
    refs = rises + lag
    phases = refs + np.array(errors) * 1e-12
    stop = refs[-1] + PERIOD
    t = np.linspace(0, stop, 200000)
    ref_t, ref_v = square_points(refs, refs + PERIOD / 2, 0.0, VDD, 30e-12)
    ph_t, ph_v = square_points(phases, phases + PERIOD / 2, 0.0, VDD, 30e-12)
    vc = np.interp(t, np.repeat(refs + PERIOD / 4, 2)[1:], np.repeat(levels, 2)[:-1])
    write_wrdata_file(path, {"time": t, "ref_buf": np.interp(t, ref_t, ref_v), "phase15": np.interp(t, ph_t, ph_v),
                             "vc": vc})


def test_transistor_cycles_number_each_edge(tmp_path):
    count = agreement.STOP_CYCLE
    errors = np.linspace(-20, 20, count)
    levels = 0.8 + 0.001 * np.arange(count)
    path = tmp_path / "loop.txt"
    loop_record(path, errors, levels)
    cycles, found, vc = agreement.transistor_cycles(path, VDD)
    assert cycles[0] == 1 and np.all(np.diff(cycles) == 1)
    assert np.allclose(found, errors[cycles - 1], atol=0.2)
    assert np.allclose(vc, levels[cycles - 1], atol=1e-6)


def test_transistor_cycles_need_phase15(tmp_path):
    path = tmp_path / "loop.txt"
    t = np.linspace(0, 1e-8, 100)
    write_wrdata_file(path, {"time": t, "ref_buf": np.zeros(100), "vc": np.zeros(100)})
    with pytest.raises(MeasError, match="phase15"):
        agreement.transistor_cycles(path, VDD)


def test_response_is_taken_from_the_cycles_before_the_step():
    cycles = np.arange(36, 60)
    levels = 0.8 + 0.01 * (cycles > 45)
    after, change = agreement.response(cycles, levels, 45)
    assert list(after) == [46, 48, 50, 52, 54, 56, 58] and np.allclose(change, 0.01)


def test_response_cancels_a_period_two_ripple():
    cycles = np.arange(30, 70)
    ripple = 0.004 * (-1.0) ** cycles
    levels = 0.8 + ripple - 0.02 * (cycles > 52)
    after, change = agreement.response(cycles, levels, 52)
    assert after[0] == 53 and np.allclose(change, -0.02)


def test_response_needs_every_cycle_before_the_step():
    cycles = np.delete(np.arange(30, 70), 20)
    with pytest.raises(MeasError, match="up to the step"):
        agreement.response(cycles, np.full(len(cycles), 0.8), 52)


def test_response_skips_a_broken_pair():
    cycles = np.delete(np.arange(30, 70), 25)
    after, change = agreement.response(cycles, np.full(len(cycles), 0.8), 52)
    assert 55 not in after and 53 in after and 57 in after


@pytest.mark.parametrize("where", [3, 18])
def test_compare_takes_the_largest_difference(where):
    cycles = np.arange(53, 93, 2)
    transistor = -0.02 * (1 - 0.6 ** np.arange(1, 21))
    model = transistor.copy()
    model[where] += 0.003
    model[(where + 7) % 20] -= 0.001
    error, settled = agreement.compare(cycles, model, cycles, transistor)
    assert settled == pytest.approx(np.mean(transistor[-5:]))
    assert error == pytest.approx(0.003 / abs(settled) * 100)


def test_compare_refuses_no_settled_change():
    cycles = np.arange(46, 96)
    with pytest.raises(MeasError, match="settled"):
        agreement.compare(cycles, np.zeros(50), cycles, np.zeros(50))
    with pytest.raises(MeasError, match="common"):
        agreement.compare(cycles[:5], np.zeros(5), cycles[:5], np.ones(5))


# bandwidth from the step records

def first_order_record(ratio, swing=0.0):
    """Errors (ps) of a first-order loop that takes the 50 ps period step at STEP_CYCLE + 1 and
    falls by ratio each cycle, on top of a limit cycle of swing ps and eleven cycles."""
    cycles = np.arange(1, agreement.STOP_CYCLE + 1)
    errors = np.where(cycles > agreement.STEP_CYCLE,
                      -agreement.STEP_PS * ratio ** (cycles - agreement.STEP_CYCLE - 1), 0.0)
    return cycles, errors + swing * np.sin(2 * np.pi * cycles / 11.0)


def test_step_figures_read_the_transistors_rise():
    fast, slow = first_order_record(0.5), first_order_record(0.8)
    figures = dict(agreement.step_figures(fast, slow))
    assert figures["bandwidth_fraction"] == pytest.approx(metrics.bandwidth_fraction(0.5), rel=0.05)
    figures = dict(agreement.step_figures(slow, fast))
    assert figures["bandwidth_fraction"] == pytest.approx(metrics.bandwidth_fraction(0.8), rel=0.05)


def test_step_swamped_by_a_limit_cycle_gives_no_figure():
    assert agreement.step_figures(first_order_record(0.5, swing=60.0), first_order_record(0.5)) == []


def test_unreadable_model_step_leaves_the_transistor_figure():
    figures = agreement.step_figures(first_order_record(0.5), first_order_record(0.5, swing=60.0))
    assert [name for name, _ in figures] == ["bandwidth_fraction"]


# band search on a line table that grows

class FakeCorner:
    def __init__(self, bands):
        self.temp = 27.0
        self.line = {(27.0, band): ([0.5, 0.9, 1.4], [3000.0, 2000.0, 1000.0]) for band in bands}

    def include(self, source):
        return "tables"


def fake_search(monkeypatch, tmp_path, reached):
    """The model's search stops on band reached and flags every band it reads that the table lacks."""
    measured = []

    def simulate(vvp, **arguments):
        held = {band for _, band in corner.line}
        flags = [f"band {band} has no line table around 27.0 C" for band in range(reached + 1) if band not in held]
        return run.Result(values={"band": reached, "code": 26, "cal_fail": 0}, assertions=flags)

    def measure(bench, temps, bands, name, deck, falling=True):
        measured.append(list(bands))
        return [(band, vc, 27.0, 2.0) for band in bands for vc in (0.5, 0.9, 1.4)]

    corner = FakeCorner(agreement.FIRST_BANDS)
    monkeypatch.setattr(agreement.run, "build", lambda folder, text: {"model_bench": "model_bench.vvp"})
    monkeypatch.setattr(agreement.run, "simulate", simulate)
    monkeypatch.setattr(agreement.line_table, "measure", measure)
    monkeypatch.setattr(agreement.model_bench, "source_text", lambda bench, name: name)
    monkeypatch.setattr(agreement.model_bench, "line_rows_to_table",
                        lambda rows: {(27.0, band): ([0.5, 0.9, 1.4], [3000.0, 2000.0, 1000.0]) for band, *_ in rows})
    bench = type("FakeBench", (), {"folder": tmp_path, "temp": 27.0})()
    return bench, corner, measured


@pytest.mark.parametrize("reached, added", [(0, []), (1, [[1]]), (2, [[1], [2]]), (3, [[1], [2], [3]])])
def test_search_measures_the_bands_it_reaches(monkeypatch, tmp_path, reached, added):
    bench, corner, measured = fake_search(monkeypatch, tmp_path, reached)
    band, _ = agreement.search_band(bench, corner)
    assert band == reached
    assert measured == added


def test_search_past_the_last_band_fails(monkeypatch, tmp_path):
    bench, corner, _ = fake_search(monkeypatch, tmp_path, agreement.BANDS[-1] + 1)
    with pytest.raises(run.ModelError):
        agreement.search_band(bench, corner)


# first search and the transistor loop started on it

def test_first_search_grows_the_table_as_the_full_search(monkeypatch, tmp_path):
    bench, corner, measured = fake_search(monkeypatch, tmp_path, 2)

    def line_only_model(bench, rows, dac, folder):
        corner.line = FakeCorner(sorted({row[0] for row in rows})).line
        return corner, {"model_bench": "model_first.vvp"}

    monkeypatch.setattr(agreement.model_bench, "line_only_model", line_only_model)
    monkeypatch.setattr(agreement, "lock_code", lambda corner, band: (30 + band, 0.9))
    rows = [(band, vc, 27.0, 2.0) for band in agreement.FIRST_BANDS for vc in (0.5, 0.9, 1.4)]
    found, grown = agreement.first_search(bench, rows, None)
    assert found == (2, 32)
    assert sorted(grown) == [1, 2] and measured == [[1], [2]]

    # the full search then takes bands 1 and 2 from the first search and measures nothing more
    corner.line = FakeCorner(agreement.FIRST_BANDS).line
    band, _ = agreement.search_band(bench, corner, grown)
    assert band == 2 and measured == [[1], [2]]


def test_failed_first_search_gives_no_band(monkeypatch, tmp_path):
    bench, _, _ = fake_search(monkeypatch, tmp_path, 1)
    monkeypatch.setattr(agreement.model_bench, "line_only_model",
                        lambda bench, rows, dac, folder: (FakeCorner([0, 1]), {"model_bench": "x"}))
    monkeypatch.setattr(agreement.run, "simulate",
                        lambda vvp, **arguments: run.Result(values={"band": 1, "cal_fail": 1}))
    assert agreement.first_search(bench, [], None) == (None, {})


class FakeRun:
    def __init__(self, fails=False):
        self.fails, self.stopped = fails, False

    def wait(self):
        if self.fails or self.stopped:
            raise agreement.SpiceError("line_preset: ngspice failed")

    def stop(self):
        self.stopped = True


def early_preset(monkeypatch, process):
    bench = type("FakeBench", (), {"start": lambda self, name, deck, texts: process})()
    monkeypatch.setattr(agreement, "preset_deck", lambda bench, band, code: "deck")
    monkeypatch.setattr(agreement, "loop_texts", lambda: [])
    return agreement.EarlyPreset(bench)


def test_early_preset_holds_only_its_own_band_and_code(monkeypatch):
    early = early_preset(monkeypatch, FakeRun())
    early.run(2, 30)
    assert early.holds(2, 30)
    assert not early.holds(2, 31)
    assert not early.holds(3, 30)


def test_cancelled_early_preset_is_not_held(monkeypatch):
    early = early_preset(monkeypatch, FakeRun())
    early.cancel()
    early.run(2, 30)
    assert not early.holds(2, 30)


def test_failed_early_preset_raises_when_it_is_the_one(monkeypatch):
    early = early_preset(monkeypatch, FakeRun(fails=True))
    early.run(2, 30)
    assert not early.holds(1, 30)
    with pytest.raises(agreement.SpiceError):
        early.holds(2, 30)


def fake_deck_bench(tmp_path):
    return type("FakeBench", (), {"header": tmp_path / "h.spice", "netlist": tmp_path / "n.spice"})()


def test_transistor_deck_saves_every_vector_it_reads(tmp_path):
    deck = agreement.transistor_deck(fake_deck_bench(tmp_path), 2, 30)
    head, control = deck.split("\n.control", 1)
    assert len(re.findall(r"^\.save ", head, re.M)) == 1
    saved = re.search(r"^\.save (.*)$", head, re.M).group(1).split()
    assert sorted(saved) == sorted(agreement.SAVED)
    read = set(re.findall(r"\b[vi]\([\w.]+\)", control))
    assert read and read <= set(saved)
    assert re.search(r"^wrdata loop\.txt ref_buf phase15 vc$", control, re.M)


def deck_times(deck):
    stop = float(re.search(r"^tran \S+ (\S+) ", deck, re.M).group(1))
    release = float(re.search(r"^vpreset preset_n 0 pwl\(0 0 (\S+) ", deck, re.M).group(1))
    return stop, release


def test_transistor_deck_runs_to_its_stop_and_releases_after_the_preset(tmp_path):
    stop, release = deck_times(agreement.transistor_deck(fake_deck_bench(tmp_path), 0, 40, stop=140))
    rises = agreement.reference_rises(PERIOD, 142, agreement.STEP_CYCLE, agreement.STEP_PS * 1e-12)
    assert stop == pytest.approx(rises[140] + PERIOD / 2, abs=1e-15)
    assert release == pytest.approx(rises[agreement.RELEASE_CYCLE - 1] + PERIOD / 2, abs=1e-15)


def test_preset_deck_holds_the_preset_and_the_period(tmp_path):
    deck = agreement.preset_deck(fake_deck_bench(tmp_path), 0, 40)
    stop, release = deck_times(deck)
    assert stop == pytest.approx(PERIOD / 4 + (agreement.RELEASE_CYCLE + 0.5) * PERIOD, abs=1e-15)
    assert release > stop
    assert re.search(r"^wrdata preset\.txt ref_buf phase15 vc$", deck, re.M)
    assert re.search(r"^vd3 d3_n 0 \{\(1-1\)\*vdd\}", deck, re.M) and re.search(r"^vd5 d5_n 0 \{\(1-1\)", deck, re.M)


# settling before the step and the length of the record

def ring_record(drift=0.0, swing=7.0):
    """Errors (ps) of a locked loop that rings by swing ps over 20 cycles and drifts by drift ps
    a cycle, up to the step."""
    cycles = np.arange(1, agreement.STEP_CYCLE + 1)
    return cycles, swing * np.sin(2 * np.pi * cycles / 20.0) + drift * (agreement.STEP_CYCLE - cycles)


def test_a_ringing_lock_counts_as_settled():
    late, early = agreement.settling(*ring_record())
    assert abs(late) < 3.0 and abs(early) < 3.0


def test_a_loop_still_pulling_in_is_not_settled():
    with pytest.raises(MeasError, match="not settled"):
        agreement.settling(*ring_record(drift=0.4))
    late, early = agreement.settling(*ring_record(drift=0.2))
    assert early - late == pytest.approx(0.2 * agreement.SETTLE_CYCLES, abs=2.0)


def test_settling_needs_every_edge():
    cycles, errors = ring_record()
    keep = cycles != agreement.STEP_CYCLE - 20
    with pytest.raises(MeasError, match="lacks an edge"):
        agreement.settling(cycles[keep], errors[keep])


def test_rise_of_a_first_order_loop():
    cycles, errors = first_order_record(0.8)
    assert agreement.rise_cycles(cycles, errors) == 12
    cycles, errors = first_order_record(0.5)
    assert agreement.rise_cycles(cycles, errors) == 5


def test_rise_of_a_step_that_does_not_settle():
    cycles, errors = first_order_record(0.99)
    assert agreement.rise_cycles(cycles, errors) is None
    cycles, errors = first_order_record(0.8)
    with pytest.raises(MeasError, match="does not carry"):
        agreement.rise_cycles(cycles, -errors)


def test_record_covers_the_rise_and_the_settled_cycles():
    step = agreement.STEP_CYCLE
    assert agreement.record_stop(13) == step + agreement.AFTER_CYCLES
    assert agreement.record_stop(62) == step + 88
    assert agreement.record_stop(None) == step + agreement.MAX_AFTER_CYCLES
    assert agreement.record_stop(200) == step + agreement.MAX_AFTER_CYCLES


# the model's band scaled to the running line in the core

class TableCorner:
    temp = 27.0
    line = {(27.0, 0): ([0.6, 0.8, 1.0], [2400.0, 2000.0, 1700.0]),
            (27.0, 1): ([0.6, 0.8, 1.0], [2900.0, 2400.0, 2050.0])}


def core_record(preset_error, preset_vc, locked_error, locked_vc):
    cycles = np.arange(1, agreement.STOP_CYCLE + 1)
    errors = np.where(cycles <= agreement.RELEASE_CYCLE, preset_error, locked_error).astype(float)
    levels = np.where(cycles <= agreement.RELEASE_CYCLE, preset_vc, locked_vc).astype(float)
    return cycles, errors, levels


def test_core_delays_at_the_preset_and_locked():
    points = agreement.core_delays(*core_record(+140.0, 0.78, -4.0, 0.83))
    assert points[0] == pytest.approx((0.78, 2140.0))
    assert points[1] == pytest.approx((0.83, 1996.0))


def test_core_delays_cancel_the_alternation():
    cycles, errors, levels = core_record(0.0, 0.8, 0.0, 0.85)
    errors += np.where(cycles % 2 == 0, +4.0, -4.0)
    points = agreement.core_delays(cycles, errors, levels)
    assert [delay for _, delay in points] == pytest.approx([2000.0, 2000.0])


def test_core_delays_over_given_windows():
    points = agreement.core_delays(*core_record(-8.0, 1.17, 0.0, 1.15), windows=(agreement.PRESET_CYCLES,))
    assert points == [pytest.approx((1.17, 1992.0))]


def test_core_delays_need_every_cycle():
    cycles, errors, levels = core_record(0.0, 0.8, 0.0, 0.85)
    for missing in (6, agreement.STEP_CYCLE - 2):
        keep = cycles != missing
        with pytest.raises(MeasError, match="lacks an edge"):
            agreement.core_delays(cycles[keep], errors[keep], levels[keep])


def test_core_ratios_over_the_table_in_either_order():
    expected = ([0.6, 0.8], [2600.0 / 2400.0, 2100.0 / 2000.0])
    for points in ([(0.8, 2100.0), (0.6, 2600.0)], [(0.6, 2600.0), (0.8, 2100.0)]):
        levels, ratios = agreement.core_ratios(TableCorner, 0, points)
        assert levels == pytest.approx(expected[0]) and ratios == pytest.approx(expected[1])


def test_core_ratios_read_their_own_band():
    _, ratios = agreement.core_ratios(TableCorner, 1, [(0.8, 2520.0), (1.0, 2050.0)])
    assert ratios == pytest.approx([1.05, 1.0])


def test_close_core_points_merge():
    levels, ratios = agreement.core_ratios(TableCorner, 0, [(0.8, 2100.0), (0.802, 2100.0)])
    assert len(levels) == 1 and levels[0] == pytest.approx(0.801)
    levels, ratios = agreement.core_ratios(TableCorner, 0, [(0.802, 2100.0), (0.6, 2600.0), (0.8, 2100.0)])
    assert levels == pytest.approx([0.6, 0.801]) and ratios[0] == pytest.approx(2600.0 / 2400.0)


def test_scale_band_between_the_points_and_held_beyond():
    scaled = agreement.scale_band(TableCorner.line, 1, 27.0, [0.7, 0.9], [1.10, 1.00])
    assert scaled[(27.0, 1)][1] == pytest.approx([2900.0 * 1.10, 2400.0 * 1.05, 2050.0])
    assert scaled[(27.0, 0)] == TableCorner.line[(27.0, 0)]
    assert TableCorner.line[(27.0, 1)][1] == [2900.0, 2400.0, 2050.0]


def test_step_cap_is_a_hundredth_of_the_period():
    assert agreement.max_step(PERIOD, {}) == pytest.approx(20e-12)


def test_step_cap_from_the_environment():
    assert agreement.max_step(PERIOD, {"AGREEMENT_MAX_STEP_PS": "10"}) == pytest.approx(10e-12)


@pytest.mark.parametrize("text", ["ten", "0", "500"])
def test_garbled_step_cap_fails(text):
    with pytest.raises(agreement.SpiceError, match="AGREEMENT_MAX_STEP_PS"):
        agreement.max_step(PERIOD, {"AGREEMENT_MAX_STEP_PS": text})
