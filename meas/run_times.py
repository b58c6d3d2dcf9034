"""Minutes of each bench run in a sign-off run folder, as a Markdown table.

A run's time is from its first command file (*.log.cmd) to the last file written in its folder.
Its CPU minutes are those that the bench's script reports in command.log, where it does: the model
and agreement benches print cpu_minutes, and the other scripts a line "... used N CPU minutes".
Deck benches report none, and their wall minutes stand for their CPU on a core of their own.
"""

import glob
import os
import re
import sys

from meas.edges import MeasError


def run_minutes(folder):
    """Minutes from the earliest *.log.cmd to the newest file of one run folder."""
    try:
        names = os.listdir(folder)
    except OSError as error:
        raise MeasError(f"{folder}: {error.strerror}") from None
    starts = [os.path.getmtime(os.path.join(folder, name)) for name in names if name.endswith(".log.cmd")]
    if not starts:
        raise MeasError(f"{folder}: no command file (*.log.cmd), so the run never started here")
    ends = [os.path.getmtime(os.path.join(folder, name)) for name in names
            if os.path.isfile(os.path.join(folder, name))]
    return (max(ends) - min(starts)) / 60.0


CPU_FIGURE = re.compile(r"^cpu_minutes = (\S+)\s*$", re.M)
CPU_LINE = re.compile(r"\bused (\S+) CPU minutes\b")


def run_cpu(folder):
    """CPU minutes that the run's script reported in command.log, or None when it reported none.
    cpu_minutes counts the script and all its children, so it wins over the per-step lines."""
    path = os.path.join(folder, "command.log")
    if not os.path.isfile(path):
        return None
    with open(path, errors="replace") as handle:
        text = handle.read()
    figures = CPU_FIGURE.findall(text)
    found = figures[-1:] if figures else CPU_LINE.findall(text)
    if not found:
        return None
    try:
        values = [float(value) for value in found]
    except ValueError:
        raise MeasError(f"{path}: CPU minutes {found} are not numbers") from None
    if any(not value >= 0 for value in values):
        raise MeasError(f"{path}: CPU minutes {found} are not positive")
    return sum(values)


def add_runs(table, group, spec):
    """Every spec/BENCH/RUN folder under spec into table[(group, BENCH)][RUN] as (minutes, CPU
    minutes or None)."""
    for bench in sorted(os.listdir(spec)):
        path = os.path.join(spec, bench)
        if os.path.isdir(path):
            for run in sorted(os.listdir(path)):
                folder = os.path.join(path, run)
                if os.path.isdir(folder):
                    table.setdefault((group, bench), {})[run] = (run_minutes(folder), run_cpu(folder))


def collect(root):
    """{(group, bench): {run: minutes}} for root/spec/BENCH/RUN and root/faults/NAME/*/spec/BENCH/RUN."""
    table = {}
    spec = os.path.join(root, "spec")
    if not os.path.isdir(spec):
        raise MeasError(f"{root}: no spec folder, so no bench ran")
    add_runs(table, "spec", spec)

    # A fault's own folder logs its patch and its nested sign-off run as a whole, so only the
    # runs of that nested run's spec folder count.
    faults = os.path.join(root, "faults")
    if os.path.isdir(faults):
        for fault in sorted(os.listdir(faults)):
            for nested in sorted(glob.glob(os.path.join(faults, fault, "*", "spec"))):
                add_runs(table, f"fault {fault}", nested)
    if not table:
        raise MeasError(f"{root}: no bench run found")
    return table


def markdown(table):
    """One row a bench: each run's minutes, with its CPU minutes in parentheses where reported,
    and the bench's sums. A CPU sum covers only the runs that reported their CPU."""
    lines = ["| run of | bench | runs | minutes a run, each (CPU) | minutes in all | CPU minutes reported |",
             "|---|---|---|---|---|---|"]
    total = cpu_total = 0.0
    for (group, bench), runs in sorted(table.items()):
        each = ", ".join(f"{name} {minutes:.1f}" + (f" ({cpu:.1f})" if cpu is not None else "")
                         for name, (minutes, cpu) in sorted(runs.items()))
        subtotal = sum(minutes for minutes, _ in runs.values())
        cpus = [cpu for _, cpu in runs.values() if cpu is not None]
        total += subtotal
        cpu_total += sum(cpus)
        reported = f"{sum(cpus):.1f} ({len(cpus)} run{'s' if len(cpus) > 1 else ''})" if cpus else ""
        lines.append(f"| {group} | {bench} | {len(runs)} | {each} | {subtotal:.1f} | {reported} |")
    lines.append(f"| all | | {sum(len(runs) for runs in table.values())} | | {total:.1f} | {cpu_total:.1f} |")
    return "\n".join(lines)


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 1:
        print("usage: python3 -m meas.run_times build/signoff/dll", file=sys.stderr)
        return 1
    try:
        print(markdown(collect(args[0])))
    except MeasError as error:
        print(f"run_times: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
