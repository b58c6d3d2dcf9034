"""Tuning-curve and lock-transient plots from the line and loop run folders."""

import argparse
import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from meas.edges import MeasError, column, read_wrdata  # noqa: E402

SIZE = (8, 5)
DPI = 100


def read_csv(path, columns):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except FileNotFoundError:
        raise MeasError(f"{path}: file not found") from None
    if not rows:
        raise MeasError(f"{path}: no rows")
    missing = [name for name in columns if name not in rows[0]]
    if missing:
        raise MeasError(f"{path}: missing column {', '.join(missing)}")
    try:
        return {name: np.array([float(row[name]) for row in rows]) for name in columns}
    except (TypeError, ValueError):
        raise MeasError(f"{path}: non-numeric entry") from None


def plot_tuning(paths, labels, out):
    if labels and len(labels) != len(paths):
        raise MeasError(f"{len(labels)} labels for {len(paths)} files")
    figure, axes = plt.subplots(1, len(paths), figsize=SIZE, dpi=DPI, sharey=True, squeeze=False)
    for index, path in enumerate(paths):
        table = read_csv(path, ["band", "vc_v", "delay_ns"])
        axis = axes[0][index]
        for band in np.unique(table["band"]).astype(int):
            chosen = table["band"] == band
            axis.plot(table["vc_v"][chosen], table["delay_ns"][chosen], marker=".", label=f"band {band}")
        title = labels[index] if labels else os.path.basename(os.path.dirname(os.path.abspath(path)))
        axis.set_title(title)
        axis.set_xlabel("vc (V)")
        axis.grid(True, alpha=0.3)
    axes[0][0].set_ylabel("line delay (ns)")
    axes[0][-1].legend(fontsize="small")
    save(figure, out)


def plot_lock(folder, label, out):
    data = read_wrdata(os.path.join(folder, "loop.txt"))
    errors = read_csv(os.path.join(folder, "loop_errors.csv"), ["cycle", "time_ns", "error_ps"])
    has_vc = "vc" in data or "v(vc)" in data
    figure, axes = plt.subplots(2 if has_vc else 1, 1, figsize=SIZE, dpi=DPI, squeeze=False)

    axis = axes[0][0]
    axis.plot(errors["cycle"], errors["error_ps"], marker=".", markersize=3)
    for limit in (-15, 15):
        axis.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("reference cycle after release")
    axis.set_ylabel("phase error (ps)")
    axis.set_title(label or os.path.basename(os.path.abspath(folder)))
    axis.grid(True, alpha=0.3)

    if has_vc:
        axis = axes[1][0]
        axis.plot(data["time"] * 1e9, column(data, "vc"), linewidth=0.8)
        axis.set_xlabel("time (ns)")
        axis.set_ylabel("vc (V)")
        axis.grid(True, alpha=0.3)
    save(figure, out)


def save(figure, out):
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="meas.plots")
    commands = parser.add_subparsers(dest="command", required=True)
    tuning = commands.add_parser("tuning", help="delay against vc, one panel per line_curves.csv")
    tuning.add_argument("csv", nargs="+")
    tuning.add_argument("--label", action="append", default=[])
    tuning.add_argument("--out", required=True)
    lock = commands.add_parser("lock", help="phase error per cycle and vc from a loop run folder")
    lock.add_argument("folder")
    lock.add_argument("--label")
    lock.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    try:
        if args.command == "tuning":
            plot_tuning(args.csv, args.label, args.out)
        else:
            plot_lock(args.folder, args.label, args.out)
    except (MeasError, OSError, ValueError) as error:
        print(f"meas.plots: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
