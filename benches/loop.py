#!/usr/bin/env python3
"""Closed-loop bench: fills benches/loop.sp for this corner and reference, runs ngspice, measures."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Preset band and DAC code for each corner and reference frequency. The band is one whose
# tuning curve at that corner (line bench) crosses one period inside the control range, and the
# code starts the line 100 ps or more away from one period, inside the detector's linear range.
PRESETS = {
    ("tt", 500e6): (0, 40),
    ("tt", 250e6): (5, 25),
    ("ss", 500e6): (0, 38),
    ("ss", 250e6): (4, 28),
    ("ff", 500e6): (3, 25),
    ("ff", 250e6): (7, 24),
}

KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

SETTLE_CYCLES = 20
LOCK_CYCLES = 160
SWING = 0.1
COMMON_MODE = 0.9
EDGE = 80e-12


def reference_pwl(period, cycles, sign):
    """Square wave around the common mode, starting from the common mode so that the
    on-chip coupling capacitors begin at their running average."""
    points = [(0.0, COMMON_MODE)]
    start = period / 4
    for k in range(cycles):
        rise = start + k * period
        fall = rise + period / 2
        high, low = COMMON_MODE + sign * SWING, COMMON_MODE - sign * SWING
        if k == 0:
            points.append((rise - EDGE / 4, COMMON_MODE))
            points.append((rise + EDGE / 4, high))
        else:
            points.append((rise - EDGE / 2, low))
            points.append((rise + EDGE / 2, high))
        points.append((fall - EDGE / 2, high))
        points.append((fall + EDGE / 2, low))
    pairs = [f"{t:.5e} {v:.4f}" for t, v in points]
    return "\n+ ".join(" ".join(pairs[i:i + 8]) for i in range(0, len(pairs), 8))


def kit_cells(texts, defined):
    """Subcircuits of the kit's standard cells that the deck and the parents call and the
    cell netlist does not already define, since signoff adds only those its cells use."""
    wanted = set()
    for text in texts:
        wanted |= set(re.findall(r"\bsky130_fd_sc_hd__\w+", text))
    wanted -= defined
    found = {}
    for match in re.finditer(r"^\.subckt (\S+) .*?^\.ends[^\n]*", KIT_CELLS.read_text(), re.M | re.S):
        if match.group(1) in wanted:
            found[match.group(1)] = match.group(0)
    missing = wanted - set(found)
    if missing:
        sys.exit(f"loop: kit cells not found: {', '.join(sorted(missing))}")
    return "\n".join(found[name] for name in sorted(found)) + "\n"


def main():
    corner = os.environ["SIGNOFF_CORNER"]
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    fref = float(os.environ.get("SIGNOFF_FREF", "500e6"))
    key = (corner, 500e6 if fref > 375e6 else 250e6)
    if key not in PRESETS:
        sys.exit(f"loop: no preset for corner {corner} at {fref:g} Hz")
    band, code = PRESETS[key]

    period = 1.0 / fref
    t_release = SETTLE_CYCLES * period + period / 4
    t_stop = t_release + LOCK_CYCLES * period
    cycles = SETTLE_CYCLES + LOCK_CYCLES + 2
    fields = {
        "HEADER": os.environ["SIGNOFF_HEADER"],
        "NETLIST": os.environ["SIGNOFF_NETLIST"],
        "ROOT": str(ROOT),
        "PWLP": reference_pwl(period, cycles, +1),
        "PWLN": reference_pwl(period, cycles, -1),
        "TREL": f"{t_release:.5e}",
        "TREL_END": f"{t_release + EDGE:.5e}",
        "TSTEP": f"{period / 200:.4e}",
        "TMAX": f"{period / 50:.4e}",
        "TSTOP": f"{t_stop:.5e}",
    }
    for bit in range(3):
        fields[f"B{bit}"] = str((band >> bit) & 1)
    for bit in range(6):
        fields[f"D{bit}"] = str((code >> bit) & 1)

    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    defined = set(re.findall(r"^\.subckt (\S+)", netlist, re.M | re.I))
    parents = [(ROOT / "circuits" / name).read_text() for name in ("delay_line.spice", "dll_core.spice")]
    deck = (ROOT / "benches" / "loop.sp").read_text()
    (run_dir / "kit_cells.spice").write_text(kit_cells(parents + [deck], defined))
    for name, value in fields.items():
        deck = deck.replace(f"@{name}@", value)
    if "@" in deck.split(".control")[0].replace("$ROOT", ""):
        sys.exit("loop: unfilled field in the deck")
    (run_dir / "loop_run.sp").write_text(deck)
    print(f"loop: corner {corner}, fref {fref:g} Hz, band {band}, code {code}", file=sys.stderr)

    result = subprocess.run(["ngspice", "-b", "-o", "loop_run.log", "loop_run.sp"], cwd=run_dir)
    log = (run_dir / "loop_run.log").read_text(errors="replace")
    if result.returncode != 0 or "Error" in log or not (run_dir / "loop.txt").exists():
        sys.exit(f"loop: ngspice failed (exit {result.returncode}); see {run_dir / 'loop_run.log'}")

    measured = subprocess.run([sys.executable, "-m", "meas.loop", str(run_dir)], cwd=ROOT)
    sys.exit(measured.returncode)


if __name__ == "__main__":
    main()
