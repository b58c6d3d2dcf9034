import pytest

from model import bench as model_bench
from model.spice import SpiceError

NETLIST = """.subckt amp in out vdd vss
xinv in mid vdd vss stage
xout mid out vdd vss stage
.ends amp

.subckt stage a y vdd vss
m1 y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends stage
"""
UNUSED = """
.subckt receiver p n vdd vss
r1 p n 100
.ends receiver
"""
DECK = """amp test
.include "{header}"
.include "{netlist}"
.include "kit_cells.spice"
xdut in out vdd 0 amp
.control
tran 1p 1n
wrdata amp_out.txt v(out)
echo gain = 2 > amp_gain.txt
echo more >> amp_gain.txt
.endc
.end
"""


class FakeBench:
    """A run folder with its own header and netlist; run writes the deck's outputs with a count."""

    def __init__(self, root, name, netlist=NETLIST, header=".temp 27\n.param vdd=1.8\n"):
        self.folder = root / name
        self.folder.mkdir()
        self.header = self.folder / "header.spice"
        self.netlist = self.folder / "cells.spice"
        self.header.write_text(header)
        self.netlist.write_text(netlist)
        self.runs = []

    def kit_cells(self, texts):
        return ""

    def deck(self):
        return DECK.format(header=self.header, netlist=self.netlist)

    def run(self, name, deck, texts=(), may_fail=()):
        self.runs.append(name)
        (self.folder / f"{name}.log").write_text(f"run in {self.folder.name}\n")
        (self.folder / "amp_out.txt").write_text(f"out of {self.folder.name}\n")
        (self.folder / "amp_gain.txt").write_text("gain = 2\n")
        return f"log of {self.folder.name}"


def test_second_bench_takes_the_first_outputs(tmp_path):
    cache = tmp_path / "cache"
    first = FakeBench(tmp_path, "model")
    second = FakeBench(tmp_path, "agreement", netlist=UNUSED + NETLIST)
    assert model_bench.shared_run(first, "amp", first.deck(), cache=cache) == "log of model"
    assert model_bench.shared_run(second, "amp", second.deck(), cache=cache) == "run in model\n"
    assert first.runs == ["amp"] and second.runs == []
    assert (second.folder / "amp_out.txt").read_text() == "out of model\n"
    assert (second.folder / "amp.log").read_text() == "run in model\n"
    assert (second.folder / "amp.sp").read_text() == second.deck()


@pytest.mark.parametrize("change", ["circuit", "header", "name"])
def test_any_input_change_runs_again(tmp_path, change):
    cache = tmp_path / "cache"
    first = FakeBench(tmp_path, "model")
    netlist = NETLIST.replace("w=1 l=0.15", "w=2 l=0.15") if change == "circuit" else NETLIST
    header = ".temp 125\n.param vdd=1.71\n" if change == "header" else ".temp 27\n.param vdd=1.8\n"
    second = FakeBench(tmp_path, "agreement", netlist=netlist, header=header)
    model_bench.shared_run(first, "amp", first.deck(), cache=cache)
    model_bench.shared_run(second, "amp2" if change == "name" else "amp", second.deck(), cache=cache)
    assert second.runs == ["amp2" if change == "name" else "amp"]
    assert (second.folder / "amp_out.txt").read_text() == "out of agreement\n"


def test_incomplete_cache_runs_again(tmp_path):
    cache = tmp_path / "cache"
    first = FakeBench(tmp_path, "model")
    second = FakeBench(tmp_path, "agreement")
    model_bench.shared_run(first, "amp", first.deck(), cache=cache)
    for kept in cache.iterdir():
        if kept.is_dir():
            (kept / "amp_gain.txt").unlink()
    model_bench.shared_run(second, "amp", second.deck(), cache=cache)
    assert second.runs == ["amp"]


def test_deck_without_outputs_fails(tmp_path):
    bench = FakeBench(tmp_path, "model")
    deck = bench.deck().replace("wrdata amp_out.txt v(out)\n", "").replace("echo gain = 2 > amp_gain.txt\n", "")
    deck = deck.replace("echo more >> amp_gain.txt\n", "")
    with pytest.raises(SpiceError, match="writes no files"):
        model_bench.shared_run(bench, "amp", deck, cache=tmp_path / "cache")
    assert bench.runs == []


def test_subcircuits_followed_through_the_hierarchy():
    used = model_bench.used_subcircuits("xdut in out vdd 0 amp w=1\n", UNUSED + NETLIST + NETLIST)
    assert [text.split()[1] for text in used] == ["amp", "stage"]
    assert model_bench.used_subcircuits("r1 a b 1k\n", NETLIST) == []


def test_ends_line_with_or_without_the_name_is_the_same_subcircuit():
    named = NETLIST.replace(".ends amp", ".ends amp").replace(".ends stage", ".ends stage")
    bare = NETLIST.replace(".ends amp", ".ends").replace(".ends stage", ".ends")
    deck = "xdut in out vdd 0 amp\n"
    assert model_bench.used_subcircuits(deck, named) == model_bench.used_subcircuits(deck, bare)


def test_line_by_band_runs_a_deck_a_temperature_and_band(monkeypatch):
    calls = []

    def measure(bench, temps, bands, name, deck, falling=True):
        calls.append((temps, bands, name, deck))
        return [(bands[0], 0.9, temps[0], 2.0)]

    monkeypatch.setattr(model_bench.line_table, "measure", measure)
    rows = model_bench.line_by_band("bench", [-40.0, 125.0], [4, 0])
    assert calls == [([-40.0], [4], "line_table", "line_table_t-40_b4"), ([-40.0], [0], "line_table", "line_table_t-40_b0"),
                     ([125.0], [4], "line_table", "line_table_t+125_b4"), ([125.0], [0], "line_table", "line_table_t+125_b0")]
    assert rows == [(4, 0.9, -40.0, 2.0), (0, 0.9, -40.0, 2.0), (4, 0.9, 125.0, 2.0), (0, 0.9, 125.0, 2.0)]
