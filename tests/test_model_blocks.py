import numpy as np
import pytest

from conftest import ROOT, merge_signals, square_points
from meas.edges import MeasError
from model import blocks

VDD = 1.8
UP_FC_PS, DN_FC_PS = 0.12, 0.10        # 120 and 100 uA
T0, OFFSET, THRESHOLD = 200.0, 1.0, -3.0
IDLE_UA, EXTRA = 0.2, 0.8             # idle current into vc, and the extra charge a cycle (fC)
PERIOD_PS = blocks.RAMP_PERIOD_NS * 1000.0


def ramp_charge(error, extra=EXTRA):
    late = error > THRESHOLD
    charge = UP_FC_PS * (T0 + max(error, 0.0)) - DN_FC_PS * (T0 + max(-error, 0.0))
    return charge + IDLE_UA * 1e-3 * PERIOD_PS + (extra if late else -extra) + OFFSET


def synthetic_cycles(errors=blocks.RAMP_ERRORS, **extra):
    return [(float(e), ramp_charge(e, **extra), e > THRESHOLD, T0 + max(e, 0), T0 + max(-e, 0)) for e in errors]


# detector fit

def test_fit_recovers_the_detector():
    fit = blocks.fit_detector(synthetic_cycles(), IDLE_UA)
    assert fit["threshold_ps"] == pytest.approx(-3.0)
    assert fit["t0_ps"] == pytest.approx(T0)
    assert fit["up_ua"] == pytest.approx(120.0)
    assert fit["dn_ua"] == pytest.approx(100.0)
    assert fit["offset_fc"] == pytest.approx(OFFSET)
    assert fit["extra_fc"] == pytest.approx(EXTRA)


@pytest.mark.parametrize("extra", [0.3, -0.5])
def test_fit_gives_the_extra_charge_with_its_sign(extra):
    fit = blocks.fit_detector(synthetic_cycles(extra=extra), IDLE_UA)
    assert fit["extra_fc"] == pytest.approx(extra)
    assert fit["offset_fc"] == pytest.approx(OFFSET)


def test_fit_takes_the_idle_current_off_the_offset():
    fit = blocks.fit_detector(synthetic_cycles(), IDLE_UA + 0.5)
    assert fit["offset_fc"] == pytest.approx(OFFSET - 0.5 * 1e-3 * PERIOD_PS)
    assert fit["extra_fc"] == pytest.approx(EXTRA)


def test_fit_refuses_a_reversed_sampler():
    cycles = [(e, q, not late, up, dn) for e, q, late, up, dn in synthetic_cycles()]
    with pytest.raises(MeasError, match="early"):
        blocks.fit_detector(cycles, IDLE_UA)


def test_fit_refuses_a_chattering_sampler():
    cycles = synthetic_cycles()
    cycles[1] = (cycles[1][0], cycles[1][1], True, cycles[1][3], cycles[1][4])
    with pytest.raises(MeasError, match="changes 3 times"):
        blocks.fit_detector(cycles, IDLE_UA)


def test_fit_refuses_a_charge_of_the_wrong_sign():
    cycles = [(e, -q, late, up, dn) for e, q, late, up, dn in synthetic_cycles()]
    with pytest.raises(MeasError, match="does not rise"):
        blocks.fit_detector(cycles, IDLE_UA)


# detector waveforms

def detector_record(errors, charges, lates, pulse_at=0.5e-9, dn_at=0.0, late_at=0.1e-9):
    """ref_buf and phase15 edges with the given errors, a 100 ps current pulse of the given charge
    pulse_at after each ref_buf edge, pd_late held from late_at after each cycle's edge, and t0
    pulses on upb (low) and dn (high, from dn_at after phase15)."""
    refs, _, _ = blocks.ramp_times()
    refs = refs[blocks.RAMP_SETTLE:]
    period = blocks.RAMP_PERIOD_NS * 1e-9
    phases = [ref + error * 1e-12 for ref, error in zip(refs, errors)]
    edge = 20e-12
    signals = {
        "refx": square_points(refs, [r + period / 2 for r in refs], 0.0, VDD, edge),
        "phx": square_points(phases, [p + period / 2 for p in phases], 0.0, VDD, edge),
        "upbx": square_points([r + 300e-12 for r in refs], [r for r in refs], 0.0, VDD, edge),
        "dnx": square_points([p + dn_at for p in phases], [p + dn_at + 200e-12 for p in phases], 0.0, VDD, edge),
    }
    pulse_times, pulse_values = [], []
    for ref, charge in zip(refs, charges):
        width = 100e-12
        level = charge * 1e-15 / width
        begin = ref + pulse_at
        pulse_times += [begin, begin + 1e-15, begin + width, begin + width + 1e-15]
        pulse_values += [0.0, level, level, 0.0]
    signals["ivc"] = (np.array(pulse_times), np.array(pulse_values))
    late_times, late_values = [], []
    for ref, late in zip(refs, lates):
        late_times += [ref + late_at, ref + late_at + 20e-12]
        late_values += [late_values[-1] if late_values else 0.0, VDD * late]
    signals["late"] = (np.array(late_times), np.array(late_values))
    stop = refs[-1] + period
    data = merge_signals(signals, stop, start=0.0)
    grid = np.union1d(data["time"], np.linspace(0, stop, 20000))
    return {"time": grid} | {name: np.interp(grid, data["time"], data[name]) for name in signals}


def test_cycle_charges_read_error_charge_and_decision():
    count = len(blocks.RAMP_ERRORS)
    errors = [float(e) for e in blocks.RAMP_ERRORS]
    charges = [0.1 * e + 0.3 for e in errors]
    lates = [e > -3.0 for e in errors]
    cycles = blocks.cycle_charges(detector_record(errors, charges, lates), VDD)
    assert len(cycles) == count
    for (error, charge, late, upb, dn), e, q, l in zip(cycles, errors, charges, lates):
        assert error == pytest.approx(e, abs=0.05)
        assert charge == pytest.approx(q, abs=1e-3)
        assert late == l
        assert upb == pytest.approx(300.0, abs=0.5)
        assert dn == pytest.approx(200.0, abs=0.5)


def test_cycle_charges_keep_a_pulse_that_crosses_half_a_period():
    # at ss the pump acts from about 0.45 to 0.95 ns after ref_buf in a 2 ns ramp period
    errors = [float(e) for e in blocks.RAMP_ERRORS]
    charges = [3.0 if e > 0 else -2.0 for e in errors]
    data = detector_record(errors, charges, [e > 0 for e in errors], pulse_at=0.95e-9)
    cycles = blocks.cycle_charges(data, VDD)
    assert [cycle[1] for cycle in cycles] == pytest.approx(charges, abs=1e-3)


def test_cycle_charges_need_the_whole_last_cycle():
    errors = [float(e) for e in blocks.RAMP_ERRORS]
    data = detector_record(errors, [0.0] * len(errors), [True] * len(errors))
    end = data["time"] <= data["time"][-1] - 0.6e-9
    data = {name: values[end] for name, values in data.items()}
    with pytest.raises(MeasError, match="record ends"):
        blocks.cycle_charges(data, VDD)


def test_cycle_charges_need_every_edge():
    errors = [float(e) for e in blocks.RAMP_ERRORS]
    data = detector_record(errors, [0.0] * len(errors), [True] * len(errors))
    data["phx"] = np.zeros_like(data["phx"])
    with pytest.raises(MeasError, match="does not rise once"):
        blocks.cycle_charges(data, VDD)


def test_detector_timing_reads_the_dn_delay_and_the_slow_decision():
    errors = [float(e) for e in blocks.RAMP_ERRORS]
    data = detector_record(errors, [0.0] * len(errors), [e > -3.0 for e in errors], dn_at=250e-12, late_at=450e-12)
    timing = blocks.detector_timing(data, VDD)
    assert timing["dn_delay_ps"] == pytest.approx(250.0, abs=5.0)
    assert timing["sampler_ps"] == pytest.approx(450.0, abs=15.0)


def test_detector_timing_needs_one_decision_turn():
    errors = [float(e) for e in blocks.RAMP_ERRORS]
    data = detector_record(errors, [0.0] * len(errors), [False] * len(errors))
    with pytest.raises(MeasError, match="rises 0 times"):
        blocks.detector_timing(data, VDD)


def test_detector_timing_needs_the_dn_pulse():
    errors = [float(e) for e in blocks.RAMP_ERRORS]
    data = detector_record(errors, [0.0] * len(errors), [e > -3.0 for e in errors])
    data["dnx"] = np.zeros_like(data["dnx"])
    with pytest.raises(MeasError, match="dn starts 0 times"):
        blocks.detector_timing(data, VDD)


# pump, DAC and comparator files

def pump_current(kind, band, vc):
    """Static currents into vc: pulses of 50 + 10 band uA (2.5 times with boost), a late extra of
    1 % of the up pulse, an early extra of 1 % of the down pulse, and a leak that grows with vc."""
    scale = (50.0 + 10 * band) * (2.5 if "boost" in kind else 1.0)
    up, dn = scale * (1 + 0.1 * vc), scale
    leak = -0.01 * vc
    if kind == "off":
        return leak
    late = kind.startswith("late") or kind.startswith("up")
    base = leak + (0.01 * up if late else -0.01 * dn)
    if kind.startswith("up"):
        return base + up
    if kind.startswith("dn"):
        return base - dn
    return base


def write_pump(folder, flip=None):
    grid = np.round(np.arange(0.3, 1.51, 0.1), 2)
    for band in range(8):
        for kind in blocks.PUMP_KINDS:
            values = np.array([pump_current(kind, band, vc) for vc in grid])
            if kind == flip:
                values = -values
            lines = [" vc_v current"] + [f" {v:.6e} {c:.9e}" for v, c in zip(grid, values)]
            (folder / f"pump_b{band}_{kind}.txt").write_text("\n".join(lines) + "\n")


def test_read_pump(tmp_path):
    write_pump(tmp_path)
    pump = blocks.read_pump(tmp_path)
    assert pump["vc"][0] == pytest.approx(0.3)
    assert blocks.pump_at(pump, "dn", 3, 0.9) == pytest.approx(-80.0 - 0.8 - 0.009)
    assert blocks.pump_at(pump, "off", 3, 0.9) == pytest.approx(-0.009)


def test_model_pump_separates_pulses_from_the_decision():
    raw = {"vc": [0.5, 0.9]} | {kind: [[pump_current(kind, band, vc) for vc in (0.5, 0.9)] for band in range(8)]
                                for kind in blocks.PUMP_KINDS}
    pump = blocks.model_pump(raw)
    assert blocks.pump_at(pump, "main_up", 2, 0.9) == pytest.approx(70.0 * 1.09)
    assert blocks.pump_at(pump, "main_dn", 2, 0.9) == pytest.approx(70.0)
    assert blocks.pump_at(pump, "main_dn_boost", 2, 0.5) == pytest.approx(175.0)
    assert blocks.pump_at(pump, "late", 2, 0.9) == pytest.approx(0.01 * 70 * 1.09 - 0.009)
    assert blocks.pump_at(pump, "early_boost", 2, 0.9) == pytest.approx(-0.01 * 175 - 0.009)


@pytest.mark.parametrize("kind", ["up", "dn_boost", "late"])
def test_pump_of_the_wrong_sign_fails(tmp_path, kind):
    write_pump(tmp_path, flip=kind)
    with pytest.raises(MeasError, match="raise|lower"):
        blocks.read_pump(tmp_path)


def test_missing_pump_file_fails(tmp_path):
    write_pump(tmp_path)
    (tmp_path / "pump_b5_early.txt").unlink()
    with pytest.raises(MeasError, match="not found"):
        blocks.read_pump(tmp_path)


def write_dac(folder, levels=None, offsets=(0.001, -0.003)):
    levels = [code * VDD / 64 for code in range(64)] if levels is None else levels
    (folder / "dac_levels.txt").write_text("code level_v\n" + "".join(f"{c} {v:.6f}\n" for c, v in enumerate(levels)))
    (folder / "dac_preset.txt").write_text("preset_ohm = 6900.5\n")
    lines = ["code delta_v out"]
    for code, offset in zip(blocks.CMP_CODES, offsets):
        low, high = -blocks.CMP_SPAN_V, blocks.CMP_SPAN_V
        for _ in range(blocks.CMP_STEPS):
            middle = (low + high) / 2
            out = VDD if middle > offset else 0.0
            lines.append(f"{code} {middle:.6e} {out:g}")
            low, high = (low, middle) if out else (middle, high)
    (folder / "cmp_trials.txt").write_text("\n".join(lines) + "\n")


def test_read_dac(tmp_path):
    write_dac(tmp_path)
    levels, preset_ohm, offset, offsets = blocks.read_dac(tmp_path, VDD)
    assert levels[26] == pytest.approx(0.73125, abs=1e-6)
    assert preset_ohm == pytest.approx(6900.5)
    step = 2 * blocks.CMP_SPAN_V / 2 ** blocks.CMP_STEPS
    assert offsets[0] == pytest.approx(0.001, abs=step)
    assert offsets[1] == pytest.approx(-0.003, abs=step)
    assert offset == pytest.approx(-0.001, abs=step)


def test_falling_dac_level_fails(tmp_path):
    levels = [code * VDD / 64 for code in range(64)]
    levels[40], levels[41] = levels[41], levels[40]
    write_dac(tmp_path, levels=levels)
    with pytest.raises(MeasError, match="rise"):
        blocks.read_dac(tmp_path, VDD)


def test_comparator_stuck_fails(tmp_path):
    write_dac(tmp_path, offsets=(0.05, 0.0))
    with pytest.raises(MeasError, match="decide both ways"):
        blocks.read_dac(tmp_path, VDD)


def test_loop_capacitance(tmp_path):
    (tmp_path / "pump_cap.txt").write_text("cap_ff = 2100.5\n")
    (tmp_path / "dac_cap.txt").write_text("cap_ff = 30.0\n")
    assert blocks.read_loop_cap(tmp_path) == pytest.approx(2130.5)
    (tmp_path / "dac_cap.txt").write_text("cap_ff = -30.0\n")
    with pytest.raises(MeasError):
        blocks.read_loop_cap(tmp_path)
    (tmp_path / "dac_cap.txt").write_text("nothing\n")
    with pytest.raises(MeasError):
        blocks.read_loop_cap(tmp_path)


# dll_core slice

def test_detector_slice_keeps_the_detector_and_drops_the_line():
    text, ports = blocks.detector_slice()
    assert ports[:2] == ["refp", "refn"]
    assert "pulse_gen" in text and "charge_pump" in text and "line_bias" in text
    for dropped in ("delay_line", "phase_buffer", "ref_receiver", "vc_dac", "xmdcn"):
        assert dropped not in text.lower()
    assert text.split("\n")[0].endswith("ref_buf vc ipump up dn")


def test_detector_slice_needs_dll_core(tmp_path, monkeypatch):
    (tmp_path / "circuits").mkdir()
    (tmp_path / "circuits" / "dll_core.spice").write_text("* nothing here\n")
    monkeypatch.setattr(blocks, "ROOT", tmp_path)
    with pytest.raises(MeasError, match="no dll_core"):
        blocks.detector_slice()


# line bias lags

@pytest.mark.parametrize("tau1, tau2", [(4.0, 2.0), (3.5, 3.5), (6.0, 0.5)])
def test_two_lags_are_found(tau1, tau2):
    times = np.arange(0.7, 30, 2.0)
    found = blocks.fit_two_poles(times, blocks.two_poles(times, tau1, tau2))
    assert found[0] == pytest.approx(tau1, abs=0.06) and found[1] == pytest.approx(tau2, abs=0.06)
    assert found[2] < 1e-3


def test_two_lags_refuse_a_step_they_cannot_follow():
    times = np.arange(0.7, 30, 2.0)
    with pytest.raises(MeasError, match="unexplained"):
        blocks.fit_two_poles(times, np.where(times > 10, 1.0, -0.5))
    with pytest.raises(MeasError):
        blocks.fit_two_poles(times[:3], blocks.two_poles(times[:3], 2.0, 1.0))


# sampler decision time

def decision_tests(late=(1.7, 496.0, 40.0), early=(0.2, 440.0, 31.1)):
    """(direction, error, turned, delay) of every test, from thresholds and log laws."""
    tests = []
    for direction, values, (threshold, d0, tau) in (("late", blocks.DECISION_TO_LATE, late),
                                                   ("early", blocks.DECISION_TO_EARLY, early)):
        sign = 1.0 if direction == "late" else -1.0
        for error in values:
            x = sign * (error - threshold)
            tests.append((direction, error, x > 0, d0 + tau * np.log(1.0 / x) if x > 0 else None))
    return tests


def test_turn_fit_recovers_both_log_laws():
    tests = decision_tests()
    late, early = blocks.fit_turns(tests, "late"), blocks.fit_turns(tests, "early")
    assert late["threshold_ps"] == pytest.approx(1.7, abs=0.01)
    assert late["d0_ps"] == pytest.approx(496.0, abs=0.5)
    assert late["tau_ps"] == pytest.approx(40.0, abs=0.5)
    assert early["threshold_ps"] == pytest.approx(0.2, abs=0.01)
    assert early["d0_ps"] == pytest.approx(440.0, abs=0.5)
    assert early["tau_ps"] == pytest.approx(31.1, abs=0.5)
    assert late["x_min_ps"] == pytest.approx(0.3, abs=0.01) and late["x_max_ps"] == pytest.approx(12.3, abs=0.01)


def test_turn_fit_keeps_the_directions_apart():
    # swapping the laws of the two directions swaps the fits
    tests = decision_tests(late=(0.4, 300.0, 20.0), early=(1.2, 600.0, 50.0))
    late, early = blocks.fit_turns(tests, "late"), blocks.fit_turns(tests, "early")
    assert late["d0_ps"] == pytest.approx(300.0, abs=0.5) and early["d0_ps"] == pytest.approx(600.0, abs=0.5)
    assert late["threshold_ps"] == pytest.approx(0.4, abs=0.01)
    assert early["threshold_ps"] == pytest.approx(1.2, abs=0.01)


def test_turn_fit_refuses_an_unbracketed_threshold():
    tests = decision_tests(late=(-1.0, 496.0, 40.0))
    with pytest.raises(MeasError, match="not bracketed"):
        blocks.fit_turns(tests, "late")


def test_turn_fit_refuses_too_few_turns():
    tests = decision_tests(late=(8.0, 496.0, 40.0))
    with pytest.raises(MeasError, match="only 2 tests"):
        blocks.fit_turns(tests, "late")


def test_turn_fit_refuses_a_turn_below_a_held_error():
    tests = [(d, e, t if not (d == "late" and e == 4.5) else False, delay if not (d == "late" and e == 4.5) else None)
             for d, e, t, delay in decision_tests()]
    with pytest.raises(MeasError, match="turned late"):
        blocks.fit_turns(tests, "late")


def test_window_is_the_median_where_dn_opens_it():
    windows = [(-2.0, 500.0, 500.0), (0.5, 99.0, 50.0), (1.5, 100.0, 51.0), (3.0, 98.0, 49.0), (9.0, 300.0, 300.0)]
    assert blocks.fit_window(windows) == (99.0, 50.0)
    with pytest.raises(MeasError):
        blocks.fit_window(windows[:2])


def test_decision_record_needs_its_columns():
    with pytest.raises(MeasError, match="missing column wx"):
        blocks.read_decision({"time": np.zeros(3), "late": np.zeros(3), "refx": np.zeros(3), "phx": np.zeros(3),
                              "dnx": np.zeros(3)}, VDD)


def test_decision_tests_follow_a_far_cycle_of_the_other_side():
    refs, phases, tests = blocks.decision_times()
    errors = [(p - r) * 1e12 for r, p in zip(refs, phases)]
    for direction, error, index in tests:
        assert errors[index] == pytest.approx(error)
        assert errors[index - 1] == pytest.approx(-blocks.DECISION_FAR_PS if direction == "late" else blocks.DECISION_FAR_PS)
