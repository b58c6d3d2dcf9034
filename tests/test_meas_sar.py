import numpy as np
import pytest

from conftest import figure_lines, run_module
from meas import sar
from meas.edges import MeasError


def write_table(folder, rows, header="vc_v code vdd_v"):
    lines = [header] + [" ".join(str(value) for value in row) for row in rows]
    (folder / "cmp.txt").write_text("\n".join(lines) + "\n")


def ideal_rows(vdd=1.8):
    levels = np.round(np.linspace(0.35, 1.45, 23), 4)
    return [[vc, int(np.floor(64 * vc / vdd)), vdd] for vc in levels]


def figures(folder):
    return dict(sar.measure(str(folder)))


def test_ideal_codes(tmp_path):
    write_table(tmp_path, ideal_rows() + ideal_rows(1.71))
    assert figures(tmp_path) == {"code_error_max": 0, "points": 46}


def test_code_on_an_edge(tmp_path):
    write_table(tmp_path, [[0.9, 32, 1.8], [0.45, 16, 1.8], [1.35, 48, 1.8]])
    assert figures(tmp_path)["code_error_max"] == 0


@pytest.mark.parametrize("where", [0, -1])
def test_largest_error_in_either_place(tmp_path, where):
    rows = ideal_rows()
    rows[where][1] += 2
    rows[5][1] -= 1
    write_table(tmp_path, rows)
    assert figures(tmp_path)["code_error_max"] == 2


def test_half_scale_code_is_caught(tmp_path):
    rows = [[vc, code // 2, vdd] for vc, code, vdd in ideal_rows()]
    write_table(tmp_path, rows)
    assert figures(tmp_path)["code_error_max"] >= 12


@pytest.mark.parametrize("code", ["64", "-1", "12.5", "x"])
def test_bad_code(tmp_path, code):
    rows = ideal_rows()
    rows[3][1] = code
    write_table(tmp_path, rows)
    with pytest.raises(MeasError):
        figures(tmp_path)


def test_missing_column_and_file(tmp_path):
    with pytest.raises(MeasError, match="not found"):
        figures(tmp_path)
    write_table(tmp_path, [row[:2] for row in ideal_rows()], header="vc_v code")
    with pytest.raises(MeasError, match="vdd_v"):
        figures(tmp_path)


def test_header_only(tmp_path):
    write_table(tmp_path, [])
    with pytest.raises(MeasError):
        figures(tmp_path)


def test_command_line(tmp_path):
    write_table(tmp_path, ideal_rows())
    result = run_module("meas.sar", env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    assert figure_lines(result.stdout) == ["code_error_max = 0", "points = 23"]
    (tmp_path / "cmp.txt").write_text("vc_v code vdd_v\n0.5 17 1.8\n0.6 21\n")
    result = run_module("meas.sar", str(tmp_path))
    assert result.returncode != 0
    assert figure_lines(result.stdout) == []
