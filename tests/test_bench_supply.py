import os
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, os.path.join(ROOT, "benches"))
import supply  # noqa: E402


def core_text():
    with open(os.path.join(ROOT, "circuits", "dll_core.spice")) as handle:
        return handle.read()


def instance(text, name):
    lines = [line for line in text.splitlines() if line.split() and line.split()[0] == name]
    assert len(lines) == 1, name
    return lines[0].split()


def test_rails_move_only_their_blocks():
    text = supply.split_rails(core_text())
    header = [line for line in text.splitlines() if line.startswith(".subckt")][0].split()
    assert header[1] == "dll_core_rails"
    assert header[-5:] == ["vdd", "vss", "vdd_rx", "vdd_bias", "vdd_buf"]
    assert "vdd_rx" in instance(text, "xrx")
    assert "vdd_bias" in instance(text, "xbias")
    for name in ["xbref"] + [f"xb{index}" for index in range(16)]:
        nodes = instance(text, name)
        assert "vdd_buf" in nodes and "vdd" not in nodes
    assert "vdd" in instance(text, "xdiv")
    assert "vdd" in instance(text, "xpump")
    assert not any("vdd_" in line for line in text.splitlines()
                   if line.split() and line.split()[0] in ("xdiv", "xpump", "xsdet", "xcmp"))


def test_missing_buffer_fails():
    text = "\n".join(line for line in core_text().splitlines() if not line.startswith("xb5 "))
    with pytest.raises(ValueError, match="xb5"):
        supply.split_rails(text)


def test_block_without_vdd_fails():
    text = core_text().replace("xrx refp refn clk clkb vdd vss ref_receiver",
                               "xrx refp refn clk clkb vddx vss ref_receiver")
    with pytest.raises(ValueError, match="xrx has no vdd"):
        supply.split_rails(text)


@pytest.mark.parametrize("rail", supply.RAILS)
def test_one_rail_carries_the_tone(rail):
    nodes = supply.rail_nodes((rail,))
    assert nodes[f"RAIL_{rail.upper()}"] == "vtoned"
    assert sum(value == "vtoned" for value in nodes.values()) == 1


# the spacing and supply decks' dll_core without its idle blocks

def test_trim_drops_only_the_idle_blocks():
    text = core_text()
    trimmed = supply.spacing.trim_core(text)
    names = {line.split()[0].lower() for line in trimmed.splitlines() if line.split()}
    assert not names & set(supply.spacing.IDLE_BLOCKS)
    for name in ("xrx", "xbias", "xline", "xbref", "xb15", "xtap9", "xsdet", "xpulse", "xpump", "xdiv", "xmon"):
        assert name in names
    dropped = [line for line in text.splitlines() if line not in trimmed.splitlines()]
    assert len(dropped) == len(supply.spacing.IDLE_BLOCKS)


def test_trim_drops_continuation_lines():
    text = "xdac d0 d1 d2\n+ d3 d4 d5 preset vc vdac vdd vss vc_dac\nxb0 t1p t1n phase0 pdn vdd vss phase_buffer\n"
    text += "\n".join(f"{name} a b c" for name in supply.spacing.IDLE_BLOCKS if name != "xdac")
    trimmed = supply.spacing.trim_core(text)
    assert "vc_dac" not in trimmed
    assert trimmed.splitlines()[0].startswith("xb0")


def test_trim_of_a_core_without_an_idle_block_fails():
    text = "\n".join(line for line in core_text().splitlines() if not line.startswith("xcmp "))
    with pytest.raises(ValueError, match="xcmp"):
        supply.spacing.trim_core(text)


def test_operating_point_options_only_at_ff():
    with open(os.path.join(ROOT, "benches", "supply.sp")) as handle:
        template = handle.read()
    assert "\n.option method=trap klu\n@OPERATING_POINT@\n" in template
    assert "gminsteps=0" in supply.OPERATING_POINT["ff"]
    assert "srcsteps" not in supply.OPERATING_POINT["ff"]
    assert set(supply.OPERATING_POINT) == {"ff"}
