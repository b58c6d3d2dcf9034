import subprocess
import sys

import pytest

from meas import k27
from meas.edges import MeasError


def write_curves(path, scale, band_step=1.2, bands=8):
    """Delay law 2 ns x scale x band_step^band x (1.6 - vc)."""
    lines = ["band,vc_v,delay_ns"]
    for band in range(bands):
        for level in (0.4, 0.7, 0.8, 1.4):
            delay = 2.0 * scale * band_step ** band * (1.6 - level)
            lines.append(f"{band},{level:.4f},{delay:.6f}")
    path.write_text("\n".join(lines) + "\n")
    return path


def figures(slow, fast):
    return dict(k27.measure(str(slow), str(fast)))


def test_ratio_and_span_known(tmp_path):
    slow = write_curves(tmp_path / "slow.csv", 1.9)
    fast = write_curves(tmp_path / "fast.csv", 1.0)
    result = figures(slow, fast)
    assert result["k27"] == pytest.approx(1.9, rel=1e-6)
    assert result["span_min"] == pytest.approx(1.2 ** 7, rel=1e-6)
    assert result["band0_slow_ns"] == pytest.approx(2.0 * 1.9 * 0.87, rel=1e-6)


def test_worst_band_taken_in_either_order(tmp_path):
    fast = write_curves(tmp_path / "fast.csv", 1.0)
    for worst_band in (0, 7):
        slow = write_curves(tmp_path / f"slow{worst_band}.csv", 1.5)
        text = slow.read_text().splitlines()
        text = [line if not line.startswith(f"{worst_band},") else
                f"{worst_band},{line.split(',')[1]},{float(line.split(',')[2]) * 1.4:.6f}" for line in text]
        slow.write_text("\n".join(text) + "\n")
        assert figures(slow, fast)["k27"] == pytest.approx(1.5 * 1.4, rel=1e-6)


def test_swapped_corners_fail(tmp_path):
    slow = write_curves(tmp_path / "slow.csv", 1.9)
    fast = write_curves(tmp_path / "fast.csv", 1.0)
    with pytest.raises(MeasError):
        figures(fast, slow)


def test_missing_band_fails(tmp_path):
    slow = write_curves(tmp_path / "slow.csv", 1.9, bands=7)
    fast = write_curves(tmp_path / "fast.csv", 1.0)
    with pytest.raises(MeasError):
        figures(slow, fast)


def test_command_line_fails_without_figures(tmp_path):
    fast = write_curves(tmp_path / "fast.csv", 1.0)
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("band vc delay\n0 0.4 1\n")
    for args in ([str(garbled), str(fast)], [str(tmp_path / "none.csv"), str(fast)], [str(fast)]):
        result = subprocess.run([sys.executable, "-m", "meas.k27", *args], capture_output=True, text=True)
        assert result.returncode != 0
        assert " = " not in result.stdout
