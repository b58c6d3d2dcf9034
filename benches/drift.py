#!/usr/bin/env python3
"""Drift bench: lock vc at -40, 27 and 125 C on the band that the search keeps at 27 C."""
import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from meas.drift import FREQUENCIES, SEARCH_TEMP, TABLES, TEMPERATURES, read_search, search_file  # noqa: E402
from meas.edges import MeasError  # noqa: E402
from model import line_table  # noqa: E402
from model.bench import SharedBench, line_by_band  # noqa: E402
from model.spice import SpiceError  # noqa: E402


def step(command, run_dir, output=None):
    """Run one tool from the project's root and stop the bench when it fails."""
    print(f"drift: {' '.join(command[2:])}", file=sys.stderr)
    with open(output, "w") if output else open(os.devnull, "w") as handle:
        result = subprocess.run(command, cwd=ROOT, stdout=handle)
    if result.returncode != 0:
        sys.exit(f"drift: {command[2]} failed (exit {result.returncode}) in {run_dir}")


def tables(path, temps, bands, falling=True):
    """A line table written to path, one deck a temperature and band, each shared with the model
    bench where it runs the same band at its own corner's temperature. Without falling, a band
    whose delay does not fall over its whole range is kept."""
    print(f"drift: line table of bands {', '.join(map(str, bands))} at {', '.join(f'{temp:g}' for temp in temps)} C",
          file=sys.stderr)
    try:
        line_table.write_table(path, line_by_band(SharedBench(), temps, bands, falling=falling))
    except (SpiceError, MeasError, OSError) as error:
        sys.exit(f"drift: line table failed: {error}")


def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    table = run_dir / TABLES[0]

    # every band at 27 C, and the band that the search keeps there
    tables(table, [SEARCH_TEMP], range(line_table.BANDS))
    bands = set()
    for fref in FREQUENCIES:
        output = run_dir / search_file(fref)
        step([sys.executable, "-m", "model.search", "--table", str(table), "--fref", f"{fref:g}",
              "--temp", f"{SEARCH_TEMP:g}"], run_dir, output)
        try:
            band, cal_fail = read_search(output)
        except MeasError as error:
            sys.exit(f"drift: {error}")
        if cal_fail:
            sys.exit(f"drift: the band search at {fref / 1e6:.0f} MHz and {SEARCH_TEMP:g} C failed calibration")
        bands.add(band)

    # the kept bands at both ends of the temperature range
    # meas.drift checks the slope around each lock point, so a flat end of a band is kept here
    tables(run_dir / TABLES[1], [temp for temp in TEMPERATURES if temp != SEARCH_TEMP], sorted(bands), falling=False)

    measured = subprocess.run([sys.executable, "-m", "meas.drift", str(run_dir)], cwd=ROOT)
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"drift: used {sum(use.ru_utime + use.ru_stime for use in used) / 60:.1f} CPU minutes", file=sys.stderr)
    sys.exit(measured.returncode)


if __name__ == "__main__":
    main()
