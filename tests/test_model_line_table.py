import csv

import numpy as np
import pytest

from conftest import ROOT, run_module, write_wrdata_file
from meas.edges import MeasError
from model import line_table
from model.spice import SpiceError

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
