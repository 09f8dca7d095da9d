#!/usr/bin/env python3
"""Run barreg_logic through the stock OpenROAD flow, then print its routing violations and its slack."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
TIMING_SCRIPT = ROOT / "flow" / "timing.tcl"
CORNERS = ("slow", "fast")
STAGE = "sky130hd/barreg_logic/base"

ROUTE_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", re.M)
ANTENNA_NETS = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", re.M)
MARKER = re.compile(r"^violation type:", re.M)
TIMING_LINE = re.compile(r"^timing (\w+) (\w+) (\S+)(?: (\S+))?\s*$", re.M)

# slack this large means that OpenSTA found no constrained path
UNCONSTRAINED_NS = 1e6


class FlowError(Exception):
    pass


def route_violations(log_text, report_text):
    """Return (markers, antenna nets) of the final detailed route.

    The log holds one count for each router iteration and each check_antennas run, so the last
    of each is the final route's. The marker report must agree with the router's last count.
    """
    counts = [(match.start(), int(match.group(1))) for match in ROUTE_COUNT.finditer(log_text)]
    if not counts:
        raise FlowError("the route log has no 'Number of violations' line")
    last_route, markers = counts[-1]

    antennas = [(match.start(), int(match.group(1))) for match in ANTENNA_NETS.finditer(log_text)]
    if not antennas or antennas[-1][0] < last_route:
        raise FlowError("the route log has no antenna check after the last routing iteration")
    antenna_nets = antennas[-1][1]

    if report_text is None:
        raise FlowError("the router's marker report is missing")
    listed = len(MARKER.findall(report_text))
    if listed != markers:
        raise FlowError(f"the marker report lists {listed} violations, the route log {markers}")
    return markers, antenna_nets


def corner_timing(text, corner):
    """Return {setup, hold, borrow, borrow_pin, beyond, beyond_pin} from one corner's timing output."""
    found = {}
    for name, kind, value, where in TIMING_LINE.findall(text):
        if name != corner:
            continue
        if kind in found:
            raise FlowError(f"{corner}: '{kind}' is printed twice")
        try:
            number = float(value)
        except ValueError:
            raise FlowError(f"{corner}: '{kind}' is not a number: {value}")
        if not math.isfinite(number) or abs(number) >= UNCONSTRAINED_NS:
            raise FlowError(f"{corner}: '{kind}' of {value} ns has no constrained path behind it")
        found[kind] = number
        if where:
            found[f"{kind}_pin"] = where
    missing = [kind for kind in ("setup", "hold", "borrow", "beyond") if kind not in found]
    if missing:
        raise FlowError(f"{corner}: no {', '.join(missing)} in the timing output")
    return found


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError:
        return None


def run(command, log, env):
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=ROOT, env=env, stdout=output, stderr=subprocess.STDOUT)
    return result.returncode


def flow_command(flow_home, work, cores):
    return ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", f"NUM_CORES={cores}"]


def default_work():
    scratch = os.environ.get("SIGNOFF_DIR")
    return Path(scratch) / "logic_flow" if scratch else ROOT / "build" / "flow"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, default=None,
                        help="work folder, emptied first (default $SIGNOFF_DIR/logic_flow, else build/flow)")
    args = parser.parse_args()

    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    for tool in ("make", "openroad", "yosys", "klayout"):
        if not shutil.which(tool):
            raise FlowError(f"{tool} is not on PATH")

    work = (args.work or default_work()).resolve()
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # abc hangs on a long TMPDIR, and the flow keeps to two cores
    env = dict(os.environ, TMPDIR="/tmp")
    cores = min(2, os.cpu_count() or 1)
    make = flow_command(env["FLOW_HOME"], work, cores)

    # flow
    flow_log = work / "flow.log"
    if run(make + ["finish"], flow_log, env) != 0:
        tail = (read_text(flow_log) or "").splitlines()[-30:]
        raise FlowError("the flow failed:\n" + "\n".join(tail))
    results = work / "results" / STAGE
    for name in ("6_final.odb", "6_final.gds"):
        if not (results / name).is_file():
            raise FlowError(f"the flow wrote no {results / name}")

    # routing
    route_log = read_text(work / "logs" / STAGE / "5_2_route.log")
    if route_log is None:
        raise FlowError("the route log 5_2_route.log is missing")
    markers, antenna_nets = route_violations(route_log, read_text(work / "reports" / STAGE / "5_route_drc.rpt"))

    # timing, one openroad session for each corner. The flow's target run pipes openroad through
    # tee, which drops its exit status, so a session counts only by the figures in its log.
    timing = {}
    for corner in CORNERS:
        log = work / f"timing_{corner}.log"
        run(make + ["run", f"RUN_SCRIPT={TIMING_SCRIPT}", f"RUN_LOG_NAME_STEM=timing_{corner}"], log,
            dict(env, TIMING_CORNER=corner))
        timing[corner] = corner_timing(read_text(log) or "", corner)

    print(f"route: {markers} router markers and {antenna_nets} antenna nets in the final route")
    for corner in CORNERS:
        figures = timing[corner]
        print(f"{corner}: latches borrow up to {figures['borrow']:.4f} ns ({figures['borrow_pin']}), "
              f"worst flip-flop or output path {figures['beyond']:.4f} ns ({figures['beyond_pin']})")
    print(f"reports: {work / 'reports' / STAGE}")
    print(f"violations = {markers + antenna_nets}")
    for corner in CORNERS:
        for check in ("setup", "hold"):
            # adding 0.0 prints a zero slack from a borrowing latch as 0.0000, never -0.0000
            print(f"{check}_slack_{corner}_ns = {round(timing[corner][check], 4) + 0.0:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as error:
        print(f"logic_flow: {error}", file=sys.stderr)
        sys.exit(1)
