import pytest

from model import run

GOOD = """trace 1 -12.5000 2.012500 2.000000 0.731250
trace 2 -8.2500 2.008250 2.000000 0.735000
event lock 1
band = 3
assertions = 0
model/model_bench.sv:140: $finish called at 100 (1fs)
"""


def test_reads_trace_events_and_values():
    result = run.parse(GOOD)
    assert result.cycle.tolist() == [1, 2]
    assert result.error_ps.tolist() == [-12.5, -8.25]
    assert result.vc[1] == pytest.approx(0.735)
    assert result.events == {"lock": 1.0}
    assert result.values == {"band": 3.0, "assertions": 0.0}


def test_assertions_are_kept():
    text = GOOD.replace("assertions = 0", "model assertion at 1.0 ns: vc out of range\nassertions = 1")
    assert run.parse(text).assertions == ["model assertion at 1.0 ns: vc out of range"]


def test_assertion_count_must_match():
    with pytest.raises(run.ModelError, match="counted"):
        run.parse(GOOD.replace("assertions = 0", "assertions = 2"))


def test_error_line_fails():
    with pytest.raises(run.ModelError, match="no lock"):
        run.parse("error: no lock within 10 reference cycles\n" + GOOD)


def test_short_trace_fails():
    with pytest.raises(run.ModelError, match="five fields"):
        run.parse("trace 1 2 3\n" + GOOD)


def test_missing_count_fails():
    with pytest.raises(run.ModelError, match="assertion count"):
        run.parse(GOOD.replace("assertions = 0\n", ""))


def test_unknown_line_fails():
    with pytest.raises(run.ModelError):
        run.parse("something else\n" + GOOD)
