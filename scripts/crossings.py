"""Run each block's shortest bench once at every crossing of the corners, outside CI."""

import argparse
import csv
import os
import shlex
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

CONFIG = "benches/crossings/crossings.toml"
SLICE_CONFIG = "benches/crossings/crossings_slice.toml"
OUT = Path("build/crossings")

CROSSINGS = [
    "ss_1p62v_85c", "ff_1p62v_85c", "ff_1p98v_m40c", "fs_1p98v_85c", "sf_1p62v_m40c",
    "ss_1p62v_m40c_rc_low", "ff_1p98v_85c_rc_high", "fs_1p62v_m40c_rc_low", "sf_1p98v_85c_rc_high",
]

# whole-macro runs hold 4.3 GB each, so at most two run at a time
WHOLE_MACRO_AT_ONCE = 2


@dataclass
class Run:
    config: str
    bench: str
    corner: str
    options: tuple = ()
    whole_macro: bool = False

    @property
    def folder(self):
        return OUT / self.corner / self.bench

    def command(self, cores):
        return ["signoff", "sim", self.config, self.bench, "--corner", self.corner, *self.options,
                "-j", str(cores), "--out", str(self.folder)]


def plan():
    runs = []
    for corner in CROSSINGS:
        runs += [
            Run(CONFIG, "hold_snm", corner),
            # a write sample costs about 10 s, so the write runs nominal only
            Run(CONFIG, "write", corner, ("--samples", "0")),
            Run(CONFIG, "contention", corner),
            Run(CONFIG, "droop", corner),
            Run(SLICE_CONFIG, "slice_droop", corner),
        ]

    for corner in ("ss", "ff"):
        runs.append(Run(CONFIG, "pattern_slow_50mhz", corner, whole_macro=True))

    # res and cap reach only the kit's resistors and capacitors, which the macro does not use,
    # so the crossings that change them alone come last
    for corner in sorted(CROSSINGS, key=lambda name: name.endswith(("_rc_low", "_rc_high"))):
        runs += [Run(CONFIG, "access_fast", corner, whole_macro=True), Run(CONFIG, "access_slow", corner, whole_macro=True)]
    return runs


def execute(run, cores, lock, table):
    run.folder.parent.mkdir(parents=True, exist_ok=True)
    command = run.command(cores)
    text = shlex.join(command)
    log_path = run.folder.parent / f"{run.bench}.log"
    with open(log_path, "w") as log:
        log.write(f"$ {text}\n")
        log.flush()
        process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT)

        # wait4 gives the CPU time of the run and of every process under it
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        cpu = usage.ru_utime + usage.ru_stime
        log.write(f"exit {process.returncode}, {cpu:.1f} CPU-s\n")

    row = {"crossing": run.corner, "bench": run.bench, "exit": process.returncode,
           "cpu_s": f"{cpu:.1f}", "log": str(log_path), "command": text}
    with lock:
        table.append(row)
        summary = OUT / "runs.csv"
        new = not summary.exists()
        with open(summary, "a", newline="") as stream:
            writer = csv.DictWriter(stream, fieldnames=list(row))
            if new:
                writer.writeheader()
            writer.writerow(row)
        print(f"{run.corner:<22} {run.bench:<20} exit {process.returncode:<3} {cpu:8.1f} CPU-s", flush=True)
    return process.returncode


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the crossing benches, one run folder each under build/crossings.")
    parser.add_argument("--only", choices=["small", "whole"], help="the small benches or the whole-macro ones alone")
    parser.add_argument("--crossing", action="append", help="this crossing only (repeatable)")
    parser.add_argument("--bench", action="append", help="this bench only (repeatable)")
    parser.add_argument("-j", "--cores", type=int, default=3, help="cores for the small benches' samples (default 3)")
    parser.add_argument("--list", action="store_true", help="print the commands and run nothing")
    arguments = parser.parse_args(argv)

    runs = plan()
    if arguments.only:
        runs = [run for run in runs if run.whole_macro == (arguments.only == "whole")]
    if arguments.crossing:
        runs = [run for run in runs if run.corner in arguments.crossing]
    if arguments.bench:
        runs = [run for run in runs if run.bench in arguments.bench]
    if not runs:
        print("crossings: nothing to run", file=sys.stderr)
        return 2
    if arguments.list:
        for run in runs:
            print(shlex.join(run.command(1 if run.whole_macro else arguments.cores)))
        return 0

    lock = threading.Lock()
    table = []
    failed = 0
    for run in runs:
        if not run.whole_macro:
            failed += execute(run, arguments.cores, lock, table) != 0
    whole = [run for run in runs if run.whole_macro]
    with ThreadPoolExecutor(max_workers=min(WHOLE_MACRO_AT_ONCE, arguments.cores)) as pool:
        failed += sum(code != 0 for code in pool.map(lambda run: execute(run, 1, lock, table), whole))

    minutes = sum(float(row["cpu_s"]) for row in table) / 60
    print(f"{len(table)} runs, {minutes:.1f} CPU-minutes, {failed} with a non-zero exit; see {OUT / 'runs.csv'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
