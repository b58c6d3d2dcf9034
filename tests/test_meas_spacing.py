import numpy as np
import pytest

from conftest import figure_lines, merge_signals, run_module, square_points, write_wrdata_file
from meas import spacing
from meas.edges import MeasError

PERIOD = 2e-9
VDD = 1.8
PS = 1e-12
FIRST = 1e-9
CYCLES = 8


def pattern(worst_at_end=True):
    """Spacing errors of the 15 adjacent steps, with one clear worst at either end."""
    errors = np.array([2.0, -1.0, 1.5, -0.5, 0.0, 1.0, -2.0, 0.5, -1.5, 1.0, 0.0, -1.0, 2.5, -0.5, 0.0]) * PS
    if worst_at_end:
        errors[14] = 6.0 * PS
    else:
        errors[0] = -6.0 * PS
    return errors


def write_run(folder, delays, errors, reads=None, log_delays=None, drop=(), extra_log=()):
    """Waveforms of ref_buf and the sixteen phases, each cycle with its own line delay and step
    errors, and the search log that ends on the last two reads."""
    reference = FIRST + PERIOD * np.arange(CYCLES + 2)
    chains = []
    for cycle in range(CYCLES + 2):
        delay = delays[min(cycle, len(delays) - 1)]
        steps = PERIOD / 16 + errors[min(cycle, len(errors) - 1)]
        first = delay - steps.sum()
        chains.append(reference[cycle] + first + np.concatenate(([0.0], np.cumsum(steps))))
    chains = np.array(chains)

    signals = {"ref_buf": square_points(reference, reference + PERIOD / 2, 0, VDD, 40e-12)}
    for phase in range(16):
        rises = chains[:, phase]
        signals[f"phase{phase}"] = square_points(rises, rises + PERIOD / 2, 0, VDD, 30e-12)
    signals["vdd"] = VDD
    stop = reference[-1] + 0.2 * PERIOD
    columns = merge_signals(signals, stop)
    columns = {name: value for name, value in columns.items() if name not in drop}
    write_wrdata_file(folder / "spacing.txt", columns)

    reads = reads or [CYCLES - 2, CYCLES - 1]
    log_delays = log_delays or [delays[min(cycle, len(delays) - 1)] for cycle in reads]
    lines = [f"period {PERIOD:.6E}"]
    for number, (cycle, delay) in enumerate(zip(reads, log_delays), 1):
        lines.append(f"read {number} 0 0.85 {reference[cycle]:.6E} {delay:.6E}")
    lines += list(extra_log)
    if not any(line.startswith("fail") for line in extra_log):
        lines.append(f"done 0 0.85 {reference[reads[-1]]:.6E} {log_delays[-1]:.6E}")
    (folder / "search.log").write_text("\n".join(lines) + "\n")


def figures(folder):
    return dict(spacing.measure(str(folder)))


# known spacings

@pytest.mark.parametrize("worst_at_end", [True, False])
def test_straddle_interpolates_to_one_period(tmp_path, worst_at_end):
    low, high = pattern(worst_at_end), pattern(worst_at_end) + 1.0 * PS
    delays = [PERIOD - 4 * PS] * (CYCLES - 1) + [PERIOD + 4 * PS] * 3
    errors = [low] * (CYCLES - 1) + [high] * 3
    write_run(tmp_path, delays, errors)
    result = figures(tmp_path)
    assert result["scaled"] == 0
    assert result["error_max_ps"] == pytest.approx(6.5 if worst_at_end else 5.5, abs=0.01)
    assert result["step0_ps"] == pytest.approx((low[0] + 0.5 * PS) / PS, abs=0.01)
    assert result["delay_change_ps"] == pytest.approx(8.0, abs=0.01)
    assert result["delay_error_ps"] == pytest.approx(4.0, abs=0.01)


def test_within_tolerance_scales_to_one_period(tmp_path):
    errors = pattern()
    delay = PERIOD + 10 * PS
    write_run(tmp_path, [delay] * (CYCLES + 2), [errors])
    result = figures(tmp_path)
    assert result["scaled"] == 1
    expected = (PERIOD / 16 + errors) * PERIOD / delay - PERIOD / 16
    assert result["error_max_ps"] == pytest.approx(np.max(np.abs(expected)) / PS, abs=0.01)
    assert result["step14_ps"] == pytest.approx(expected[14] / PS, abs=0.01)
    assert result["delay_error_ps"] == pytest.approx(10.0, abs=0.01)


def test_scaled_cycles_are_averaged(tmp_path):
    first, second = pattern(), pattern() + 2.0 * PS
    delays = [PERIOD + 10 * PS] * (CYCLES - 1) + [PERIOD + 12 * PS] * 3
    write_run(tmp_path, delays, [first] * (CYCLES - 1) + [second] * 3)
    result = figures(tmp_path)
    assert result["scaled"] == 1
    expected = ((PERIOD / 16 + first) * PERIOD / (PERIOD + 10 * PS)
                + (PERIOD / 16 + second) * PERIOD / (PERIOD + 12 * PS)) / 2 - PERIOD / 16
    assert result["step14_ps"] == pytest.approx(expected[14] / PS, abs=0.01)
    assert result["step0_ps"] == pytest.approx(expected[0] / PS, abs=0.01)


def test_sign_and_size_of_a_long_step(tmp_path):
    errors = np.zeros(15)
    errors[7] = 3 * PS
    errors[8] = -3 * PS
    write_run(tmp_path, [PERIOD] * (CYCLES + 2), [errors])
    result = figures(tmp_path)
    assert result["step7_ps"] == pytest.approx(3.0, abs=0.01)
    assert result["step8_ps"] == pytest.approx(-3.0, abs=0.01)
    assert result["error_max_ps"] == pytest.approx(3.0, abs=0.01)


def test_command_line_prints_figures(tmp_path):
    write_run(tmp_path, [PERIOD] * (CYCLES + 2), [pattern()])
    done = run_module("meas.spacing", str(tmp_path))
    assert done.returncode == 0, done.stderr
    assert "error_max_ps = 6" in done.stdout


# runs that must not give a figure

def test_cycle_far_from_one_period_fails(tmp_path):
    write_run(tmp_path, [PERIOD + 40 * PS] * (CYCLES + 2), [pattern()])
    with pytest.raises(MeasError, match="does not cross"):
        figures(tmp_path)


def test_fast_moving_delay_fails(tmp_path):
    delays = [PERIOD - 12 * PS] * (CYCLES - 1) + [PERIOD + 12 * PS] * 3
    write_run(tmp_path, delays, [pattern()])
    with pytest.raises(MeasError, match="moves"):
        figures(tmp_path)


def test_log_that_disagrees_with_the_waveform_fails(tmp_path):
    write_run(tmp_path, [PERIOD] * (CYCLES + 2), [pattern()], log_delays=[PERIOD, PERIOD + 2 * PS])
    with pytest.raises(MeasError, match="differs"):
        figures(tmp_path)


def test_failed_search_fails(tmp_path):
    write_run(tmp_path, [PERIOD] * (CYCLES + 2), [pattern()],
              extra_log=["fail one period needs more than code 50 on band 0"])
    done = run_module("meas.spacing", str(tmp_path))
    assert done.returncode == 1
    assert "code 50" in done.stderr
    assert not figure_lines(done.stdout)


def test_reads_that_are_not_adjacent_fail(tmp_path):
    write_run(tmp_path, [PERIOD] * (CYCLES + 2), [pattern()], reads=[CYCLES - 3, CYCLES - 1])
    with pytest.raises(MeasError, match="adjacent"):
        figures(tmp_path)


def test_missing_phase_fails(tmp_path):
    write_run(tmp_path, [PERIOD] * (CYCLES + 2), [pattern()], drop=("phase7",))
    done = run_module("meas.spacing", str(tmp_path))
    assert done.returncode == 1
    assert "phase7" in done.stderr
    assert not figure_lines(done.stdout)


def test_missing_files_fail(tmp_path):
    done = run_module("meas.spacing", str(tmp_path))
    assert done.returncode == 1
    assert "search.log" in done.stderr


@pytest.mark.parametrize("text, match", [
    ("read 1 0 0.85 1e-9 2e-9\ndone 0 0.85 1e-9 2e-9\n", "no period"),
    ("period 2e-9\nread 1 0 0.85 1e-9\n", "unknown line"),
    ("period 2e-9\nread 1 0 x 1e-9 2e-9\ndone 0 0.85 1e-9 2e-9\n", "non-numeric"),
    ("period 2e-9\nread 1 0 0.85 1e-9 2e-9\n", "did not finish"),
    ("period 2e-9\nread 1 0 0.85 1e-9 2e-9\ndone 0 0.85 3e-9 2e-9\n", "last read"),
])
def test_garbled_log_fails(tmp_path, text, match):
    (tmp_path / "search.log").write_text(text)
    with pytest.raises(MeasError, match=match):
        spacing.parse_search(str(tmp_path / "search.log"))


# summary of a sample run

def write_sample(folder, worst, steps):
    folder.mkdir()
    lines = [f"error_max_ps = {worst}"] + [f"step{index}_ps = {value}" for index, value in enumerate(steps)]
    (folder / "command.log").write_text("spacing: corner tt\n" + "\n".join(lines) + "\n")


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_summary_takes_the_worst_sample_and_the_step_spread(tmp_path, order):
    samples = [(3.0, [1.0] * 15), (7.5, [3.0] + [1.0] * 14), (5.0, [-1.0] + [1.0] * 14)]
    for position, index in enumerate(order):
        write_sample(tmp_path / f"tt_sample_{position + 1}", *samples[index])
    write_sample(tmp_path / "tt_sample_9", 1.0, [0.0] * 15)
    (tmp_path / "tt_sample_9" / "command.log").write_text("spacing: ngspice failed\n")
    lines, failed = spacing.summarise(sorted(str(path) for path in tmp_path.iterdir()))
    values = dict(line.split(" = ") for line in lines)
    assert values["samples"] == "3"
    assert values["failed_samples"] == "1"
    assert float(values["error_max_ps"]) == pytest.approx(7.5)
    assert values["worst_sample"] == f"tt_sample_{order.index(1) + 1}"
    assert float(values["step_sigma_max_ps"]) == pytest.approx(np.std([1.0, 3.0, -1.0], ddof=1), abs=1e-3)


def test_summary_of_too_few_samples_fails(tmp_path):
    write_sample(tmp_path / "tt_sample_1", 3.0, [1.0] * 15)
    with pytest.raises(MeasError, match="fewer than two"):
        spacing.summarise([str(tmp_path / "tt_sample_1")])
