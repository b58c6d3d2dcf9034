import importlib.util
import os

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("drift_bench", os.path.join(ROOT, "benches", "drift.py"))
drift_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(drift_bench)


def fake_bench(monkeypatch, kept):
    """Searches that keep kept[fref] once the table holds that band, and the groups asked for."""
    asked = []
    searched = []

    def table_rows(temps, bands, falling=True):
        asked.append(tuple(bands))
        return [(band, 0.4 + 0.1 * level, temps[0], 10.0 - band - level) for band in bands for level in range(3)]

    def search(fref, table, measured, run_dir):
        assert table.is_file()
        searched.append(fref)
        return kept[fref] if kept[fref] in measured else None

    monkeypatch.setattr(drift_bench, "table_rows", table_rows)
    monkeypatch.setattr(drift_bench, "search", search)
    return asked, searched


def test_table_stops_at_the_highest_kept_band(tmp_path, monkeypatch):
    asked, searched = fake_bench(monkeypatch, {250e6: 2, 500e6: 0})
    assert drift_bench.kept_bands(tmp_path) == {0, 2}
    assert asked == [(0,), (1,), (2,)]
    assert searched == [250e6, 500e6, 250e6, 250e6]
    rows = (tmp_path / "line_table.csv").read_text().splitlines()
    assert rows[0] == "band,vc_v,temp_c,delay_ns"
    assert sorted({row.split(",")[0] for row in rows[1:]}) == ["0", "1", "2"]


def test_band_zero_alone_needs_one_deck(tmp_path, monkeypatch):
    asked, searched = fake_bench(monkeypatch, {250e6: 0, 500e6: 0})
    assert drift_bench.kept_bands(tmp_path) == {0}
    assert asked == [(0,)]
    assert searched == [250e6, 500e6]


def test_every_band_is_read_for_band_seven(tmp_path, monkeypatch):
    asked, _ = fake_bench(monkeypatch, {250e6: 7, 500e6: 1})
    assert drift_bench.kept_bands(tmp_path) == {1, 7}
    assert asked == [(band,) for band in range(8)]


def test_a_search_past_the_table_fails(tmp_path, monkeypatch):
    fake_bench(monkeypatch, {250e6: 8, 500e6: 0})
    with pytest.raises(SystemExit, match="reached past"):
        drift_bench.kept_bands(tmp_path)
