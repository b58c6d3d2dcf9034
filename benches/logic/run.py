#!/usr/bin/env python3
"""Logic bench: builds and runs the self-checking bench and the reset test in Icarus."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent

RTL = ["rtl/dll_sync.sv", "rtl/dll_sar.sv", "rtl/dll_ctrl.sv"]
MODEL = ["model/dll_analog.sv", "model/dll_model.sv"]
BENCH = ["benches/logic/logic_tb.sv"]
RESET = ["benches/logic/reset_tb.sv"]

# The model's tables of each corner, at the corner's temperature. The typical corner runs every
# case, the others the search cases.
CORNERS = [("tt", 27.0, "all"), ("ss", 125.0, "search"), ("ff", -40.0, "search")]
TABLES = "tests/cases/model/{corner}/dll_tables.svh"
RESET_SETTINGS = 3
RESET_SAMPLES = 3

# Cases that fail on the present model tables for a cause that lies outside the reference range,
# each with its reason and its row on signoff/pending. They run and print as any other case, but
# their checks stay out of failures. A listed case that passes or does not run stops the bench, so
# that the list never outlives its cause.
MISSES = {
    "tt_band7_reread_code20": "94.9 MHz, below the 250 MHz range, where band 7 reads 0.66 of the period at "
                              "code 26, under the coarse window (model_tables_refresh)",
    "ff_band7_reread_code20": "124.0 MHz, below the 250 MHz range, where band 7 reads 0.64 of the period at "
                              "code 26, under the coarse window (model_tables_refresh)",
}

CASE_LINE = re.compile(r"^case (\S+) (pass|fail)$")
CHECK_LINE = re.compile(r"^  (\S+): check failed: ")
FIGURE_LINE = re.compile(r"^(\w+) = (-?\d+)$")


class BenchError(Exception):
    pass


def figures(text):
    """Integer figures printed as 'name = N', each name once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            name = match.group(1)
            if name in found:
                raise BenchError(f"figure {name} printed twice")
            found[name] = int(match.group(2))
    return found


def bench_result(text):
    """Failed checks and the names of the cases run, from one run of the self-checking bench."""
    values = figures(text)
    for name in ("failures", "cases"):
        if name not in values:
            raise BenchError(f"bench log has no '{name} =' line")
    outcomes = []
    for line in text.splitlines():
        if line.startswith("case "):
            match = CASE_LINE.match(line.strip())
            if not match:
                raise BenchError(f"unreadable case line: {line.strip()}")
            outcomes.append(match.groups())
    names = [name for name, _ in outcomes]
    if len(set(names)) != len(names):
        raise BenchError("a case name is printed twice")
    if len(outcomes) != values["cases"]:
        raise BenchError(f"{len(outcomes)} case lines but cases = {values['cases']}")
    failed = sum(1 for _, outcome in outcomes if outcome == "fail")
    if values["failures"] < failed or (failed == 0) != (values["failures"] == 0):
        raise BenchError(f"{failed} failed cases but failures = {values['failures']}")
    return values["failures"], names


def case_checks(text):
    """Failed checks of each case, from the bench's 'check failed' lines."""
    counts = {}
    for line in text.splitlines():
        match = CHECK_LINE.match(line)
        if match:
            counts[match.group(1)] = counts.get(match.group(1), 0) + 1
    return counts


def without_misses(failures, names, text, misses):
    """Failed checks less those of the listed misses, and the listed cases that failed. A listed
    case that was run and passed is an error; one that this run does not hold is left alone."""
    counts = case_checks(text)
    missed = []
    for name in misses:
        if name not in names:
            continue
        if not counts.get(name):
            raise BenchError(f"listed miss {name} passes; take it off MISSES and its row off pending")
        missed.append(name)
        failures -= counts[name]
    if failures < 0:
        raise BenchError("the listed misses hold more failed checks than failures counts")
    return failures, missed


def combined(results):
    """Failed checks and cases over several runs, whose case names must all differ."""
    names = [name for _, run_names in results for name in run_names]
    if not results or len(set(names)) != len(names):
        raise BenchError("no bench runs, or a case name appears in two runs")
    return sum(failures for failures, _ in results), len(names)


def reset_result(texts):
    """Unknown output bits summed over the reset test's settings."""
    if len(texts) != RESET_SETTINGS:
        raise BenchError(f"{len(texts)} reset runs, expected {RESET_SETTINGS}")
    total = 0
    for index, text in enumerate(texts):
        values = figures(text)
        if values.get("reset_samples") != RESET_SAMPLES or "reset_unknowns" not in values:
            raise BenchError(f"reset setting {index} did not report {RESET_SAMPLES} samples")
        if values["reset_unknowns"] < 0:
            raise BenchError(f"reset setting {index} reports a negative count")
        total += values["reset_unknowns"]
    return total


def run(command, log, root):
    result = subprocess.run(command, cwd=root, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} failed (exit {result.returncode}); see {log}")
    return result.stdout


def compile_bench(sources, includes, target, log, root):
    command = ["iverilog", "-g2012", "-Wall", "-o", str(target)]
    command += [f"-I{path}" for path in includes]
    command += sources
    run(command, log, root)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/logic/run"))
    parser.add_argument("--root", default=str(ROOT), help="project tree to build from")
    args = parser.parse_args()
    root = Path(args.root).resolve()
    out = Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)

    try:
        tables = [TABLES.format(corner=corner) for corner, _, _ in CORNERS]
        for path in RTL + MODEL + BENCH + RESET + tables:
            if not (root / path).exists():
                raise BenchError(f"missing {path}")

        compile_bench(RESET + RTL, [], out / "reset.vvp", out / "reset_build.log", root)
        reset_texts = []
        for setting in range(RESET_SETTINGS):
            reset_texts.append(run(["vvp", "-n", str(out / "reset.vvp"), f"+setting={setting}"],
                                   out / f"reset_{setting}.log", root))
        unknowns = reset_result(reset_texts)

        results = []
        missed = []
        for corner, temp, cases in CORNERS:
            include = str(Path(TABLES.format(corner=corner)).parent)
            target = out / f"logic_{corner}.vvp"
            compile_bench(BENCH + MODEL + RTL, [include], target, out / f"logic_{corner}_build.log", root)
            text = run(["vvp", "-n", str(target), f"+corner={corner}", f"+temp={temp:g}", f"+cases={cases}"],
                       out / f"logic_{corner}.log", root)
            for line in text.splitlines():
                if line.startswith("case ") or line.startswith("  "):
                    print(line)
            failures, names = bench_result(text)
            failures, found = without_misses(failures, names, text, MISSES)
            results.append((failures, names))
            missed += found
        failures, cases = combined(results)
        absent = sorted(set(MISSES) - {name for _, names in results for name in names})
        if absent:
            raise BenchError(f"listed misses not run: {', '.join(absent)}")
    except BenchError as error:
        sys.exit(f"logic: {error}")

    for name in missed:
        print(f"listed miss {name}: {MISSES[name]}")
    print(f"failures = {failures}")
    print(f"listed_misses = {len(missed)}")
    print(f"cases = {cases}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    main()
