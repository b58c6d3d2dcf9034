"""Agreement bench: the whole transistor loop and the model, each given the same 50 ps step of the
reference near lock at 500 MHz, compared on their control-voltage responses."""

import copy
import math
import os
import re
import sys
import threading

import numpy as np

from meas.edges import MeasError, crossings, read_wrdata
from model import bench as model_bench
from model import line_table, metrics, run, tables
from model.jobs import Jobs
from model.spice import ROOT, SpiceError

FREF = 500e6
STEP_PS = 50.0
RELEASE_CYCLE = 8
# The loop is released on the code nearest its own lock in the core, but the pump's start moves vc
# the wrong way for a few cycles after the release, so the error crosses zero only some 20 cycles
# later. The step comes at the 52nd edge, after the two windows of SETTLE_CYCLES that settling reads.
STEP_CYCLE = 52
# The step response is recorded for at least AFTER_CYCLES. At ss the line is flat near the top of
# band 0 and the loop takes some 70 cycles to 90 % of the step, so the record runs for the model's
# own rise with a quarter added for a slower transistor loop, plus the settled cycles.
AFTER_CYCLES = 30
MAX_AFTER_CYCLES = 120
RISE_MARGIN = 1.25
STOP_CYCLE = STEP_CYCLE + AFTER_CYCLES
# The loop counts as settled when the mean error over the 16 cycles up to the step lies within a
# tenth of the step of the mean over the 16 before them. Means over 16 cycles hold the locked
# ring of about 20 cycles to a few ps.
SETTLE_CYCLES = 16
SETTLE_PS = 0.1 * STEP_PS
SWING = 0.1
COMMON_MODE = 0.9
EDGE = 80e-12
SETTLED_CYCLES = 10
# The locked loop alternates from cycle to cycle, so vc is compared in means over pairs of cycles,
# from the step on, against its mean over the eight cycles up to the step.
PAIR_CYCLES = 2
BEFORE_CYCLES = 8
# The line's running delay in the core is read while the preset holds vc, after the bias has
# settled, and again locked before the step.
PRESET_CYCLES = (5, 8)
MERGE_V = 0.005
# The time step is capped at a hundredth of the period. At a fiftieth the loop rejected a fifth of
# its time points and vc_error_pct at tt moved from 18.6 to 5.3 % when the cap was halved.
# AGREEMENT_MAX_STEP_PS overrides the cap for a convergence run.
STEP_CAP_FRACTION = 100
BANDS = range(4)
# At 500 MHz the search stops on band 0 at tt and ss, so band 1 is measured only when it is reached.
FIRST_BANDS = (0,)
SAVED = ("v(xdut.ref_buf)", "v(phase15)", "v(xdut.vc)", "i(vdd)")


def log(text):
    print(f"agreement: {text}", file=sys.stderr, flush=True)


def reference_rises(period, cycles, step_cycle, step):
    """Rising edges of the reference, the first at a quarter period. Edges up to step_cycle
    (1 = first) are period apart, and the later ones period + step apart."""
    rises = [period / 4]
    for index in range(1, cycles):
        rises.append(rises[-1] + (period if index + 1 <= step_cycle else period + step))
    return np.array(rises)


def reference_pwl(period, cycles, sign, step_cycle, step):
    """Differential reference leg around the common mode, with the rising edges of reference_rises
    and 50 % duty of the period that follows each edge."""
    points = [(0.0, COMMON_MODE)]
    high, low = COMMON_MODE + sign * SWING, COMMON_MODE - sign * SWING
    for index, rise in enumerate(reference_rises(period, cycles, step_cycle, step)):
        length = period if index + 1 < step_cycle else period + step
        fall = rise + length / 2
        if index == 0:
            points += [(rise - EDGE / 4, COMMON_MODE), (rise + EDGE / 4, high)]
        else:
            points += [(rise - EDGE / 2, low), (rise + EDGE / 2, high)]
        points += [(fall - EDGE / 2, high), (fall + EDGE / 2, low)]
    pairs = [f"{t:.6e} {v:.4f}" for t, v in points]
    return "\n+ ".join(" ".join(pairs[i:i + 8]) for i in range(0, len(pairs), 8))


def max_step(period, environ=None):
    environ = os.environ if environ is None else environ
    text = environ.get("AGREEMENT_MAX_STEP_PS")
    if not text:
        return period / STEP_CAP_FRACTION
    try:
        value = float(text) * 1e-12
    except ValueError:
        raise SpiceError(f"AGREEMENT_MAX_STEP_PS={text!r} is not a number of ps") from None
    if not 1e-12 <= value <= period / 10:
        raise SpiceError(f"AGREEMENT_MAX_STEP_PS={text} ps lies outside 1 ps to a tenth of the period")
    return value


def transistor_deck(bench, band, code, stop=STOP_CYCLE, release=True, output="loop.txt"):
    """benches/loop.sp filled for a preset band and code, run to the edge after stop, released
    mid-cycle after RELEASE_CYCLE and with the reference stepped from STEP_CYCLE + 1 on. Without the
    release the preset holds vc to the end and the reference keeps its period."""
    period = 1.0 / FREF
    step_cycle = STEP_CYCLE if release else stop + 2
    rises = reference_rises(period, stop + 2, step_cycle, STEP_PS * 1e-12)
    tstop = rises[stop] + period / 2
    trel = period / 4 + (RELEASE_CYCLE - 0.5) * period if release else tstop + period
    fields = {
        "HEADER": str(bench.header), "NETLIST": str(bench.netlist), "ROOT": str(ROOT),
        "PWLP": reference_pwl(period, stop + 2, +1, step_cycle, STEP_PS * 1e-12),
        "PWLN": reference_pwl(period, stop + 2, -1, step_cycle, STEP_PS * 1e-12),
        "TREL": f"{trel:.6e}", "TREL_END": f"{trel + EDGE:.6e}",
        "TSTEP": f"{period / 200:.4e}", "TMAX": f"{max_step(period):.4e}", "TSTOP": f"{tstop:.6e}",
    }
    fields |= {f"B{bit}": str((band >> bit) & 1) for bit in range(3)}
    fields |= {f"D{bit}": str((code >> bit) & 1) for bit in range(6)}
    deck = (ROOT / "benches" / "loop.sp").read_text()
    for name, value in fields.items():
        deck = deck.replace(f"@{name}@", value)

    # KLU takes 40 % less CPU than the default solver on the whole loop (20 ns at tt: 74 s against 123 s).
    # Only the nodes that transistor_cycles reads are kept, which leaves the solution as it is and
    # saves about a gigabyte of vectors at ff.
    # The loop bench's own .save, for meas.loop, is replaced by this one.
    deck = re.sub(r"^\.save .*\n(?:\+.*\n)*", "", deck, flags=re.M)
    deck = deck.replace("\n.control", f"\n.option klu\n.save {' '.join(SAVED)}\n.control", 1)
    deck, count = re.subn(r"^wrdata loop\.txt .*$", f"wrdata {output} ref_buf phase15 vc", deck, count=1, flags=re.M)
    if count != 1:
        raise SpiceError("benches/loop.sp has no wrdata line for loop.txt")
    if "@" in deck.split(".control")[0].replace("$ROOT", ""):
        raise SpiceError("benches/loop.sp has a field that the agreement bench does not fill")
    return deck


def preset_deck(bench, band, code):
    """The loop deck held on its preset for RELEASE_CYCLE cycles, which gives the line's delay in
    the core at the preset code before the loop runs."""
    return transistor_deck(bench, band, code, stop=RELEASE_CYCLE, release=False, output="preset.txt")


def loop_texts():
    return [(ROOT / "circuits" / name).read_text() for name in ("delay_line.spice", "dll_core.spice")]


def transistor_cycles(path, vdd, stop=STOP_CYCLE, step_cycle=STEP_CYCLE):
    """Per reference cycle (1 = first edge): phase error at the 360-degree edge (ps) and vc half a
    period after the ref_buf edge, from a record run to the edge after stop with the period step
    after step_cycle. Each ref_buf edge belongs to the reference edge that it follows by the
    receiver's and buffer's delay, taken as the median over the first edges."""
    data = read_wrdata(path)
    for name in ("ref_buf", "phase15", "vc"):
        if name not in data:
            raise MeasError(f"{path}: missing column {name}")
    period = 1.0 / FREF
    rises = reference_rises(period, stop + 2, step_cycle, STEP_PS * 1e-12)
    t = data["time"]
    refs = crossings(t, data["ref_buf"], vdd / 2, rising=True)
    phases = crossings(t, data["phase15"], vdd / 2, rising=True)
    if len(refs) < stop - 5 or len(phases) < stop - 10:
        raise MeasError(f"{path}: {len(refs)} ref_buf and {len(phases)} phase15 edges, too few")
    lags = [ref - rises[rises <= ref][-1] for ref in refs[:8] if np.any(rises <= ref)]
    lag = float(np.median(lags))
    if not 0.0 <= lag < period / 2:
        raise MeasError(f"{path}: ref_buf lags the reference by {lag * 1e12:.0f} ps, not less than half a period")
    cycles, errors, levels = [], [], []
    for ref in refs:
        nearest = phases[np.argmin(np.abs(phases - ref))]
        if abs(nearest - ref) > period / 2 or ref + period / 2 > t[-1]:
            continue
        cycles.append(int(np.argmin(np.abs(rises + lag - ref))) + 1)
        errors.append((nearest - ref) * 1e12)
        levels.append(float(np.interp(ref + period / 2, t, data["vc"])))
    return np.array(cycles), np.array(errors), np.array(levels)


def settling(cycles, errors, step_cycle=STEP_CYCLE):
    """(mean error over the SETTLE_CYCLES up to the step, mean over the SETTLE_CYCLES before them)
    in ps. MeasError when the loop has not settled by SETTLE_PS, or an edge is missing."""
    means = []
    for last in (step_cycle, step_cycle - SETTLE_CYCLES):
        held = (cycles > last - SETTLE_CYCLES) & (cycles <= last)
        if len(np.unique(cycles[held])) != SETTLE_CYCLES or np.count_nonzero(held) != SETTLE_CYCLES:
            raise MeasError(f"the transistor record lacks an edge in cycles {last - SETTLE_CYCLES + 1} to {last}")
        means.append(float(np.mean(errors[held])))
    if abs(means[0] - means[1]) >= SETTLE_PS:
        raise MeasError(f"the transistor loop had not settled before the step: mean error {means[1]:+.1f} ps "
                        f"over cycles {step_cycle - 2 * SETTLE_CYCLES + 1} to {step_cycle - SETTLE_CYCLES} and "
                        f"{means[0]:+.1f} ps over the {SETTLE_CYCLES} up to the step")
    return tuple(means)


def rise_cycles(cycles, errors, step_cycle=STEP_CYCLE):
    """Cycles from the step to the first edge that has recovered 90 % of it, or None when none has;
    the error before the step is the mean over the SETTLE_CYCLES up to it."""
    cycles, errors = np.asarray(cycles), np.asarray(errors, dtype=float)
    before = errors[(cycles > step_cycle - SETTLE_CYCLES) & (cycles <= step_cycle)]
    if not len(before):
        raise MeasError("no edges before the step")
    after = cycles > step_cycle
    response = 1.0 + (errors[after] - float(np.mean(before))) / STEP_PS
    if not len(response) or abs(response[0]) > 0.5:
        raise MeasError("the first edge after the step does not carry the step")
    reached = np.flatnonzero(response >= 0.9)
    return int(cycles[after][reached[0]] - step_cycle) if len(reached) else None


def record_stop(rise):
    """Last cycle of the step records for a model that reaches 90 % of the step rise cycles after it."""
    if rise is None:
        return STEP_CYCLE + MAX_AFTER_CYCLES
    after = math.ceil(rise * RISE_MARGIN) + SETTLED_CYCLES
    after += after % PAIR_CYCLES
    return STEP_CYCLE + min(max(after, AFTER_CYCLES), MAX_AFTER_CYCLES)


def response(cycles, levels, step_cycle):
    """vc change, as the mean over each pair of cycles from the step on, from its mean over the
    BEFORE_CYCLES cycles up to the step. Returns the first cycle of each whole pair and its change."""
    cycles, levels = np.asarray(cycles), np.asarray(levels, dtype=float)
    before = levels[(cycles > step_cycle - BEFORE_CYCLES) & (cycles <= step_cycle)]
    if len(before) != BEFORE_CYCLES or len(np.unique(cycles[(cycles > step_cycle - BEFORE_CYCLES) & (cycles <= step_cycle)])) != BEFORE_CYCLES:
        raise MeasError(f"{len(before)} vc samples in the {BEFORE_CYCLES} cycles up to the step, expected one each")
    base = float(np.mean(before))
    starts, changes = [], []
    start = step_cycle + 1
    while start + PAIR_CYCLES - 1 <= cycles.max():
        pair = levels[(cycles >= start) & (cycles < start + PAIR_CYCLES)]
        if len(pair) == PAIR_CYCLES:
            starts.append(start)
            changes.append(float(np.mean(pair)) - base)
        start += PAIR_CYCLES
    return np.array(starts), np.array(changes)


def compare(model_cycles, model_change, transistor_cycles_, transistor_change):
    """Largest difference of the model's vc change from the transistors', over the pairs both hold,
    as a percentage of the transistors' settled change (mean of the pairs in the last SETTLED_CYCLES)."""
    common = np.intersect1d(model_cycles, transistor_cycles_)
    settled_pairs = SETTLED_CYCLES // PAIR_CYCLES
    if len(common) < settled_pairs * 2:
        raise MeasError(f"only {len(common)} pairs of cycles in common after the step")
    model = np.array([model_change[model_cycles == c][0] for c in common])
    transistor = np.array([transistor_change[transistor_cycles_ == c][0] for c in common])
    settled = float(np.mean(transistor[-settled_pairs:]))
    if abs(settled) < 1e-4:
        raise MeasError(f"the transistors' vc settled only {settled * 1e3:.3f} mV from the step")
    return float(np.max(np.abs(model - transistor)) / abs(settled) * 100.0), settled


LOCKED_CYCLES = (STEP_CYCLE - BEFORE_CYCLES + 1, STEP_CYCLE)


def core_delays(cycles, errors, levels, windows=(PRESET_CYCLES, LOCKED_CYCLES)):
    """[(vc, delay in ps)] of the line as the transistor loop runs it, one point for each window of
    cycles: by default while the preset holds vc and over the BEFORE_CYCLES up to the step, locked.
    The delay is the period plus the mean error from ref_buf to phase[15], and each window holds
    whole pairs of cycles, so that the alternation cancels."""
    points = []
    for first, last in windows:
        held = (cycles >= first) & (cycles <= last)
        if len(np.unique(cycles[held])) != last - first + 1 or np.count_nonzero(held) != last - first + 1:
            raise MeasError(f"the transistor record lacks an edge in cycles {first} to {last}")
        points.append((float(np.mean(levels[held])), 1e12 / FREF + float(np.mean(errors[held]))))
    return points


def core_ratios(corner, band, points):
    """(levels, ratios) of the core's delays over the model's table at their vc, rising in vc.
    Neighbouring points closer than MERGE_V are merged into one."""
    groups = []
    for point in sorted(points):
        if groups and point[0] - groups[-1][-1][0] < MERGE_V:
            groups[-1].append(point)
        else:
            groups.append([point])
    merged = [tuple(np.mean(group, axis=0)) for group in groups]
    levels = [float(vc) for vc, _ in merged]
    ratios = [delay / tables.line_delay_ps(corner.line, band, vc, corner.temp) for vc, delay in merged]
    return levels, ratios


def scale_band(line, band, temp, levels, ratios):
    """line with this band's delays at this temperature multiplied by the ratio, linear in vc between
    the given levels and held beyond them."""
    vcs, delays = line[(temp, band)]
    scaled = dict(line)
    scaled[(temp, band)] = (list(vcs), [delay * float(np.interp(vc, levels, ratios)) for vc, delay in zip(vcs, delays)])
    return scaled


def step_figures(transistors, model):
    """bandwidth_fraction from the transistors' (cycles, errors in ps) record, with the model's own
    logged beside it. A step response that cannot be read (a limit cycle that swamps the step, say)
    is logged and its figure left out, so that its row fails as not measured."""
    figures = []
    for name, (cycles, errors) in (("transistors", transistors), ("model", model)):
        try:
            fraction = model_bench.step_fraction(cycles, errors, STEP_CYCLE, STEP_PS)
        except metrics.MetricError as error:
            log(f"bandwidth from the step, {name}: not read: {error}")
            continue
        log(f"bandwidth from the step, {name}: {fraction:.4f} of the reference")
        if name == "transistors":
            figures.append(("bandwidth_fraction", fraction))
    return figures


def lock_code(corner, band):
    """The DAC code nearest the lock vc of this band in the model's table."""
    vc_lock = tables.vc_for_delay(corner.line, band, corner.temp, 1e12 / FREF)
    if vc_lock is None:
        raise run.ModelError(f"band {band} does not reach one period at {FREF / 1e6:.0f} MHz")
    return int(np.argmin(np.abs(np.array(corner.dac_levels) - vc_lock))), vc_lock


def search_band(bench, corner, grown=None):
    """The model's band search at FREF and the model built for it. The line table starts with
    FIRST_BANDS and gains the next band each time the search reaches a band that it lacks, from
    grown {band: rows} where the first search measured it already."""
    grown = grown or {}
    while True:
        text = corner.include(model_bench.source_text(bench, "agreement"))
        (bench.folder / "dll_tables.svh").write_text(text)
        built = run.build(bench.folder / "model", text)
        found = run.simulate(built["model_bench"], scenario="search", fref=f"{FREF:.6g}", temp=f"{corner.temp:g}",
                             cycles=4000)
        measured = sorted(band for temp, band in corner.line if temp == corner.temp)
        if any("has no line table" in message for message in found.assertions) and measured[-1] < BANDS[-1]:
            band = measured[-1] + 1
            if band in grown:
                rows = grown[band]
            else:
                log(f"the search reached band {band}, which is measured now")
                rows = model_bench.line_by_band(bench, [bench.temp], [band])
            corner.line |= model_bench.line_rows_to_table(rows)
            continue
        if found.assertions or found.values.get("cal_fail", 1):
            raise run.ModelError(f"the model's band search over bands {BANDS[0]} to {BANDS[-1]} fails at "
                                 f"{FREF / 1e6:.0f} MHz, so there is no lock point to start from")
        return int(found.values["band"]), built


def first_search(bench, rows, dac):
    """((band, code) or None, grown {band: rows}) from the band search on the line table and the
    DAC alone. The line table grows as search_band would grow it."""
    rows = list(rows)
    grown = {}
    while True:
        try:
            corner, built = model_bench.line_only_model(bench, rows, dac, bench.folder / "model_first")
            found = run.simulate(built["model_bench"], scenario="search", fref=f"{FREF:.6g}",
                                 temp=f"{corner.temp:g}", cycles=4000)
        except (run.ModelError, tables.TableError) as error:
            log(f"no first band search on the line table alone: {error}")
            return None, grown
        measured = sorted(band for temp, band in corner.line if temp == corner.temp)
        if any("has no line table" in message for message in found.assertions) and measured[-1] < BANDS[-1]:
            band = measured[-1] + 1
            log(f"the first search reached band {band}, which is measured now")
            grown[band] = model_bench.line_by_band(bench, [bench.temp], [band])
            rows += grown[band]
            continue
        if found.assertions or found.values.get("cal_fail", 1):
            log("the first band search on the line table alone fails")
            return None, grown
        band = int(found.values["band"])
        try:
            return (band, lock_code(corner, band)[0]), grown
        except run.ModelError as error:
            log(f"no first lock code: {error}")
            return None, grown


class EarlyPreset:
    """The preset run on the band and code of the first search. It is stopped when the full search
    picks another band or code, or when a job fails."""

    def __init__(self, bench):
        self.bench = bench
        self.lock = threading.Lock()
        self.process = None
        self.cancelled = False
        self.key = None
        self.error = None

    def run(self, band, code):
        with self.lock:
            if self.cancelled:
                return
            self.key = (band, code)
            log(f"preset run started on band {band}, code {code} of the first search")
            self.process = self.bench.start("line_preset", preset_deck(self.bench, band, code), loop_texts())
        try:
            self.process.wait()
        except SpiceError as error:
            if not self.cancelled:
                self.error = error

    def cancel(self):
        with self.lock:
            self.cancelled = True
            if self.process is not None:
                self.process.stop()

    def holds(self, band, code):
        """True when the finished run is the one for this band and code; a failed run's error is raised."""
        if self.cancelled or self.key != (band, code):
            return False
        if self.error is not None:
            raise self.error
        return True


def build_scaled(bench, corner, band, points, folder):
    """corner with the model's band scaled to the core's delays at points, and the model built on
    it; the scale is logged."""
    scale = core_ratios(corner, band, points)
    log("model's band scaled by " + ", ".join(f"{ratio:.4f} at {vc:.4f} V" for vc, ratio in zip(*scale)))
    scaled = copy.copy(corner)
    scaled.line = scale_band(corner.line, band, corner.temp, *scale)
    text = scaled.include(model_bench.source_text(bench, "agreement"))
    (bench.folder / "dll_tables.svh").write_text(text)
    return scaled, run.build(bench.folder / folder, text)


def model_step(built, corner, band, code, stop):
    model = run.simulate(built["loop_bench"], fref=f"{FREF:.6g}", temp=f"{corner.temp:g}", band=band,
                         code=code, boost=0, release_cycle=RELEASE_CYCLE, step_cycle=STEP_CYCLE,
                         step_ps=STEP_PS, cycles=stop)
    if model.assertions:
        raise run.ModelError(f"model assertion in the step run: {model.assertions[0]}")
    return model


def main_agreement():
    try:
        bench = model_bench.SharedBench()
        jobs = Jobs(model_bench.WORKERS)
        early = EarlyPreset(bench)
        jobs.on_error.append(early.cancel)

        def guess(rows, dac):
            found, grown = first_search(bench, rows, dac)
            if found is not None:
                jobs.add("early_preset", lambda: early.run(*found), first=True)
            return found, grown

        names = model_bench.add_block_jobs(jobs, bench, FIRST_BANDS, guess)

        # full search, beside the preset run
        def finish(*found):
            results = dict(zip(names + ["guess"], found))
            corner = model_bench.corner_from_jobs(bench, results)
            model_bench.describe(corner)
            band, _ = search_band(bench, corner, results["guess"][1])
            code, vc_lock = lock_code(corner, band)
            log(f"band {band}, lock vc {vc_lock:.4f} V in the model's table, code {code}")
            first = results["guess"][0]
            if first is not None and first != (band, code):
                log(f"the first search gave band {first[0]}, code {first[1]}, so that preset run is stopped")
            if first != (band, code):
                early.cancel()
            return corner, band, code

        jobs.add("finish", finish, needs=names + ["guess"])
        corner, band, search_code = jobs.run()["finish"]

        # The model's table comes from isolated edges of a short line, and the line in the core runs
        # 5 to 7 % slower. The loop is started on the code nearest the lock of the table scaled to
        # the core at the search's code, or it would pull in from 100 ps or more when the step comes.
        if not early.holds(band, search_code):
            bench.run("line_preset", preset_deck(bench, band, search_code), loop_texts())
        preset = core_delays(*transistor_cycles(bench.folder / "preset.txt", bench.vdd, stop=RELEASE_CYCLE,
                                                step_cycle=RELEASE_CYCLE + 2), windows=(PRESET_CYCLES,))
        log(f"line in the core at code {search_code}, {preset[0][0]:.4f} V: {preset[0][1]:.1f} ps")
        start, built = build_scaled(bench, corner, band, preset, "model_start")
        code, vc_lock = lock_code(start, band)
        log(f"lock vc of the table scaled at code {search_code}: {vc_lock:.4f} V, start code {code}")

        # the record's length from the model's own rise on this start
        sizing = model_step(built, start, band, code, STEP_CYCLE + MAX_AFTER_CYCLES)
        rise = rise_cycles(sizing.cycle, sizing.error_ps)
        stop = record_stop(rise)
        log(f"the model reaches 90 % of the step {rise} cycles after it, so both loops run to cycle {stop}")

        bench.run("loop_step", transistor_deck(bench, band, code, stop), loop_texts())
        cycles, errors, levels = transistor_cycles(bench.folder / "loop.txt", bench.vdd, stop=stop)
        for cycle, error, level in zip(cycles, errors, levels):
            if cycle > RELEASE_CYCLE:
                log(f"transistors, cycle {cycle}: error {error:+.1f} ps, vc {level:.4f} V")
        means = settling(cycles, errors)
        log(f"settled before the step: mean error {means[1]:+.1f} ps, then {means[0]:+.1f} ps over "
            f"{SETTLE_CYCLES} cycles each")

        # the model's band scaled to the line running in the core, at both presets and locked
        core = preset + core_delays(cycles, errors, levels)
        for vc, delay in core:
            log(f"line in the core at {vc:.4f} V: {delay:.1f} ps")
        scaled, built = build_scaled(bench, corner, band, core, "model_running")
        vc_lock = tables.vc_for_delay(scaled.line, band, scaled.temp, 1e12 / FREF)
        log(f"lock vc of the scaled table {vc_lock:.4f} V" if vc_lock is not None
            else "the scaled table does not reach one period")
        model = model_step(built, scaled, band, code, stop)

        model_after, model_change = response(model.samples[:, 0].astype(int), model.samples[:, 1], STEP_CYCLE)
        transistor_after, transistor_change = response(cycles, levels, STEP_CYCLE)
        error_pct, settled = compare(model_after, model_change, transistor_after, transistor_change)
        log(f"vc before the step: transistors {levels[cycles == STEP_CYCLE][0]:.4f} V, "
            f"model {model.samples[model.samples[:, 0] == STEP_CYCLE][0, 1]:.4f} V")
        log(f"settled change: transistors {settled * 1e3:.2f} mV, "
            f"model {np.mean(model_change[-SETTLED_CYCLES // PAIR_CYCLES:]) * 1e3:.2f} mV")
        for cycle in transistor_after:
            mine = model_change[model_after == cycle]
            log(f"cycles {cycle} and {cycle + 1}: transistors {transistor_change[transistor_after == cycle][0] * 1e3:+.2f} mV, "
                f"model {mine[0] * 1e3 if len(mine) else math.nan:+.2f} mV")
        for cycle, error in zip(model.cycle, model.error_ps):
            if cycle > RELEASE_CYCLE:
                log(f"model, cycle {int(cycle)}: error {error:+.1f} ps")

        figures = [("vc_error_pct", error_pct)] + step_figures((cycles, errors), (model.cycle, model.error_ps))
        model_bench.print_figures(figures + [("cpu_minutes", model_bench.cpu_minutes())])
    except (SpiceError, MeasError, run.ModelError, tables.TableError, metrics.MetricError, OSError) as error:
        print(f"agreement: error: {error}", file=sys.stderr)
        return 1
    return 0
