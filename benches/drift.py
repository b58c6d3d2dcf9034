#!/usr/bin/env python3
"""Drift bench: lock vc at -40, 27 and 125 C on the band that the search keeps at 27 C."""
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from meas.drift import FREQUENCIES, SEARCH_TEMP, TEMPERATURES, search_file  # noqa: E402


def step(command, run_dir, output=None):
    """Run one tool from the project's root and stop the bench when it fails."""
    print(f"drift: {' '.join(command[2:])}", file=sys.stderr)
    with open(output, "w") if output else open(os.devnull, "w") as handle:
        result = subprocess.run(command, cwd=ROOT, stdout=handle)
    if result.returncode != 0:
        sys.exit(f"drift: {command[2]} failed (exit {result.returncode}) in {run_dir}")


def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    table = run_dir / "line_table.csv"

    # line delay at the corner's process and supply, at the three temperatures
    command = [sys.executable, "-m", "model.line_table", "--out", str(table)]
    for temp in TEMPERATURES:
        command += ["--temp", f"{temp:g}"]
    step(command, run_dir)

    # band kept by the search at 27 C
    for fref in FREQUENCIES:
        step([sys.executable, "-m", "model.search", "--table", str(table), "--fref", f"{fref:g}",
              "--temp", f"{SEARCH_TEMP:g}"], run_dir, run_dir / search_file(fref))

    measured = subprocess.run([sys.executable, "-m", "meas.drift", str(run_dir)], cwd=ROOT)
    sys.exit(measured.returncode)


if __name__ == "__main__":
    main()
