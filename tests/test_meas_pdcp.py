import numpy as np
import pytest

from conftest import figure_lines, run_module
from meas import pdcp
from meas.edges import MeasError

ERRORS = np.arange(-20, 21, 2.0)
MIDDLE = np.arange(-6, 7, 2.0)


def write_table(folder, errors, charges, header="err_ps q_fc", high=None):
    """The low level gets the curve, and the high level its middle (+-6 ps) unless given."""
    errors, charges = np.asarray(errors), np.asarray(charges)
    middle = np.abs(errors) <= 6
    high_errors, high = (errors[middle], charges[middle]) if high is None else high
    for level, errs, values in (("low", errors, charges), ("high", high_errors, high)):
        lines = [header] + [f"{error:g} {charge:.6g}" for error, charge in zip(errs, values)]
        (folder / f"pdcp_{level}.txt").write_text("\n".join(lines) + "\n")


def figures(folder):
    return dict(pdcp.measure(str(folder)))


# known curves

def test_linear_gain(tmp_path):
    write_table(tmp_path, ERRORS, 0.5 * ERRORS)
    assert figures(tmp_path) == {"sign_errors": 0, "min_step_ratio": pytest.approx(1.0),
                                 "gain_fc_per_ps_low": pytest.approx(0.5),
                                 "extra_fc_low": pytest.approx(0.0, abs=1e-9),
                                 "gain_fc_per_ps_high": pytest.approx(0.5),
                                 "extra_fc_high": pytest.approx(0.0, abs=1e-9)}


def test_wrdata_layout(tmp_path):
    for level, errors in (("low", ERRORS), ("high", MIDDLE)):
        lines = [" err_ps           q_fc            "]
        lines += [f"{error: .9e} {0.5 * error: .9e} " for error in errors]
        (tmp_path / f"pdcp_{level}.txt").write_text("\n".join(lines) + "\n")
    assert figures(tmp_path)["gain_fc_per_ps_high"] == pytest.approx(0.5)


@pytest.mark.parametrize("extra", [0.48, -0.48])
def test_extra_charge(tmp_path, extra):
    # a sampler that turns at +3 ps, so 0 and +2 ps still get the early side's charge
    charges = 0.04 * ERRORS + extra * np.where(ERRORS > 3, 1.0, -1.0) + 0.1
    write_table(tmp_path, ERRORS, charges)
    result = figures(tmp_path)
    assert result["extra_fc_low"] == pytest.approx(extra)
    assert result["extra_fc_high"] == pytest.approx(extra)
    # the high table holds the steps from -6 to +6 ps only
    assert result["sign_errors"] == (1 + 1 if extra > 0 else 10 + 5)


def test_swapped_sign(tmp_path):
    write_table(tmp_path, ERRORS, -0.5 * ERRORS)
    result = figures(tmp_path)
    assert result["sign_errors"] == 26
    assert result["gain_fc_per_ps_low"] == pytest.approx(-0.5)
    assert result["min_step_ratio"] == pytest.approx(-1.0)


def test_dead_zone_and_wrong_sign(tmp_path):
    charges = 0.5 * ERRORS
    charges[ERRORS == 2] = 0.0
    charges[ERRORS == -2] = 0.1
    write_table(tmp_path, ERRORS, charges)
    assert figures(tmp_path)["sign_errors"] == 4


@pytest.mark.parametrize("swap", [False, True])
def test_each_current_counts(tmp_path, swap):
    # a wrong step and a flat step at one current only, in either order
    def curves(errors):
        good = 0.5 * errors
        bad = 0.5 * errors + 0.05 * np.where(errors > 0, 1.0, -1.0)
        bad[errors == -2] = 0.2
        return good, bad

    (good, bad), (good_high, bad_high) = curves(ERRORS.copy()), curves(MIDDLE.copy())
    low, high = (bad, good_high) if swap else (good, bad_high)
    write_table(tmp_path, ERRORS, low, high=(MIDDLE, high))
    result = figures(tmp_path)
    assert result["sign_errors"] == 1
    # the step ratio is the low level's alone
    expected = (-0.05 - 0.2) / ((bad[-1] - bad[0]) / 20) if swap else 1.0
    assert result["min_step_ratio"] == pytest.approx(expected)
    level = "low" if swap else "high"
    assert result[f"extra_fc_{level}"] == pytest.approx(0.05)
    other = "high" if swap else "low"
    assert result[f"extra_fc_{other}"] == pytest.approx(0.0, abs=1e-9)


def test_missing_high_table(tmp_path):
    write_table(tmp_path, ERRORS, 0.5 * ERRORS)
    (tmp_path / "pdcp_high.txt").unlink()
    with pytest.raises(MeasError, match="not found"):
        figures(tmp_path)


@pytest.mark.parametrize("flat", [1, 18])
def test_smallest_step_in_either_place(tmp_path, flat):
    charges = 0.5 * ERRORS
    charges[flat + 1:] -= 0.8
    charges[19 - flat + 1:] += 0.3
    write_table(tmp_path, ERRORS, charges)
    mean_step = (charges[-1] - charges[0]) / 20
    assert figures(tmp_path)["min_step_ratio"] == pytest.approx((1.0 - 0.8) / mean_step)


def test_shuffled_rows(tmp_path):
    order = np.random.default_rng(3).permutation(len(ERRORS))
    charges = 0.5 * ERRORS + 0.01 * ERRORS ** 2
    write_table(tmp_path, ERRORS[order], charges[order])
    result = figures(tmp_path)
    assert result["gain_fc_per_ps_low"] == pytest.approx(0.5)
    assert result["min_step_ratio"] == pytest.approx(1.0 - 0.01 * 76)


# bad inputs

def test_missing_row(tmp_path):
    write_table(tmp_path, np.delete(ERRORS, 7), 0.5 * np.delete(ERRORS, 7))
    with pytest.raises(MeasError, match="rows"):
        figures(tmp_path)


def test_duplicated_row(tmp_path):
    errors = ERRORS.copy()
    errors[7] = errors[8]
    write_table(tmp_path, errors, 0.5 * errors)
    with pytest.raises(MeasError, match="repeated"):
        figures(tmp_path)


def test_wrong_range(tmp_path):
    write_table(tmp_path, ERRORS / 2, 0.5 * ERRORS)
    with pytest.raises(MeasError, match="run from"):
        figures(tmp_path)


def test_flat_charge(tmp_path):
    write_table(tmp_path, ERRORS, np.zeros(21))
    with pytest.raises(MeasError):
        figures(tmp_path)


@pytest.mark.parametrize("text", ["", "err_ps q\n-20 1\n", "err_ps q_fc\n-20 -1\n-18\n",
                                  "err_ps q_fc\n-20 x\n"])
def test_garbled(tmp_path, text):
    write_table(tmp_path, ERRORS, 0.5 * ERRORS)
    (tmp_path / "pdcp_high.txt").write_text(text)
    with pytest.raises(MeasError):
        figures(tmp_path)


def test_missing_file(tmp_path):
    with pytest.raises(MeasError, match="not found"):
        figures(tmp_path)


# command line

def test_command_line(tmp_path):
    write_table(tmp_path, ERRORS, 0.5 * ERRORS)
    result = run_module("meas.pdcp", str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert figure_lines(result.stdout)[:3] == ["sign_errors = 0", "min_step_ratio = 1",
                                               "gain_fc_per_ps_low = 0.5"]
    assert figure_lines(result.stdout)[3].startswith("extra_fc_low = ")


def test_command_line_fails_without_figures(tmp_path):
    write_table(tmp_path, ERRORS[:-1], 0.5 * ERRORS[:-1])
    result = run_module("meas.pdcp", str(tmp_path))
    assert result.returncode != 0
    assert figure_lines(result.stdout) == []
    assert run_module("meas.pdcp").returncode != 0
