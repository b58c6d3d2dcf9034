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
               columns=("vin", "vout", "vc"), tail=0.0, lose_edge=None, start_high=False):
    """Line bench record: the first edge on each step is 10 % slow, as if still settling. With
    start_high, the clock starts high and falls one period ahead of the first rising edge."""
    period = period or max(law(v) for v in levels) / 0.6
    length = edges_per_step * period
    head = period if start_high else 0.0
    in_rises, out_rises, in_falls, out_falls = [], [], [], []
    if start_high:
        in_falls.append(0.2 * period)
        out_falls.append(0.2 * period + 1.3 * law(levels[0]))
    vc_times, vc_values = [], []
    for step, level in enumerate(levels):
        start = head + step * length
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
    stop = head + len(levels) * length + tail
    vin = square_points(in_rises, in_falls, -0.2, 0.2, 50e-12)
    vout = square_points(out_rises, out_falls, -0.3, 0.3, 80e-12)
    names = dict(zip(("vin", "vout", "vc"), columns))
    signals = {names["vin"]: vin, names["vout"]: vout,
               names["vc"]: (np.array(vc_times), np.array(vc_values))}
    write_wrdata_file(path, merge_signals(signals, stop))


def leg_pair(rises, falls, rise_skew, fall_skew, low, high, edge):
    """Two legs whose differential edges fall at rises and falls, the minus leg later than the
    plus leg by rise_skew on rising edges and by fall_skew on falling ones."""
    plus = square_points([r - rise_skew / 2 for r in rises], [f - fall_skew / 2 for f in falls],
                         low, high, edge)
    minus = square_points([f + fall_skew / 2 for f in falls], [r + rise_skew / 2 for r in rises],
                          low, high, edge)
    return plus, minus


def write_skew(path, injected, rise, fall, period=3e-9, cycles=5, vddl=1.45, drop=()):
    """Skew run record: clk/clkb carry the injected leg skew, t4p/t4n the given skews."""
    rises = [(k + 1.3) * period for k in range(cycles)]
    falls = [r + period / 2 for r in rises]
    clk, clkb = leg_pair(rises, falls, injected, injected, 0.0, 1.8, 60e-12)
    tap_p, tap_n = leg_pair([r + 0.6e-9 for r in rises], [f + 0.6e-9 for f in falls], rise, fall,
                            0.0, vddl, 150e-12)
    signals = merge_signals({"v(clk)": clk, "v(clkb)": clkb, "v(t4p)": tap_p, "v(t4n)": tap_n,
                             "vddl": vddl}, (cycles + 1.5) * period)
    for name in drop:
        del signals[name]
    write_wrdata_file(path, signals)


def write_pdn(path, current=12.5e-6):
    time = np.linspace(0, 30e-9, 61)
    write_wrdata_file(path, {"time": time, "ibias": current + 1e-6 * np.sin(time / 30e-9 * 8 * np.pi)})


def write_extras(folder):
    write_skew(folder / "line_skew0.txt", 0.0, 3e-12, -2e-12)
    write_skew(folder / "line_skew20.txt", 20e-12, 4.5e-12, -2.8e-12)
    write_pdn(folder / "line_pdn.txt")


def write_line(folder, laws, **options):
    for band, law in enumerate(laws):
        write_band(folder / f"line_band{band}.txt", law, **options)
    write_extras(folder)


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


def test_start_high(tmp_path):
    """The bench's clock starts high and falls before the first rising edge."""
    gains = [1.25 ** k for k in range(8)]
    write_line(tmp_path, linear_bands(gains), start_high=True)
    result = figures(tmp_path)
    assert result["min_delay_ns"] == pytest.approx(0.6, rel=1e-4)
    assert result["max_delay_ns"] == pytest.approx(1.6 * 1.25 ** 7, rel=1e-4)
    assert result["band_overlap_pct"] == pytest.approx(68.0, abs=0.05)


def test_balanced_start_settled_by_first_fall(tmp_path):
    """A balanced operating point is harmless once the falling start edge has set the line."""
    gains = [1.25 ** k for k in range(8)]
    write_line(tmp_path, linear_bands(gains), start_high=True)
    path = tmp_path / "line_band3.txt"
    lines = path.read_text().splitlines()
    column = lines[0].split().index("vout")
    fields = lines[1].split()
    fields[column] = f"{-1e-16:.8e}"
    lines[1] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    assert figures(tmp_path)["max_delay_ns"] == pytest.approx(1.6 * 1.25 ** 7, rel=1e-4)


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
    write_extras(tmp_path)
    result = figures(tmp_path)
    assert result["max_delay_ns"] == pytest.approx(4.4, rel=1e-4)
    assert result["min_delay_ns"] == pytest.approx(4.4 / 1.25 ** 7 * 0.6 / 1.6, rel=1e-4)


# leg skew and power-down current

def test_leg_skew_known(tmp_path):
    write_line(tmp_path, linear_bands([1.25 ** k for k in range(8)]))
    result = figures(tmp_path)
    assert result["leg_skew_in_ps"] == pytest.approx(20.0, abs=0.05)
    assert result["leg_skew_t4_ps"] == pytest.approx(1.5, abs=0.05)
    assert result["pdn_current_ua"] == pytest.approx(12.5, abs=0.05)


@pytest.mark.parametrize("rise, fall, left", [(3.0, 0.8, 3.0), (0.8, 3.0, 3.0), (-3.0, 0.8, 3.0),
                                              (0.8, -1.5, 1.5)])
def test_leg_skew_worst_edge_and_sign(tmp_path, rise, fall, left):
    """The larger change of the two edge directions, whatever its sign, and twice the change
    reads twice the figure."""
    write_line(tmp_path, linear_bands([1.25 ** k for k in range(8)]))
    write_skew(tmp_path / "line_skew20.txt", 20e-12, 3e-12 + rise * 1e-12, -2e-12 + fall * 1e-12)
    assert figures(tmp_path)["leg_skew_t4_ps"] == pytest.approx(left, abs=0.05)


def test_leg_skew_without_injection_is_rejected(tmp_path):
    write_line(tmp_path, linear_bands([1.25 ** k for k in range(8)]))
    write_skew(tmp_path / "line_skew20.txt", 0.0, 3e-12, -2e-12)
    with pytest.raises(MeasError, match="injected"):
        figures(tmp_path)


def test_leg_skew_on_the_wrong_leg_is_rejected(tmp_path):
    write_line(tmp_path, linear_bands([1.25 ** k for k in range(8)]))
    write_skew(tmp_path / "line_skew20.txt", -20e-12, 3e-12, -2e-12)
    with pytest.raises(MeasError, match="injected"):
        figures(tmp_path)


@pytest.mark.parametrize("name", ["line_skew0.txt", "line_skew20.txt", "line_pdn.txt"])
def test_missing_skew_or_pdn_record(tmp_path, name):
    write_line(tmp_path, linear_bands([1.25 ** k for k in range(8)]))
    (tmp_path / name).unlink()
    with pytest.raises(MeasError, match=name):
        figures(tmp_path)


def test_skew_record_without_tap_leg(tmp_path):
    write_line(tmp_path, linear_bands([1.25 ** k for k in range(8)]))
    write_skew(tmp_path / "line_skew0.txt", 0.0, 3e-12, -2e-12, drop=("v(t4n)",))
    with pytest.raises(MeasError, match="t4n"):
        figures(tmp_path)


def test_skew_record_with_too_few_edges(tmp_path):
    write_line(tmp_path, linear_bands([1.25 ** k for k in range(8)]))
    write_skew(tmp_path / "line_skew20.txt", 20e-12, 4.5e-12, -2.8e-12, cycles=1)
    with pytest.raises(MeasError, match="clean"):
        figures(tmp_path)


def test_garbled_skew_record(tmp_path):
    write_line(tmp_path, linear_bands([1.25 ** k for k in range(8)]))
    path = tmp_path / "line_skew0.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasError, match="non-numeric"):
        figures(tmp_path)


def test_unpowered_line_is_rejected(tmp_path):
    write_line(tmp_path, linear_bands([1.25 ** k for k in range(8)]))
    write_skew(tmp_path / "line_skew0.txt", 0.0, 3e-12, -2e-12, vddl=0.0)
    with pytest.raises(MeasError, match="not powered"):
        figures(tmp_path)


def test_pdn_current_given_back_is_rejected(tmp_path):
    write_line(tmp_path, linear_bands([1.25 ** k for k in range(8)]))
    write_pdn(tmp_path / "line_pdn.txt", current=-5e-6)
    with pytest.raises(MeasError, match="gives current back"):
        figures(tmp_path)


# bad inputs

def set_before_first_rise(path, name, value):
    """Hold one column at value up to the first rising input edge of a record."""
    lines = path.read_text().splitlines()
    header = lines[0].split()
    time, column, vin = header.index("time"), header.index(name), header.index("vin")
    rows = [line.split() for line in lines[1:]]
    first = next(index for index in range(1, len(rows))
                 if float(rows[index - 1][vin]) < 0 <= float(rows[index][vin]))
    for row in rows[:first + 1]:
        row[column] = f"{value:.8e}"
    path.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    return float(rows[first][time])


def test_balanced_start_is_rejected(tmp_path):
    """A line whose operating point sits on the balanced state until the first rising input edge
    gives a false first output edge."""
    laws = linear_bands([1.25 ** k for k in range(8)])
    write_line(tmp_path, laws)
    set_before_first_rise(tmp_path / "line_band3.txt", "vout", -1e-16)
    with pytest.raises(MeasError, match="not low at the first rising input edge"):
        figures(tmp_path)


def test_balanced_start_high_is_rejected(tmp_path):
    laws = linear_bands([1.25 ** k for k in range(8)])
    write_line(tmp_path, laws, start_high=True)
    set_before_first_rise(tmp_path / "line_band6.txt", "vout", 1e-16)
    with pytest.raises(MeasError, match="not low at the first rising input edge"):
        figures(tmp_path)


def test_balanced_input_is_rejected(tmp_path):
    """An input that drifts up from the balanced state gives a rising crossing that is no clock edge."""
    laws = linear_bands([1.25 ** k for k in range(8)])
    write_line(tmp_path, laws, start_high=True)
    path = tmp_path / "line_band1.txt"
    set_before_first_rise(path, "vin", -1e-3)
    with pytest.raises(MeasError, match="never low"):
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
    with pytest.raises(MeasError, match="not low"):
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
                     "band_step_max", "leg_skew_in_ps", "leg_skew_t4_ps", "pdn_current_ua"]


def test_command_line_fails_without_figures(tmp_path):
    write_line(tmp_path, linear_bands([1.25 ** k for k in range(7)]))
    result = run_module("meas.line", str(tmp_path))
    assert result.returncode != 0
    assert figure_lines(result.stdout) == []
    assert "line_band7" in result.stderr
