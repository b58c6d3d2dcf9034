"""Phase spacing of the buffered phases at one period of line delay, from the spacing bench."""

import math
import os
import re
import sys

import numpy as np

from meas.edges import MeasError, column, crossings, read_text, read_wrdata, run

PHASES = 16
LOG_AGREEMENT = 0.5e-12
MAX_CHANGE = 10e-12
TOLERANCE = 15e-12


def parse_search(path):
    """Period, reads and end of the search log that benches/spacing.ctl writes."""
    lines = [line.split() for line in read_text(path).splitlines() if line.strip()]

    period = None
    reads = []
    done = None
    for number, fields in enumerate(lines, 1):
        try:
            if fields[0] == "period" and len(fields) == 2:
                period = float(fields[1])
            elif fields[0] == "read" and len(fields) == 6:
                reads.append(dict(zip(("read", "band", "vc", "time", "delay"), map(float, fields[1:]))))
            elif fields[0] == "done" and len(fields) == 5:
                done = dict(zip(("band", "vc", "time", "delay"), map(float, fields[1:])))
            elif fields[0] == "fail":
                raise MeasError(f"{path}: search failed: {' '.join(fields[1:])}")
            else:
                raise MeasError(f"{path}:{number}: unknown line {' '.join(fields)!r}")
        except ValueError:
            raise MeasError(f"{path}:{number}: non-numeric field in {' '.join(fields)!r}") from None

    if period is None or not (math.isfinite(period) and period > 0):
        raise MeasError(f"{path}: no period line")
    if done is None:
        raise MeasError(f"{path}: the search did not finish")
    if not reads or reads[-1]["time"] != done["time"]:
        raise MeasError(f"{path}: the last read is not the one the search ended on")
    return {"period": period, "reads": reads, "done": done}


def edges_of(data, source):
    """Rising edges of ref_buf and of every phase, at half the supply."""
    threshold = np.median(column(data, "vdd", source)) / 2
    if not threshold > 0:
        raise MeasError(f"{source}: vdd column is not a positive supply")
    t = data["time"]
    reference = crossings(t, column(data, "ref_buf", source), threshold, rising=True)
    phases = [crossings(t, column(data, f"phase{phase}", source), threshold, rising=True)
              for phase in range(PHASES)]
    return reference, phases


def cycle_at(reference, phases, launch, period, source="input"):
    """Line delay and adjacent spacing errors of the edge launched at the ref_buf edge at launch,
    followed through phase0 .. phase15, each phase's first rising edge after the one before."""
    near = reference[np.abs(reference - launch) <= 0.01 * period]
    if len(near) != 1:
        raise MeasError(f"{source}: no ref_buf edge at {launch * 1e9:.4f} ns")
    chain = [near[0]]
    for phase, times in enumerate(phases):
        later = times[times > chain[-1]]
        if not len(later):
            raise MeasError(f"{source}: the record ends before phase{phase} of the edge at {launch * 1e9:.4f} ns")
        chain.append(later[0])
    if chain[1] - chain[0] > period / 2:
        raise MeasError(f"{source}: phase0 is more than half a period after ref_buf at {launch * 1e9:.4f} ns")
    delay = chain[-1] - chain[0]
    return delay, np.diff(chain[1:]) - period / PHASES


def measure(folder):
    search = parse_search(os.path.join(folder, "search.log"))
    period = search["period"]
    path = os.path.join(folder, "spacing.txt")
    reference, phases = edges_of(read_wrdata(path), path)

    # the last read and the adjacent one before it
    if len(search["reads"]) < 2:
        raise MeasError(f"{path}: the search ended after {len(search['reads'])} read")
    before, after = search["reads"][-2:]
    if abs(after["time"] - before["time"] - period) > 0.01 * period:
        raise MeasError(f"{path}: the last two reads are not adjacent cycles")
    cycles = []
    for read in (before, after):
        delay, errors = cycle_at(reference, phases, read["time"], period, path)
        if abs(delay - read["delay"]) > LOG_AGREEMENT:
            raise MeasError(f"{path}: delay {delay * 1e12:.2f} ps at {read['time'] * 1e9:.3f} ns "
                            f"differs from the search's {read['delay'] * 1e12:.2f} ps")
        cycles.append((delay, errors))
    (delay_before, errors_before), (delay_after, errors_after) = cycles
    change = delay_after - delay_before
    if abs(change) > MAX_CHANGE:
        raise MeasError(f"{path}: the delay moves {change * 1e12:.2f} ps in the final cycle, "
                        f"more than {MAX_CHANGE * 1e12:.0f} ps")

    # spacings at one period: between two cycles that straddle it, or scaled from the last cycle
    if (delay_before - period) * (delay_after - period) <= 0 and change != 0:
        weight = (period - delay_before) / change
        errors = errors_before + weight * (errors_after - errors_before)
        scaled = 0
    elif abs(delay_after - period) <= TOLERANCE:
        # The line's delay and spacings carry a small pattern that repeats every two cycles, so
        # both cycles are scaled and averaged.
        scaled_errors = [(errors + period / PHASES) * period / delay - period / PHASES
                         for delay, errors in cycles]
        errors = (scaled_errors[0] + scaled_errors[1]) / 2
        scaled = 1
    else:
        raise MeasError(f"{path}: the final cycle's delay is {(delay_after - period) * 1e12:.2f} ps from "
                        f"one period and does not cross it")

    figures = [
        ("error_max_ps", float(np.max(np.abs(errors))) * 1e12),
        ("delay_error_ps", (delay_after - period) * 1e12),
        ("delay_change_ps", change * 1e12),
        ("scaled", scaled),
        ("vc_v", after["vc"]),
        ("band", int(after["band"])),
        ("search_reads", len(search["reads"])),
    ]
    figures += [(f"step{index}_ps", value * 1e12) for index, value in enumerate(errors)]
    return figures


# Summary of a mismatch run

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def read_figures(path):
    figures = {}
    with open(path, encoding="utf-8", errors="replace") as handle:
        for line in handle:
            match = FIGURE.match(line)
            if match:
                try:
                    figures[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise MeasError(f"{path}: figure {match.group(1)} is not a number") from None
    return figures


def summarise(folders):
    """Worst error, its sample, and the spread of every step over the samples of a mismatch run."""
    steps = []
    worst = []
    failed = []
    for folder in folders:
        path = os.path.join(folder, "command.log")
        if not os.path.exists(path):
            failed.append(f"{folder}: no command.log")
            continue
        figures = read_figures(path)
        names = [f"step{index}_ps" for index in range(PHASES - 1)]
        if "error_max_ps" not in figures or any(name not in figures for name in names):
            failed.append(f"{folder}: no spacing figures")
            continue
        worst.append((figures["error_max_ps"], os.path.basename(os.path.normpath(folder))))
        steps.append([figures[name] for name in names])
    if len(steps) < 2:
        raise MeasError(f"fewer than two measured samples ({len(steps)})")
    steps = np.array(steps)
    sigma = steps.std(axis=0, ddof=1)
    mean = steps.mean(axis=0)
    value, sample = max(worst)
    lines = [
        f"samples = {len(steps)}",
        f"failed_samples = {len(failed)}",
        f"error_max_ps = {value:.3f}",
        f"worst_sample = {sample}",
        f"step_sigma_max_ps = {sigma.max():.3f}",
        f"step_mean_max_ps = {np.abs(mean).max():.3f}",
    ]
    return lines, failed


def summary_main(argv):
    if len(argv) != 1 or not os.path.isdir(argv[0]):
        print("meas.spacing: error: summary needs the bench folder of a sample run", file=sys.stderr)
        return 1
    folders = sorted(os.path.join(argv[0], name) for name in os.listdir(argv[0])
                     if "_sample_" in name and os.path.isdir(os.path.join(argv[0], name)))
    try:
        lines, failed = summarise(folders)
    except (MeasError, OSError) as error:
        print(f"meas.spacing: error: {error}", file=sys.stderr)
        return 1
    for reason in failed:
        print(f"meas.spacing: sample without figures: {reason}", file=sys.stderr)
    print("\n".join(lines))
    return 0


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if args and args[0] == "summary":
        return summary_main(args[1:])
    return run(measure, "meas.spacing", args)


if __name__ == "__main__":
    raise SystemExit(main())
