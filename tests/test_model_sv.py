"""The model in Icarus with the committed tt tables: a cold start, and each assertion made to fire."""

import subprocess

import numpy as np
import pytest

from conftest import ROOT
from model import metrics, run

TT = ROOT + "/tests/cases/model/tt"
GUARD = ROOT + "/tests/cases/model/guard_bench.sv"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    tables = open(TT + "/dll_tables.svh").read()
    return run.build(folder, tables)


@pytest.fixture(scope="module")
def guard(tmp_path_factory):
    folder = tmp_path_factory.mktemp("guard")
    target = folder / "guard.vvp"
    sources = [str(ROOT + "/" + name) for name in ("model/dll_analog.sv",)] + [GUARD]
    done = subprocess.run(["iverilog", "-g2012", "-I", TT, "-s", "guard_bench", "-o", str(target)] + sources,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return target


def test_cold_start_locks_at_500mhz(built):
    result = run.simulate(built["model_bench"], scenario="cold", fref="5e8", temp=27, cycles=1200)
    ratio = result.delay_ns / result.period_ns
    cycle = metrics.lock_cycle(result.cycle, result.error_ps, ratio)
    assert cycle is not None and 100 < cycle < 400
    assert np.abs(ratio[-1] - 1.0) < 0.02
    assert result.events["lock"] == 1.0 and result.events["cal_fail"] == 0.0
    assert result.assertions == []


def test_line_on_two_periods_trips_the_guard(built):
    # tt band 7 at 0.67 V is 8.4 ns, 2.1 periods of 250 MHz, so the loop pulls it to two periods
    result = run.simulate(built["loop_bench"], fref="2.5e8", temp=27, band=7, vc_start=0.67, release_cycle=5,
                          cycles=300)
    assert np.abs(result.delay_ns[-1] / result.period_ns[-1] - 2.0) < 0.05
    assert any("two periods" in line for line in result.assertions)


def test_vc_past_the_table_trips_the_guard(built):
    # tt band 7 is still 1.22 periods of 500 MHz at 1.4 V, so the pump drives vc past the table
    result = run.simulate(built["loop_bench"], fref="5e8", temp=27, band=7, vc_start=1.3, boost=1,
                          release_cycle=5, cycles=300)
    assert any("outside the line table" in line for line in result.assertions)


@pytest.mark.parametrize("case, expected", [
    (0, None),
    (1, "band search stepped from 0 to 2"),
    (2, "pump enabled during a preset"),
    (3, "no line table around 90.0 C"),
])
def test_guards(guard, case, expected):
    result = run.simulate(guard, case=case)
    if expected is None:
        assert result.assertions == []
    else:
        assert result.assertions and expected in result.assertions[0]
