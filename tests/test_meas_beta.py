import numpy as np
import pytest

from conftest import run_module, write_wrdata_file
from meas import beta
from meas.edges import MeasError

LEVELS = [0.4 + 0.1 * k for k in range(11)]


def write_curves(path, slope_ns=-2.0, curve=0.0):
    """Every band D = 3 ns + slope (vc - 0.9) + curve (vc - 0.9)^2."""
    lines = ["band,vc_v,delay_ns"]
    for band in range(8):
        for level in LEVELS:
            delay = 3.0 + slope_ns * (level - 0.9) + curve * (level - 0.9) ** 2
            lines.append(f"{band},{level:.4f},{delay:.6f}")
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def write_model(folder, up_ua=100.0, down_ua=-80.0, cap_ff=4000.0):
    folder.mkdir()
    for band in range(8):
        for side, current in (("up", up_ua), ("dn", down_ua)):
            rows = [" v-sweep vc_v current"]
            rows += [f" {level:.4e} {level:.4e} {current:.4e}" for level in np.arange(0.3, 1.55, 0.1)]
            (folder / f"pump_b{band}_{side}.txt").write_text("\n".join(rows) + "\n")
    (folder / "dll_tables.svh").write_text(
        f"localparam real LOOP_CAP_FF = {cap_ff};  // ac at 10 MHz on vc\n")
    return str(folder)


def write_loop(folder, fref=500e6, band=3, vc=0.85):
    folder.mkdir()
    (folder / "command.log").write_text(
        f"loop: corner tt, fref {fref:g} Hz, band {band}, code 30, boost for 24 cycles\n")
    t = np.linspace(0, 40 / fref, 400)
    level = np.where(t < 20 / fref, vc + 0.1, vc)
    write_wrdata_file(folder / "loop.txt", {"time": t, "vc": level})
    return str(folder)


def test_known_beta(tmp_path):
    curves = write_curves(tmp_path / "curves.csv")
    model = write_model(tmp_path / "model")
    loop = write_loop(tmp_path / "loop")
    row = beta.measure(curves, model, [loop])[0]
    assert row["band"] == 3
    assert row["lock_vc_v"] == pytest.approx(0.85)
    assert row["k_line_ns_per_v"] == pytest.approx(-2.0)
    assert row["pump_ua"] == pytest.approx(90.0)
    assert row["beta"] == pytest.approx(2e-9 * 90e-6 / 4e-12)


def test_slope_taken_at_the_lock_vc(tmp_path):
    curves = write_curves(tmp_path / "curves.csv", slope_ns=-4.0, curve=5.0)
    model = write_model(tmp_path / "model")
    loop = write_loop(tmp_path / "loop", vc=1.05)
    row = beta.measure(curves, model, [loop])[0]
    assert row["k_line_ns_per_v"] == pytest.approx(-4.0 + 2 * 5.0 * 0.15)


def test_rising_curve_fails(tmp_path):
    curves = write_curves(tmp_path / "curves.csv", slope_ns=2.0)
    model = write_model(tmp_path / "model")
    loop = write_loop(tmp_path / "loop")
    with pytest.raises(MeasError):
        beta.measure(curves, model, [loop])


def test_lock_outside_curve_fails(tmp_path):
    curves = write_curves(tmp_path / "curves.csv")
    model = write_model(tmp_path / "model")
    loop = write_loop(tmp_path / "loop", vc=1.45)
    with pytest.raises(MeasError):
        beta.measure(curves, model, [loop])


def test_garbled_inputs_fail(tmp_path):
    curves = write_curves(tmp_path / "curves.csv")
    model = write_model(tmp_path / "model")
    loop = write_loop(tmp_path / "loop")
    (tmp_path / "model" / "dll_tables.svh").write_text("localparam real VDD_V = 1.8;\n")
    result = run_module("meas.beta", curves, model, loop)
    assert result.returncode != 0
    assert "LOOP_CAP_FF" in result.stderr

    model = write_model(tmp_path / "model2")
    (tmp_path / "loop" / "command.log").write_text("loop: corner tt\n")
    result = run_module("meas.beta", curves, model, loop)
    assert result.returncode != 0
    assert "beta" not in result.stdout

    result = run_module("meas.beta", curves, model)
    assert result.returncode != 0


def test_line_folder_gives_the_same_slope(tmp_path):
    from test_meas_line import linear_bands, write_band
    line_folder = tmp_path / "line"
    line_folder.mkdir()
    write_band(line_folder / "line_band3.txt", linear_bands([2.0] * 8)[3])
    model = write_model(tmp_path / "model")
    loop = write_loop(tmp_path / "loop")
    row = beta.measure(str(line_folder), model, [loop])[0]
    assert row["k_line_ns_per_v"] == pytest.approx(-2.0, rel=1e-3)
    assert row["beta"] == pytest.approx(2e-9 * 90e-6 / 4e-12, rel=1e-3)
