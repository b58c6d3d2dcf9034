"""Block measurements at the bench's corner that set the model's pump, detector and DAC parameters."""

import math
import re

import numpy as np

from meas.edges import MeasError, crossings, read_table, read_wrdata
from model.spice import ROOT

CODES = 64
PUMP_KINDS = {
    # kind: up upb dn dnb extra_up extra_dn en boost, all currents into vc
    "up": ("vdd", "0", "0", "vdd", "vdd", "0", "vdd", "0"),
    "dn": ("0", "vdd", "vdd", "0", "0", "vdd", "vdd", "0"),
    "up_boost": ("vdd", "0", "0", "vdd", "vdd", "0", "vdd", "vdd"),
    "dn_boost": ("0", "vdd", "vdd", "0", "0", "vdd", "vdd", "vdd"),
    "late": ("0", "vdd", "0", "vdd", "vdd", "0", "vdd", "0"),
    "early": ("0", "vdd", "0", "vdd", "0", "vdd", "vdd", "0"),
    "late_boost": ("0", "vdd", "0", "vdd", "vdd", "0", "vdd", "vdd"),
    "early_boost": ("0", "vdd", "0", "vdd", "0", "vdd", "vdd", "vdd"),
    "off": ("0", "vdd", "0", "vdd", "0", "vdd", "0", "0"),
}
PUMP_SWEEP = (0.30, 1.50, 0.1)

BAND_PINS = """vb0 b0s 0 {vdd}
vb1 b1s 0 {vdd}
vb2 b2s 0 {vdd}
vpd pds 0 {vdd}
xib0 b0s 0 0 vdd vdd b0 sky130_fd_sc_hd__inv_1
xib1 b1s 0 0 vdd vdd b1 sky130_fd_sc_hd__inv_1
xib2 b2s 0 0 vdd vdd b2 sky130_fd_sc_hd__inv_1
xipd pds 0 0 vdd vdd pdn sky130_fd_sc_hd__inv_1"""


def band_levels(band, vdd):
    return [vdd * (1 - ((band >> bit) & 1)) for bit in range(3)]


# Pump

PUMP_PINS = ("up", "upb", "dn", "dnb", "extra_up", "extra_dn", "en", "boost")


def pump_deck(bench):
    lines = ["pump table: up, down and idle currents of the charge pump over vc, every band",
             f'.include "{bench.header}"', f'.include "{bench.netlist}"', '.include "kit_cells.spice"',
             ".option klu", "", "vdd vdd 0 {vdd}", "vvc vc 0 0.9", BAND_PINS, "",
             "* pump switches held static",
             *(f"v{pin} {pin} 0 0" for pin in PUMP_PINS),
             "xbias vc b0 b1 b2 pdn vbn vbp vddl ipump vdd 0 line_bias",
             f"xpump {' '.join(PUMP_PINS)} ipump vcp vdd 0 charge_pump",
             "vsense vcp vc 0"]
    lines[lines.index("vvc vc 0 0.9")] = f"vvc vc 0 dc {RAMP_VC} ac 1"
    start, stop, step = PUMP_SWEEP
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for band in range(8):
        levels = band_levels(band, bench.vdd)
        control += [f"alter vb{bit} dc={levels[bit]:.4f}" for bit in range(3)]
        for kind, pins in PUMP_KINDS.items():
            control += [f"alter v{pin} dc={bench.vdd if level == 'vdd' else 0}" for pin, level in zip(PUMP_PINS, pins)]
            control += [f"dc vvc {start} {stop} {step}", "let vc_v = v(vc)", "let current = i(vsense) * 1e6",
                        f"wrdata pump_b{band}_{kind}.txt vc_v current", "destroy all"]
    # capacitance of the pump and the line bias on vc, pump disabled, band 0
    levels = band_levels(0, bench.vdd)
    control += [f"alter vb{bit} dc={levels[bit]:.4f}" for bit in range(3)]
    control += [f"alter v{pin} dc={bench.vdd if level == 'vdd' else 0}"
                for pin, level in zip(PUMP_PINS, PUMP_KINDS["off"])]
    control += [f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
                "let cap_ff = -imag(i(vvc)) / (2 * pi * %g) * 1e15" % AC_HZ,
                "echo cap_ff = $&cap_ff > pump_cap.txt"]
    control += ["quit", ".endc", ".end"]
    return "\n".join(lines + [""] + control) + "\n"


def read_pump(folder):
    """{"vc": grid, kind: [[uA into vc per level] per band]} as measured, checked for sign."""
    pump = {kind: [] for kind in PUMP_KINDS}
    grid = None
    for band in range(8):
        for kind in PUMP_KINDS:
            path = folder / f"pump_b{band}_{kind}.txt"
            table = read_table(path, ["vc_v", "current"])
            if grid is None:
                grid = table["vc_v"]
            elif len(table["vc_v"]) != len(grid) or not np.allclose(table["vc_v"], grid, atol=1e-6):
                raise MeasError(f"{path}: vc sweep differs from the first one")
            pump[kind].append([float(value) for value in table["current"]])
    pump["vc"] = [float(value) for value in grid]
    for band in range(8):
        for boost in ("", "_boost"):
            up = np.array(pump["up" + boost][band]) - np.array(pump["late" + boost][band])
            dn = np.array(pump["early" + boost][band]) - np.array(pump["dn" + boost][band])
            extra = np.array(pump["late" + boost][band]) - np.array(pump["early" + boost][band])
            if np.any(up <= 0) or np.any(dn <= 0):
                raise MeasError(f"band {band}{boost}: an up pulse does not raise vc or a down pulse does not lower it")
            if np.any(extra <= 0):
                raise MeasError(f"band {band}{boost}: the late decision does not raise vc against the early one")
    return pump


def model_pump(pump):
    """The model's pump tables: pulse currents as magnitudes over the idle current of the same
    decision, the idle currents of either decision, and the disabled pump, in uA into vc."""
    tables = {"vc": pump["vc"]}
    for boost in ("", "_boost"):
        tables["main_up" + boost] = [[u - l for u, l in zip(up, late)]
                                     for up, late in zip(pump["up" + boost], pump["late" + boost])]
        tables["main_dn" + boost] = [[e - d for e, d in zip(early, dn)]
                                     for early, dn in zip(pump["early" + boost], pump["dn" + boost])]
        tables["late" + boost] = pump["late" + boost]
        tables["early" + boost] = pump["early" + boost]
    tables["off"] = pump["off"]
    return tables


def pump_at(pump, kind, band, vc):
    return float(np.interp(vc, pump["vc"], pump[kind][band]))


# Detector slice of dll_core

SLICE_DROPS = ("ref_receiver", "delay_line", "phase_buffer", "divider", "vc_dac", "vc_comparator",
               "ref_monitor")
SLICE_NODES = ("ref_buf", "vc", "ipump", "up", "dn")


def detector_slice():
    """dll_core with its line, buffers, receiver, divider, DAC, comparator and monitor taken out,
    as subcircuit detector_slice. Internal nodes that the bench drives or reads become ports."""
    text = (ROOT / "circuits" / "dll_core.spice").read_text()
    text = re.sub(r"\n\+", " ", text)
    found = re.search(r"^\.subckt\s+dll_core\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not found:
        raise MeasError("circuits/dll_core.spice: no dll_core subcircuit")
    ports = found.group(1).split()
    kept = []
    for line in found.group(2).splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        name = words[0].lower()
        if name.startswith("x") and words[-1] in SLICE_DROPS:
            continue
        if name.startswith("x") and not any("=" in word for word in words) and {"clk", "clkb"} & set(words[1:-1]):
            continue
        if name.startswith("xmdc"):
            continue
        # tap buffers of phases that no sampler reads load nothing that the detector sees
        if words[-1].startswith("sky130_fd_sc_hd__clkbuf") and re.fullmatch(r"phase(\d|1[0-4])", words[1]) \
                and words[1] not in ("phase9", "phase11"):
            continue
        kept.append(line.split("$")[0].rstrip())

    # wire capacitors left on a net that nothing else in the slice touches
    def nets(line):
        return set(line.split()[1:-1] if line.lower().startswith("x") else line.split()[1:3])

    kept = [line for line in kept if not line.lower().startswith("c")
            or any((nets(line) - {"vss"}) & nets(other) for other in kept if other is not line)]
    for node in SLICE_NODES:
        if not any(re.search(rf"(?<!\S){node}(?!\S)", line) for line in kept):
            raise MeasError(f"circuits/dll_core.spice: node {node} not found in the detector slice")
    return ".subckt detector_slice " + " ".join(ports + list(SLICE_NODES)) + "\n" + "\n".join(kept) + \
        "\n.ends detector_slice\n", ports


# errors of the ramp, in ps, one a cycle after three cycles of settling
RAMP_ERRORS = (-30, -15, -8, -4, -2, -1, 0, 1, 2, 4, 8, 15, 30)
RAMP_SETTLE = 2
RAMP_PERIOD_NS = 2.0
# a high and a low pump current, so that what the ramp finds can follow the current, the top
# of band 0, where the pulse currents are twice the high point's and the gains no longer hold, and
# band 2 at the high point's vc, about halfway between the low and high currents, because the offset
# charge and the down gain are far from straight in the current between those two
RAMP_POINTS = ((0, 0.9), (7, 0.7), (0, 1.3), (2, 0.9))
RAMP_VC = 0.9
RAMP_EDGE = 80e-12
AC_HZ = 1e7


def edge_pwl(rises, period, vdd):
    """Breakpoints of a 50 % clock with 80 ps edges whose mid-level crossings fall at rises."""
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise - RAMP_EDGE / 2, 0.0), (rise + RAMP_EDGE / 2, vdd),
                   (rise + period / 2 - RAMP_EDGE / 2, vdd), (rise + period / 2 + RAMP_EDGE / 2, 0.0)]
    pairs = [f"{t:.6e} {v:.4f}" for t, v in points]
    return "\n+ ".join(" ".join(pairs[i:i + 6]) for i in range(0, len(pairs), 6))


def ramp_times():
    period = RAMP_PERIOD_NS * 1e-9
    errors = [RAMP_ERRORS[0]] * RAMP_SETTLE + list(RAMP_ERRORS)
    refs = [period * (k + 1) for k in range(len(errors))]
    phases = [ref + error * 1e-12 for ref, error in zip(refs, errors)]
    return refs, phases, errors


def slice_deck_head(bench, title, refs, phases, period):
    """The lines of a deck around detector_slice up to .control: ref_buf and phase15 driven with
    rises at refs and phases, vc held by vhold."""
    subckt, ports = detector_slice()
    connect = {"vdd": "vdd", "vss": "0", "refp": "nc_refp", "refn": "nc_refn", "clk_div": "nc_clk_div",
               "cmp_out": "nc_cmp_out", "ref_lost": "nc_ref_lost", "phase15": "phase15", "pd_late": "pd_late",
               "coarse_q": "coarse_q", "coarse9_q": "coarse9_q", "pdn": "pdn"}
    connect |= {f"b{bit}": f"b{bit}" for bit in range(3)}
    for tap in range(15):
        connect[f"phase{tap}"] = "0"
    for bit in range(6):
        connect[f"d{bit}"] = "0"
    connect |= {"preset": "0", "cmp_strobe": "0", "cp_en": "vdd", "cp_boost": "0"}
    missing = [port for port in ports if port not in connect]
    if missing:
        raise MeasError(f"dll_core ports the detector bench does not know: {', '.join(missing)}")
    nodes = " ".join(connect[port] for port in ports)
    return [title,
            f'.include "{bench.header}"', f'.include "{bench.netlist}"', '.include "kit_cells.spice"',
            ".option method=trap klu", "", subckt, "vdd vdd 0 {vdd}", BAND_PINS, "",
            "* ref_buf and phase15 from 50 ohm through clkbuf_4, as the phase buffers drive them",
            f"vref refs 0 pwl({edge_pwl(refs, period, bench.vdd)})",
            "rref refs refin 50",
            "xbref refin 0 0 vdd vdd ref_buf sky130_fd_sc_hd__clkbuf_4",
            f"vph phs 0 pwl({edge_pwl(phases, period, bench.vdd)})",
            "rph phs phin 50",
            "xbph phin 0 0 vdd vdd phase15 sky130_fd_sc_hd__clkbuf_4",
            "",
            "* phase15's external load, 20 fF of wire and a clkbuf_4",
            "cph15 phase15 0 20f",
            "xph15 phase15 0 0 vdd vdd ph15_out sky130_fd_sc_hd__clkbuf_4",
            "",
            f"xslice {nodes} ref_buf vc ipump up dn detector_slice",
            f"vhold vc 0 {RAMP_VC}"]


def point_lines(bench, band, vc, stop):
    """Control lines that set the slice's band and held vc and run the transient to stop."""
    levels = band_levels(band, bench.vdd)
    return [f"alter vb{bit} dc={levels[bit]:.4f}" for bit in range(3)] + \
        [f"alter vhold dc={vc}", f"tran 2p {stop:.6e} 0 10p"]


def detector_deck(bench):
    refs, phases, _ = ramp_times()
    period = RAMP_PERIOD_NS * 1e-9
    stop = refs[-1] + period
    lines = slice_deck_head(bench, "detector: sampler, pulse generator and pump against a ramp of the phase error",
                            refs, phases, period)
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for index, (band, vc) in enumerate(RAMP_POINTS):
        lines += point_lines(bench, band, vc, stop)
        lines += ["let ivc = i(vhold)",
                  "let late = v(pd_late)",
                  "let refx = v(ref_buf)",
                  "let phx = v(phase15)",
                  "let upbx = v(xslice.upb)",
                  "let dnx = v(dn)",
                  f"wrdata detector{index}.txt ivc late refx phx upbx dnx",
                  "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Sampler decision time against the error's distance from its threshold

# Each test cycle follows a cycle DECISION_FAR_PS on the other side of the sampler's thresholds,
# so that pd_late turns from a known state. The tests to late come first, then those to early, in
# the detector slice at the high ramp's point. They span the thresholds found at tt, ss and ff
# (+1.5 to +2.7 ps to late, -0.8 to +1.0 ps to early) and distances of 0.1 to 11 ps beyond them.
DECISION_POINT = RAMP_POINTS[0]
DECISION_FAR_PS = 30.0
DECISION_TO_LATE = (0.0, 0.5, 1.0, 1.5, 2.0, 2.5, 3.0, 3.5, 4.5, 6.5, 10.0, 14.0)
DECISION_TO_EARLY = (3.0, 2.5, 2.0, 1.5, 1.0, 0.5, 0.0, -0.5, -1.0, -2.0, -4.0, -7.0, -11.0)
DECISION_SETTLE = 2
DECISION_MIN_TURNS = 4


def decision_times():
    """(reference rises, phase15 rises, [(direction, error in ps, index of the test cycle)])."""
    period = RAMP_PERIOD_NS * 1e-9
    errors = [-DECISION_FAR_PS] * DECISION_SETTLE
    tests = []
    for direction, values, far in (("late", DECISION_TO_LATE, -DECISION_FAR_PS),
                                   ("early", DECISION_TO_EARLY, DECISION_FAR_PS)):
        for error in values:
            errors += [far, error]
            tests.append((direction, error, len(errors) - 1))
    refs = [period * (k + 1) for k in range(len(errors))]
    phases = [ref + error * 1e-12 for ref, error in zip(refs, errors)]
    return refs, phases, tests


def decision_deck(bench):
    refs, phases, _ = decision_times()
    period = RAMP_PERIOD_NS * 1e-9
    stop = refs[-1] + period
    lines = slice_deck_head(bench, "decision: the sampler turning from a known state, at errors near its thresholds",
                            refs, phases, period)
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    lines += point_lines(bench, *DECISION_POINT, stop)
    lines += ["let late = v(pd_late)",
              "let refx = v(ref_buf)",
              "let phx = v(phase15)",
              "let dnx = v(dn)",
              "let wx = v(xslice.xpulse.w)",
              "wrdata decision0.txt late refx phx dnx wx",
              "destroy all", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_decision(data, vdd):
    """(tests, windows) of the decision record. tests: (direction, error at the ref_buf and phase15
    nodes in ps, turned, ref_buf to the turn of pd_late in ps or None). windows: (error, rise of
    the window w less that of the dn gate, fall of w less that of dn) in ps, in the test cycles."""
    refs, _, tests = decision_times()
    period = RAMP_PERIOD_NS * 1e-9
    t = data["time"]
    for name in ("late", "refx", "phx", "dnx", "wx"):
        if name not in data:
            raise MeasError(f"decision record: missing column {name}")
    ref_edges = crossings(t, data["refx"], vdd / 2, rising=True)
    phase_edges = crossings(t, data["phx"], vdd / 2, rising=True)
    edges = {name: (crossings(t, data[name], vdd / 2, rising=True), crossings(t, data[name], vdd / 2, rising=False))
             for name in ("late", "dnx", "wx")}
    found, windows = [], []
    for direction, _, index in tests:
        ref = refs[index]
        start, stop = ref - period / 2, ref + period / 2
        inside = [e[(e > start) & (e < stop)] for e in (ref_edges, phase_edges)]
        if any(len(e) != 1 for e in inside):
            raise MeasError(f"ref_buf or phase15 does not rise once in the test cycle at {ref:.4g} s")
        ref_edge, phase_edge = inside[0][0], inside[1][0]
        if ref_edge + 3 * period / 4 > t[-1]:
            raise MeasError(f"the record ends before the test cycle at {ref:.4g} s does")
        error = (phase_edge - ref_edge) * 1e12
        was_late = float(np.interp(ref_edge, t, data["late"])) > vdd / 2
        if was_late != (direction == "early"):
            raise MeasError(f"pd_late was not {'late' if direction == 'early' else 'early'} before the test "
                            f"cycle at {ref:.4g} s")
        turns = edges["late"][0 if direction == "late" else 1]
        turns = turns[(turns > ref_edge) & (turns < ref_edge + 3 * period / 4)]
        found.append((direction, error, bool(len(turns)), float((turns[0] - ref_edge) * 1e12) if len(turns) else None))
        marks = []
        for name in ("dnx", "wx"):
            rise = edges[name][0][(edges[name][0] > ref_edge - period / 4) & (edges[name][0] < ref_edge + 3 * period / 4)]
            if len(rise) != 1:
                raise MeasError(f"{name} rises {len(rise)} times in the test cycle at {ref:.4g} s")
            fall = edges[name][1][edges[name][1] > rise[0]]
            if not len(fall):
                raise MeasError(f"{name} does not fall in the test cycle at {ref:.4g} s")
            marks.append((rise[0], fall[0]))
        windows.append((error, (marks[1][0] - marks[0][0]) * 1e12, (marks[1][1] - marks[0][1]) * 1e12))
    return found, windows


def fit_turns(tests, direction, step_ps=0.01):
    """{threshold_ps, d0_ps, tau_ps, rms_ps, x_min_ps, x_max_ps} of one direction: the threshold
    lies between the errors that turned pd_late and those that did not, and the turn comes
    d0 + tau ln(1 ps / x) after ref_buf, x the error's distance past the threshold. The threshold is
    the one in that bracket that fits best."""
    sign = 1.0 if direction == "late" else -1.0
    picked = [(sign * error, delay) for kind, error, turned, delay in tests if kind == direction and turned]
    held = [sign * error for kind, error, turned, _ in tests if kind == direction and not turned]
    if len(picked) < DECISION_MIN_TURNS:
        raise MeasError(f"only {len(picked)} tests turned pd_late {direction}, need {DECISION_MIN_TURNS}")
    if not held:
        raise MeasError(f"every test turned pd_late {direction}, so its threshold is not bracketed")
    low, high = max(held), min(error for error, _ in picked)
    if not low < high:
        raise MeasError(f"pd_late turned {direction} at {sign * high:+.2f} ps but not at {sign * low:+.2f} ps")
    errors = np.array([error for error, _ in picked])
    delays = np.array([delay for _, delay in picked])
    best = None
    for threshold in np.arange(low + step_ps / 2, high, step_ps):
        logs = np.log(1.0 / (errors - threshold))
        tau, d0 = np.polyfit(logs, delays, 1)
        rms = float(np.sqrt(np.mean((d0 + tau * logs - delays) ** 2)))
        if best is None or rms < best[0]:
            best = (rms, threshold, d0, tau)
    rms, threshold, d0, tau = best
    if tau < 0.0:
        raise MeasError(f"pd_late turns {direction} sooner nearer its threshold (tau {tau:.1f} ps)")
    distances = errors - threshold
    return {"threshold_ps": float(sign * threshold), "d0_ps": float(d0), "tau_ps": float(tau), "rms_ps": rms,
            "x_min_ps": float(distances.min()), "x_max_ps": float(distances.max())}


def fit_window(windows, span_ps=5.0):
    """(rise, fall) of the window w after the dn gate's, in ps: medians over the test cycles with
    phase15 0 to span_ps after ref_buf, where the dn pulse is the later one and opens the window."""
    held = [(rise, fall) for error, rise, fall in windows if 0.0 <= error <= span_ps]
    if len(held) < 3:
        raise MeasError(f"only {len(held)} test cycles with phase15 0 to {span_ps:g} ps after ref_buf")
    return float(np.median([r for r, _ in held])), float(np.median([f for _, f in held]))


def decision_fit(folder, vdd):
    """The decision record of folder, fitted: {late, early, extra_rise_ps, extra_fall_ps}."""
    tests, windows = read_decision(read_wrdata(folder / "decision0.txt"), vdd)
    rise, fall = fit_window(windows)
    return {"late": fit_turns(tests, "late"), "early": fit_turns(tests, "early"),
            "extra_rise_ps": rise, "extra_fall_ps": fall}


def read_loop_cap(folder):
    """Capacitance on vc in fF: the pump and line bias (pump deck) plus the DAC and comparator (DAC deck)."""
    parts = []
    for name in ("pump_cap.txt", "dac_cap.txt"):
        found = re.search(r"cap_ff\s*=\s*(\S+)", (folder / name).read_text())
        if not found:
            raise MeasError(f"{folder / name}: no cap_ff value")
        parts.append(float(found.group(1)))
    if not (0.0 < parts[1] < parts[0] and 500.0 < sum(parts) < 10000.0):
        raise MeasError(f"capacitances {parts[0]:g} and {parts[1]:g} fF on vc are not a loop capacitor and its loads")
    return sum(parts)


def ramp_edges(data, vdd):
    """(reference time, ref_buf rise, phase15 rise) of every ramp cycle after the settling ones."""
    refs, _, _ = ramp_times()
    period = RAMP_PERIOD_NS * 1e-9
    t = data["time"]
    ref_edges = crossings(t, data["refx"], vdd / 2, rising=True)
    phase_edges = crossings(t, data["phx"], vdd / 2, rising=True)
    found = []
    for ref in refs[RAMP_SETTLE:]:
        start, stop = ref - period / 2, ref + period / 2
        edges = [edges[(edges > start) & (edges < stop)] for edges in (ref_edges, phase_edges)]
        if any(len(inside) != 1 for inside in edges):
            raise MeasError(f"ref_buf or phase15 does not rise once in the cycle at {ref:.4g} s")
        found.append((ref, edges[0][0], edges[1][0]))
    return found


def cycle_charges(data, vdd):
    """Phase error at the ref_buf and phase15 nodes (ps), charge into vc (fC), the pd_late level and
    the up and dn widths (ps) of every ramp cycle."""
    period = RAMP_PERIOD_NS * 1e-9
    t = data["time"]
    into_vc = data["ivc"]
    cycles = []
    for ref, ref_edge, phase_edge in ramp_edges(data, vdd):
        error = (phase_edge - ref_edge) * 1e12
        # The pump acts from the later edge for t0 and its switch drivers' delays, which at ss
        # reaches past half a period after ref_buf. Each cycle's charge and decision are therefore
        # read from a quarter period before its ref_buf edge to three quarters after it.
        start, stop = ref_edge - period / 4, ref_edge + 3 * period / 4
        if stop > t[-1]:
            raise MeasError(f"the record ends before the cycle at {ref:.4g} s does")
        inside = (t >= start) & (t <= stop)
        if np.count_nonzero(inside) < 10:
            raise MeasError(f"too few points in the cycle at {ref:.4g} s")
        charge = np.trapezoid(into_vc[inside], t[inside]) * 1e15
        late = float(np.interp(stop, t, data["late"])) > vdd / 2
        # the vc switches close while upb is low and while dn is high
        widths = []
        for name, active_high in (("upbx", False), ("dnx", True)):
            starts = crossings(t, data[name], vdd / 2, rising=active_high)
            ends = crossings(t, data[name], vdd / 2, rising=not active_high)
            starts = starts[(starts > start) & (starts < stop)]
            if len(starts) != 1:
                raise MeasError(f"{name} pulsed {len(starts)} times in the cycle at {ref:.4g} s")
            after = ends[ends > starts[0]]
            if not len(after):
                raise MeasError(f"{name} never ended its pulse in the cycle at {ref:.4g} s")
            widths.append((after[0] - starts[0]) * 1e12)
        cycles.append((error, charge, late, widths[0], widths[1]))
    return cycles


def detector_timing(data, vdd):
    """(dn delay, sampler delay) of one ramp in ps: phase15 to the rise of the dn switch gate in the
    cycle nearest zero error, and ref_buf to the rise of pd_late in the first cycle that reads
    late. That cycle's error lies nearest the sampler's threshold, where the sampler is slowest."""
    refs, _, _ = ramp_times()
    period = RAMP_PERIOD_NS * 1e-9
    t = data["time"]
    dn_starts = crossings(t, data["dnx"], vdd / 2, rising=True)
    late_rises = crossings(t, data["late"], vdd / 2, rising=True)
    late_rises = late_rises[late_rises > refs[RAMP_SETTLE] - period / 2]
    if len(late_rises) != 1:
        raise MeasError(f"pd_late rises {len(late_rises)} times over the ramp, not once")
    nearest, sampler = None, None
    for ref, ref_edge, phase_edge in ramp_edges(data, vdd):
        dn = dn_starts[(dn_starts > phase_edge) & (dn_starts < phase_edge + period / 2)]
        if len(dn) != 1:
            raise MeasError(f"dn starts {len(dn)} times in the half period after phase15 at {ref:.4g} s")
        if nearest is None or abs(phase_edge - ref_edge) < nearest[0]:
            nearest = (abs(phase_edge - ref_edge), dn[0] - phase_edge)
        if ref_edge < late_rises[0] < ref_edge + period:
            sampler = late_rises[0] - ref_edge
    if sampler is None:
        raise MeasError("pd_late rises outside the period after every ref_buf edge")
    return {"dn_delay_ps": float(nearest[1] * 1e12), "sampler_ps": float(sampler * 1e12)}


def fit_detector(cycles, idle_ua, margin_ps=5.0):
    """Model parameters from the ramp: sampler threshold, t0, pulse currents, the charge a cycle
    beyond the pulses and the idle current, and the sampler's extra charge a cycle. Each side is
    fitted where the edge order and the sampler agree on the sign. idle_ua is the static current
    into vc with both pulses and both extra legs off. The pump adds its extra charge only while
    both pulses are on, so half the step between the two sides at zero error is that charge."""
    errors = np.array([cycle[0] for cycle in cycles], dtype=float)
    charges = np.array([cycle[1] for cycle in cycles])
    late = np.array([cycle[2] for cycle in cycles])
    if not late[-1] or late[0]:
        raise MeasError("the sampler does not read early at the most negative error and late at the most positive")
    flips = np.flatnonzero(late[1:] != late[:-1])
    if len(flips) != 1:
        raise MeasError(f"the sampler decision changes {len(flips)} times over the ramp")
    threshold = 0.5 * (errors[flips[0]] + errors[flips[0] + 1])

    high = errors >= max(threshold, 0.0) + margin_ps
    low = errors <= min(threshold, 0.0) - margin_ps
    if np.count_nonzero(high) < 3 or np.count_nonzero(low) < 3:
        raise MeasError("too few cycles on one side of the sampler threshold to fit")
    slope_up, intercept_up = np.polyfit(errors[high], charges[high], 1)
    slope_dn, intercept_dn = np.polyfit(errors[low], charges[low], 1)
    if slope_up <= 0 or slope_dn <= 0:
        raise MeasError(f"charge does not rise with the error (slopes {slope_up:.4g}, {slope_dn:.4g} fC/ps)")

    zero = np.argmin(np.abs(errors))
    t0 = cycles[zero][4]
    period_ps = RAMP_PERIOD_NS * 1000.0
    pulses = (slope_up - slope_dn) * t0
    return {
        "threshold_ps": threshold,
        "t0_ps": t0,
        "up_ua": slope_up * 1000.0,
        "dn_ua": slope_dn * 1000.0,
        "offset_fc": 0.5 * (intercept_up + intercept_dn) - idle_ua * 1e-3 * period_ps - pulses,
        "extra_fc": 0.5 * (intercept_up - intercept_dn),
    }


# Line bias response to vc

BIAS_BAND = 0
BIAS_FROM_V, BIAS_TO_V = 0.80, 0.85
BIAS_STEP_NS = 10.0
BIAS_STOP_NS = 40.0
BIAS_PERIOD_NS = 2.0


def bias_deck(bench):
    """The model's short line clocked at 500 MHz from 50 ohm through clkbuf_4 gates, with vc stepped
    after the line and its rail have settled to the running load. Every rising edge's delay then
    shows how the cells' bias follows vc."""
    from model import line_table
    line, stages = line_table.short_line()
    levels = band_levels(BIAS_BAND, bench.vdd)
    half = BIAS_PERIOD_NS / 2 - 0.08
    points = "\n".join([f"alter vb{bit} dc={levels[bit]:.4f}" for bit in range(3)] + [
        f"tran 10p {BIAS_STOP_NS}n 0 50p",
        "let vin = v(t0p) - v(t0n)",
        "let vfirst = v(t1p) - v(t1n)",
        f"let vinner = v(t{stages - 1}p) - v(t{stages - 1}n)",
        f"let vout = v(t{stages}p) - v(t{stages}n)",
        "wrdata bias_step.txt vin vfirst vinner vout"])
    deck = line_table.DECK.format(header=bench.header, netlist=bench.netlist, line=line, launch=0.3,
                                  launch_end=0.38, buffers=line_table.buffers(stages), line_include="",
                                  points=points)
    clock_p = f"vckp ckps 0 pulse(0 {{vdd}} 0.3n 80p 80p {half:.3f}n {BIAS_PERIOD_NS}n)"
    clock_n = f"vckn ckns 0 pulse({{vdd}} 0 0.3n 80p 80p {half:.3f}n {BIAS_PERIOD_NS}n)"
    deck = re.sub(r"^vckp .*$", clock_p, deck, flags=re.M)
    deck = re.sub(r"^vckn .*$", clock_n, deck, flags=re.M)
    step = f"vvc vc 0 pwl(0 {BIAS_FROM_V} {BIAS_STEP_NS}n {BIAS_FROM_V} {BIAS_STEP_NS + 0.05}n {BIAS_TO_V})"
    return re.sub(r"^vvc vc 0 .*$", step, deck, flags=re.M)


def read_bias_step(folder):
    """(time after the step in ns, fraction of the final delay change) of each rising edge after the
    step, its time taken at the middle of the edge's flight."""
    from model import line_table
    path = folder / "bias_step.txt"
    data = read_wrdata(path)
    for name in ("vin", "vfirst", "vinner", "vout"):
        if name not in data:
            raise MeasError(f"{path}: missing column {name}")
    stages = line_table.SHORT_STAGES + 2
    starts = crossings(data["time"], data["vin"], 0.0, rising=True)
    marks = [crossings(data["time"], data[name], 0.0, rising=True) for name in ("vfirst", "vinner", "vout")]
    edges = []
    for start in starts:
        times = [start]
        for mark in marks:
            later = mark[mark > times[-1]]
            if not len(later):
                break
            times.append(later[0])
        if len(times) == 4:
            delay = (times[1] - times[0]) + (times[2] - times[1]) * (line_table.STAGES - 2) / (stages - 2) + \
                (times[3] - times[2])
            edges.append((start, delay, times[3] - start))
    edges = np.array(edges)
    step = (BIAS_STEP_NS + 0.025) * 1e-9
    before = edges[edges[:, 0] + edges[:, 2] < step]
    after = edges[edges[:, 0] > step]
    if len(before) < 3 or len(after) < 10:
        raise MeasError(f"{path}: {len(before)} edges before the vc step and {len(after)} after, too few")
    start_delay, final_delay = before[-1, 1], np.mean(after[-3:, 1])
    if not final_delay < start_delay:
        raise MeasError(f"{path}: the delay did not fall when vc rose")
    times = (after[:, 0] + after[:, 2] / 2 - step) * 1e9
    return times, (after[:, 1] - start_delay) / (final_delay - start_delay)


def two_poles(times, tau1, tau2):
    """Step response of two first-order lags in series."""
    times = np.asarray(times, dtype=float)
    if abs(tau1 - tau2) < 1e-9:
        return 1.0 - (1.0 + times / tau1) * np.exp(-times / tau1)
    return 1.0 - (tau1 * np.exp(-times / tau1) - tau2 * np.exp(-times / tau2)) / (tau1 - tau2)


def fit_two_poles(times, fractions, grid=np.arange(0.1, 15.0, 0.1)):
    """(tau1, tau2, rms residual) of two lags, tau1 >= tau2, fitted to a step response over a grid."""
    times, fractions = np.asarray(times, dtype=float), np.asarray(fractions, dtype=float)
    if len(times) < 5 or not np.all(np.isfinite(fractions)):
        raise MeasError("too few or non-finite points to fit the bias response")
    best = None
    for tau1 in grid:
        for tau2 in grid[grid <= tau1 + 1e-9]:
            residual = float(np.sqrt(np.mean((two_poles(times, tau1, tau2) - fractions) ** 2)))
            if best is None or residual < best[2]:
                best = (float(tau1), float(tau2), residual)
    if best[2] > 0.05:
        raise MeasError(f"two lags leave {best[2]:.3f} of the step unexplained")
    return best


# DAC and comparator

CMP_CODES = (20, 44)
CMP_SPAN_V = 0.02
CMP_STEPS = 5
PRESET_CODE = 26
PRESET_STEP_V = 0.05


def dac_deck(bench):
    lines = ["dac: levels, preset resistance and comparator offset",
             f'.include "{bench.header}"', f'.include "{bench.netlist}"', '.include "kit_cells.spice"',
             ".option method=trap klu", "", "vdd vdd 0 {vdd}"]
    for bit in range(6):
        lines += [f"vd{bit} d{bit}s 0 {{vdd}}", f"xid{bit} d{bit}s 0 0 vdd vdd d{bit} sky130_fd_sc_hd__inv_1"]
    lines += ["vpre pres 0 {vdd}", "xipre pres 0 0 vdd vdd preset sky130_fd_sc_hd__inv_1",
              "vvc vc 0 dc 0.9 ac 1",
              "xdac d0 d1 d2 d3 d4 d5 preset vc vdac vdd 0 vc_dac",
              "",
              "* strobe from 50 ohm through a kit inverter, as dll_ctrl drives it",
              "vstb stbs 0 pulse({vdd} 0 1n 80p 80p 20n 40n)",
              "rstb stbs stbin 50",
              "xistb stbin 0 0 vdd vdd strobe sky130_fd_sc_hd__inv_2",
              "cstb strobe 0 3f",
              "xcmp vc vdac strobe out vdd 0 vc_comparator",
              "cout out 0 5f",
              "xlout out 0 0 vdd vdd out_load sky130_fd_sc_hd__inv_1",
              ".control", "set num_threads=1", "echo code level_v > dac_levels.txt"]
    for code in range(CODES):
        lines += code_pins(code, bench.vdd)
        lines += ["op", "let level = v(vdac)", f"echo {code} $&level >> dac_levels.txt"]

    # preset resistance around code 26, and the capacitance on vc
    # ngspice drops a plot's vectors when the next analysis starts, so values that cross analyses
    # are kept in shell variables.
    lines += code_pins(PRESET_CODE, bench.vdd) + [
        "op", "let level = v(vdac)", "set level = \"$&level\"", "alter vpre dc=0",
        f"let target = $level + {PRESET_STEP_V}", "alter vvc dc = $&target", "op",
        "let current = i(vvc)", "set high_current = \"$&current\"",
        f"let target = $level - {PRESET_STEP_V}", "alter vvc dc = $&target", "op",
        f"let preset_ohm = {2 * PRESET_STEP_V} / (i(vvc) - $high_current)",
        "echo preset_ohm = $&preset_ohm > dac_preset.txt", f"alter vpre dc={bench.vdd}",
        f"alter vvc dc={RAMP_VC}", f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
        "let cap_ff = -imag(i(vvc)) / (2 * pi * %g) * 1e15" % AC_HZ,
        "echo cap_ff = $&cap_ff > dac_cap.txt",
        "echo code delta_v out > cmp_trials.txt"]

    # comparator offset by bisection on vc - vdac at a few codes
    for code in CMP_CODES:
        lines += code_pins(code, bench.vdd) + [
            "op", "let level = v(vdac)", "set level = \"$&level\"",
            f"set low = -{CMP_SPAN_V}", f"set high = {CMP_SPAN_V}",
            f"repeat {CMP_STEPS}",
            "let middle = ($low + $high) / 2", "set middle = \"$&middle\"",
            "let target = $level + $middle", "alter vvc dc = $&target",
            "tran 5p 4n", "let out_end = v(out)[length(v(out)) - 1]",
            f"echo {code} $middle $&out_end >> cmp_trials.txt",
            f"if out_end > {bench.vdd / 2}", "set high = \"$middle\"", "else", "set low = \"$middle\"", "end",
            "end"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def code_pins(code, vdd):
    return [f"alter vd{bit} dc={vdd * (1 - ((code >> bit) & 1)):.4f}" for bit in range(6)]


def read_dac(folder, vdd):
    table = read_table(folder / "dac_levels.txt", ["code", "level_v"])
    if len(table["code"]) != CODES or not np.array_equal(table["code"], np.arange(CODES)):
        raise MeasError("dac_levels.txt: need codes 0 to 63 in order")
    levels = table["level_v"]
    if np.any(np.diff(levels) <= 0):
        raise MeasError("the DAC levels do not rise with the code")
    if abs(levels[32] - vdd / 2) > 0.1:
        raise MeasError(f"code 32 gives {levels[32]:.3f} V, far from half the supply")

    found = re.search(r"preset_ohm\s*=\s*(\S+)", (folder / "dac_preset.txt").read_text())
    if not found or not 100.0 < float(found.group(1)) < 1e6:
        raise MeasError("dac_preset.txt: no plausible preset resistance")
    preset_ohm = float(found.group(1))

    trials = read_table(folder / "cmp_trials.txt", ["code", "delta_v", "out"])
    offsets = []
    for code in CMP_CODES:
        mine = trials["code"] == code
        if np.count_nonzero(mine) != CMP_STEPS:
            raise MeasError(f"cmp_trials.txt: {np.count_nonzero(mine)} trials at code {code}, need {CMP_STEPS}")
        deltas, outs = trials["delta_v"][mine], trials["out"][mine] > vdd / 2
        above = deltas[outs]
        below = deltas[~outs]
        if not len(above) or not len(below):
            raise MeasError(f"the comparator did not decide both ways within {CMP_SPAN_V} V at code {code}")
        offsets.append(0.5 * (above.min() + below.max()))
    return [float(level) for level in levels], preset_ohm, float(np.mean(offsets)), offsets
