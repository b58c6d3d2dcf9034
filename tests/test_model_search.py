"""line_small.csv has band 0 at 3.68, 2.30, 2.05, 1.90 and 1.85 ns at 0.4 V and at the levels of
codes 26, 38, 44 and 50 at 1.8 V, and every band 1.13 times the one below."""

import pytest

from conftest import ROOT, run_module
from model import search, tables

SMALL = ROOT + "/tests/cases/model/line_small.csv"


@pytest.mark.parametrize("fref, expected", [
    (500e6, (0, 44, 0)),     # band 0 past T at 26 and 38, short at 44
    (530e6, (0, 50, 0)),     # past at 44, short at 50
    (560e6, (0, 50, 1)),     # still past at 50: too fast
    (400e6, (1, 26, 0)),     # band 0 short, band 1 past
    (250e6, (5, 26, 0)),     # band 4 at 3.75 ns short, band 5 at 4.24 ns past
    (150e6, (7, 26, 1)),     # band 7 never reaches T
    (700e6, (2, 26, 1)),     # band 0 near 1.6 T reads neither, band 2 past 2 T
])
def test_search_result(fref, expected):
    assert search.search(SMALL, fref, vdd=1.8) == expected


def test_duty_does_not_move_the_rising_edge_decision():
    assert search.search(SMALL, 250e6, duty=0.47, vdd=1.8) == (5, 26, 0)
    assert search.search(SMALL, 250e6, duty=0.53, vdd=1.8) == (5, 26, 0)


def test_command_line_prints_three_figures():
    done = run_module("model.search", "--table", SMALL, "--fref", "4e8", "--vdd", "1.8")
    assert done.returncode == 0, done.stderr
    assert done.stdout.split("\n")[:3] == ["band = 1", "code = 26", "cal_fail = 0"]


def test_supply_from_the_bench():
    done = run_module("model.search", "--table", SMALL, "--fref", "4e8", env={"SIGNOFF_VDD": "1.8"})
    assert done.returncode == 0, done.stderr


def test_no_supply_fails():
    done = run_module("model.search", "--table", SMALL, "--fref", "4e8", env={"SIGNOFF_VDD": ""})
    assert done.returncode != 0
    assert "supply" in done.stderr


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "table.csv"
    path.write_text("band,vc_v,temp_c,delay_ns\n0,0.4,27,3.0\n0,zero,27,2.0\n")
    done = run_module("model.search", "--table", str(path), "--fref", "5e8", "--vdd", "1.8")
    assert done.returncode != 0
    assert done.stdout == ""


def test_missing_table_fails(tmp_path):
    done = run_module("model.search", "--table", str(tmp_path / "none.csv"), "--fref", "5e8", "--vdd", "1.8")
    assert done.returncode != 0


def test_temperature_outside_the_table_fails():
    with pytest.raises(tables.TableError, match="outside"):
        search.search(SMALL, 5e8, temp=67.0, vdd=1.8)
