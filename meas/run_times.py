"""Minutes of each bench run in a sign-off run folder, as a Markdown table.

A run's time is from its first command file (*.log.cmd) to the last file written in its folder.
signoff starts one run a core, and every run here is one ngspice or Icarus process at a time
except where a bench script starts two, so these minutes are close to each run's CPU minutes.
"""

import glob
import os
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


def add_runs(table, group, spec):
    """Every spec/BENCH/RUN folder under spec into table[(group, BENCH)][RUN]."""
    for bench in sorted(os.listdir(spec)):
        path = os.path.join(spec, bench)
        if os.path.isdir(path):
            for run in sorted(os.listdir(path)):
                if os.path.isdir(os.path.join(path, run)):
                    table.setdefault((group, bench), {})[run] = run_minutes(os.path.join(path, run))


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
    lines = ["| run of | bench | runs | minutes a run, each | minutes in all |", "|---|---|---|---|---|"]
    total = 0.0
    for (group, bench), runs in sorted(table.items()):
        each = ", ".join(f"{name} {minutes:.1f}" for name, minutes in sorted(runs.items()))
        subtotal = sum(runs.values())
        total += subtotal
        lines.append(f"| {group} | {bench} | {len(runs)} | {each} | {subtotal:.1f} |")
    lines.append(f"| all | | {sum(len(runs) for runs in table.values())} | | {total:.1f} |")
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
