import numpy as np
import pytest

from conftest import figure_lines, merge_signals, run_module, square_points, write_wrdata_file
from meas import supply
from meas.edges import MeasError

PERIOD = 2e-9
VDD = 1.8
PS = 1e-12
CYCLES = 8
TONE_ON = 20e-9


def tone(values, count):
    """A pattern of one tone period repeated over count cycles."""
    return np.array([values[k % CYCLES] for k in range(count)])


def drift(count, size=12 * PS):
    """A settling trend of the kind the bench sees, an exponential of about two tone periods."""
    return size * np.exp(-np.arange(count) / 14.0)


def write_run(folder, offsets, edges=12, log=None, drop=()):
    count = edges + 3
    reference = TONE_ON + 0.6 * PERIOD + PERIOD * np.arange(count)
    last = reference + 0.45 * PERIOD + np.resize(offsets, count)
    signals = {
        "refd": square_points(reference, reference + PERIOD / 2, -0.2, 0.2, 60e-12),
        "phase15": square_points(last, last + PERIOD / 2, 0, VDD, 30e-12),
        "vdd": VDD,
    }
    stop = reference[-1] + PERIOD
    columns = merge_signals(signals, stop)
    columns = {name: value for name, value in columns.items() if name not in drop}
    write_wrdata_file(folder / "supply.txt", columns)
    start = TONE_ON + PERIOD / 2
    (folder / "search.log").write_text(
        f"period {PERIOD:.6E}\nread 1 0 0.85 1.1E-08 2.01E-09\ndone 0 0.85 1.1E-08 2.01E-09\n")
    text = log if log is not None else f"tone {TONE_ON:.6E} {start:.6E} {start + (edges + 0.75) * PERIOD:.6E} {CYCLES}\n"
    (folder / "tone.log").write_text(text)


def figures(folder):
    return dict(supply.measure(str(folder)))


# known tone patterns

@pytest.mark.parametrize("values", [
    [0, 3, 6, 3, 0, -3, -6, -3],
    [-6, -3, 0, 3, 6, 3, 0, -3],
    [0, 1, 1, 9, 1, 1, 0, -1],
])
def test_pattern_peak_to_peak_under_a_drift(tmp_path, values):
    count = 15
    offsets = tone(np.array(values) * PS, count) + drift(count)
    write_run(tmp_path, offsets)
    result = figures(tmp_path)
    assert result["dj_pp_ps"] == pytest.approx(np.ptp(values), abs=0.3)
    assert result["residual_rms_ps"] < 0.3


def test_drift_alone_gives_no_jitter(tmp_path):
    count = 15
    write_run(tmp_path, drift(count, 20 * PS))
    result = figures(tmp_path)
    assert result["dj_pp_ps"] < 0.5
    assert result["trend_ps"] > 10


def test_offsets_near_a_whole_period_do_not_wrap(tmp_path):
    count = 15
    offsets = 0.55 * PERIOD - 3 * PS + tone(np.array([0, 2, 4, 2, 0, -2, -4, -2]) * PS, count)
    write_run(tmp_path, offsets)
    assert figures(tmp_path)["dj_pp_ps"] == pytest.approx(8.0, abs=0.3)


def test_command_line_prints_figures(tmp_path):
    count = 15
    write_run(tmp_path, tone(np.array([0, 3, 6, 3, 0, -3, -6, -3]) * PS, count))
    done = run_module("meas.supply", str(tmp_path))
    assert done.returncode == 0, done.stderr
    assert "dj_pp_ps = 12" in done.stdout


# runs that must not give a figure

def test_too_few_edges_fail(tmp_path):
    write_run(tmp_path, np.zeros(11), edges=8)
    with pytest.raises(MeasError, match="need 12"):
        figures(tmp_path)


def test_missing_tone_log_fails(tmp_path):
    write_run(tmp_path, np.zeros(15))
    (tmp_path / "tone.log").unlink()
    done = run_module("meas.supply", str(tmp_path))
    assert done.returncode == 1
    assert "tone window never ran" in done.stderr
    assert not figure_lines(done.stdout)


@pytest.mark.parametrize("text", ["tone 1 2\n", "tone a b c d\n", "tone 2e-8 1e-8 9e-8 8\n", ""])
def test_garbled_tone_log_fails(tmp_path, text):
    write_run(tmp_path, np.zeros(15), log=text)
    with pytest.raises(MeasError):
        figures(tmp_path)


def test_missing_column_fails(tmp_path):
    write_run(tmp_path, np.zeros(15), drop=("phase15",))
    done = run_module("meas.supply", str(tmp_path))
    assert done.returncode == 1
    assert "phase15" in done.stderr
    assert not figure_lines(done.stdout)
