import csv

import numpy as np
import pytest

from conftest import figure_lines, merge_signals, run_module, square_points, write_wrdata_file
from meas import line
from meas.edges import MeasError

LEVELS = np.round(np.arange(0.4, 1.41, 0.1), 2)
EDGES_PER_STEP = 3


def linear_bands(gains, offsets=None):
    """Delay laws D = g (c - vc) in seconds, one per band."""
    offsets = offsets or [2.0] * len(gains)
    return [lambda vc, g=g, c=c: g * 1e-9 * (c - vc) for g, c in zip(gains, offsets)]


def write_band(path, law, levels=LEVELS, edges_per_step=EDGES_PER_STEP, period=None,
               columns=("vin", "vout", "vc"), tail=0.0, lose_edge=None):
    """Line bench record: the first edge on each step is 10 % slow, as if still settling."""
    period = period or max(law(v) for v in levels) / 0.6
    length = edges_per_step * period
    in_rises, out_rises, in_falls, out_falls = [], [], [], []
    vc_times, vc_values = [], []
    for step, level in enumerate(levels):
        start = step * length
        vc_times += [start + 0.1e-9, start + length - 0.1e-9]
        vc_values += [level, level]
        for edge in range(edges_per_step):
            rise = start + (edge + 0.2) * period
            delay = law(level) * (1.1 if edge == 0 else 1.0)
            in_rises.append(rise)
            in_falls.append(rise + period / 2)
            out_rises.append(rise + delay)
            out_falls.append(rise + period / 2 + 1.3 * delay)
    if lose_edge is not None:
        del out_rises[lose_edge], out_falls[lose_edge]
    stop = len(levels) * length + tail
    vin = square_points(in_rises, in_falls, -0.2, 0.2, 50e-12)
    vout = square_points(out_rises, out_falls, -0.3, 0.3, 80e-12)
    names = dict(zip(("vin", "vout", "vc"), columns))
    signals = {names["vin"]: vin, names["vout"]: vout,
               names["vc"]: (np.array(vc_times), np.array(vc_values))}
    write_wrdata_file(path, merge_signals(signals, stop))


def write_line(folder, laws, **options):
    for band, law in enumerate(laws):
        write_band(folder / f"line_band{band}.txt", law, **options)


def expected_overlap(gains, offsets):
    worst = np.inf
    for k in range(len(gains) - 1):
        fast_at_low = gains[k] * (offsets[k] - 0.4)
        slow_at_high = gains[k + 1] * (offsets[k + 1] - 1.4)
        on_fast = offsets[k] - slow_at_high / gains[k] - 0.4
        on_slow = 1.4 - (offsets[k + 1] - fast_at_low / gains[k + 1])
        worst = min(worst, on_fast, on_slow)
    return max(100 * worst, -100)


def figures(folder):
    return dict(line.measure(str(folder)))


# known curves

def test_linear_bands(tmp_path):
    gains = [1.25 ** k for k in range(8)]
    write_line(tmp_path, linear_bands(gains))
    result = figures(tmp_path)
    assert result["min_delay_ns"] == pytest.approx(0.6, rel=1e-4)
    assert result["max_delay_ns"] == pytest.approx(1.6 * 1.25 ** 7, rel=1e-4)
    assert result["band_overlap_pct"] == pytest.approx(68.0, abs=0.05)
    assert result["tuning_ratio_min"] == pytest.approx(1.6 / 0.6, rel=1e-4)
    assert result["band_step_max"] == pytest.approx(1.25, rel=1e-4)


def test_curves_csv(tmp_path):
    gains = [1.25 ** k for k in range(8)]
    write_line(tmp_path, linear_bands(gains))
    figures(tmp_path)
    with open(tmp_path / "line_curves.csv") as handle:
        rows = list(csv.DictReader(handle))
    assert len(rows) == 8 * len(LEVELS)
    first = rows[0]
    assert (first["band"], float(first["vc_v"]), float(first["delay_ns"])) == ("0", 0.4, pytest.approx(1.6))


@pytest.mark.parametrize("odd", [0, 5])
def test_worst_pair_and_band_in_either_place(tmp_path, odd):
    gains = [1.2 ** k for k in range(8)]
    for k in range(odd + 1, 8):
        gains[k] *= 1.5 / 1.2
    offsets = [2.0] * 8
    offsets[7 - odd] = 2.2
    write_line(tmp_path, linear_bands(gains, offsets))
    result = figures(tmp_path)
    middle = [g * (c - 0.9) for g, c in zip(gains, offsets)]
    low = [g * (c - 0.4) for g, c in zip(gains, offsets)]
    high = [g * (c - 1.4) for g, c in zip(gains, offsets)]
    assert result["band_step_max"] == pytest.approx(max(np.divide(middle[1:], middle[:-1])), rel=1e-4)
    assert result["band_overlap_pct"] == pytest.approx(expected_overlap(gains, offsets), abs=0.05)
    assert result["tuning_ratio_min"] == pytest.approx(1.8 / 0.8, rel=1e-4)
    assert result["min_delay_ns"] == pytest.approx(min(high), rel=1e-4)
    assert result["max_delay_ns"] == pytest.approx(max(low), rel=1e-4)


def test_extremes_away_from_end_bands(tmp_path):
    gains = [1.25 ** k for k in range(8)]
    offsets = [2.0] * 8
    gains[1], offsets[1] = 1.6, 1.75
    offsets[6] = 2.4
    gains[7], offsets[7] = 2.0, 4.0
    write_line(tmp_path, linear_bands(gains, offsets))
    result = figures(tmp_path)
    assert result["min_delay_ns"] == pytest.approx(1.6 * 0.35, rel=1e-4)
    assert result["max_delay_ns"] == pytest.approx(1.25 ** 6 * 2.0, rel=1e-4)
    assert result["tuning_ratio_min"] == pytest.approx(7.2 / 5.2, rel=1e-4)
    assert result["band_overlap_pct"] == pytest.approx(expected_overlap(gains, offsets), abs=0.05)


def test_gap_between_bands_is_negative(tmp_path):
    gains = [1.25 ** k for k in range(8)]
    for k in range(4, 8):
        gains[k] *= 3 / 1.25
    write_line(tmp_path, linear_bands(gains))
    result = figures(tmp_path)
    assert result["band_overlap_pct"] == pytest.approx(-20.0, abs=0.05)


def test_wide_gap_is_clipped(tmp_path):
    gains = [1.25 ** k for k in range(8)]
    for k in range(1, 8):
        gains[k] *= 10 / 1.25
    write_line(tmp_path, linear_bands(gains))
    assert figures(tmp_path)["band_overlap_pct"] == -100


def test_delay_longer_than_period(tmp_path):
    """Edges are paired in order, so a delay of 1.1 periods is not read as a tenth of one."""
    gains = [1.25 ** k for k in range(8)]
    period = 4.0e-9
    for band, gain in enumerate(gains):
        law = (lambda vc, g=gain: 1.1 * period * g / gains[-1] * (2.0 - vc) / 1.6)
        write_band(tmp_path / f"line_band{band}.txt", law, period=period, tail=2 * period)
    result = figures(tmp_path)
    assert result["max_delay_ns"] == pytest.approx(4.4, rel=1e-4)
    assert result["min_delay_ns"] == pytest.approx(4.4 / 1.25 ** 7 * 0.6 / 1.6, rel=1e-4)


# bad inputs

def test_balanced_start_is_rejected(tmp_path):
    """A line whose operating point sits on the balanced state gives a false first output edge."""
    laws = linear_bands([1.25 ** k for k in range(8)])
    write_line(tmp_path, laws)
    path = tmp_path / "line_band3.txt"
    lines = path.read_text().splitlines()
    column = lines[0].split().index("vout")
    fields = lines[1].split()
    fields[column] = f"{-1e-16:.8e}"
    lines[1] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasError, match="start low"):
        figures(tmp_path)


def test_lost_edge_is_rejected(tmp_path):
    laws = linear_bands([1.25 ** k for k in range(8)])
    write_line(tmp_path, laws)
    write_band(tmp_path / "line_band2.txt", laws[2], lose_edge=7)
    with pytest.raises(MeasError, match="output edges"):
        figures(tmp_path)


def test_output_starting_high_is_rejected(tmp_path):
    laws = linear_bands([1.25 ** k for k in range(8)])
    write_line(tmp_path, laws)
    path = tmp_path / "line_band5.txt"
    lines = path.read_text().splitlines()
    header = lines[0].split()
    column = header.index("vout")
    flipped = [lines[0]]
    for line in lines[1:]:
        fields = line.split()
        fields[column] = f"{-float(fields[column]):.8e}"
        flipped.append(" ".join(fields))
    path.write_text("\n".join(flipped) + "\n")
    with pytest.raises(MeasError, match="start low"):
        figures(tmp_path)


def test_rising_delay_is_rejected(tmp_path):
    laws = linear_bands([1.25 ** k for k in range(8)])
    laws[3] = lambda vc: 1e-9 * (0.5 + vc)
    write_line(tmp_path, laws)
    with pytest.raises(MeasError, match="monoton"):
        figures(tmp_path)


def test_unordered_bands_are_rejected(tmp_path):
    gains = [1.25 ** k for k in range(8)]
    gains[2], gains[3] = gains[3], gains[2]
    write_line(tmp_path, linear_bands(gains))
    with pytest.raises(MeasError, match="slower"):
        figures(tmp_path)


def test_missing_band_file(tmp_path):
    write_line(tmp_path, linear_bands([1.25 ** k for k in range(7)]))
    with pytest.raises(MeasError, match="line_band7"):
        figures(tmp_path)


def test_missing_column(tmp_path):
    write_line(tmp_path, linear_bands([1.25 ** k for k in range(8)]), columns=("vin", "vo", "vc"))
    with pytest.raises(MeasError, match="vout"):
        figures(tmp_path)


def test_missing_top_step(tmp_path):
    write_line(tmp_path, linear_bands([1.25 ** k for k in range(8)]), levels=LEVELS[:-1])
    with pytest.raises(MeasError, match="1.4"):
        figures(tmp_path)


def test_one_edge_per_step(tmp_path):
    write_line(tmp_path, linear_bands([1.25 ** k for k in range(8)]), edges_per_step=1)
    with pytest.raises(MeasError):
        figures(tmp_path)


def test_truncated_file(tmp_path):
    write_line(tmp_path, linear_bands([1.25 ** k for k in range(8)]))
    path = tmp_path / "line_band4.txt"
    text = path.read_text()
    path.write_text(text[: len(text) // 2])
    with pytest.raises(MeasError):
        figures(tmp_path)


# command line

def test_command_line(tmp_path):
    write_line(tmp_path, linear_bands([1.25 ** k for k in range(8)]))
    result = run_module("meas.line", env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    names = [entry.split(" = ")[0] for entry in figure_lines(result.stdout)]
    assert names == ["min_delay_ns", "max_delay_ns", "band_overlap_pct", "tuning_ratio_min",
                     "band_step_max"]


def test_command_line_fails_without_figures(tmp_path):
    write_line(tmp_path, linear_bands([1.25 ** k for k in range(7)]))
    result = run_module("meas.line", str(tmp_path))
    assert result.returncode != 0
    assert figure_lines(result.stdout) == []
    assert "line_band7" in result.stderr
