"""Phase error, hold, duty and power from the closed-loop transient."""

import csv
import os

import numpy as np

from meas.edges import MeasError, column, crossings, duty_cycles, mean_over, read_wrdata, run

PHASES = 16
MIN_REFERENCE_EDGES = 40
AVERAGE_CYCLES = 20
HOLD_LIMIT = 15e-12


def phase_errors(reference, last_phase, period):
    """Error of the nearest phase[15] rising edge to each reference edge, positive when late."""
    errors = []
    for edge in reference:
        near = last_phase[np.abs(last_phase - edge) <= period / 2]
        if not len(near):
            raise MeasError(f"no phase15 edge within T/2 of the reference edge at {edge * 1e9:.3f} ns")
        errors.append(near[np.argmin(np.abs(near - edge))] - edge)
    return np.array(errors)


def spacing_errors(edge_times_by_phase, period):
    """Adjacent spacing errors against T/16 for phases 0..15 and the worst magnitude.

    Each cycle starts at a phase0 edge and takes, for every later phase, its first edge after
    the previous phase's one. The step from phase15 to the next phase0 is left out.
    """
    if len(edge_times_by_phase) != PHASES:
        raise MeasError(f"need edges of {PHASES} phases, got {len(edge_times_by_phase)}")
    edges = [np.atleast_1d(np.asarray(times, dtype=float)) for times in edge_times_by_phase]
    chains = []
    for start in edges[0]:
        chain = [start]
        for times in edges[1:]:
            later = times[times >= chain[-1]]
            if not len(later):
                break
            chain.append(later[0])
        if len(chain) == PHASES and chain[-1] - chain[0] < period:
            chains.append(chain)
    if not chains:
        raise MeasError("no cycle with an edge on every phase within one period")
    spacing = np.diff(np.array(chains), axis=1).mean(axis=0)
    errors = spacing - period / PHASES
    return errors, float(np.max(np.abs(errors)))


def measure(folder):
    path = os.path.join(folder, "loop.txt")
    data = read_wrdata(path)
    t = data["time"]
    vdd = column(data, "vdd", path)
    threshold = np.median(vdd) / 2
    if threshold <= 0:
        raise MeasError(f"{path}: vdd column is not a positive supply")

    releases = crossings(t, column(data, "preset", path), threshold, rising=False)
    if not len(releases):
        raise MeasError(f"{path}: preset never falls")
    release = releases[-1]

    # reference edges with a whole +-T/2 window after release
    reference = crossings(t, column(data, "ref_buf", path), threshold, rising=True)
    reference = reference[reference > release]
    if len(reference) < 2:
        raise MeasError(f"{path}: {len(reference)} reference edges after release")
    period = np.median(np.diff(reference))
    complete = reference[reference + period / 2 <= t[-1]]
    if len(complete) < MIN_REFERENCE_EDGES:
        raise MeasError(f"{path}: {len(complete)} reference edges after release, "
                        f"need {MIN_REFERENCE_EDGES}")

    last_phase = crossings(t, column(data, f"phase{PHASES - 1}", path), threshold, rising=True)
    errors = phase_errors(complete, last_phase, period)
    held = 0
    for error in errors[::-1]:
        if abs(error) > HOLD_LIMIT:
            break
        held += 1

    # A phase that stops toggling would otherwise be judged on old cycles.
    duties = []
    for phase in range(PHASES):
        wave = column(data, f"phase{phase}", path)
        rises = crossings(t, wave, threshold, rising=True)
        if not len(rises) or t[-1] - rises[-1] > 1.5 * period:
            raise MeasError(f"{path}: phase{phase} stops toggling before the end of the record")
        cycles = duty_cycles(t, wave, threshold)
        if len(cycles) < AVERAGE_CYCLES:
            raise MeasError(f"{path}: phase{phase} has {len(cycles)} whole cycles, "
                            f"need {AVERAGE_CYCLES}")
        duties.append(cycles[-AVERAGE_CYCLES:].mean())

    power = column(data, "ivdd", path) * vdd
    window = reference[-(AVERAGE_CYCLES + 1)], reference[-1]
    power_mean = mean_over(t, power, *window)
    if power_mean <= 0:
        raise MeasError(f"{path}: mean ivdd*vdd is not positive, ivdd must be the current drawn")

    with open(os.path.join(folder, "loop_errors.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cycle", "time_ns", "error_ps"])
        for cycle, (edge, error) in enumerate(zip(complete, errors)):
            writer.writerow([cycle, f"{edge * 1e9:.4f}", f"{error * 1e12:.3f}"])

    return [
        ("start_error_ps", abs(errors[0]) * 1e12),
        ("phase_error_ps", abs(errors[-AVERAGE_CYCLES:].mean()) * 1e12),
        ("held_cycles", held),
        ("duty_min_pct", min(duties) * 100),
        ("duty_max_pct", max(duties) * 100),
        ("power_mw", power_mean * 1e3),
    ]


def main(argv=None):
    return run(measure, "meas.loop", argv)


if __name__ == "__main__":
    raise SystemExit(main())
