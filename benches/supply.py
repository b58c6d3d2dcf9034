#!/usr/bin/env python3
"""Supply bench: a tone at an eighth of the reference on dll_core's rails, control held."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spacing  # noqa: E402

ROOT = spacing.ROOT
RAILS = ("rx", "bias", "buf", "rest")
TONE_CYCLES = 8
TONE_EDGES = 12
TONE_PP = 0.04
RUN_CYCLES = 76

# At ff plain Newton, both gmin steppings and source stepping all fail on this deck before the
# transient operating point converges, which takes it from where source stepping left the nodes.
# Skipping plain Newton and gmin stepping leaves that start as it is (the first 59 time points and
# the whole record of the bench the same to the last bit, scratch supop and m_supply_ff), but
# source stepping must stay.
OPERATING_POINT = {"ff": ".option noopiter gminsteps=0"}


def rail_of(instance):
    """Rail of one dll_core instance: receiver, line_bias (which makes vddl), phase buffers, rest."""
    name = instance.lower()
    if name == "xrx":
        return "rx"
    if name == "xbias":
        return "bias"
    if name == "xbref" or re.fullmatch(r"xb\d+", name):
        return "buf"
    return "rest"


def split_rails(text):
    """dll_core as dll_core_rails, whose receiver, bias and buffer instances take their own vdd
    ports (vdd_rx, vdd_bias, vdd_buf) after vdd and vss, and every other block keeps vdd."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    out = []
    inside = False
    moved = {}
    for line in lines:
        code = line.split("$")[0].split()
        if not code or code[0].startswith("*"):
            out.append(line)
            continue
        if code[0].lower() == ".subckt" and code[1] == "dll_core":
            if "vdd" not in code[2:]:
                raise ValueError("dll_core has no vdd port")
            out.append(" ".join([".subckt", "dll_core_rails"] + code[2:] + ["vdd_rx", "vdd_bias", "vdd_buf"]))
            inside = True
            continue
        if code[0].lower().startswith(".ends"):
            out.append(line)
            inside = False
            continue
        if inside and code[0][0] in "xX":
            rail = rail_of(code[0])
            positional = [index for index, token in enumerate(code) if "=" not in token]
            nodes = positional[1:-1]
            if rail != "rest":
                hits = [index for index in nodes if code[index] == "vdd"]
                if not hits:
                    raise ValueError(f"{code[0]} has no vdd node")
                for index in hits:
                    code[index] = f"vdd_{rail}"
                moved[code[0].lower()] = rail
            out.append(" ".join(code))
            continue
        out.append(line)

    expected = {"xrx", "xbias", "xbref"} | {f"xb{index}" for index in range(16)}
    missing = expected - set(moved)
    if missing:
        raise ValueError(f"dll_core lacks {', '.join(sorted(missing))}")
    return "\n".join(out) + "\n"


def rail_nodes(toned):
    return {f"RAIL_{rail.upper()}": ("vtoned" if rail in toned else "vdd") for rail in RAILS}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rail", choices=("all", "none") + RAILS, default="all",
                        help="rail that carries the tone: all of them (default), one, or none")
    args = parser.parse_args(argv)

    run_dir = Path(os.environ["SIGNOFF_DIR"])
    period = 1 / spacing.FREF
    core = split_rails(spacing.trim_core((ROOT / "circuits" / "dll_core.spice").read_text()))
    (run_dir / "supply_core.spice").write_text(core)

    fields = spacing.common_fields(period, RUN_CYCLES, spacing.SUPPLY_START)
    toned = {"all": RAILS, "none": ()}.get(args.rail, (args.rail,))
    fields.update(rail_nodes(toned))
    fields.update({
        "FTONE": f"{spacing.FREF / TONE_CYCLES:.6e}",
        "TONE_CYCLES": str(TONE_CYCLES),
        "TONE_EDGES": str(TONE_EDGES),
        "TONE_AMPLITUDE": f"{TONE_PP / 2:.4f}",
        "OPERATING_POINT": OPERATING_POINT.get(os.environ["SIGNOFF_CORNER"], ""),
    })
    parents = [ROOT / "circuits" / "delay_line.spice"]
    deck = spacing.write_deck(run_dir, ROOT / "benches" / "supply.sp", fields, parents, extra=[core])
    print(f"supply: corner {os.environ['SIGNOFF_CORNER']}, tone on {args.rail}", file=sys.stderr)
    spacing.run_ngspice(run_dir, deck, "supply")
    measured = subprocess.run([sys.executable, "-m", "meas.supply", str(run_dir)], cwd=ROOT)
    return measured.returncode


if __name__ == "__main__":
    sys.exit(main())
