"""Line delay D(band, vc) on transistors at the bench's corner, written as a CSV table.

Run from a command bench: python3 -m model.line_table --out FILE [--temp C ...] [--band N ...]
[--code C ...] [--point BAND:CODE ...] [--any-slope]
"""

import argparse
import csv
import re
import sys

import numpy as np

from meas.edges import MeasError, crossings, read_wrdata
from model.spice import ROOT, Bench, SpiceError

BANDS = 8
CODES = 64
STAGES = 16
SHORT_STAGES = 2
DAC_CODES = (26, 38, 44, 50)
VC_GRID = (0.40, 0.50, 0.60, 0.82, 0.90, 1.00, 1.15, 1.40)
MERGE_V = 0.015
STOP_NS = 15.0
LAUNCH_NS = 0.3
LONGER_RUNS = 3
MISSED_ARRIVAL = (r"^Error: measure\s+arrival\s+when\(WHEN\) : out of interval$",
                  r"^\s*meas tran arrival when vout=0 rise=1 failed!$")

DECK = """line table: delay of the line, one edge a point
.include "{header}"
.include "{netlist}"
.include "kit_cells.spice"
{line_include}
.option method=trap klu trtol=1 reltol=3e-3 noopiter

vdd vdd 0 {{vdd}}
vbias vddb 0 {{vdd}}

* one rising clock edge from 50 ohm through kit buffers
vckp ckps 0 pwl(0 0 {launch}n 0 {launch_end}n {{vdd}})
vckn ckns 0 pwl(0 {{vdd}} {launch}n {{vdd}} {launch_end}n 0)
rckp ckps ckpi 50
rckn ckns ckni 50
xckp ckpi 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4
xckn ckni 0 0 vdd vdd clkb sky130_fd_sc_hd__clkbuf_4
cwck clk 0 5f
cwckb clkb 0 5f

* control voltage, band bits and power-down
vvc vc 0 0.9
vb0 b0s 0 {{vdd}}
vb1 b1s 0 {{vdd}}
vb2 b2s 0 {{vdd}}
vpd pds 0 {{vdd}}
xib0 b0s 0 0 vdd vdd b0 sky130_fd_sc_hd__inv_1
xib1 b1s 0 0 vdd vdd b1 sky130_fd_sc_hd__inv_1
xib2 b2s 0 0 vdd vdd b2 sky130_fd_sc_hd__inv_1
xipd pds 0 0 vdd vdd pdn sky130_fd_sc_hd__inv_1

xbias vc b0 b1 b2 pdn vbn vbp vddl ipump vddb 0 line_bias
{line}

* pump input, the charge pump's own diode
xmpump ipump ipump 0 0 sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

{buffers}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{points}
quit
.endc
.end
"""

POINT = """alter vvc dc={vc:.5f}
alter vb0 dc={level0:.4f}
alter vb1 dc={level1:.4f}
alter vb2 dc={level2:.4f}
tran 10p {stop} 0 100p
let arrival = 0
let vin = v(t0p) - v(t0n)
let vfirst = v(t1p) - v(t1n)
let vinner = v({inner}p) - v({inner}n)
let vout = v({last}p) - v({last}n)
wrdata {name} vin vfirst vinner vout
meas tran arrival when vout=0 rise=1
let stop_value = arrival * 1.05 + 0.1n
set next_stop = "$&stop_value"
destroy all"""


def full_line():
    taps = " ".join(f"t{tap}p t{tap}n" for tap in range(STAGES + 1))
    return f"xline clk clkb {taps} vbn vbp vddl 0 delay_line", STAGES


def short_line():
    """Input cell, first counted cell, SHORT_STAGES inner cells and the last cell before the dummy,
    wired as in delay_line."""
    cells = SHORT_STAGES + 2
    lines = ["* short line",
             "x0 clk clkb t0p t0n vbn vbp vddl 0 delay_cell"]
    lines += [f"x{cell} t{cell - 1}p t{cell - 1}n t{cell}p t{cell}n vbn vbp vddl 0 delay_cell"
              for cell in range(1, cells + 1)]
    lines += [f"xdummy t{cells}p t{cells}n dump dumn vbn vbp vddl 0 delay_cell",
              "cwdp dump 0 2f", "cwdn dumn 0 2f"]
    for tap in range(cells + 1):
        lines += [f"cw{tap}p t{tap}p 0 7f", f"cw{tap}n t{tap}n 0 7f"]
    lines += ["cwvbn vbn 0 60f", "cwvbp vbp 0 60f", ""]

    # The rest of the line is held still but stays on vddl. Each cell fed from vddl draws about
    # 14 uA through its common-mode resistors, and without them vddl sits 35 mV higher, which
    # makes the line 5 % faster at 0.4 V.
    rest = STAGES + 1 - cells
    lines.append("* the other cells of the line, held still")
    lines.append("xs0 vddl 0 s0p s0n vbn vbp vddl 0 delay_cell")
    lines += [f"xs{cell} s{cell - 1}p s{cell - 1}n s{cell}p s{cell}n vbn vbp vddl 0 delay_cell"
              for cell in range(1, rest)]
    return "\n".join(lines), cells


def buffers(taps):
    """A phase buffer on every tap, loaded as in dll_core: 20 fF of wire and a clkbuf_4 outside,
    and the clkbuf_2 tap buffer with its wire."""
    lines = ["* phase buffers and their loads"]
    for tap in range(taps + 1):
        lines += [f"xpb{tap} t{tap}p t{tap}n ph{tap} 0 vdd 0 phase_buffer",
                  f"cwph{tap} ph{tap} 0 20f",
                  f"xld{tap} ph{tap} 0 0 vdd vdd ld{tap} sky130_fd_sc_hd__clkbuf_4",
                  f"xtap{tap} ph{tap} 0 0 vdd vdd tap{tap} sky130_fd_sc_hd__clkbuf_2",
                  f"ctap{tap} tap{tap} 0 2f"]
    return "\n".join(lines)


def control_levels(vdd):
    """The DAC levels of the search's codes at this supply and a plain grid, rising, with grid
    points dropped where a code level lies within MERGE_V."""
    codes = [code * vdd / 64 for code in DAC_CODES]
    grid = [level for level in VC_GRID if all(abs(level - code) > MERGE_V for code in codes)]
    return sorted(round(level, 5) for level in codes + grid)


def point_name(prefix, temp, band, index):
    return f"{prefix}_t{temp:+.0f}_b{band}_v{index:02d}.txt"


def first_rise(data, name, path, after):
    times = crossings(data["time"], data[name], 0.0, rising=True)
    later = times[times > after]
    if len(times) != 1 or len(later) != 1:
        raise MeasError(f"{path}: {name} rose {len(times)} times, expected once after the launch")
    return later[0]


def line_delay(path, stages):
    """Delay of the 16 counted stages. The first stage (driven by the input cell's sharper edge)
    and the last (into the dummy) are taken as measured, and the inner stages are scaled."""
    data = read_wrdata(path)
    for name in ("vin", "vfirst", "vinner", "vout"):
        if name not in data:
            raise MeasError(f"{path}: missing column {name}")
    start = first_rise(data, "vin", path, 0.0)
    first = first_rise(data, "vfirst", path, start)
    inner = first_rise(data, "vinner", path, first)
    last = first_rise(data, "vout", path, inner)
    return (first - start) + (inner - first) * (STAGES - 2) / (stages - 2) + (last - inner)


def check_temperatures(log, temps):
    used = {round(float(value), 3) for value in re.findall(r"Doing analysis at TEMP = (\S+)", log)}
    asked = {round(float(temp), 3) for temp in temps}
    if used != asked:
        raise SpiceError(f"the line table ran at {sorted(used)} C, asked for {sorted(asked)} C")


def code_level(code, vdd):
    return round(code * vdd / CODES, 5)


def first_stop(stages, longer):
    """Stop time of a band's first, slowest point: the launch, the input cell and the counted
    stages at STOP_NS for sixteen, and a nanosecond, doubled on each longer run."""
    return (LAUNCH_NS + STOP_NS * (stages + 1) / STAGES + 1.0) * 2 ** longer


def control_script(plan, name, stages, vdd, longer):
    """The .control lines for plan {(temp, band): levels}, in temperature order."""
    parts = []
    temp_now = None
    for (temp, band), levels in plan.items():
        if temp != temp_now:
            parts.append(f"option temp={temp:g}")
            temp_now = temp
        bits = [(band >> bit) & 1 for bit in range(3)]
        for index, vc in enumerate(levels):
            # Each band starts at its slowest point, and every later point is faster, so it
            # stops just past the previous arrival and runs no quiet tail.
            stop = f"{first_stop(stages, longer[(temp, band)]):.2f}n" if index == 0 else "$next_stop"
            parts.append(POINT.format(
                vc=vc, stop=stop, inner=f"t{stages - 1}",
                last=f"t{stages}", name=point_name(name, temp, band, index),
                level0=vdd * (1 - bits[0]), level1=vdd * (1 - bits[1]), level2=vdd * (1 - bits[2])))
    return "\n".join(parts)


def band_delays(bench, name, temp, band, levels, stages):
    return [line_delay(bench.folder / point_name(name, temp, band, index), stages)
            for index in range(len(levels))]


def measure(bench, temps, bands=range(BANDS), levels=None, full=False, name="line_table", plan=None, deck=None,
            falling=True):
    """Rows (band, vc, temp, delay in ns) from ngspice runs whose point files start with name and
    whose decks are named deck (default name). plan {band: levels} measures other levels on each
    band, in place of bands and levels. With falling, a band whose delay does not fall over the
    whole range is an error; without it the reader must check the slope where it uses the table.

    A band whose slowest point has not arrived by its stop time is run again with the stop
    doubled, up to LONGER_RUNS times."""
    if plan is None:
        levels = control_levels(bench.vdd) if levels is None else levels
        plan = {band: levels for band in bands}
    plan = {(float(temp), band): sorted(plan[band]) for temp in temps for band in sorted(plan)}
    line, stages = full_line() if full else short_line()
    texts = [(ROOT / "circuits" / "delay_line.spice").read_text()] if full else []
    longer = {key: 0 for key in plan}
    delays = {}
    waiting = dict(plan)
    for attempt in range(LONGER_RUNS + 1):
        text = DECK.format(header=bench.header, netlist=bench.netlist, line=line, launch=LAUNCH_NS,
                           launch_end=LAUNCH_NS + 0.08, buffers=buffers(stages),
                           points=control_script(waiting, name, stages, bench.vdd, longer),
                           line_include=f'.include "{ROOT}/circuits/delay_line.spice"' if full else "")
        run_name = (deck or name) if attempt == 0 else f"{deck or name}_longer{attempt}"
        check_temperatures(bench.run(run_name, text, texts, may_fail=MISSED_ARRIVAL),
                           sorted({temp for temp, _ in waiting}))
        missed = {}
        for (temp, band), band_levels in waiting.items():
            try:
                delays[(temp, band)] = band_delays(bench, name, temp, band, band_levels, stages)
            except MeasError as error:
                if attempt == LONGER_RUNS:
                    raise MeasError(f"band {band} at {temp:g} C, stopped at "
                                    f"{first_stop(stages, longer[(temp, band)]):.1f} ns: {error}") from None
                longer[(temp, band)] += 1
                missed[(temp, band)] = band_levels
        if not missed:
            break
        waiting = missed

    rows = []
    for (temp, band), band_levels in plan.items():
        band_delay = delays[(temp, band)]
        if falling and np.any(np.diff(band_delay) >= 0):
            raise MeasError(f"band {band} at {temp:g} C: the delay does not fall with vc")
        rows += [(band, vc, temp, delay * 1e9) for vc, delay in zip(band_levels, band_delay)]
    return rows


def write_table(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vc_v", "temp_c", "delay_ns"])
        for band, vc, temp, delay in rows:
            writer.writerow([band, f"{vc:.5f}", f"{temp:g}", f"{delay:.6f}"])


def parse_point(text):
    found = re.fullmatch(r"(\d+):(\d+)", text)
    if not found or not 0 <= int(found.group(1)) < BANDS or not 0 <= int(found.group(2)) < CODES:
        raise argparse.ArgumentTypeError(f"{text!r} is not BAND:CODE with a band 0 to 7 and a code 0 to 63")
    return int(found.group(1)), int(found.group(2))


def build_plan(vdd, bands, codes, points):
    """{band: levels} of the command line. Points alone measure only themselves; bands and codes
    add every code (or the default levels) on every band (or all eight)."""
    plan = {}
    if bands or codes or not points:
        levels = [code_level(code, vdd) for code in codes] if codes else control_levels(vdd)
        for band in bands or range(BANDS):
            plan.setdefault(band, set()).update(levels)
    for band, code in points or ():
        plan.setdefault(band, set()).add(code_level(code, vdd))
    return {band: sorted(levels) for band, levels in sorted(plan.items())}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model.line_table", description=__doc__.splitlines()[0])
    parser.add_argument("--out", required=True, help="CSV file to write")
    parser.add_argument("--temp", type=float, action="append",
                        help="temperature in C, repeatable (default: the corner's)")
    parser.add_argument("--band", type=int, action="append", choices=range(BANDS),
                        help="band, repeatable (default: all eight)")
    parser.add_argument("--code", type=int, action="append", choices=range(CODES), metavar="CODE",
                        help="DAC code whose level is measured on every band, repeatable "
                             "(default: the table's levels)")
    parser.add_argument("--point", type=parse_point, action="append", metavar="BAND:CODE",
                        help="one band at one code's level, repeatable; alone it measures only these")
    parser.add_argument("--any-slope", action="store_true",
                        help="write bands whose delay does not fall over the whole range")
    parser.add_argument("--full", action="store_true",
                        help="simulate all 16 cells in place of the short line (slow, for checking it)")
    args = parser.parse_args(argv)
    try:
        bench = Bench()
        temps = args.temp or [bench.temp]
        if any(not -40 <= temp <= 125 for temp in temps):
            raise SpiceError(f"temperatures {temps} leave -40 to 125 C")
        plan = build_plan(bench.vdd, sorted(set(args.band or [])), sorted(set(args.code or [])), args.point)
        rows = measure(bench, temps, full=args.full, plan=plan, falling=not args.any_slope)
        write_table(args.out, rows)
    except (SpiceError, MeasError, OSError) as error:
        print(f"model.line_table: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
