import csv

import numpy as np
import pytest

from conftest import figure_lines, merge_signals, run_module, square_points, write_wrdata_file
from meas import loop
from meas.edges import MeasError

PERIOD = 2e-9
VDD = 1.8
PS = 1e-12


def tail_errors(count=50):
    """Phase15 error per reference edge after release: a pull-in, then a hold with one outlier."""
    errors = [120 * PS] * 10 + [30 * PS] * 10 + [(10 if k % 2 else -4) * PS for k in range(count - 20)]
    errors[0] = -130 * PS
    errors[count - 15] = -20 * PS
    return errors


def write_loop(path, errors, duties=None, cycles_before=2, ivdd_sign=1, drop=(), preset_falls=True,
               extra=None):
    duties = duties or [0.5] * 16
    count = cycles_before + len(errors) + 1
    reference = 1e-9 + PERIOD * np.arange(count)
    release = reference[cycles_before - 1] + 0.4 * PERIOD
    stop = reference[-1] + 0.3 * PERIOD
    shift = [300 * PS] * cycles_before + list(errors) + [errors[-1]]
    settled = count - 25

    signals = {"ref_buf": square_points(reference, reference + PERIOD / 2, 0, VDD, 40e-12)}
    for phase in range(16):
        offset = (phase + 1 - 16) * PERIOD / 16
        rises = reference + offset + (np.array(shift) if phase == 15 else 0)
        duty = np.where(np.arange(count) >= settled, duties[phase], 0.3)
        signals[f"phase{phase}"] = square_points(rises, rises + duty * PERIOD, 0, VDD, 30e-12)
    level = VDD if preset_falls else 0.0
    signals["preset"] = (np.array([0, release - 20e-12, release + 20e-12]), np.array([level, level, 0]))

    # 4 mA for the first tenth of each settled period, 2 mA after, 10 mA before that
    times, values = [0.0], [10e-3]
    for k, edge in enumerate(reference):
        if k >= settled:
            times += [edge - 5e-12, edge + 5e-12, edge + 0.1 * PERIOD - 5e-12, edge + 0.1 * PERIOD + 5e-12]
            values += [values[-1], 4e-3, 4e-3, 2e-3]
    signals["ivdd"] = (np.array(times), ivdd_sign * np.array(values))
    signals["vdd"] = VDD
    signals.update(extra or {})

    columns = merge_signals(signals, stop)
    columns = {name: value for name, value in columns.items() if name not in drop}
    write_wrdata_file(path, columns)


def figures(folder):
    return dict(loop.measure(str(folder)))


# known transient

def test_errors_hold_and_power(tmp_path):
    errors = tail_errors()
    write_loop(tmp_path / "loop.txt", errors)
    result = figures(tmp_path)
    assert result["start_error_ps"] == pytest.approx(130, abs=0.01)
    assert result["phase_error_ps"] == pytest.approx(abs(np.mean(errors[-20:])) / PS, abs=0.01)
    assert result["phase_error_ps"] == pytest.approx(1.5, abs=0.01)
    assert result["held_cycles"] == 14
    assert result["duty_min_pct"] == pytest.approx(50, abs=0.05)
    assert result["duty_max_pct"] == pytest.approx(50, abs=0.05)
    assert result["power_mw"] == pytest.approx(VDD * (0.1 * 4 + 0.9 * 2), rel=1e-3)


def test_error_csv_sign(tmp_path):
    write_loop(tmp_path / "loop.txt", tail_errors())
    figures(tmp_path)
    with open(tmp_path / "loop_errors.csv") as handle:
        rows = list(csv.DictReader(handle))
    assert len(rows) == 50
    assert float(rows[0]["error_ps"]) == pytest.approx(-130, abs=0.01)
    assert float(rows[5]["error_ps"]) == pytest.approx(120, abs=0.01)
    assert float(rows[0]["time_ns"]) == pytest.approx(1 + 2 * 2, abs=1e-3)


@pytest.mark.parametrize("low, high", [(3, 12), (12, 3)])
def test_duty_extremes_in_either_order(tmp_path, low, high):
    duties = [0.5] * 16
    duties[low], duties[high] = 0.475, 0.52
    write_loop(tmp_path / "loop.txt", tail_errors(), duties=duties)
    result = figures(tmp_path)
    assert result["duty_min_pct"] == pytest.approx(47.5, abs=0.01)
    assert result["duty_max_pct"] == pytest.approx(52.0, abs=0.01)


# bad inputs

def test_too_few_reference_edges(tmp_path):
    write_loop(tmp_path / "loop.txt", tail_errors(30))
    with pytest.raises(MeasError, match="reference edges"):
        figures(tmp_path)


def test_missing_phase_column(tmp_path):
    write_loop(tmp_path / "loop.txt", tail_errors(), drop=("phase7",))
    with pytest.raises(MeasError, match="phase7"):
        figures(tmp_path)


def test_preset_never_released(tmp_path):
    write_loop(tmp_path / "loop.txt", tail_errors(), preset_falls=False)
    with pytest.raises(MeasError, match="preset"):
        figures(tmp_path)


def test_phase_stuck_before_the_end(tmp_path):
    path = tmp_path / "loop.txt"
    write_loop(path, tail_errors())
    text = path.read_text().splitlines()
    names = text[0].split()
    stuck = names.index("phase9")
    rows = [line.split() for line in text[1:]]
    cut = float(rows[-1][0]) - 10 * PERIOD
    for row in rows:
        if float(row[0]) > cut:
            row[stuck] = "0.00000000e+00"
    write_wrdata_file(path, {name: [float(row[i]) for row in rows] for i, name in enumerate(names)})
    with pytest.raises(MeasError, match="phase9"):
        figures(tmp_path)


def test_current_with_supply_sign(tmp_path):
    write_loop(tmp_path / "loop.txt", tail_errors(), ivdd_sign=-1)
    with pytest.raises(MeasError, match="ivdd"):
        figures(tmp_path)


def test_lost_phase_edge(tmp_path):
    errors = tail_errors()
    errors[30] = 1.2e-9
    write_loop(tmp_path / "loop.txt", errors)
    with pytest.raises(MeasError, match="phase15"):
        figures(tmp_path)


def test_garbled_row(tmp_path):
    path = tmp_path / "loop.txt"
    write_loop(path, tail_errors())
    lines = path.read_text().splitlines()
    lines[200] = lines[200].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasError, match=":201:"):
        figures(tmp_path)


# spacing

def spacing_edges(steps, cycles=3):
    offsets = np.concatenate(([0.0], np.cumsum(PERIOD / 16 + np.array(steps))))
    return [PERIOD * np.arange(cycles) + 0.5e-9 + offset for offset in offsets]


@pytest.mark.parametrize("first, second", [(5, -7), (-7, 5), (7, -5)])
def test_spacing_worst_and_wrap_excluded(first, second):
    steps = np.zeros(15)
    steps[2], steps[9] = first * PS, second * PS
    steps[[0, 4, 6, 11, 13]] = -3.6 * PS
    errors, worst = loop.spacing_errors(spacing_edges(steps), PERIOD)
    assert len(errors) == 15
    assert errors == pytest.approx(steps, abs=1e-16)
    assert worst == pytest.approx(7 * PS, abs=1e-16)


def test_spacing_single_cycle_and_bad_input():
    steps = np.zeros(15)
    steps[8] = 4 * PS
    edges = [times[:1] for times in spacing_edges(steps)]
    assert loop.spacing_errors(edges, PERIOD)[1] == pytest.approx(4 * PS, abs=1e-16)
    with pytest.raises(MeasError):
        loop.spacing_errors(edges[:15], PERIOD)
    with pytest.raises(MeasError):
        loop.spacing_errors(edges, PERIOD / 2)


# command line

def test_command_line(tmp_path):
    write_loop(tmp_path / "loop.txt", tail_errors())
    result = run_module("meas.loop", str(tmp_path))
    assert result.returncode == 0, result.stderr
    lines = figure_lines(result.stdout)
    assert lines[0] == "start_error_ps = 130"
    assert "held_cycles = 14" in lines


def test_command_line_fails_without_figures(tmp_path):
    write_loop(tmp_path / "loop.txt", tail_errors(30))
    result = run_module("meas.loop", str(tmp_path))
    assert result.returncode != 0
    assert figure_lines(result.stdout) == []
