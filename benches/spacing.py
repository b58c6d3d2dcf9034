#!/usr/bin/env python3
"""Spacing bench: dll_core at one period of line delay, buffered phase spacing against T/16."""
import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

FREF = 500e6
SWING = 0.1
COMMON_MODE = 0.9
EDGE = 80e-12
START_OFFSET = 0.005
RUN_CYCLES = 40

# Where the search starts at each corner: band, vc, slope of the line delay in s/V, and how much
# the delay still rises after the first read (about 5 ns in). A corner without an entry starts from
# the band rule at code 26, which takes a few more cycles.
# The tt and ff points are the settled lock points of the nominal runs z_spacing_tt and z_spacing_ff.
# At tt the slope is the one that best places the first move of the 20 mismatch samples of the CI
# run of ae3bceb, which it sends within 10 mV of their lock points.
START = {
    "tt": (0, 0.7750, -3.5e-9, 0.0),
    "ss": (0, 1.1412, -0.9e-9, -10e-12),
    "ff": (2, 0.8520, -3.9e-9, 30e-12),
}

# The supply bench still starts where its figures were taken.
SUPPLY_START = {
    "tt": (0, 0.7808, -2.0e-9, 45e-12),
    "ss": (0, 1.1412, -0.9e-9, -10e-12),
    "ff": (2, 0.8554, -3.7e-9, 0.0),
}


# dll_core's blocks that hang only on vc, which the bench holds through 50 ohm, or on the tap
# buffers' outputs, which no phase sees. Leaving them out (and their loads in the decks) saves about
# 15 % of the transistors and of the CPU, and at tt it moved no spacing by more than 0.01 ps.
IDLE_BLOCKS = ("xscoarse", "xscoarse9", "xrefck", "ccoarse_ck", "xdac", "xcmp")


def trim_core(text):
    """dll_core without IDLE_BLOCKS, every other line as it stands."""
    kept = []
    dropped = set()
    skipping = False
    for line in text.splitlines():
        words = line.split()
        if skipping and line.startswith("+"):
            continue
        skipping = bool(words) and words[0].lower() in IDLE_BLOCKS
        if skipping:
            dropped.add(words[0].lower())
            continue
        kept.append(line)
    missing = set(IDLE_BLOCKS) - dropped
    if missing:
        raise ValueError(f"dll_core lacks {', '.join(sorted(missing))}")
    return "\n".join(kept) + "\n"


def reference_pwl(period, cycles, sign):
    """Square wave around the common mode from 50 ohm. It starts 5 mV below the common mode
    (above it on refn), close to the running average that the coupling capacitors settle to,
    but far enough from balance that the receiver's latch has one operating point."""
    rest = COMMON_MODE - sign * START_OFFSET
    points = [(0.0, rest)]
    start = period / 4
    high, low = COMMON_MODE + sign * SWING, COMMON_MODE - sign * SWING
    for k in range(cycles):
        rise = start + k * period
        fall = rise + period / 2
        if k == 0:
            points += [(rise - EDGE / 4, rest), (rise + EDGE / 4, high)]
        else:
            points += [(rise - EDGE / 2, low), (rise + EDGE / 2, high)]
        points += [(fall - EDGE / 2, high), (fall + EDGE / 2, low)]
    pairs = [f"{t:.5e} {v:.4f}" for t, v in points]
    return "\n+ ".join(" ".join(pairs[i:i + 8]) for i in range(0, len(pairs), 8))


def kit_cells(texts, defined):
    """Kit standard cells that the decks and parents call and the cell netlist lacks, since
    signoff writes only those that the listed cells use."""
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
        raise SystemExit(f"kit cells not found: {', '.join(sorted(missing))}")
    return "\n".join(found[name] for name in sorted(found)) + "\n"


def fill(text, fields, name):
    for key, value in fields.items():
        text = text.replace(f"@{key}@", value)
    left = re.findall(r"@[A-Z0-9_]+@", text)
    if left:
        raise SystemExit(f"{name}: unfilled fields {', '.join(sorted(set(left)))}")
    return text


def common_fields(period, cycles, starts=START):
    fields = {
        "HEADER": os.environ["SIGNOFF_HEADER"],
        "NETLIST": os.environ["SIGNOFF_NETLIST"],
        "ROOT": str(ROOT),
        "VDD": os.environ["SIGNOFF_VDD"],
        "PERIOD": f"{period:.6e}",
        "PWLP": reference_pwl(period, cycles + 2, +1),
        "PWLN": reference_pwl(period, cycles + 2, -1),
        "TSTEP": f"{period / 160:.4e}",
        "TMAX": f"{period / 160:.4e}",
        "TSTOP": f"{cycles * period:.5e}",
        "START_BAND": "0",
        "START_VC": "-1",
        "START_SLOPE": "0",
        "CREEP": "0",
    }
    start = starts.get(os.environ.get("SIGNOFF_CORNER"))
    if start:
        band, vc, slope, creep = start
        fields.update({"START_BAND": str(band), "START_VC": f"{vc:.4f}", "START_SLOPE": f"{slope:.4e}",
                       "CREEP": f"{creep:.4e}"})
    return fields


def shifted_header(text, offset):
    """signoff's header for a mismatch sample with its seed moved on by offset, so that a further
    run draws samples that the spacing_mismatch row does not."""
    if not re.search(r"^\.param MC_MM_SWITCH=1\s*$", text, re.M):
        raise ValueError("the header draws no mismatch, so a seed offset means nothing")
    seeds = re.findall(r"^\.option seed=(\d+)\b", text, re.M)
    if len(seeds) != 1:
        raise ValueError(f"the header holds {len(seeds)} seed options, not one")
    seed = int(seeds[0]) + offset
    return re.sub(r"^\.option seed=\d+", f".option seed={seed}", text, flags=re.M), seed


def write_deck(run_dir, template, fields, parents, extra=()):
    """Fill a deck template and write it with the kit cells it needs into the run folder."""
    netlist = Path(fields["NETLIST"]).read_text()
    defined = set(re.findall(r"^\.subckt (\S+)", netlist, re.M | re.I))
    deck = fill(template.read_text(), fields, template.name)
    texts = [path.read_text() for path in parents] + list(extra) + [deck]
    (run_dir / "kit_cells.spice").write_text(kit_cells(texts, defined))
    name = template.stem + "_run.sp"
    (run_dir / name).write_text(deck)
    return name


def run_ngspice(run_dir, deck, tag):
    """Run one deck in batch mode with the kit's compatibility mode, as signoff's own runs use."""
    log = f"{tag}_run.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", "-D", "ngbehavior=hsa", "-o", log, deck], cwd=run_dir,
                            stdout=subprocess.DEVNULL)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    used = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"{tag}: ngspice used {used / 60:.1f} CPU minutes", file=sys.stderr)
    text = (run_dir / log).read_text(errors="replace")
    # A measure that misses its edge is the search's to report, in its own log.
    errors = [line for line in re.findall(r"^\s*Error.*$", text, re.M) if "measure" not in line]
    if result.returncode != 0 or errors:
        raise SystemExit(f"{tag}: ngspice failed (exit {result.returncode}); see {run_dir / log}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--seed-offset", type=int, default=0,
                        help="draw mismatch sample N with seed N plus this offset")
    args = parser.parse_args()
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    period = 1 / FREF
    fields = common_fields(period, RUN_CYCLES)
    seed = os.environ.get("SIGNOFF_SEED", "-")
    if args.seed_offset:
        if not os.environ.get("SIGNOFF_SEED"):
            raise SystemExit("spacing: a seed offset needs a mismatch sample")
        try:
            text, drawn = shifted_header(Path(fields["HEADER"]).read_text(), args.seed_offset)
        except ValueError as error:
            raise SystemExit(f"spacing: {error}") from None
        header = run_dir / "header_shifted.spice"
        header.write_text(text)
        fields["HEADER"] = str(header)
        seed = f"{drawn} (sample {os.environ['SIGNOFF_SEED']} plus {args.seed_offset})"
    core = trim_core((ROOT / "circuits" / "dll_core.spice").read_text())
    (run_dir / "spacing_core.spice").write_text(core)
    parents = [ROOT / "circuits" / "delay_line.spice"]
    deck = write_deck(run_dir, ROOT / "benches" / "spacing.sp", fields, parents, extra=[core])
    print(f"spacing: corner {os.environ['SIGNOFF_CORNER']}, seed {seed}", file=sys.stderr)
    run_ngspice(run_dir, deck, "spacing")
    measured = subprocess.run([sys.executable, "-m", "meas.spacing", str(run_dir)], cwd=ROOT)
    sys.exit(measured.returncode)


if __name__ == "__main__":
    main()
