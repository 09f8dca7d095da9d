"""Run the read model over the supply and temperature range at every process corner, outside CI."""

import argparse
import csv
import re
import subprocess
import sys
from pathlib import Path

CONFIG = "benches/characterise.toml"
OUT = Path("build/model_sweep")
PROCESSES = ["tt", "ss", "ff", "sf", "fs"]
SUPPLIES = [1.62, 1.80, 1.98]
TEMPERATURES = [-40, 25, 85]
FIGURES = ["access_ns", "access_slow_ns", "droop_mv", "eval_end_ns", "write_end_ns", "fmax_fast_mhz", "fmax_slow_mhz"]
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


class SweepError(Exception):
    pass


def point_folder(out, process, vdd, temp):
    return out / process / "spec" / "model_sweep" / f"{process}_temp_{float(temp)}_vdd_{vdd}"


def figures(log_text):
    found = {}
    for name, value in FIGURE_LINE.findall(log_text):
        try:
            found[name] = float(value)
        except ValueError:
            raise SweepError(f"unreadable figure {name} = {value}") from None
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise SweepError(f"no {', '.join(missing)} in the log")
    return found


def run(process, out, jobs):
    command = ["signoff", "sim", CONFIG, "model_sweep", "--corner", process,
               "--at", "vdd=" + ",".join(str(v) for v in SUPPLIES),
               "--at", "temp=" + ",".join(str(t) for t in TEMPERATURES),
               "-j", str(jobs), "--out", str(out / process)]
    print(" ".join(command), flush=True)
    subprocess.run(command, check=False)


def collect(out):
    rows = []
    for process in PROCESSES:
        for vdd in SUPPLIES:
            for temp in TEMPERATURES:
                log = point_folder(out, process, vdd, temp) / "command.log"
                try:
                    found = figures(log.read_text())
                except OSError:
                    raise SweepError(f"{log} is missing") from None
                except SweepError as error:
                    raise SweepError(f"{log}: {error}") from None
                rows.append({"process": process, "vdd": vdd, "temp": temp, **{name: found[name] for name in FIGURES}})
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("-j", "--jobs", type=int, default=3)
    parser.add_argument("--collect-only", action="store_true", help="read the runs already in --out")
    args = parser.parse_args(argv)
    if not args.collect_only:
        for process in PROCESSES:
            run(process, args.out, args.jobs)
    try:
        rows = collect(args.out)
    except SweepError as error:
        print(f"model_sweep: {error}", file=sys.stderr)
        return 1
    table = args.out / "model_sweep.csv"
    with open(table, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=["process", "vdd", "temp", *FIGURES])
        writer.writeheader()
        writer.writerows(rows)
    print(f"{'corner':>6} {'vdd':>5} {'temp':>5} {'fast ns':>8} {'slow ns':>8} {'droop mV':>9} {'fmax fast':>10}")
    for row in rows:
        print(f"{row['process']:>6} {row['vdd']:5.2f} {row['temp']:5d} {row['access_ns']:8.3f} "
              f"{row['access_slow_ns']:8.3f} {row['droop_mv']:9.2f} {row['fmax_fast_mhz']:10.1f}")
    print(f"written {table}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
