from conftest import run_module
from meas import line, loop, plots
from test_meas_line import linear_bands, write_line
from test_meas_loop import tail_errors, write_loop


def test_tuning_plot(tmp_path):
    folder = tmp_path / "tt"
    folder.mkdir()
    write_line(folder, linear_bands([1.25 ** k for k in range(8)]))
    line.measure(str(folder))
    out = tmp_path / "tuning.png"
    csv = str(folder / "line_curves.csv")
    assert plots.main(["tuning", csv, csv, "--out", str(out)]) == 0
    assert 0 < out.stat().st_size < 150_000


def test_lock_plot(tmp_path):
    write_loop(tmp_path / "loop.txt", tail_errors(), extra={"vc": 0.9})
    loop.measure(str(tmp_path))
    out = tmp_path / "lock.png"
    assert plots.main(["lock", str(tmp_path), "--out", str(out)]) == 0
    assert 0 < out.stat().st_size < 150_000


def test_plot_inputs_must_exist(tmp_path):
    result = run_module("meas.plots", "lock", str(tmp_path), "--out", str(tmp_path / "x.png"))
    assert result.returncode != 0
    (tmp_path / "bad.csv").write_text("band,vc_v\n0,0.4\n")
    result = run_module("meas.plots", "tuning", str(tmp_path / "bad.csv"), "--out", str(tmp_path / "x.png"))
    assert result.returncode != 0
    assert "delay_ns" in result.stderr
    assert not (tmp_path / "x.png").exists()
