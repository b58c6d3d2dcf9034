"""The model bench's steps: block measurements at the corner, the model's tables, and its runs."""

import fcntl
import hashlib
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from meas.edges import MeasError, read_wrdata
from model import blocks, line_table, metrics, run, tables
from model.jobs import Jobs
from model.spice import ROOT, Bench, SpiceError

TEMP_STEP = 40.0
TEMP_RANGE = (-40.0, 125.0)
FREQ_RANGE = (250e6, 500e6)
SWEEP_STEP = 5e6
DUTIES = (0.47, 0.53)
COLD_CYCLES = 800
RELOCK_CYCLES = 300
RELEASE_PHASES = 8
BELOW_BOUNDARY_LSB = 0.3
BANDWIDTH_STEP_PS = 50.0
BANDWIDTH_STEP_CYCLE = 60
BANDWIDTH_CYCLES = 150
# One simulator at a time: signoff already keeps a run on every core, where a second process of
# this bench only takes time from the others.
WORKERS = 1


def log(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


@dataclass
class Corner:
    """What the block benches measured at one corner."""
    vdd: float
    temp: float
    line: dict
    pump: dict
    detector: dict
    dac_levels: list
    preset_ohm: float
    comparator_offset_v: float
    loop_cap_ff: float
    bias: tuple = (0.0, 0.0, 0.0)
    notes: list = field(default_factory=list)
    decision: dict = field(default_factory=dict)

    def parameters(self):
        """The model's scalar parameters. The detector ramp ran at a low, a middle, a high and a top pump
        current, and the pulse gains and the offset charge are given at each, for the model to follow
        the current."""
        high, low, top, mid = self.detector
        where = [f"band {band}, vc {vc} V" for band, vc in blocks.RAMP_POINTS]
        values = {
            "LOOP_CAP_FF": (self.loop_cap_ff, "ac at 10 MHz on vc: pump, line bias, DAC and comparator"),
            "PRESET_OHM": (self.preset_ohm, f"DAC and preset switch at code {blocks.PRESET_CODE}"),
            "PULSE_T0_PS": (0.5 * (high["t0_ps"] + low["t0_ps"]), "dn pulse at zero phase error, high and low ramps"),
            "SAMPLER_PS": (0.5 * (high["sampler_ps"] + low["sampler_ps"]),
                           "ref_buf to pd_late in the first late cycle, high and low ramps"),
            "PULSE_DELAY_PS": (0.5 * (high["dn_delay_ps"] + low["dn_delay_ps"]),
                               "phase15 to the dn switch gate at zero error, high and low ramps"),
            "COMPARATOR_OFFSET_V": (self.comparator_offset_v, "vc less the DAC level where cmp_out turns"),
            "BIAS_TAU1_PS": (self.bias[0] * 1000.0, f"line bias lag, band {blocks.BIAS_BAND}, vc {blocks.BIAS_FROM_V} "
                                                    f"to {blocks.BIAS_TO_V} V, fit to {self.bias[2]:.3f} rms"),
            "BIAS_TAU2_PS": (self.bias[1] * 1000.0, "second line bias lag, same run"),
        }
        for suffix, fit, place in (("HIGH", high, where[0]), ("LOW", low, where[1]), ("TOP", top, where[2]),
                                   ("MID", mid, where[3])):
            values[f"RAMP_{suffix}_UA"] = (fit["pump_ua"], f"mean static pulse current, {place}")
            values[f"PULSE_UP_GAIN_{suffix}"] = (fit["up_ua"] / fit["static_up_ua"], f"pulsed over static up current, {place}")
            values[f"PULSE_DN_GAIN_{suffix}"] = (fit["dn_ua"] / fit["static_dn_ua"], f"pulsed over static down current, {place}")
            values[f"OFFSET_CHARGE_{suffix}_FC"] = (fit["offset_fc"], f"charge a cycle at zero error beyond the pulses, {place}")
            values[f"EXTRA_CHARGE_{suffix}_FC"] = (fit["extra_fc"], f"sampler's extra charge a cycle, {place}")
        if self.decision:
            place = f"band {blocks.DECISION_POINT[0]}, vc {blocks.DECISION_POINT[1]} V"
            for kind in ("late", "early"):
                fit = self.decision[kind]
                name = kind.upper()
                values[f"SAMPLER_{name}_PS"] = (fit["threshold_ps"], f"phase15's lag where pd_late turns {kind}, {place}")
                values[f"DECIDE_{name}_D0_PS"] = (fit["d0_ps"], f"ref_buf to a turn {kind} 1 ps past its threshold")
                values[f"DECIDE_{name}_TAU_PS"] = (fit["tau_ps"], f"time added at each factor e nearer the "
                                                                  f"threshold, fit to {fit['rms_ps']:.1f} ps rms")
            values["DECIDE_X_MIN_PS"] = (max(self.decision[kind]["x_min_ps"] for kind in ("late", "early")),
                                         "nearest distance past a threshold that both fits span")
            values["DECIDE_X_MAX_PS"] = (min(self.decision[kind]["x_max_ps"] for kind in ("late", "early")),
                                         "farthest distance past a threshold that both fits span")
            values["EXTRA_RISE_PS"] = (self.decision["extra_rise_ps"], f"dn gate rise to window w rise, {place}")
            values["EXTRA_FALL_PS"] = (self.decision["extra_fall_ps"], f"dn gate fall to window w fall, {place}")
        return values

    def include(self, source, line=None):
        return tables.render(line or self.line, self.vdd, source, self.parameters(), self.pump, self.dac_levels)


def line_rows_to_table(rows):
    """line_table rows to the {(temp, band): (levels, delays in ps)} form of tables.read_line_table."""
    table = {}
    for band, vc, temp, delay in rows:
        table.setdefault((float(temp), band), ([], []))
        table[(float(temp), band)][0].append(float(vc))
        table[(float(temp), band)][1].append(float(delay) * 1000.0)
    return table


def check_ramp_currents(detector):
    """The low, middle, high and top ramps must run at rising pump currents, far enough apart to
    follow it."""
    high, low, top, mid = (fit["pump_ua"] for fit in detector)
    if not mid > 1.5 * low:
        raise MeasError("the middle and low detector ramps ran at pump currents too close to follow the current")
    if not high > 1.2 * mid:
        raise MeasError("the high and middle detector ramps ran at pump currents too close to follow the current")
    if not top > 1.2 * high:
        raise MeasError("the top detector ramp ran at a pump current too close to the high ramp's")


def detector_fits(folder, pump, vdd):
    """The detector deck's ramps, fitted, with the static currents at their points."""
    detector = []
    for index, (band, vc) in enumerate(blocks.RAMP_POINTS):
        data = read_wrdata(folder / f"detector{index}.txt")
        fit = blocks.fit_detector(blocks.cycle_charges(data, vdd), blocks.pump_at(pump, "off", band, vc))
        fit |= blocks.detector_timing(data, vdd)
        fit["static_up_ua"] = blocks.pump_at(pump, "main_up", band, vc)
        fit["static_dn_ua"] = blocks.pump_at(pump, "main_dn", band, vc)
        fit["pump_ua"] = 0.5 * (fit["static_up_ua"] + fit["static_dn_ua"])
        detector.append(fit)
    return detector


# decks shared between benches

# The model, agreement and drift benches run some of the same decks at a corner: the DAC, detector,
# pump and bias decks, and line tables of one band at one temperature. A deck's output files are
# kept under its key, and a bench that meets the same key takes them in place of a second run.
DECK_CACHE = ROOT / "build" / "cache" / "decks"
DECK_OUTPUT = re.compile(r"(?:\bwrdata\s+|>>?\s*)([\w.+-]+\.txt)\b")


def called_subcircuits(text):
    """Names that the instance lines of text call, in lower case."""
    names = set()
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        if words and words[0][0] in "xX":
            plain = [word for word in words[1:] if "=" not in word]
            if plain:
                names.add(plain[-1].lower())
    return names


def used_subcircuits(deck, library):
    """Texts of the library's subcircuits that the deck calls, directly or through others, with
    their .ends lines bare. A name defined twice counts with its first definition, as ngspice
    takes it."""
    defined = {}
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", library, re.M | re.S | re.I):
        body = match.group(0).rsplit("\n", 1)[0] + "\n.ends"
        defined.setdefault(match.group(1).lower(), body)
    wanted = {}
    waiting = list(called_subcircuits(deck))
    while waiting:
        name = waiting.pop()
        if name in wanted or name not in defined:
            continue
        wanted[name] = defined[name]
        waiting += called_subcircuits(defined[name].split("\n", 1)[-1])
    return [wanted[name] for name in sorted(wanted)]


def deck_key(bench, name, deck, texts=(), environ=None):
    """Hash of everything that the simulation of this deck depends on: the deck with the run folder's
    paths taken out, the corner's header and the files that it includes, the subcircuits that the deck
    calls from the cell netlist and the kit, the simulator and the .spiceinit that it reads."""
    environ = os.environ if environ is None else environ
    header = bench.header.read_text()
    text = deck.replace(str(bench.header), "@HEADER@").replace(str(bench.netlist), "@NETLIST@")
    library = bench.netlist.read_text() + "\n" + bench.kit_cells([deck, *texts])
    parts = [name, text.replace(str(bench.folder), "@FOLDER@"), header, *texts, *used_subcircuits(deck, library)]
    files = re.findall(r"^\.(?:include|lib)\s+\"?([^\"\s]+)", header, re.M | re.I)
    files.append(shutil.which("ngspice") or "ngspice")
    for path in files:
        try:
            stat = os.stat(path)
            parts.append(f"{path} {stat.st_size} {stat.st_mtime_ns}")
        except OSError:
            parts.append(f"{path} missing")
    init = Path(environ.get("HOME", "/nonexistent")) / ".spiceinit"
    parts.append(init.read_text() if init.is_file() else "no .spiceinit")
    return hashlib.sha256("\0".join(parts).encode()).hexdigest()[:32]


def shared_run(bench, name, deck, texts=(), may_fail=(), cache=None, runner=None):
    """runner(name, deck, texts, may_fail) (bench.run by default) and its log text, unless a bench of
    this tree has run the same deck: its output files and log are then copied into the run folder.
    A deck that is running elsewhere is waited for."""
    cache = DECK_CACHE if cache is None else cache
    runner = bench.run if runner is None else runner
    files = sorted(set(DECK_OUTPUT.findall(deck))) + [f"{name}.log"]
    if len(files) == 1:
        raise SpiceError(f"{name}: the deck writes no files, so there is nothing to share")
    key = deck_key(bench, name, deck, texts)
    cache.mkdir(parents=True, exist_ok=True)
    kept = cache / key
    with open(cache / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if all((kept / file).is_file() for file in files):
            for file in files:
                shutil.copy2(kept / file, bench.folder / file)
            (bench.folder / f"{name}.sp").write_text(deck)
            source = (kept / "source").read_text().strip() if (kept / "source").is_file() else "another run"
            log(f"{name}: the same deck ran in {source}, whose outputs are taken")
            return (bench.folder / f"{name}.log").read_text(errors="replace")
        text = runner(name, deck, texts, may_fail)
        staging = cache / f"{key}.part"
        shutil.rmtree(staging, ignore_errors=True)
        shutil.rmtree(kept, ignore_errors=True)
        staging.mkdir()
        for file in files:
            if (bench.folder / file).is_file():
                shutil.copy2(bench.folder / file, staging / file)
        (staging / "source").write_text(f"{bench.folder}\n")
        staging.rename(kept)
        return text


class SharedBench(Bench):
    """A Bench whose decks go through shared_run."""

    def run(self, name, deck, texts=(), may_fail=()):
        return shared_run(self, name, deck, texts, may_fail, runner=super().run)


def line_by_band(bench, temps, bands, name="line_table", falling=True):
    """line_table.measure's rows, one deck for each temperature and band, so that each deck can be
    shared with another bench that needs the same band. falling as in line_table.measure."""
    rows = []
    for temp in temps:
        for band in bands:
            rows += line_table.measure(bench, [temp], bands=[band], name=name, deck=f"{name}_t{temp:+.0f}_b{band}",
                                       falling=falling)
    return rows


def add_block_jobs(jobs, bench, bands=range(8), guess=None):
    """The corner's block decks as jobs: the line table on these bands, the DAC, pump, detector,
    decision and bias decks. guess(line rows, DAC results) is queued after the DAC, so that it runs
    on the line table and the DAC while the other decks still run."""
    jobs.add("line", lambda: line_by_band(bench, [bench.temp], bands))

    def dac_job():
        bench.run("dac", blocks.dac_deck(bench))
        return blocks.read_dac(bench.folder, bench.vdd)

    def pump_job():
        bench.run("pump", blocks.pump_deck(bench))
        return blocks.model_pump(blocks.read_pump(bench.folder))

    def bias_job():
        bench.run("bias", blocks.bias_deck(bench))
        return blocks.fit_two_poles(*blocks.read_bias_step(bench.folder))

    # The detector is fitted as soon as its deck is in, so that a record that cannot be fitted stops
    # the bench before the decision and bias decks run.
    def detector_job(pump):
        bench.run("detector", blocks.detector_deck(bench))
        detector = detector_fits(bench.folder, pump, bench.vdd)
        check_ramp_currents(detector)
        return detector

    def decision_job():
        bench.run("decision", blocks.decision_deck(bench))
        return blocks.decision_fit(bench.folder, bench.vdd)

    jobs.add("dac", dac_job)
    if guess is not None:
        jobs.add("guess", guess, needs=("line", "dac"))
    jobs.add("pump", pump_job)
    jobs.add("detector", detector_job, needs=("pump",))
    jobs.add("decision", decision_job)
    jobs.add("bias", bias_job)
    return ["line", "dac", "detector", "decision", "pump", "bias"]


def corner_from_jobs(bench, results):
    """The Corner from the results of add_block_jobs's jobs."""
    rows = results["line"]
    pump, bias = results["pump"], results["bias"]
    levels, preset_ohm, offset, _ = results["dac"]
    return Corner(bench.vdd, bench.temp, line_rows_to_table(rows), pump, results["detector"], levels,
                  preset_ohm, offset, blocks.read_loop_cap(bench.folder), bias, decision=results["decision"])


def line_only_model(bench, rows, dac, folder):
    """A Corner of the line table and the DAC alone and the model built on it, for a band search
    before the other decks are in. The model runs on its nominal pump, detector and bias."""
    levels, preset_ohm, offset, _ = dac
    corner = Corner(bench.vdd, bench.temp, line_rows_to_table(rows), None, None, levels, preset_ohm, offset, None)
    measured = {"PRESET_OHM": (preset_ohm, "DAC deck"), "COMPARATOR_OFFSET_V": (offset, "DAC deck")}
    text = tables.render(corner.line, bench.vdd, "the line table and DAC alone, for a first band search",
                         measured, None, levels)
    return corner, run.build(folder, text)


def corner_from_run(folder):
    """The Corner and the line table (every temperature) of a finished model bench run folder, read
    back from the files its decks wrote."""
    header = (folder / "header.spice").read_text()
    vdd = re.search(r"^\.param vdd=(\S+)", header, re.M)
    temp = re.search(r"^\.temp (\S+)", header, re.M)
    if not vdd or not temp:
        raise MeasError(f"{folder / 'header.spice'}: no supply or temperature")
    vdd, temp = float(vdd.group(1)), float(temp.group(1))
    levels = line_table.control_levels(vdd)
    rows = []
    for path in sorted(folder.glob("line_*_t*_b*_v*.txt")):
        found = re.fullmatch(r"(line_table|line_others)_t([-+]\d+)_b(\d)_v(\d+)\.txt", path.name)
        if not found:
            continue
        band, index = int(found.group(3)), int(found.group(4))
        rows.append((band, levels[index], float(found.group(2)), line_table.line_delay(path, line_table.SHORT_STAGES + 2) * 1e9))
    if not rows:
        raise MeasError(f"{folder}: no line table files")
    line = line_rows_to_table(rows)
    for (table_temp, band), (vcs, delays) in line.items():
        if len(vcs) != len(levels) or np.any(np.diff(delays) >= 0):
            raise MeasError(f"{folder}: band {band} at {table_temp:g} C is incomplete or does not fall with vc")
    pump = blocks.model_pump(blocks.read_pump(folder))
    detector = detector_fits(folder, pump, vdd)
    dac_levels, preset_ohm, offset, _ = blocks.read_dac(folder, vdd)
    bias = blocks.fit_two_poles(*blocks.read_bias_step(folder))
    corner = Corner(vdd, temp, {key: value for key, value in line.items() if key[0] == temp}, pump, detector,
                    dac_levels, preset_ohm, offset, blocks.read_loop_cap(folder), bias,
                    decision=blocks.decision_fit(folder, vdd))
    return corner, line


# relock points

def lsb_levels(corner):
    return np.array(corner.dac_levels)


def relock_reference(corner, band, nominal):
    """A reference near nominal whose lock vc on this band lies BELOW_BOUNDARY_LSB under a DAC code
    boundary, so the held code is nearly one LSB low, and which stays inside 250 to 500 MHz."""
    levels = lsb_levels(corner)
    lsb = (levels[-1] - levels[0]) / (len(levels) - 1)
    vc = tables.vc_for_delay(corner.line, band, corner.temp, 1e12 / nominal)
    if vc is None:
        return None
    if nominal <= FREQ_RANGE[0]:
        boundary = levels[levels > vc + BELOW_BOUNDARY_LSB * lsb]
        boundary = boundary[0] if len(boundary) else None
    else:
        boundary = levels[levels - BELOW_BOUNDARY_LSB * lsb < vc]
        boundary = boundary[-1] if len(boundary) else None
    if boundary is None:
        return None
    target = boundary - BELOW_BOUNDARY_LSB * lsb
    return 1e12 / tables.line_delay_ps(corner.line, band, target, corner.temp)


# runs

def add_run_jobs(jobs, results, runs):
    """Each (key, vvp, plusargs) of runs as a job that puts its Result, or its ModelError, in
    results[key]."""
    def one(key, vvp, plusargs):
        try:
            results[key] = run.simulate(vvp, **plusargs)
        except run.ModelError as error:
            results[key] = error

    for key, vvp, plusargs in runs:
        jobs.add(f"run {key}", lambda key=key, vvp=vvp, plusargs=plusargs: one(key, vvp, plusargs))


def cold_jobs(built, temp):
    jobs = []
    count = int(round((FREQ_RANGE[1] - FREQ_RANGE[0]) / SWEEP_STEP)) + 1
    for index in range(count):
        fref = FREQ_RANGE[0] + index * SWEEP_STEP
        jobs.append((("cold", fref, 0.5), built["model_bench"],
                     dict(scenario="cold", fref=f"{fref:.6g}", duty=0.5, temp=f"{temp:g}", cycles=COLD_CYCLES)))
    for fref in FREQ_RANGE:
        for duty in DUTIES:
            jobs.append((("cold", fref, duty), built["model_bench"],
                         dict(scenario="cold", fref=f"{fref:.6g}", duty=duty, temp=f"{temp:g}", cycles=COLD_CYCLES)))
    return jobs


def judge_cold(results):
    """cold_start_cycles (worst of the 250 and 500 MHz runs at 50 % duty), false_locks, and the runs
    that failed calibration or did not lock, with a line for each on stderr."""
    worst = 0.0
    false_locks = 0
    failed = []
    for key, result in sorted(results.items()):
        _, fref, duty = key
        name = f"{fref / 1e6:.0f} MHz, duty {duty:g}"
        if isinstance(result, Exception):
            failed.append(name)
            log(f"cold start at {name}: {result}")
            if fref in FREQ_RANGE and duty == 0.5:
                worst = max(worst, COLD_CYCLES + 1)
            continue
        ratio = result.delay_ns / result.period_ns
        cycle = metrics.lock_cycle(result.cycle, result.error_ps, ratio) if len(result.trace) else None
        # After a failed calibration the pump is off, and a line that sits near two periods is not held there.
        two = (not result.events.get("cal_fail") and len(result.trace) >= metrics.HOLD_CYCLES
               and metrics.two_period_lock(ratio, result.error_ps))
        false_locks += two
        if cycle is None:
            failed.append(name)
            state = "on two periods" if two else ("calibration failed" if result.events.get("cal_fail") else "no lock")
            log(f"cold start at {name}: {state} within {COLD_CYCLES} cycles")
        if fref in FREQ_RANGE and duty == 0.5:
            worst = max(worst, COLD_CYCLES + 1 if cycle is None else cycle)
    return worst, false_locks, failed


def search_band(built, corner, fref):
    found = run.simulate(built["model_bench"], scenario="search", fref=f"{fref:.6g}", temp=f"{corner.temp:g}",
                         cycles=4000)
    if found.assertions or found.values.get("cal_fail", 1) or "band" not in found.values:
        return None
    return int(found.values["band"])


def relock_plan(corner, built):
    """(fref, band, temp_change) of each relock case, from the band search at the corner. The
    reference is moved to sit just below a code boundary on the band that the search picks there."""
    cases = []
    changes = [step for step in (-TEMP_STEP, TEMP_STEP) if TEMP_RANGE[0] <= corner.temp + step <= TEMP_RANGE[1]]
    for nominal in FREQ_RANGE:
        band = search_band(built, corner, nominal)
        fref = nominal
        for _ in range(3):
            if band is None:
                break
            fref = relock_reference(corner, band, nominal) or nominal
            moved = search_band(built, corner, fref)
            if moved == band:
                break
            band = moved
        if band is None:
            log(f"relock at {nominal / 1e6:.0f} MHz: the band search fails at {corner.temp:g} C")
            cases.append((nominal, None, None))
            continue
        cases += [(fref, band, change) for change in changes]
    return cases


def relock_jobs(built, corner, cases):
    jobs = []
    for fref, band, change in cases:
        if band is None:
            continue
        for phase in range(RELEASE_PHASES):
            jobs.append((("relock", fref, change, phase), built["model_bench"],
                         dict(scenario="relock", fref=f"{fref:.6g}", temp=f"{corner.temp:g}", temp_change=change,
                              release_phase=phase, cycles=RELOCK_CYCLES)))
    return jobs


def judge_relock(results, cases):
    worst = 0.0
    if any(band is None for _, band, _ in cases):
        worst = RELOCK_CYCLES + 1
    for key, result in sorted(results.items()):
        _, fref, change, phase = key
        name = f"{fref / 1e6:.2f} MHz, {change:+.0f} C, release phase {phase}"
        if isinstance(result, Exception):
            log(f"relock at {name}: {result}")
            worst = RELOCK_CYCLES + 1
            continue
        ratio = result.delay_ns / result.period_ns
        cycle = metrics.lock_cycle(result.cycle, result.error_ps, ratio) if len(result.trace) else None
        if cycle is None:
            log(f"relock at {name}: not within 15 ps in {RELOCK_CYCLES} cycles")
            worst = RELOCK_CYCLES + 1
        else:
            worst = max(worst, cycle)
    return worst


def bandwidth_points(corner):
    """(band, fref, vc) at both ends of each band's reach inside 250 to 500 MHz."""
    points = []
    for band in range(8):
        slow, fast = 1e12 / tables.line_delay_ps(corner.line, band, 0.4, corner.temp), \
            1e12 / tables.line_delay_ps(corner.line, band, 1.4, corner.temp)
        low, high = max(slow, FREQ_RANGE[0]), min(fast, FREQ_RANGE[1])
        if low > high:
            continue
        for fref in (low, high):
            vc = tables.vc_for_delay(corner.line, band, corner.temp, 1e12 / fref)
            if vc is not None:
                points.append((band, fref, vc))
    return points


RAMPS_BY_CURRENT = ("LOW", "MID", "HIGH", "TOP")


def by_current(parameters, name, current_ua):
    """A detector parameter at this pulse current, as dll_analog's by_current gives it."""
    currents = [parameters[f"RAMP_{point}_UA"][0] for point in RAMPS_BY_CURRENT]
    values = [parameters[f"{name}_{point}"][0] for point in RAMPS_BY_CURRENT]
    return float(np.interp(current_ua, currents, values))


def loop_gain(corner, band, vc, boost):
    """Per-cycle loop gain of the model's linear part: line gain times the mean pulse current over C."""
    parameters = corner.parameters()
    suffix = "_boost" if boost else ""
    up = blocks.pump_at(corner.pump, "main_up" + suffix, band, vc)
    dn = blocks.pump_at(corner.pump, "main_dn" + suffix, band, vc)
    mean = 0.5 * (up + dn)
    current = 0.5 * (up * by_current(parameters, "PULSE_UP_GAIN", mean) + dn * by_current(parameters, "PULSE_DN_GAIN", mean))
    slope = (tables.line_delay_ps(corner.line, band, vc - 0.002, corner.temp) -
             tables.line_delay_ps(corner.line, band, vc + 0.002, corner.temp)) / 0.004
    return slope * current * 1e-3 / corner.loop_cap_ff


def lags(corner, fref):
    """The line bias lags in reference cycles."""
    return tuple(tau * 1e-9 * fref for tau in corner.bias[:2] if tau > 0.0)


def check_point(corner, points):
    """The point with the highest unboosted loop gain, where the step settles soonest."""
    return max(points, key=lambda point: loop_gain(corner, point[0], point[2], False))


def bandwidth_jobs(built, corner, points):
    """Boosted runs held at each point, for the size of the sampler's dither, and one unboosted step
    at the first point, to check the linear bandwidth against the model's own step response."""
    jobs = []
    for band, fref, vc in points:
        jobs.append((("dither", band, fref), built["loop_bench"],
                     dict(fref=f"{fref:.6g}", temp=f"{corner.temp:g}", band=band, vc_start=f"{vc:.6f}", boost=1,
                          release_cycle=5, cycles=BANDWIDTH_CYCLES)))
    band, fref, vc = check_point(corner, points)
    jobs.append((("step", band, fref), built["loop_bench"],
                 dict(fref=f"{fref:.6g}", temp=f"{corner.temp:g}", band=band, vc_start=f"{vc:.6f}", boost=0,
                      release_cycle=5, step_cycle=BANDWIDTH_STEP_CYCLE, step_ps=BANDWIDTH_STEP_PS,
                      cycles=BANDWIDTH_CYCLES)))
    return jobs


def judge_bandwidth(corner, points, results):
    """Worst boosted linear bandwidth over the points, and the check on the model's step response.
    The largest error in each boosted run held at its point goes to the log."""
    worst = 0.0
    for band, fref, vc in points:
        name = f"band {band} at {fref / 1e6:.1f} MHz, vc {vc:.3f} V"
        gain = loop_gain(corner, band, vc, True)
        fraction = metrics.loop_bandwidth(gain, lags(corner, fref)) if gain > 0.0 else 0.0
        result = results[("dither", band, fref)]
        held = [] if isinstance(result, Exception) else result.error_ps[result.cycle > BANDWIDTH_CYCLES / 2]
        if len(held) < 20:
            log(f"{name}: boosted bandwidth {fraction:.4f} of the reference, error held boosted not read: "
                f"{result if isinstance(result, Exception) else 'too few edges'}")
        else:
            log(f"{name}: boosted bandwidth {fraction:.4f} of the reference, largest error held boosted "
                f"{float(np.max(np.abs(held))):.1f} ps")
        worst = max(worst, fraction)

    # The check has no row. A step response that cannot be read (a loop far from lock, say) is
    # reported and its figure left out, so that the rows above still stand.
    band, fref, vc = check_point(corner, points)
    result = results[("step", band, fref)]
    gain = loop_gain(corner, band, vc, False)
    linear = metrics.loop_bandwidth(gain, lags(corner, fref)) if gain > 0.0 else 0.0
    try:
        if isinstance(result, Exception):
            raise result
        simulated = step_fraction(result.cycle, result.error_ps, BANDWIDTH_STEP_CYCLE, BANDWIDTH_STEP_PS)
    except (run.ModelError, metrics.MetricError) as error:
        log(f"check at band {band}, {fref / 1e6:.1f} MHz without boost: linear {linear:.4f}, "
            f"model step response not read: {error}")
        return worst, None
    log(f"check at band {band}, {fref / 1e6:.1f} MHz without boost: linear {linear:.4f}, "
        f"model step response {simulated:.4f} of the reference")
    return worst, simulated


def step_fraction(cycles, errors, step_cycle, step_ps):
    """Bandwidth fraction, by the 10 to 90 % rise, from a per-cycle record with a period step after
    step_cycle. The error before it is the mean over sixteen cycles, a limit cycle's length or more."""
    cycles, errors = np.asarray(cycles), np.asarray(errors)
    before = errors[(cycles > step_cycle - 16) & (cycles <= step_cycle)]
    if len(before) < 8:
        raise metrics.MetricError("fewer than eight edges in the sixteen cycles before the step")
    return metrics.rise_bandwidth(errors[cycles > step_cycle], float(np.mean(before)), step_ps)


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60.0


def source_text(bench, name="model"):
    """Which run made the tables: corner, supply, temperature and the commit of the project."""
    try:
        done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True,
                              timeout=30)
        commit = done.stdout.strip() if done.returncode == 0 and done.stdout.strip() else "an unknown commit"
    except (OSError, subprocess.TimeoutExpired):
        commit = "an unknown commit"
    return (f"the {name} bench (signoff sim signoff/dll.toml {name} --corner {bench.corner}) at {bench.vdd:g} V and "
            f"{bench.temp:g} C, commit {commit}")


def other_temps(temp):
    return [temp + step for step in (-TEMP_STEP, TEMP_STEP) if TEMP_RANGE[0] <= temp + step <= TEMP_RANGE[1]]


def add_model_jobs(jobs, bench, runs):
    """After the block decks: the relock plan on the full model, the cold starts and bandwidth runs,
    and, once the line table at the other temperatures is in, the relock runs. The plan job returns
    (corner, relock cases, bandwidth points); every run's result goes into runs.

    The line table at the other temperatures waits for the plan, which names its bands. With one
    worker a start on an earlier guess of the plan gains no time, and a wrong guess costs decks."""
    def plan(line, dac, detector, decision, pump, bias):
        corner = corner_from_jobs(bench, {"line": line, "dac": dac, "detector": detector, "decision": decision,
                                          "pump": pump, "bias": bias})
        describe(corner)
        source = source_text(bench)
        first = run.build(bench.folder / "model_t0", corner.include(source))
        cases = relock_plan(corner, first)
        points = bandwidth_points(corner)

        # Cold starts and bandwidth runs stay at the corner temperature, where the model built on the
        # corner's table alone gives the same delays as the full one, so they start now.
        add_run_jobs(jobs, runs, cold_jobs(first, corner.temp) + bandwidth_jobs(first, corner, points))
        jobs.add("relock", lambda: relock_runs(corner, cases, source), first=True)
        return corner, cases, points

    def relock_runs(corner, cases, source):
        others = other_temps(corner.temp)
        bands = sorted({band for _, band, _ in cases if band is not None})
        line = dict(corner.line)
        if bands and others:
            line |= line_rows_to_table(line_table.measure(bench, others, bands=bands, name="line_others"))
        text = corner.include(source, line)
        (bench.folder / "dll_tables.svh").write_text(text)
        built = run.build(bench.folder / "model", text)
        add_run_jobs(jobs, runs, relock_jobs(built, corner, cases))

    jobs.add("plan", plan, needs=("line", "dac", "detector", "decision", "pump", "bias"))


def model_figures(corner, cases, points, results):
    """The bench's figures from the results of every run of the model."""
    for key, value in sorted(results.items(), key=str):
        if not isinstance(value, Exception) and value.assertions:
            log(f"run {key}: {len(value.assertions)} assertions, first: {value.assertions[0]}")
    cold = {key: value for key, value in results.items() if key[0] == "cold"}
    relock = {key: value for key, value in results.items() if key[0] == "relock"}
    cold_cycles, false_locks, failed = judge_cold(cold)
    bandwidth, check = judge_bandwidth(corner, points, results)
    return [
        ("relock_cycles", judge_relock(relock, cases)),
        ("cold_start_cycles", cold_cycles),
        ("false_locks", false_locks),
        ("bandwidth_fraction", bandwidth),
        *([("step_bandwidth_fraction", check)] if check is not None else []),
        ("unlocked_starts", len(failed)),
        ("assertions", sum(len(value.assertions) for value in results.values() if not isinstance(value, Exception))),
    ]


def print_figures(figures):
    for name, value in figures:
        value = float(value)
        if not math.isfinite(value):
            raise MeasError(f"{name} is not finite")
        print(f"{name} = {int(value) if value.is_integer() else f'{value:.6g}'}", flush=True)


def describe(corner):
    parameters = corner.parameters()
    for name, (value, note) in parameters.items():
        log(f"{name} = {value:.6g} ({note})")
    log(f"line bias: lags of {corner.bias[0]:.2f} and {corner.bias[1]:.2f} ns fit the delay after a vc step "
        f"to {corner.bias[2]:.3f} of the step rms")
    for (band, vc), fit in zip(blocks.RAMP_POINTS, corner.detector):
        late = blocks.pump_at(corner.pump, "late", band, vc)
        early = blocks.pump_at(corner.pump, "early", band, vc)
        log(f"band {band}, vc {vc} V: static up {fit['static_up_ua']:.2f} uA, down {fit['static_dn_ua']:.2f} uA, "
            f"idle {late:+.3f} uA when late and {early:+.3f} uA when early; ramp threshold "
            f"{fit['threshold_ps']:+.2f} ps, t0 {fit['t0_ps']:.1f} ps, extra charge {fit['extra_fc']:+.3f} fC a cycle")


def main_model():
    try:
        bench = SharedBench()
        jobs = Jobs(WORKERS)
        runs = {}
        add_block_jobs(jobs, bench)
        add_model_jobs(jobs, bench, runs)
        figures = model_figures(*jobs.run()["plan"], runs)
        figures.append(("cpu_minutes", cpu_minutes()))
        print_figures(figures)
    except (SpiceError, MeasError, run.ModelError, tables.TableError, metrics.MetricError, OSError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    return 0
