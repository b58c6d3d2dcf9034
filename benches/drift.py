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


def table_rows(temps, bands, falling=True):
    """Line table rows, one deck a temperature and band, each shared with the model bench where it
    runs the same band at its own corner's temperature. Without falling, a band whose delay does
    not fall over its whole range is kept."""
    print(f"drift: line table of bands {', '.join(map(str, bands))} at {', '.join(f'{temp:g}' for temp in temps)} C",
          file=sys.stderr)
    try:
        return line_by_band(SharedBench(), temps, bands, falling=falling)
    except (SpiceError, MeasError, OSError) as error:
        sys.exit(f"drift: line table failed: {error}")


def search(fref, table, measured, run_dir):
    """The band that the search keeps at fref on the table of the measured bands, or None when it
    reads a band that the table lacks or stops on one."""
    output = run_dir / search_file(fref)
    print(f"drift: model.search --fref {fref:g} on bands 0 to {max(measured)}", file=sys.stderr)
    done = subprocess.run([sys.executable, "-m", "model.search", "--table", str(table), "--fref", f"{fref:g}",
                           "--temp", f"{SEARCH_TEMP:g}"], cwd=ROOT, capture_output=True, text=True)
    output.write_text(done.stdout)
    if done.returncode != 0 and "has no line table" in done.stderr:
        return None
    if done.returncode != 0:
        sys.exit(f"drift: model.search failed (exit {done.returncode}) in {run_dir}: {done.stderr.strip()}")
    try:
        band, cal_fail = read_search(output)
    except MeasError as error:
        sys.exit(f"drift: {error}")
    if cal_fail:
        sys.exit(f"drift: the band search at {fref / 1e6:.0f} MHz and {SEARCH_TEMP:g} C failed calibration")
    return band if band in measured else None


def kept_bands(run_dir):
    """The bands that the searches keep at 27 C, with the table written as far as they reach.
    The searches read the bands upward from band 0, so the table grows one band at a time, and a
    search that has kept a band it was given is not run again."""
    table = run_dir / TABLES[0]
    kept = {}
    rows = []
    for band in range(line_table.BANDS):
        rows += table_rows([SEARCH_TEMP], [band])
        line_table.write_table(table, rows)
        for fref in FREQUENCIES:
            if fref not in kept:
                found = search(fref, table, range(band + 1), run_dir)
                if found is not None:
                    kept[fref] = found
        if len(kept) == len(FREQUENCIES):
            return set(kept.values())
    sys.exit("drift: the band search reached past the bands of the table")


def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    bands = kept_bands(run_dir)

    # the kept bands at both ends of the temperature range
    # meas.drift checks the slope around each lock point, so a flat end of a band is kept here
    ends = table_rows([temp for temp in TEMPERATURES if temp != SEARCH_TEMP], sorted(bands), falling=False)
    line_table.write_table(run_dir / TABLES[1], ends)

    result = subprocess.run([sys.executable, "-m", "meas.drift", str(run_dir)], cwd=ROOT)
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"drift: used {sum(use.ru_utime + use.ru_stime for use in used) / 60:.1f} CPU minutes", file=sys.stderr)
    sys.exit(result.returncode)


if __name__ == "__main__":
    main()
