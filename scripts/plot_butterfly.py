#!/usr/bin/env python3
"""Generate doc/barreg_butterfly.png from the hold_snm runs of one corner (signoff sim ... hold_snm --samples N)."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from barreg.measure import InputError, butterfly_snm, read_curve


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="folder whose subfolders each hold qb_of_q.dat and q_of_qb.dat")
    parser.add_argument("-o", "--output", default="doc/barreg_butterfly.png")
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)
    folders = sorted({path.parent for path in Path(args.runs).rglob("qb_of_q.dat")})
    if not folders:
        print(f"plot_butterfly: no hold_snm runs under {args.runs}", file=sys.stderr)
        return 1
    figure, axis = plt.subplots(figsize=(4, 4))
    margins = []
    try:
        for folder in folders:
            first = read_curve(folder / "qb_of_q.dat")
            second = read_curve(folder / "q_of_qb.dat")
            margins.append(butterfly_snm(first, second))
            axis.plot(first[0], first[1], color="tab:blue", linewidth=0.5, alpha=0.5)
            axis.plot(second[1], second[0], color="tab:red", linewidth=0.5, alpha=0.5)
    except InputError as error:
        print(f"plot_butterfly: {error}", file=sys.stderr)
        return 1
    axis.set_xlabel("q (V)")
    axis.set_ylabel("qb (V)")
    axis.set_aspect("equal")
    axis.grid(alpha=0.3)
    axis.set_title(f"{args.title} {len(folders)} samples, SNM {min(margins) * 1e3:.0f} to "
                   f"{max(margins) * 1e3:.0f} mV (schematic)", fontsize=8)
    figure.tight_layout()
    figure.savefig(args.output, dpi=110)
    print(f"written {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
