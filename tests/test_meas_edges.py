import os

import numpy as np
import pytest

from conftest import CASES, write_wrdata_file
from meas.edges import (MeasError, column, crossings, duty_cycles, format_figures, mean_over,
                        read_table, read_text, read_wrdata, run_folder)

SAMPLE = os.path.join(CASES, "wrdata_sample.txt")


# ngspice sample

def test_sample_names_and_shape():
    data = read_wrdata(SAMPLE)
    assert list(data) == ["time", "v(in)", "v(out)", "vd"]
    assert len(data["time"]) == 13
    assert column(data, "in") is data["v(in)"]
    assert column(data, "vd") is data["vd"]


def test_sample_crossings():
    data = read_wrdata(SAMPLE)
    t = data["time"]
    assert crossings(t, data["v(in)"], 0.0, rising=True) == pytest.approx([0.3e-9])
    assert crossings(t, data["v(in)"], 0.0, rising=False) == pytest.approx([1.5e-9])
    out = 0.4e-9 + 0.2e-9 * 0.26437538 / (0.26437538 + 0.534803592)
    assert crossings(t, data["v(out)"], 0.0, rising=True) == pytest.approx([out])


def test_writer_matches_ngspice_layout(tmp_path):
    data = read_wrdata(SAMPLE)
    copy = tmp_path / "copy.txt"
    write_wrdata_file(copy, data)
    assert copy.read_text() == open(SAMPLE).read()


# crossings and duty

def test_crossings_direction_and_level():
    t = np.linspace(0, 1, 1001)
    v = np.sin(2 * np.pi * 2 * t)
    assert crossings(t, v, 0.5, rising=True) == pytest.approx([1 / 24, 1 / 2 + 1 / 24], abs=1e-5)
    assert crossings(t, v, 0.5, rising=False) == pytest.approx([5 / 24, 1 / 2 + 5 / 24], abs=1e-5)


def test_duty_whole_cycles_only():
    t = np.linspace(0, 10, 100001)
    v = ((t % 2) < 0.6).astype(float)
    duties = duty_cycles(t + 0.5, v, 0.5)
    assert len(duties) == 4
    assert duties == pytest.approx(0.3, abs=1e-4)


def test_mean_over_weights_by_time():
    t = np.array([0.0, 0.1, 0.2, 10.0])
    v = np.array([5.0, 5.0, 1.0, 1.0])
    assert mean_over(t, v, 0.0, 10.0) == pytest.approx((0.5 + 0.3 + 9.8) / 10)
    with pytest.raises(MeasError):
        mean_over(t, v, 0.0, 11.0)


# bad inputs

GOOD = " time            a              \n 0.0e+00  1.0e+00 \n 1.0e-09  2.0e+00 \n"


@pytest.mark.parametrize("text", [
    "",
    " 0.0e+00  1.0e+00 \n 1.0e-09  2.0e+00 \n",
    " time a \n",
    " time a \n 0.0 1.0 \n",
    GOOD + " 2.0e-09 \n",
    GOOD + " 2.0e-09  3.0e+0x \n",
    GOOD + " 2.0e-09  nan \n",
    GOOD + " 0.5e-09  3.0e+00 \n",
    " time a a \n 0 1 1 \n 1 2 2 \n",
])
def test_wrdata_rejects(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasError):
        read_wrdata(path)


def test_wrdata_keeps_later_of_equal_times(tmp_path):
    path = tmp_path / "equal.txt"
    path.write_text(GOOD + " 1.0e-09  3.0e+00 \n 2.0e-09  4.0e+00 \n")
    data = read_wrdata(path)
    assert data["time"] == pytest.approx([0, 1e-9, 2e-9])
    assert data["a"] == pytest.approx([1, 3, 4])


def test_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasError, match="not found"):
        read_wrdata(tmp_path / "none.txt")


def test_read_text_whole_file(tmp_path):
    path = tmp_path / "log.txt"
    path.write_text("read 1 0 0.9\ndone 0 0.9\n")
    assert read_text(path) == "read 1 0 0.9\ndone 0 0.9\n"


def test_read_text_missing_says_why(tmp_path):
    with pytest.raises(MeasError, match="none.txt: the window never ran"):
        read_text(tmp_path / "none.txt", missing="the window never ran")


def test_read_text_rejects_binary(tmp_path):
    path = tmp_path / "log.txt"
    path.write_bytes(b"read \xff\xfe\n")
    with pytest.raises(MeasError, match="not a text file"):
        read_text(path)


def test_missing_column_names_it():
    with pytest.raises(MeasError, match="vout"):
        column(read_wrdata(SAMPLE), "vout")


def test_read_table(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("x y z\n1 2 3\n4 5 6\n")
    table = read_table(path, ["z", "x"])
    assert list(table) == ["z", "x"]
    assert table["z"] == pytest.approx([3, 6])
    with pytest.raises(MeasError, match="w"):
        read_table(path, ["w"])
    path.write_text("x y z\n1 2 3\n4 5\n")
    with pytest.raises(MeasError):
        read_table(path, ["x"])


def test_run_folder(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasError):
        run_folder([])
    with pytest.raises(MeasError):
        run_folder([str(tmp_path / "none")])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert run_folder([]) == str(tmp_path)


def test_format_figures():
    assert format_figures([("a", 3.0), ("b", 0.125)]) == ["a = 3", "b = 0.125"]
    with pytest.raises(MeasError):
        format_figures([("a", float("nan"))])
