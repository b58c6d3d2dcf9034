import csv
import os
import re

import numpy as np
import pytest

from conftest import ROOT, run_module, write_wrdata_file
from meas.edges import MeasError
from model import line_table
from model.spice import Bench, SpiceError

EDGE = 40e-12


def ramp(times, start, stop, crossing):
    """-0.5 V to +0.5 V with its zero crossing at crossing, EDGE long."""
    return np.interp(times, [start, crossing - EDGE / 2, crossing + EDGE / 2, stop], [-0.5, -0.5, 0.5, 0.5])


def write_point(path, crossings, columns=("vin", "vfirst", "vinner", "vout")):
    times = np.linspace(0, 4e-9, 801)
    signals = {"time": times}
    for name, crossing in zip(columns, crossings):
        signals[name] = ramp(times, 0, 4e-9, crossing)
    write_wrdata_file(path, signals)


# delay of the sixteen stages

def test_short_line_scaling(tmp_path):
    # first stage 120 ps, two inner stages 210 ps, last 95 ps: 120 + 7 * 210 + 95
    path = tmp_path / "point.txt"
    write_point(path, [0.5e-9, 0.62e-9, 0.83e-9, 0.925e-9])
    assert line_table.line_delay(path, 4) == pytest.approx(1685e-12, abs=0.5e-12)


def test_full_line_is_taken_as_measured(tmp_path):
    path = tmp_path / "point.txt"
    write_point(path, [0.5e-9, 0.6e-9, 2.3e-9, 2.4e-9])
    assert line_table.line_delay(path, 16) == pytest.approx(1.9e-9, abs=0.5e-12)


def test_slow_inner_stages_weigh_seven_times(tmp_path):
    fast, slow = tmp_path / "fast.txt", tmp_path / "slow.txt"
    write_point(fast, [0.5e-9, 0.6e-9, 0.8e-9, 0.9e-9])
    write_point(slow, [0.5e-9, 0.6e-9, 0.9e-9, 1.0e-9])
    step = line_table.line_delay(slow, 4) - line_table.line_delay(fast, 4)
    assert step == pytest.approx(0.7e-9, abs=0.5e-12)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "point.txt"
    write_point(path, [0.5e-9, 0.6e-9, 0.8e-9], columns=("vin", "vfirst", "vout"))
    with pytest.raises(MeasError, match="vinner"):
        line_table.line_delay(path, 4)


def test_output_edge_missing_fails(tmp_path):
    path = tmp_path / "point.txt"
    write_point(path, [0.5e-9, 0.6e-9, 0.8e-9, 5e-9])
    with pytest.raises(MeasError, match="vout"):
        line_table.line_delay(path, 4)


def test_two_input_edges_fail(tmp_path):
    path = tmp_path / "point.txt"
    times = np.linspace(0, 4e-9, 801)
    vin = ramp(times, 0, 4e-9, 0.5e-9) - ramp(times, 0, 4e-9, 1.5e-9) + ramp(times, 0, 4e-9, 2.5e-9)
    write_wrdata_file(path, {"time": times, "vin": vin, "vfirst": ramp(times, 0, 4e-9, 0.6e-9),
                             "vinner": ramp(times, 0, 4e-9, 0.8e-9), "vout": ramp(times, 0, 4e-9, 0.9e-9)})
    with pytest.raises(MeasError, match="vin rose 2 times"):
        line_table.line_delay(path, 4)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "point.txt"
    path.write_text(" time vin vfirst vinner vout\n0 1 2 three 4\n")
    with pytest.raises(MeasError):
        line_table.line_delay(path, 4)


# control levels and temperatures

def test_levels_hold_the_search_codes():
    levels = line_table.control_levels(1.8)
    for code in (26, 38, 44, 50):
        assert min(abs(np.array(levels) - code * 1.8 / 64)) < 1e-5
    assert 1.4 not in levels
    assert levels == sorted(levels)


def test_levels_follow_the_supply():
    low, high = line_table.control_levels(1.71), line_table.control_levels(1.89)
    assert 26 * 1.71 / 64 == pytest.approx(low[3], abs=1e-5)
    assert 50 * 1.89 / 64 == pytest.approx(high[-1], abs=1e-5)
    assert 1.4 in low and 1.4 in high


def test_temperature_check():
    log = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n" * 2
    line_table.check_temperatures(log, [27.0])
    with pytest.raises(SpiceError, match="67"):
        line_table.check_temperatures(log, [27.0, 67.0])
    with pytest.raises(SpiceError):
        line_table.check_temperatures("", [27.0])


# table file and command line

def test_table_columns(tmp_path):
    path = tmp_path / "table.csv"
    line_table.write_table(path, [(0, 0.4, 27.0, 3.5), (0, 0.9, 27.0, 1.8)])
    rows = list(csv.DictReader(open(path)))
    assert list(rows[0]) == ["band", "vc_v", "temp_c", "delay_ns"]
    assert float(rows[1]["delay_ns"]) == pytest.approx(1.8)


def test_outside_a_bench_fails(tmp_path):
    done = run_module("model.line_table", "--out", str(tmp_path / "table.csv"),
                      env={"SIGNOFF_HEADER": "", "SIGNOFF_NETLIST": ""})
    assert done.returncode == 1
    assert "SIGNOFF_HEADER" in done.stderr
    assert not (tmp_path / "table.csv").exists()


def test_temperature_out_of_range_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    env = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(header), "SIGNOFF_DIR": str(tmp_path),
           "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27", "SIGNOFF_CORNER": "tt"}
    done = run_module("model.line_table", "--out", str(tmp_path / "table.csv"), "--temp", "150", env=env)
    assert done.returncode == 1
    assert "-40 to 125" in done.stderr


# short line against the whole line

def test_line_check_compares_point_by_point():
    from model import line_check
    short = [(0, 0.4, 27.0, 3.0), (0, 0.9, 27.0, 1.98)]
    full = [(0, 0.4, 27.0, 3.03), (0, 0.9, 27.0, 2.0)]
    rows, worst = line_check.compare(short, full)
    assert worst == pytest.approx(1.0)
    assert rows[0][4] == pytest.approx(100 * (3.0 / 3.03 - 1))
    rows, worst = line_check.compare(list(reversed(short)), full)
    assert worst == pytest.approx(1.0)


def test_line_check_needs_matching_points():
    from model import line_check
    with pytest.raises(MeasError):
        line_check.compare([(0, 0.4, 27.0, 3.0)], [(0, 0.5, 27.0, 3.0)])
    with pytest.raises(MeasError):
        line_check.compare([(0, 0.4, 27.0, 3.0)], [(0, 0.4, 27.0, 3.0), (0, 0.9, 27.0, 2.0)])


# subsets of bands and codes

def test_points_alone_measure_only_themselves():
    plan = line_table.build_plan(1.8, [], [], [(0, 38), (7, 20), (0, 50)])
    assert plan == {0: [38 * 1.8 / 64, 50 * 1.8 / 64], 7: [20 * 1.8 / 64]}


def test_codes_apply_to_every_asked_band():
    plan = line_table.build_plan(1.71, [3, 5], [26], [(7, 24)])
    assert plan == {3: [pytest.approx(0.69469)], 5: [pytest.approx(0.69469)], 7: [pytest.approx(0.64125)]}
    assert list(line_table.build_plan(1.8, [], [44], None)) == list(range(8))


def test_no_subset_is_the_whole_table():
    plan = line_table.build_plan(1.8, [], [], None)
    assert list(plan) == list(range(8))
    assert plan[7] == line_table.control_levels(1.8)


def test_point_on_a_default_level_is_measured_once():
    plan = line_table.build_plan(1.8, [2], [], [(2, 26)])
    assert len(plan[2]) == len(line_table.control_levels(1.8))


@pytest.mark.parametrize("text", ["7", "8:20", "0:64", "a:b", "1:2:3", ""])
def test_garbled_point_fails(text):
    import argparse
    with pytest.raises(argparse.ArgumentTypeError):
        line_table.parse_point(text)


def test_garbled_point_on_the_command_line_fails(tmp_path):
    done = run_module("model.line_table", "--out", str(tmp_path / "table.csv"), "--point", "9:20")
    assert done.returncode == 2
    assert "BAND:CODE" in done.stderr


# stop times and longer runs

def test_first_stop_covers_the_input_cell_and_doubles():
    assert line_table.first_stop(4, 0) == pytest.approx(0.3 + 15 * 5 / 16 + 1)
    assert line_table.first_stop(4, 2) == pytest.approx(4 * line_table.first_stop(4, 0))
    assert line_table.first_stop(16, 0) > 2.5 * line_table.first_stop(4, 0)


def test_later_points_stop_after_the_previous_arrival():
    script = line_table.control_script({(27.0, 0): [0.4, 0.9], (-40.0, 0): [0.4]}, "x", 4, 1.8,
                                       {(27.0, 0): 1, (-40.0, 0): 0})
    trans = [line for line in script.splitlines() if line.startswith("tran")]
    assert trans[0] == f"tran 10p {line_table.first_stop(4, 1):.2f}n 0 100p"
    assert trans[1] == "tran 10p $next_stop 0 100p"
    assert trans[2] == f"tran 10p {line_table.first_stop(4, 0):.2f}n 0 100p"
    assert [line for line in script.splitlines() if line.startswith("option")] == ["option temp=27", "option temp=-40"]


class SlowBench:
    """Stands in for spice.Bench: each point's output edge arrives at arrival_ns after the launch,
    and only when the point's stop time is later than that."""

    def __init__(self, folder, arrival_ns, step_ns=0.1):
        self.folder = folder
        self.step_ns = step_ns
        self.vdd = 1.8
        self.temp = 27.0
        self.header = self.netlist = folder / "header.spice"
        self.arrival_ns = arrival_ns
        self.runs = []

    def run(self, name, deck, texts=(), may_fail=()):
        self.runs.append(name)
        assert may_fail == line_table.MISSED_ARRIVAL
        stop = None
        for line in deck.splitlines():
            if line.startswith("tran"):
                field = line.split()[2]
                stop = float(field[:-1]) if field != "$next_stop" else stop
            if line.startswith("wrdata"):
                vc = float(re.search(r"_v(\d+)", line).group(1))
                arrival = (self.arrival_ns - self.step_ns * vc) * 1e-9
                times = np.linspace(0, stop * 1e-9, 801)
                crossing = arrival if arrival * 1e9 < stop else 2 * stop * 1e-9
                columns = {"time": times, "vin": ramp(times, 0, times[-1], 0.4e-9),
                           "vfirst": ramp(times, 0, times[-1], 0.5e-9),
                           "vinner": ramp(times, 0, times[-1], 0.6e-9),
                           "vout": ramp(times, 0, 4 * stop * 1e-9, crossing)}
                write_wrdata_file(self.folder / line.split()[1], columns)
        return "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"


def test_slow_band_is_run_again_longer(tmp_path):
    bench = SlowBench(tmp_path, 8.0)
    rows = line_table.measure(bench, [27.0], plan={7: [0.4, 0.9]})
    assert bench.runs == ["line_table", "line_table_longer1"]
    assert [row[0] for row in rows] == [7, 7]
    assert rows[0][3] > rows[1][3]


def test_band_that_never_arrives_fails(tmp_path):
    bench = SlowBench(tmp_path, 200.0)
    with pytest.raises(MeasError, match="band 7 at 27 C"):
        line_table.measure(bench, [27.0], plan={7: [0.4]})
    assert len(bench.runs) == line_table.LONGER_RUNS + 1


# bands that do not fall everywhere

def test_flat_band_fails_unless_any_slope(tmp_path):
    bench = SlowBench(tmp_path, 3.0, step_ns=0.0)
    with pytest.raises(MeasError, match="band 0 at 27 C: the delay does not fall"):
        line_table.measure(bench, [27.0], plan={0: [1.2, 1.4]})
    rows = line_table.measure(bench, [27.0], plan={0: [1.2, 1.4]}, falling=False)
    assert [row[1] for row in rows] == [1.2, 1.4]
    assert rows[0][3] == pytest.approx(rows[1][3])


def test_rising_band_is_kept_with_any_slope(tmp_path):
    bench = SlowBench(tmp_path, 3.0, step_ns=-0.05)
    rows = line_table.measure(bench, [27.0], plan={0: [1.2, 1.4]}, falling=False)
    assert rows[1][3] > rows[0][3]


# expected measure failures in the ngspice log

def fake_ngspice(tmp_path, monkeypatch, log_text):
    tool = tmp_path / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text("#!/bin/sh\ncat > \"$3\" <<'END'\n" + log_text + "END\n")
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool.parent}:{os.environ['PATH']}")
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    return Bench({"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(header), "SIGNOFF_DIR": str(tmp_path),
                  "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27", "SIGNOFF_CORNER": "tt"})


MISSED = ("Error: measure  arrival  when(WHEN) : out of interval\n"
          " meas tran arrival when vout=0 rise=1 failed!\n")


def test_missed_arrival_is_left_to_the_caller(tmp_path, monkeypatch):
    bench = fake_ngspice(tmp_path, monkeypatch, MISSED)
    assert "failed!" in bench.run("point", "* deck\n", may_fail=line_table.MISSED_ARRIVAL)
    with pytest.raises(SpiceError, match="ngspice failed"):
        bench.run("point", "* deck\n")


def test_other_errors_still_fail_with_may_fail(tmp_path, monkeypatch):
    bench = fake_ngspice(tmp_path, monkeypatch, MISSED + "Error: measure  delay  when(WHEN) : out of interval\n")
    with pytest.raises(SpiceError, match="ngspice failed"):
        bench.run("point", "* deck\n", may_fail=line_table.MISSED_ARRIVAL)
