"""Comparator and SAR code against the ideal ratiometric code."""

import os

import numpy as np

from meas.edges import MeasError, read_table, run

CODES = 64


def measure(folder):
    path = os.path.join(folder, "cmp.txt")
    table = read_table(path, ["vc_v", "code", "vdd_v"])
    code, vc, vdd = table["code"], table["vc_v"], table["vdd_v"]

    if np.any(np.abs(code - np.round(code)) > 1e-9):
        raise MeasError(f"{path}: non-integer code")
    if np.any((code < 0) | (code > CODES - 1)):
        raise MeasError(f"{path}: code outside 0..{CODES - 1}")
    if np.any(vdd <= 0):
        raise MeasError(f"{path}: vdd_v must be positive")

    # small guard so that a vc exactly on a code edge is not floored one code low
    ideal = np.clip(np.floor(CODES * vc / vdd + 1e-9), 0, CODES - 1)
    return [
        ("code_error_max", int(np.max(np.abs(np.round(code) - ideal)))),
        ("points", len(code)),
    ]


def main(argv=None):
    return run(measure, "meas.sar", argv)


if __name__ == "__main__":
    raise SystemExit(main())
