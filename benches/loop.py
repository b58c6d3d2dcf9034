#!/usr/bin/env python3
"""Closed-loop bench: band and code from the band search on this corner's line, then the loop."""
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import tables  # noqa: E402

KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SPICE_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|simulation\(s\) aborted|Timestep too small", re.M)

SWING = 0.1
COMMON_MODE = 0.9
EDGE = 80e-12
CODES = 64

# Run length in reference cycles: the preset settling before release, then pull-in and hold.
# At 250 MHz the line bias needs about eight cycles to settle after the reference starts, and a
# release on a settled line lets the start estimate pick a code nearer 150 ps.
SETTLE_CYCLES = {500e6: 4, 250e6: 8}
LOCK_CYCLES = {500e6: 56, 250e6: 50}

# Reference cycles of boost from the release, as dll_ctrl keeps cp_boost in ACQUIRE in the model's
# cold start at the same corner and reference, read with a probe on cp_boost on the model tables of
# the CI run of dda9746 (model bench at tt, ss and ff). The logic ends boost at the first clk_div
# cycle with both decisions, or after eight.
BOOST_CYCLES = {
    ("tt", 500e6): 40, ("tt", 250e6): 40,
    ("ss", 500e6): 64, ("ss", 250e6): 40,
    ("ff", 500e6): 32, ("ff", 250e6): 40,
}

# The run goes on at least this long after boost ends, for the 20 held cycles and their approach.
# At ss and 250 MHz the loop comes within 15 ps only five cycles after a 40-cycle boost, so 24
# cycles held 19 (k_loop_ss250).
HELD_AFTER_BOOST = 30

# At ff dynamic and true gmin stepping both fail on this deck before source stepping finds the
# operating point, so the bench goes straight to source stepping. The point is the same to the
# last bit (scratch optest, 6,662 node values).
OPERATING_POINT_OPTIONS = {"ff": ".option gminsteps=0"}

# Largest time step. A fixed step keeps the edge timing error of the slow 250 MHz line as small
# as at 500 MHz (a step of T/50 let the lock error scatter by 15 ps there).
MAX_STEP = 25e-12

# The start error is estimated from the line table of a short line, so the bench keeps 150 ps on
# the estimate to be sure of the row's 100 ps. At the release the loop's line ran later than the
# table by 5 to 8 % of the period at 500 MHz after 4 cycles of preset, and by 6.1 to 7.8 % at
# 250 MHz after 8 cycles, so the estimate adds 5 and 6.5 %.
START_ERROR_MIN = 150e-12
LINE_LATE = {500e6: 0.05, 250e6: 0.065}

# dll_ctrl's search reads the bands upward from band 0, and at 500 MHz it stops on band 0 at tt and
# ss, so the table grows a group of bands at a time as far as the search reaches.
BAND_GROUPS = ((0,), (1, 2, 3), (4, 5, 6, 7))

# The search reads every band at the preset code alone, and a table needs three levels a band.
# The start code is then found on the search's band at the codes around the preset code.
PRESET_CODE = 26
SEARCH_CODES = (25, 26, 27)
NEAR_CODES = tuple(range(23, 30))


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


def tool(args, run_dir, name):
    """Run one of the model's tools from the project's root, its output kept in the run folder."""
    done = subprocess.run([sys.executable, "-m", *args], cwd=ROOT, capture_output=True, text=True)
    (run_dir / f"{name}.log").write_text(done.stdout + done.stderr)
    return done


def line_table(run_dir, bands, path, codes):
    """Table of the given bands at the given DAC codes' levels, or at the tool's full grid."""
    levels = [f"--code={code}" for code in codes] if codes else []
    done = tool(["model.line_table", "--out", str(path)] + [f"--band={band}" for band in bands] + levels,
                run_dir, path.stem)
    if done.returncode != 0:
        sys.exit(f"loop: model.line_table failed: {done.stderr.strip()}")


def search_on(run_dir, fref, codes, name):
    """The search on a table that gains the next group of bands each time the search reaches a
    band that it lacks. Returns band, code, cal_fail and the table's path."""
    table = run_dir / f"line_table_{name}.csv"
    lines = []
    measured = []
    for index, group in enumerate(BAND_GROUPS):
        part = run_dir / f"line_table_{name}_{index}.csv"
        line_table(run_dir, group, part, codes)
        new_lines = part.read_text().splitlines(True)
        lines += new_lines[1:] if lines else new_lines
        measured += group
        table.write_text("".join(lines))
        done = tool(["model.search", "--table", str(table), "--fref", f"{fref:.6g}"], run_dir, f"search_{name}")
        if done.returncode != 0 and "has no line table" in done.stderr:
            continue
        if done.returncode != 0:
            sys.exit(f"loop: model.search failed: {done.stderr.strip()}")
        found = dict(re.findall(r"^(band|code|cal_fail) = (\d+)$", done.stdout, re.M))
        if set(found) != {"band", "code", "cal_fail"}:
            sys.exit(f"loop: model.search printed no band, code and cal_fail: {done.stdout.strip()}")
        # a search that stops on a band it was not given is read again on the next group
        if int(found["band"]) in measured:
            return int(found["band"]), int(found["code"]), found["cal_fail"] != "0", table
    sys.exit(f"loop: model.search reached past the bands of the table: {done.stderr.strip() or done.stdout.strip()}")


def near_table(run_dir, band, table):
    """The search's band at NEAR_CODES, from the search table's rows of that band and the other
    codes measured now."""
    others = run_dir / "line_table_start_others.csv"
    line_table(run_dir, [band], others, [code for code in NEAR_CODES if code not in SEARCH_CODES])
    header, *rows = table.read_text().splitlines()
    rows = [row for row in rows if row.split(",")[0] == str(band)] + others.read_text().splitlines()[1:]
    rows.sort(key=lambda row: float(row.split(",")[1]))
    path = run_dir / "line_table_start.csv"
    path.write_text("\n".join([header] + rows) + "\n")
    return tables.read_line_table(path)


def counts_for(fref):
    """The key of the run counts: references above 375 MHz take the 500 MHz ones."""
    return 500e6 if fref > 375e6 else 250e6


def band_search(run_dir, fref, vdd, temp, period):
    """Band, cal_fail, start code, estimated start error and how the code was found. The search
    runs on SEARCH_CODES and the start code on NEAR_CODES of the band found. A search that re-reads
    other codes or fails, or a start code outside NEAR_CODES, takes the full table instead, because
    the model would extrapolate."""
    late = LINE_LATE[counts_for(fref)]
    band, code, cal_fail, table = search_on(run_dir, fref, SEARCH_CODES, "near")
    if code == PRESET_CODE and not cal_fail:
        start, estimate, how = start_code(near_table(run_dir, band, table), band, code, vdd, temp, period, late)
        if NEAR_CODES[0] <= start <= NEAR_CODES[-1]:
            return band, cal_fail, start, estimate, how
    band, code, cal_fail, table = search_on(run_dir, fref, None, "full")
    start, estimate, how = start_code(tables.read_line_table(table), band, code, vdd, temp, period, late)
    return band, cal_fail, start, estimate, how


def start_code(line, band, code, vdd, temp, period, late):
    """The code on the search code's side of lock whose estimated delay misses one period by at
    least START_ERROR_MIN and by the least. Returns the code, the estimated error and how it was
    found."""
    def error(level):
        return tables.line_delay_ps(line, band, level * vdd / CODES, temp) * 1e-12 - (1 - late) * period

    start = error(code)
    # late means too much delay, so toward lock is a higher code
    toward = 1 if start > 0 else -1
    if abs(start) >= START_ERROR_MIN:
        moved = code
        while 0 <= moved + toward < CODES and abs(error(moved + toward)) >= START_ERROR_MIN \
                and (error(moved + toward) > 0) == (start > 0):
            moved += toward
        if moved == code:
            return code, start, "the search's code"
        return moved, error(moved), f"the search's code {code} moved {moved - code:+d} toward lock"
    for step in range(1, CODES):
        moved = code - toward * step
        if not 0 <= moved < CODES:
            break
        if abs(error(moved)) >= START_ERROR_MIN:
            return moved, error(moved), f"the search's code {code} moved {moved - code:+d} away from lock"
    sys.exit(f"loop: no code from {code} away from lock gives {START_ERROR_MIN * 1e12:.0f} ps of start error")


def run_cycles(corner, fref):
    """Reference cycles of boost and of the whole run after the release."""
    boost_cycles = BOOST_CYCLES.get((corner, counts_for(fref)))
    if boost_cycles is None:
        sys.exit(f"loop: no boost length for corner {corner}")
    return boost_cycles, max(LOCK_CYCLES[counts_for(fref)], boost_cycles + HELD_AFTER_BOOST)


def with_corner_options(deck, corner):
    if corner not in OPERATING_POINT_OPTIONS:
        return deck
    if "\n.control" not in deck:
        sys.exit("loop: the deck has no .control section")
    return deck.replace("\n.control", f"\n{OPERATING_POINT_OPTIONS[corner]}\n.control", 1)


def main():
    corner = os.environ["SIGNOFF_CORNER"]
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    fref = float(os.environ.get("SIGNOFF_FREF", "500e6"))
    if not 250e6 <= fref <= 500e6:
        sys.exit(f"loop: reference {fref:g} Hz is outside 250 to 500 MHz")
    period = 1.0 / fref

    band, cal_fail, code, estimate, how = band_search(run_dir, fref, vdd, temp, period)
    # A failed search still names the band it stopped on. The loop runs there, so the rows judge
    # what the loop does rather than leaving the point without figures.
    if cal_fail:
        print(f"loop: the band search fails calibration at {fref:g} Hz and stops on band {band}",
              file=sys.stderr)
    print(f"loop: corner {corner}, fref {fref:g} Hz, band {band}, code {code} ({how}), "
          f"estimated start error {estimate * 1e12:+.0f} ps, boost for {BOOST_CYCLES.get((corner, counts_for(fref)))} "
          f"cycles", file=sys.stderr)

    settle_cycles = SETTLE_CYCLES[counts_for(fref)]
    boost_cycles, lock_cycles = run_cycles(corner, fref)
    t_release = settle_cycles * period + period / 4
    t_boost_end = t_release + boost_cycles * period
    t_stop = t_release + lock_cycles * period
    cycles = settle_cycles + lock_cycles + 2
    fields = {
        "HEADER": os.environ["SIGNOFF_HEADER"],
        "NETLIST": os.environ["SIGNOFF_NETLIST"],
        "ROOT": str(ROOT),
        "PWLP": reference_pwl(period, cycles, +1),
        "PWLN": reference_pwl(period, cycles, -1),
        "TREL": f"{t_release:.5e}",
        "TREL_END": f"{t_release + EDGE:.5e}",
        "TSTEP": f"{period / 200:.4e}",
        "TMAX": f"{MAX_STEP:.4e}",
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
    boost_window = ".param t_boost_on=1n t_boost_off=1.2n"
    if boost_window not in deck:
        sys.exit("loop: the deck has no boost window to set")
    deck = deck.replace(boost_window, f".param t_boost_on={t_release:.5e} t_boost_off={t_boost_end:.5e}")
    if "@" in deck.split(".control")[0].replace("$ROOT", ""):
        sys.exit("loop: unfilled field in the deck")
    (run_dir / "loop_run.sp").write_text(with_corner_options(deck, corner))

    result = subprocess.run(["ngspice", "-b", "-o", "loop_run.log", "loop_run.sp"], cwd=run_dir)
    log = (run_dir / "loop_run.log").read_text(errors="replace")
    if result.returncode != 0 or SPICE_ERROR.search(log) or not (run_dir / "loop.txt").exists():
        sys.exit(f"loop: ngspice failed (exit {result.returncode}); see {run_dir / 'loop_run.log'}")

    measured = subprocess.run([sys.executable, "-m", "meas.loop", str(run_dir)], cwd=ROOT)
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"loop: used {sum(use.ru_utime + use.ru_stime for use in used) / 60:.1f} CPU minutes", file=sys.stderr)
    sys.exit(measured.returncode)


if __name__ == "__main__":
    main()
