"""The model bench's steps: block measurements at the corner, the model's tables, and its runs."""

import concurrent.futures
import math
import resource
import sys
from dataclasses import dataclass, field

import numpy as np

from meas.edges import MeasError, read_wrdata
from model import blocks, line_table, metrics, run, tables
from model.spice import Bench, SpiceError

TEMP_STEP = 40.0
TEMP_RANGE = (-40.0, 125.0)
FREQ_RANGE = (250e6, 500e6)
SWEEP_STEP = 5e6
DUTIES = (0.47, 0.53)
COLD_CYCLES = 1200
RELOCK_CYCLES = 300
RELEASE_PHASES = 8
BELOW_BOUNDARY_LSB = 0.3
BANDWIDTH_STEP_PS = 30.0
BANDWIDTH_CYCLES = 200
WORKERS = 2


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
    notes: list = field(default_factory=list)

    def parameters(self):
        up_dc = blocks.pump_at(self.pump, "up", blocks.RAMP_BAND, blocks.RAMP_VC)
        dn_dc = blocks.pump_at(self.pump, "dn", blocks.RAMP_BAND, blocks.RAMP_VC)
        where = f"band {blocks.RAMP_BAND}, vc {blocks.RAMP_VC} V"
        return {
            "LOOP_CAP_FF": (self.loop_cap_ff, "ac at 10 MHz on vc: pump, line bias, DAC and comparator"),
            "PRESET_OHM": (self.preset_ohm, f"DAC and preset switch at code {blocks.PRESET_CODE}"),
            "PULSE_T0_PS": (self.detector["t0_ps"], "dn pulse at zero phase error"),
            "PULSE_UP_GAIN": (self.detector["up_ua"] / up_dc, f"pulsed over static up current, {where}"),
            "PULSE_DN_GAIN": (self.detector["dn_ua"] / dn_dc, f"pulsed over static down current, {where}"),
            "EXTRA_CHARGE_FC": (self.detector["extra_fc"], "step of the charge at the sampler threshold, half"),
            "OFFSET_CHARGE_FC": (self.detector["offset_fc"], "charge a cycle at zero error beyond the pulses"),
            "SAMPLER_OFFSET_PS": (self.detector["threshold_ps"], "phase error where pd_late turns"),
            "COMPARATOR_OFFSET_V": (self.comparator_offset_v, "vc less the DAC level where cmp_out turns"),
        }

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


def measure_blocks(bench):
    """Line table at the corner temperature beside the pump, detector and DAC decks, two at a time."""
    def line_job():
        return line_table.measure(bench, [bench.temp])

    def block_job():
        bench.run("pump", blocks.pump_deck(bench))
        pump = blocks.read_pump(bench.folder)
        bench.run("detector", blocks.detector_deck(bench))
        cycles = blocks.cycle_charges(read_wrdata(bench.folder / "detector.txt"), bench.vdd)
        idle = blocks.pump_at(pump, "idle_on", blocks.RAMP_BAND, blocks.RAMP_VC)
        detector = blocks.fit_detector(cycles, idle)
        bench.run("dac", blocks.dac_deck(bench))
        levels, preset_ohm, offset, _ = blocks.read_dac(bench.folder, bench.vdd)
        return pump, detector, levels, preset_ohm, offset, blocks.read_loop_cap(bench.folder)

    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        lines = pool.submit(line_job)
        others = pool.submit(block_job)
        rows = lines.result()
        pump, detector, levels, preset_ohm, offset, cap = others.result()
    return Corner(bench.vdd, bench.temp, line_rows_to_table(rows), pump, detector, levels, preset_ohm,
                  offset, cap)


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

def run_many(jobs):
    """jobs: [(key, vvp, plusargs)] run two at a time; {key: Result or ModelError}."""
    results = {}

    def one(job):
        key, vvp, plusargs = job
        try:
            return key, run.simulate(vvp, **plusargs)
        except run.ModelError as error:
            return key, error

    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for key, result in pool.map(one, jobs):
            results[key] = result
    return results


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
        two = len(result.trace) >= metrics.HOLD_CYCLES and metrics.two_period_lock(ratio, result.error_ps)
        false_locks += two
        if cycle is None:
            failed.append(name)
            state = "on two periods" if two else ("calibration failed" if result.events.get("cal_fail") else "no lock")
            log(f"cold start at {name}: {state} within {COLD_CYCLES} cycles")
        if result.assertions:
            log(f"cold start at {name}: {len(result.assertions)} assertions, first: {result.assertions[0]}")
        if fref in FREQ_RANGE and duty == 0.5:
            worst = max(worst, COLD_CYCLES + 1 if cycle is None else cycle)
    return worst, false_locks, failed


def relock_plan(corner, built):
    """(fref, band, temp_change) of each relock case, from the band search at the corner."""
    cases = []
    changes = [step for step in (-TEMP_STEP, TEMP_STEP) if TEMP_RANGE[0] <= corner.temp + step <= TEMP_RANGE[1]]
    for nominal in FREQ_RANGE:
        found = run.simulate(built["model_bench"], scenario="search", fref=f"{nominal:.6g}", temp=f"{corner.temp:g}",
                             cycles=4000)
        if found.values.get("cal_fail", 1) or "band" not in found.values:
            log(f"relock at {nominal / 1e6:.0f} MHz: the band search fails at {corner.temp:g} C")
            cases.append((nominal, None, None))
            continue
        band = int(found.values["band"])
        fref = relock_reference(corner, band, nominal) or nominal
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
        if result.assertions:
            log(f"relock at {name}: {len(result.assertions)} assertions, first: {result.assertions[0]}")
    return worst


def bandwidth_points(corner):
    """(band, fref, vc) at both ends of each band's reach inside 250 to 500 MHz."""
    points = []
    for band in range(8):
        levels, delays = corner.line[(corner.temp, band)]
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


def bandwidth_jobs(built, corner, points):
    jobs = []
    for band, fref, vc in points:
        jobs.append((("bandwidth", band, fref), built["loop_bench"],
                     dict(fref=f"{fref:.6g}", temp=f"{corner.temp:g}", band=band, vc_start=f"{vc:.6f}", boost=1,
                          release_cycle=5, step_cycle=60, step_ps=BANDWIDTH_STEP_PS, cycles=BANDWIDTH_CYCLES)))
    return jobs


def judge_bandwidth(results):
    worst = 0.0
    for key, result in sorted(results.items()):
        _, band, fref = key
        name = f"band {band} at {fref / 1e6:.1f} MHz"
        if isinstance(result, Exception):
            raise run.ModelError(f"bandwidth run {name}: {result}")
        after = result.cycle > 60
        ratio = metrics.decay_ratio(result.error_ps[after])
        fraction = metrics.bandwidth_fraction(ratio)
        log(f"bandwidth {name} with boost: decay {ratio:.3f} a cycle, {fraction:.4f} of the reference")
        worst = max(worst, fraction)
    return worst


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60.0


def model_figures(bench, corner):
    """Tables for the relock bands at the other temperatures, then every run of the model."""
    first = run.build(bench.folder / "model_t0", corner.include("the block benches at this corner"))
    cases = relock_plan(corner, first)
    others = [corner.temp + step for step in (-TEMP_STEP, TEMP_STEP)
              if TEMP_RANGE[0] <= corner.temp + step <= TEMP_RANGE[1]]
    bands = sorted({band for _, band, _ in cases if band is not None})
    line = dict(corner.line)
    if bands and others:
        rows = line_table.measure(bench, others, bands=bands, name="line_others")
        line |= line_rows_to_table(rows)
    text = corner.include("the block benches at this corner", line)
    (bench.folder / "dll_tables.svh").write_text(text)
    built = run.build(bench.folder / "model", text)

    results = run_many(cold_jobs(built, corner.temp) + relock_jobs(built, corner, cases) +
                       bandwidth_jobs(built, corner, bandwidth_points(corner)))
    cold = {key: value for key, value in results.items() if key[0] == "cold"}
    relock = {key: value for key, value in results.items() if key[0] == "relock"}
    bandwidth = {key: value for key, value in results.items() if key[0] == "bandwidth"}
    cold_cycles, false_locks, failed = judge_cold(cold)
    return [
        ("relock_cycles", judge_relock(relock, cases)),
        ("cold_start_cycles", cold_cycles),
        ("false_locks", false_locks),
        ("bandwidth_fraction", judge_bandwidth(bandwidth)),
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
    up = blocks.pump_at(corner.pump, "up", 0, 0.9)
    dn = blocks.pump_at(corner.pump, "dn", 0, 0.9)
    log(f"static pump at band 0, vc 0.9 V: up {up:.1f} uA, down {dn:.1f} uA")


def main_model():
    try:
        bench = Bench()
        corner = measure_blocks(bench)
        describe(corner)
        figures = model_figures(bench, corner)
        figures.append(("cpu_minutes", cpu_minutes()))
        print_figures(figures)
    except (SpiceError, MeasError, run.ModelError, tables.TableError, metrics.MetricError, OSError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    return 0
