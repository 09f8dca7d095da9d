#!/usr/bin/env python3
"""Generate doc/barreg_access.png from the read model's sweep (make model-sweep first)."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

PROCESSES = ["tt", "ss", "ff", "sf", "fs"]
COLOURS = {"tt": "black", "ss": "tab:blue", "ff": "tab:red", "sf": "tab:green", "fs": "tab:purple"}
STYLES = {-40: ":", 25: "-", 85: "--"}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", nargs="?", default="build/model_sweep/model_sweep.csv")
    parser.add_argument("-o", "--output", default="doc/barreg_access.png")
    args = parser.parse_args(argv)
    try:
        rows = list(csv.DictReader(open(args.table)))
    except OSError as error:
        print(f"plot_model: {error}", file=sys.stderr)
        return 1
    if not rows:
        print(f"plot_model: {args.table} holds no rows", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(1, 2, figsize=(8, 3.6), sharey=True)
    for axis, (figure_name, title) in zip(axes, [("access_ns", "fast mode"), ("access_slow_ns", "slow mode")]):
        for process in PROCESSES:
            for temp, style in STYLES.items():
                points = sorted((float(row["vdd"]), float(row[figure_name])) for row in rows
                                if row["process"] == process and int(row["temp"]) == temp)
                if points:
                    axis.plot(*zip(*points), style, color=COLOURS[process], marker="o", markersize=3,
                              label=f"{process} {temp} C" if axis is axes[0] else None)
        axis.set_title(f"Read access, {title} (model)")
        axis.set_xlabel("Supply (V)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("Clock to output (ns)")
    figure.legend(loc="center right", fontsize=6, ncol=1)
    figure.tight_layout(rect=(0, 0, 0.86, 1))
    figure.savefig(args.output, dpi=110)
    print(f"written {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
