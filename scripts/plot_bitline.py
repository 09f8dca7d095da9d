#!/usr/bin/env python3
"""Generate doc/barreg_bitline.png: the local bitline in a fast and a slow read (transistor
reference of the model bench) and a held line's droop (read model), from their run folders."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from barreg.measure import InputError, read_wrdata

# the reference deck's fast read of cycle 2 and slow read of cycle 3
WINDOWS = {"fast read, cycle 2": 12e-9, "slow read, cycle 3": 22e-9}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("reference", help="a model bench run folder holding reference.dat")
    parser.add_argument("droop", nargs="+", help="model bench run folders holding droop.csv, one per corner")
    parser.add_argument("-o", "--output", default="doc/barreg_bitline.png")
    args = parser.parse_args(argv)
    try:
        wave = read_wrdata(Path(args.reference) / "reference.dat", ["time", "clk", "rwl_a7", "xslice.lbl_a"])
        droops = {}
        for folder in args.droop:
            rows = list(csv.DictReader(open(Path(folder) / "droop.csv")))
            if not rows:
                raise InputError(f"{folder}/droop.csv holds no rows")
            label = Path(folder).name.replace("_temp_", ", ").replace(".0_vdd_", " C, ") + " V"
            droops[label] = ([float(r["time_s"]) for r in rows], [float(r["droop_v"]) * 1e3 for r in rows])
    except (InputError, OSError, KeyError, ValueError) as error:
        print(f"plot_bitline: {error}", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(1, 2, figsize=(8, 3.4))
    times = wave["time"]
    for (label, start), colour in zip(WINDOWS.items(), ["tab:blue", "tab:red"]):
        chosen = [i for i, t in enumerate(times) if start - 0.2e-9 <= t <= start + 3e-9]
        axes[0].plot([(times[i] - start) * 1e9 for i in chosen], [wave["xslice.lbl_a"][i] for i in chosen],
                     color=colour, label=f"local bitline, {label}")
        axes[0].plot([(times[i] - start) * 1e9 for i in chosen], [wave["rwl_a7"][i] for i in chosen],
                     color=colour, linestyle=":", linewidth=0.8, label=f"read wordline, {label}")
    axes[0].set_xlabel("Time from the clock edge at the pin (ns)")
    axes[0].set_ylabel("V")
    axes[0].set_title(f"Read of a 1, {Path(args.reference).name} (transistors)", fontsize=9)
    axes[0].legend(fontsize=6)
    axes[0].grid(alpha=0.3)
    for corner, (t, d) in droops.items():
        axes[1].semilogx([max(x, 1e-12) * 1e9 for x in t], d, label=corner)
    axes[1].axvline(500, color="grey", linewidth=0.8, linestyle="--")
    axes[1].text(520, axes[1].get_ylim()[1] * 0.9, "1 MHz high phase", fontsize=6)
    axes[1].set_xlabel("Evaluate time (ns)")
    axes[1].set_ylabel("Droop of a held line (mV)")
    axes[1].set_title("Slow-mode droop (model)", fontsize=9)
    axes[1].legend(fontsize=6)
    axes[1].grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.output, dpi=110)
    print(f"written {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
