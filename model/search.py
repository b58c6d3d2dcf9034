"""Runs dll_ctrl's band search in Icarus against a line table and prints band, code and cal_fail.

python3 -m model.search --table FILE --fref HZ [--temp C] [--duty 0.5] [--vdd V]
"""

import argparse
import os
import sys
import tempfile

from model import run, tables

SEARCH_CYCLES = 4000


def search(table_path, fref, temp=None, duty=0.5, vdd=None, folder=None):
    """(band, code, cal_fail) of the band search at this reference, from the table alone."""
    line = tables.read_line_table(table_path)
    temps = sorted({key[0] for key in line})
    if temp is None:
        if len(temps) != 1:
            raise tables.TableError(f"the table holds {len(temps)} temperatures, so give --temp")
        temp = temps[0]
    if not temps[0] <= temp <= temps[-1]:
        raise tables.TableError(f"{temp:g} C lies outside the table's {temps[0]:g} to {temps[-1]:g} C")
    if not 100e6 <= fref <= 1e9:
        raise tables.TableError(f"reference {fref:g} Hz is not a plausible reference")
    if not 0.3 <= duty <= 0.7:
        raise tables.TableError(f"duty {duty:g} is out of range")
    text = tables.render(line, vdd, f"{os.path.basename(table_path)}, for the band search alone")
    with tempfile.TemporaryDirectory() as scratch:
        built = run.build(folder or scratch, text)
        result = run.simulate(built["model_bench"], scenario="search", fref=f"{fref:.6g}", duty=f"{duty:.6g}",
                              temp=f"{temp:.6g}", cycles=SEARCH_CYCLES)
    missing = {"band", "code", "cal_fail"} - set(result.values)
    if missing:
        raise run.ModelError(f"the search printed no {', '.join(sorted(missing))}")
    if result.assertions:
        raise run.ModelError(f"model assertions during the search: {result.assertions[0]}")
    return int(result.values["band"]), int(result.values["code"]), int(result.values["cal_fail"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model.search", description=__doc__.splitlines()[0])
    parser.add_argument("--table", required=True, help="CSV from model.line_table")
    parser.add_argument("--fref", required=True, type=float, help="reference frequency in Hz")
    parser.add_argument("--temp", type=float, help="temperature in C (default: the table's only one)")
    parser.add_argument("--duty", type=float, default=0.5, help="reference duty (default 0.5)")
    parser.add_argument("--vdd", type=float, help="supply for the DAC levels (default: $SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    try:
        vdd = args.vdd
        if vdd is None:
            try:
                vdd = float(os.environ.get("SIGNOFF_VDD", ""))
            except ValueError:
                vdd = float("nan")
        if not 1.5 <= vdd <= 2.0:
            raise tables.TableError("no supply: give --vdd or run under a bench that sets SIGNOFF_VDD")
        band, code, cal_fail = search(args.table, args.fref, args.temp, args.duty, vdd)
    except (tables.TableError, run.ModelError, OSError) as error:
        print(f"model.search: error: {error}", file=sys.stderr)
        return 1
    print(f"band = {band}")
    print(f"code = {code}")
    print(f"cal_fail = {cal_fail}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
