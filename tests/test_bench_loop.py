import importlib.util
import math
import os

import numpy as np
import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("loop_bench", os.path.join(ROOT, "benches", "loop.py"))
loop_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop_bench)

VDD = 1.8
TEMP = 27.0
PERIOD = 2e-9
LEVELS = [0.4, 0.5, 0.6, 0.73125, 0.9, 1.0, 1.15, 1.4]


def table(delay_at_code, code, slope=1.0):
    """One band whose delay falls as exp(-slope * vc) and equals delay_at_code (s) at that code."""
    level = code * VDD / 64
    delays = [delay_at_code * 1e12 * math.exp(-slope * (vc - level)) for vc in LEVELS]
    return {(TEMP, 0): (LEVELS, delays)}


def pick(line, code, late=0.0):
    return loop_bench.start_code(line, 0, code, VDD, TEMP, PERIOD, late)


# known tables

def test_far_late_code_moves_toward_lock():
    # 2.8 % a code near 2 ns: 300 ps at code 26, then 236, 174 and 114 ps a code up each
    code, error, how = pick(table(2.3e-9, 26), 26)
    assert code == 28
    assert error == pytest.approx(2.3e-9 * math.exp(-2 * VDD / 64) - PERIOD, rel=1e-6)
    assert "moved +2 toward lock" in how


def test_far_early_code_moves_toward_lock():
    code, error, _ = pick(table(1.6e-9, 50), 50)
    assert code == 45
    assert error == pytest.approx(1.6e-9 * math.exp(5 * VDD / 64) - PERIOD, rel=1e-6)


def test_code_just_past_the_minimum_is_kept():
    code, error, how = pick(table(2.16e-9, 26), 26)
    assert code == 26
    assert error == pytest.approx(160e-12, rel=1e-6)
    assert how == "the search's code"


def test_late_start_moves_down():
    # 50 ps at code 26, 108 and 169 ps one and two codes down
    code, error, how = pick(table(2.05e-9, 26), 26)
    assert code == 24
    assert error == pytest.approx(2.05e-9 * math.exp(2 * VDD / 64) - PERIOD, rel=1e-6)
    assert "moved -2 away from lock" in how


def test_early_start_moves_up():
    code, error, _ = pick(table(1.95e-9, 50), 50)
    assert code == 52
    assert error < -150e-12
    assert error == pytest.approx(1.95e-9 * math.exp(-2 * VDD / 64) - PERIOD, rel=1e-6)


@pytest.mark.parametrize("delay, expected", [(2.0e-9 + 149e-12, 25), (2.0e-9 + 151e-12, 26)])
def test_threshold_in_both_orders(delay, expected):
    assert pick(table(delay, 26), 26)[0] == expected


def test_late_line_allowance():
    # 5 % of the period added: 56 ps on the table reads as 156 ps, and 114 ps as 214 ps
    code, error, how = pick(table(2.3e-9, 26), 26, late=0.05)
    assert code == 30
    assert error == pytest.approx(2.3e-9 * math.exp(-4 * VDD / 64) - 0.95 * PERIOD, rel=1e-6)
    assert pick(table(2.3e-9, 26), 26)[0] == 28


def test_toward_lock_stops_at_the_last_code():
    assert pick(table(3.0e-9, 62, slope=0.01), 62)[0] == 63


# no room

def test_no_code_left_fails():
    with pytest.raises(SystemExit):
        pick(table(1.99e-9, 63, slope=0.01), 63)


def test_missing_band_fails():
    with pytest.raises(KeyError):
        loop_bench.start_code(table(2.3e-9, 26), 3, 26, VDD, TEMP, PERIOD, 0.05)


def test_reference_pwl_edges():
    text = loop_bench.reference_pwl(PERIOD, 3, +1)
    values = np.array([float(field) for field in text.replace("\n+ ", " ").split()]).reshape(-1, 2)
    assert values[0].tolist() == [0.0, 0.9]
    rises = values[1:][np.isclose(values[1:, 1], 1.0)][:, 0]
    assert rises[0] == pytest.approx(PERIOD / 4 + loop_bench.EDGE / 4)
    assert np.all(np.diff(values[:, 0]) > 0)


# band search on the near codes, and the full table as fallback

class Done:
    def __init__(self, stdout="", stderr="", returncode=0):
        self.stdout, self.stderr, self.returncode = stdout, stderr, returncode


def fake_tools(monkeypatch, searches):
    """model.line_table writes bands falling as exp(-vc) from 2.2 ns at code 26 in band 0, 10 %
    faster a band; model.search answers from the list, one answer a call."""
    calls = []

    def tool(args, run_dir, name):
        calls.append(args)
        if args[0] == "model.line_table":
            out = args[args.index("--out") + 1]
            bands = [int(arg.split("=")[1]) for arg in args if arg.startswith("--band=")]
            codes = [int(arg.split("=")[1]) for arg in args if arg.startswith("--code=")]
            levels = [code * VDD / 64 for code in codes] or LEVELS
            rows = ["band,vc_v,temp_c,delay_ns"]
            for band in bands:
                for vc in levels:
                    delay = 2.2 * 0.9 ** band * math.exp(-(vc - 26 * VDD / 64))
                    rows.append(f"{band},{vc:.5f},{TEMP:g},{delay:.6f}")
            with open(out, "w") as handle:
                handle.write("\n".join(rows) + "\n")
            return Done()
        return searches.pop(0)

    monkeypatch.setattr(loop_bench, "tool", tool)
    return calls


def answer(band, code, cal_fail=0):
    return Done(f"band = {band}\ncode = {code}\ncal_fail = {cal_fail}\n")


def test_near_codes_serve_the_search(tmp_path, monkeypatch):
    # 300, 239, 180 and 123 ps with 5 % of the period added, from code 26 up
    calls = fake_tools(monkeypatch, [answer(0, 26)])
    band, cal_fail, code, error, _ = loop_bench.band_search(tmp_path, 500e6, VDD, TEMP, PERIOD)
    assert (band, cal_fail, code) == (0, False, 28)
    assert error == pytest.approx(2.2e-9 * math.exp(-2 * VDD / 64) - 0.95 * PERIOD, rel=1e-4)
    tables_run = [args for args in calls if args[0] == "model.line_table"]
    assert len(tables_run) == 2
    assert [arg for arg in tables_run[0] if arg.startswith("--code=")] == ["--code=25", "--code=26", "--code=27"]
    assert [arg for arg in tables_run[1] if arg.startswith("--")] == \
        ["--out", "--band=0", "--code=23", "--code=24", "--code=28", "--code=29"]
    start = loop_bench.tables.read_line_table(tmp_path / "line_table_start.csv")
    assert list(start) == [(TEMP, 0)]
    assert start[(TEMP, 0)][0] == pytest.approx([code * VDD / 64 for code in range(23, 30)], abs=1e-5)


def test_start_past_the_near_codes_takes_the_full_table(tmp_path, monkeypatch):
    # 473 ps late at code 26 on a 1.8 ns period: the start lies at code 31, past the near codes
    period = 1.818e-9
    calls = fake_tools(monkeypatch, [answer(0, 26), answer(0, 26)])
    band, _, code, error, _ = loop_bench.band_search(tmp_path, 550e6, VDD, TEMP, period)
    tables_run = [args for args in calls if args[0] == "model.line_table"]
    assert len(tables_run) == 3
    assert not any(arg.startswith("--code=") for arg in tables_run[2])
    assert (band, code) == (0, 31)
    assert error == pytest.approx(2.2e-9 * math.exp(-5 * VDD / 64) - 0.95 * period, rel=2e-3)


def test_reread_code_takes_the_full_table(tmp_path, monkeypatch):
    calls = fake_tools(monkeypatch, [answer(0, 38), answer(0, 38)])
    band, cal_fail, code, _, _ = loop_bench.band_search(tmp_path, 500e6, VDD, TEMP, PERIOD)
    tables_run = [args for args in calls if args[0] == "model.line_table"]
    assert len(tables_run) == 2
    assert not any(arg.startswith("--code=") for arg in tables_run[1])
    assert (band, cal_fail) == (0, False)
    assert code < 38


def test_failed_search_still_gives_a_start(tmp_path, monkeypatch):
    fake_tools(monkeypatch, [answer(3, 26, cal_fail=1)] * 4)
    band, cal_fail, code, _, _ = loop_bench.band_search(tmp_path, 500e6, VDD, TEMP, PERIOD)
    assert (band, cal_fail) == (3, True)
    assert 0 <= code < 64


def bands_of(args):
    return [int(arg.split("=")[1]) for arg in args if arg.startswith("--band=")]


def test_band_zero_alone_serves_a_search_that_stays_there(tmp_path, monkeypatch):
    calls = fake_tools(monkeypatch, [answer(0, 26)])
    loop_bench.band_search(tmp_path, 500e6, VDD, TEMP, PERIOD)
    tables_run = [args for args in calls if args[0] == "model.line_table"]
    assert bands_of(tables_run[0]) == [0]
    assert [bands_of(args) for args in tables_run[1:]] == [[0]]


def test_upper_bands_measured_when_reached(tmp_path, monkeypatch):
    reached = [Done(stderr=f"band {band} has no line table around 27.0 C", returncode=1) for band in (1, 4)]
    calls = fake_tools(monkeypatch, (reached + [answer(5, 26)]) * 2)
    band, _, _, _, _ = loop_bench.band_search(tmp_path, 250e6, VDD, TEMP, 2 * PERIOD)
    tables_run = [args for args in calls if args[0] == "model.line_table"]
    assert band == 5
    assert [bands_of(args) for args in tables_run[:3]] == [[0], [1, 2, 3], [4, 5, 6, 7]]
    searched = loop_bench.tables.read_line_table(tmp_path / "line_table_near.csv")
    assert sorted(band for _, band in searched) == list(range(8))


def test_search_past_band_seven_fails(tmp_path, monkeypatch):
    reached = [Done(stderr=f"band {band} has no line table around 27.0 C", returncode=1) for band in (1, 4, 7)]
    fake_tools(monkeypatch, reached)
    with pytest.raises(SystemExit):
        loop_bench.band_search(tmp_path, 250e6, VDD, TEMP, 2 * PERIOD)


@pytest.mark.parametrize("reply", [Done("band = 1\ncode = 26\n"), Done("", "model.search: error: no table", 1)])
def test_garbled_search_fails(tmp_path, monkeypatch, reply):
    fake_tools(monkeypatch, [reply])
    with pytest.raises(SystemExit):
        loop_bench.band_search(tmp_path, 500e6, VDD, TEMP, PERIOD)


@pytest.mark.parametrize("fref, late", [(500e6, 0.05), (400e6, 0.05), (250e6, 0.065), (300e6, 0.065)])
def test_allowance_follows_the_reference(tmp_path, monkeypatch, fref, late):
    fake_tools(monkeypatch, [answer(0, 26)])
    seen = []

    def start(line, band, code, vdd, temp, period, allowance):
        seen.append(allowance)
        return code, 200e-12, "the search's code"

    monkeypatch.setattr(loop_bench, "start_code", start)
    loop_bench.band_search(tmp_path, fref, VDD, TEMP, 1 / fref)
    assert seen == [late]


# boost lengths

def test_boost_length_for_every_point():
    for corner in ("tt", "ss", "ff"):
        for fref in (500e6, 250e6):
            cycles = loop_bench.BOOST_CYCLES[(corner, fref)]
            # dll_ctrl ends boost after at most eight clk_div cycles of eight reference cycles
            assert 1 <= cycles <= 64


@pytest.mark.parametrize("corner, fref, boost, run", [
    ("ss", 250e6, 40, 70), ("ss", 500e6, 64, 94), ("ff", 500e6, 32, 62), ("tt", 500e6, 40, 70),
    ("ss", 300e6, 40, 70), ("tt", 400e6, 40, 70),
])
def test_run_covers_boost_and_hold(corner, fref, boost, run):
    assert loop_bench.run_cycles(corner, fref) == (boost, run)


def test_unknown_corner_has_no_run():
    with pytest.raises(SystemExit):
        loop_bench.run_cycles("fs", 500e6)


# operating point options

DECK = "title\n.option method=trap klu\nr1 a 0 1k\n.control\ntran 1p 1n\n.endc\n.end\n"


def test_ff_deck_skips_gmin_stepping():
    deck = loop_bench.with_corner_options(DECK, "ff")
    assert deck.index(".option gminsteps=0") < deck.index(".control")
    assert deck.count(".option gminsteps=0") == 1
    assert deck.replace(".option gminsteps=0\n", "") == DECK


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_other_corners_keep_the_deck(corner):
    assert loop_bench.with_corner_options(DECK, corner) == DECK


def test_deck_without_control_fails():
    with pytest.raises(SystemExit):
        loop_bench.with_corner_options(DECK.replace(".control", "*"), "ff")
