import os
import shutil

import numpy as np
import pytest

from conftest import CASES, figure_lines, run_module
from meas import drift
from meas.edges import MeasError

LEVELS = (0.4, 0.6, 0.8, 1.0, 1.2, 1.4)


def curve(band, temp):
    """A made-up tuning curve: 1/D linear in vc, each band 1.2 times slower than the one below,
    and 0.1 %/C slower with temperature from 27 C."""
    speed = np.array(LEVELS) * 0.5 + 0.1
    return 1.2 ** band * (1 + 0.001 * (temp - 27)) / speed


def table_text(bands, temps, extra=""):
    lines = ["band,vc_v,temp_c,delay_ns"]
    for temp in temps:
        for band in bands:
            for vc, delay in zip(LEVELS, curve(band, temp)):
                lines.append(f"{band},{vc:.3f},{temp:g},{delay:.6f}")
    return "\n".join(lines) + "\n" + extra


def write_table(path, bands=range(8), temps=drift.TEMPERATURES, extra=""):
    """All bands at 27 C in the first table and the other temperatures in the second, as the
    bench writes them."""
    folder = path.parent
    (folder / drift.TABLES[0]).write_text(table_text(bands, [t for t in temps if t == 27], extra))
    (folder / drift.TABLES[1]).write_text(table_text(bands, [t for t in temps if t != 27]))


def write_searches(folder, bands, cal_fail=(0, 0)):
    for fref, band, failed in zip(drift.FREQUENCIES, bands, cal_fail):
        (folder / drift.search_file(fref)).write_text(f"band = {band}\ncode = 26\ncal_fail = {failed}\n")


def expected_vc(band, temp, fref):
    """vc where the made-up curve meets one period, between the table's points."""
    levels, delays = np.array(LEVELS), curve(band, temp)
    return float(np.interp(1e9 / fref, delays[::-1], levels[::-1]))


# known lock points

@pytest.mark.parametrize("bands", [(4, 0), (2, 1)])
def test_lock_points_over_temperature(tmp_path, bands):
    write_table(tmp_path / "line_table.csv")
    write_searches(tmp_path, bands)
    result = dict(drift.measure(str(tmp_path)))
    locks = [expected_vc(band, temp, fref) for fref, band in zip(drift.FREQUENCIES, bands)
             for temp in drift.TEMPERATURES]
    assert result["vc_min_v"] == pytest.approx(min(locks), abs=1e-6)
    assert result["vc_max_v"] == pytest.approx(max(locks), abs=1e-6)
    assert result["band_250mhz"] == bands[0]
    assert result["vc_500mhz_125c_v"] == pytest.approx(expected_vc(bands[1], 125, 500e6), abs=1e-6)
    assert result["vc_250mhz_m40c_v"] == pytest.approx(expected_vc(bands[0], -40, 250e6), abs=1e-6)
    # slower when hot, so the hot lock sits at a higher vc
    assert result["vc_500mhz_125c_v"] > result["vc_500mhz_27c_v"] > result["vc_500mhz_m40c_v"]


def test_lock_vc_interpolates_between_points():
    levels = np.array([0.4, 0.8, 1.2])
    delays = np.array([4e-9, 2.4e-9, 1.6e-9])
    assert drift.lock_vc(levels, delays, 2e-9) == pytest.approx(1.0)
    assert drift.lock_vc(levels, delays, 2.4e-9) == pytest.approx(0.8)


def test_committed_case(tmp_path):
    shutil.copy(os.path.join(CASES, "drift_table.csv"), tmp_path / drift.TABLES[0])
    shutil.copy(os.path.join(CASES, "drift_table_ends.csv"), tmp_path / drift.TABLES[1])
    write_searches(tmp_path, (3, 0))
    done = run_module("meas.drift", str(tmp_path))
    assert done.returncode == 0, done.stderr
    values = dict(line.split(" = ") for line in figure_lines(done.stdout))
    assert float(values["vc_min_v"]) == pytest.approx(0.70, abs=1e-3)
    assert float(values["vc_max_v"]) == pytest.approx(1.10, abs=1e-3)


# slope around the lock point

STEP_LEVELS = np.array([0.4, 0.6, 0.8, 1.0, 1.2, 1.4])


def test_flat_top_away_from_the_crossing_passes():
    # flat and slightly rising from 1.2 to 1.4 V, as band 0 at ss and -40 C
    delays = np.array([6e-9, 4e-9, 2.5e-9, 1.8e-9, 1.7e-9, 1.7001e-9])
    assert drift.lock_vc(STEP_LEVELS, delays, 3e-9) == pytest.approx(0.6 + 0.2 * 1 / 1.5)


def test_flat_bottom_away_from_the_crossing_passes():
    delays = np.array([6e-9, 6e-9, 4e-9, 2.5e-9, 1.8e-9, 1.5e-9])
    assert drift.lock_vc(STEP_LEVELS, delays, 2e-9) == pytest.approx(1.0 + 0.2 * 0.5 / 0.7)


@pytest.mark.parametrize("delays, target", [
    ([6e-9, 4e-9, 2.01e-9, 1.99e-9, 1.7e-9, 1.5e-9], 2e-9),   # flat across the crossing
    ([6e-9, 4e-9, 2.5e-9, 1.8e-9, 1.85e-9, 1.5e-9], 2e-9),    # rising just past it
    ([6e-9, 4e-9, 4e-9, 1.8e-9, 1.7e-9, 1.5e-9], 3e-9),       # flat just before it
    ([6e-9, 4e-9, 3e-9, 2.999e-9, 1.7e-9, 1.5e-9], 3e-9),     # on a point with a flat side
])
def test_flat_or_rising_at_the_crossing_fails(delays, target):
    with pytest.raises(MeasError, match="at the lock point"):
        drift.lock_vc(STEP_LEVELS, np.array(delays), target, "band 0 at -40 C")


@pytest.mark.parametrize("fall, passes", [(0.05, False), (0.2, True)])
def test_flat_bound_is_ten_percent_a_volt(fall, passes):
    # fall is the segment's fall in periods a volt, on the segment next to the crossing
    target = 2e-9
    delays = np.array([6e-9, 4e-9, 2.5e-9, 1.9e-9, 1.9e-9 - fall * target * 0.2, 1.0e-9])
    if passes:
        assert drift.lock_vc(STEP_LEVELS, delays, target) == pytest.approx(0.8 + 0.2 * 0.5 / 0.6)
    else:
        with pytest.raises(MeasError, match="at the lock point"):
            drift.lock_vc(STEP_LEVELS, delays, target)


def test_flat_top_in_the_end_table_passes_through_measure(tmp_path):
    write_table(tmp_path / "line_table.csv")
    lines = (tmp_path / drift.TABLES[1]).read_text().splitlines()
    flat = [line for line in lines if line.startswith("0,1.400,-40,")]
    assert len(flat) == 1
    top = [line for line in lines if line.startswith("0,1.200,-40,")][0].split(",")[3]
    (tmp_path / drift.TABLES[1]).write_text("\n".join(
        f"0,1.400,-40,{top}" if line == flat[0] else line for line in lines) + "\n")
    write_searches(tmp_path, (2, 0))
    result = dict(drift.measure(str(tmp_path)))
    assert result["vc_500mhz_m40c_v"] == pytest.approx(expected_vc(0, -40, 500e6), abs=1e-6)


def test_garbled_end_table_fails(tmp_path):
    write_table(tmp_path / "line_table.csv")
    with open(tmp_path / drift.TABLES[1], "a") as handle:
        handle.write("0,1.3,-40,flat\n")
    write_searches(tmp_path, (2, 0))
    with pytest.raises(MeasError, match="non-numeric"):
        drift.measure(str(tmp_path))


# lock points outside the table and broken inputs

def test_period_past_the_fastest_point_fails():
    levels = np.array([0.4, 0.8, 1.4])
    delays = np.array([4e-9, 3e-9, 2.5e-9])
    with pytest.raises(MeasError, match="above 1.400 V"):
        drift.lock_vc(levels, delays, 2e-9)


def test_period_past_the_slowest_point_fails():
    levels = np.array([0.4, 0.8, 1.4])
    delays = np.array([3.5e-9, 3e-9, 2.5e-9])
    with pytest.raises(MeasError, match="below 0.400 V"):
        drift.lock_vc(levels, delays, 4e-9)


def test_point_below_the_table_is_given_at_vss(tmp_path):
    # band 1 reaches 4 ns at 0.4 V and 27 C only, so at -40 C the 250 MHz lock lies below 0.4 V
    write_table(tmp_path / "line_table.csv")
    write_searches(tmp_path, (1, 0))
    done = run_module("meas.drift", str(tmp_path))
    assert done.returncode == 0, done.stderr
    values = {name: float(value) for name, value in (line.split(" = ") for line in figure_lines(done.stdout))}
    assert values["vc_250mhz_m40c_v"] == 0
    assert values["vc_250mhz_27c_v"] == pytest.approx(0.4, abs=1e-6)
    assert values["vc_250mhz_125c_v"] == pytest.approx(expected_vc(1, 125, 250e6), abs=1e-6)
    assert values["vc_min_v"] == 0
    assert values["points_outside"] == 1
    assert "band 1 at -40 C and 250 MHz" in done.stderr
    assert "below 0.400 V" in done.stderr


def test_point_above_the_table_is_given_at_vdd(tmp_path):
    # band 4 is slower than 2 ns even at 1.4 V, so every 500 MHz lock lies above the table
    write_table(tmp_path / "line_table.csv")
    write_searches(tmp_path, (4, 4))
    done = run_module("meas.drift", str(tmp_path), env={"SIGNOFF_VDD": "1.71"})
    assert done.returncode == 0, done.stderr
    values = {name: float(value) for name, value in (line.split(" = ") for line in figure_lines(done.stdout))}
    assert values["vc_max_v"] == pytest.approx(1.71)
    assert values["vc_500mhz_27c_v"] == pytest.approx(1.71)
    assert values["points_outside"] == 3
    assert values["vc_min_v"] == pytest.approx(expected_vc(4, -40, 250e6), abs=1e-6)
    assert done.stderr.count("above 1.400 V") == 3


def test_point_above_the_table_without_supply_fails(tmp_path):
    write_table(tmp_path / "line_table.csv")
    write_searches(tmp_path, (4, 4))
    done = run_module("meas.drift", str(tmp_path), env={"SIGNOFF_VDD": ""})
    assert done.returncode == 1
    assert "SIGNOFF_VDD" in done.stderr
    assert not figure_lines(done.stdout)


def test_curve_that_meets_the_period_twice_fails():
    levels = np.array([0.4, 0.8, 1.2, 1.4])
    delays = np.array([3e-9, 1.9e-9, 2.1e-9, 1.8e-9])
    with pytest.raises(MeasError, match="3 times"):
        drift.lock_vc(levels, delays, 2e-9)


def test_failed_calibration_fails(tmp_path):
    write_table(tmp_path / "line_table.csv")
    write_searches(tmp_path, (2, 0), cal_fail=(0, 1))
    done = run_module("meas.drift", str(tmp_path))
    assert done.returncode == 1
    assert "failed calibration" in done.stderr
    assert not figure_lines(done.stdout)


def test_missing_temperature_fails(tmp_path):
    write_table(tmp_path / "line_table.csv", temps=(27.0, 125.0))
    write_searches(tmp_path, (2, 0))
    with pytest.raises(MeasError, match="-40 C"):
        drift.measure(str(tmp_path))


def test_band_in_both_tables_fails(tmp_path):
    write_table(tmp_path / "line_table.csv")
    (tmp_path / drift.TABLES[1]).write_text(table_text(range(8), [27.0, 125.0]))
    write_searches(tmp_path, (2, 0))
    with pytest.raises(MeasError, match="two tables"):
        drift.measure(str(tmp_path))


def test_missing_end_table_fails(tmp_path):
    write_table(tmp_path / "line_table.csv")
    (tmp_path / drift.TABLES[1]).unlink()
    write_searches(tmp_path, (2, 0))
    with pytest.raises(MeasError, match="line_table_ends.csv"):
        drift.measure(str(tmp_path))


def test_missing_search_output_fails(tmp_path):
    write_table(tmp_path / "line_table.csv")
    done = run_module("meas.drift", str(tmp_path))
    assert done.returncode == 1
    assert "search_250mhz.txt" in done.stderr


@pytest.mark.parametrize("extra, match", [
    ("3,0.9,27\n", "fields"),
    ("3,abc,27,2.0\n", "non-numeric"),
    ("9,0.9,27,2.0\n", "out of range"),
    ("3,0.9,27,nan\n", "non-finite"),
])
def test_garbled_table_fails(tmp_path, extra, match):
    write_table(tmp_path / "line_table.csv", extra=extra)
    with pytest.raises(MeasError, match=match):
        drift.read_line_table(str(tmp_path / drift.TABLES[0]))


def test_search_output_without_band_fails(tmp_path):
    (tmp_path / "out.txt").write_text("code = 26\ncal_fail = 0\n")
    with pytest.raises(MeasError, match="no band"):
        drift.read_search(str(tmp_path / "out.txt"))
