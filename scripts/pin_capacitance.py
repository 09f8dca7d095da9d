#!/usr/bin/env python3
"""Input capacitance of every pin of the macro: the mapped logic and barreg_timing, which are all
that the input pins reach, probed through a bias tee at 1 GHz with each pin held low and high."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ROOT / "build" / "barreg_logic.spice"
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
PINS = (["clk", "mode"] + [f"raddr_a{bit}" for bit in range(4)] + [f"raddr_b{bit}" for bit in range(4)]
        + [f"waddr{bit}" for bit in range(4)] + [f"wdata{bit}" for bit in range(15)] + ["we", "pinv"])
# the logic's clock comes from barreg_timing, the rest of its inputs are macro pins or read bits
LOGIC_INPUTS = re.compile(r"(raddr_a\d|raddr_b\d|waddr\d|wdata\d+|we|pinv)$")
READ_BITS = re.compile(r"rbit_[ab]\d+$")
CAP_LINE = re.compile(r"^capacitance (\S+) (\S+) (\S+)\s*$", re.M)


class PinError(Exception):
    pass


def logic_ports():
    text = LOGIC.read_text()
    match = re.search(r"^\.subckt barreg_logic(.*?)\n(?!\+)", text, re.M | re.S)
    if not match:
        raise PinError(f"{LOGIC} defines no barreg_logic")
    return match.group(1).replace("\n+", " ").split()


def deck(header, netlist, vdd):
    kit = Path(os.environ.get("PDK_ROOT", "")) / KIT_CELLS
    if not kit.is_file():
        raise PinError("the sky130A cell netlists are not under PDK_ROOT")
    connections = []
    for port in logic_ports():
        if port == "clk":
            connections.append("clk_l")
        elif port in ("vdd", "vss") or LOGIC_INPUTS.match(port):
            connections.append(port)
        elif READ_BITS.match(port):
            connections.append("vss")
        else:
            connections.append(port)
    lines = ["barreg input pin capacitance", f".include {header}", f".include {netlist}", f".include {LOGIC}",
             f".include {kit}", "", f"vmacro vdd 0 {vdd}", "vgnd vss 0 0", "",
             "xlogic " + " ".join(connections) + " barreg_logic",
             "xtiming clk mode we_q clk_l ren_a ren_b pre lat lat_n gpre wen slow_n vdd vss barreg_timing", "",
             "* every pin held through a bias tee and probed with its own ac current"]
    for pin in PINS:
        lines += [f"vb_{pin} b_{pin} 0 dc 0", f"lb_{pin} b_{pin} {pin} 1", f"ip_{pin} 0 {pin} dc 0 ac 1"]
    analyses = []
    for level in (0.0, vdd):
        analyses += [f"alter vb_{pin} dc = {level}" for pin in PINS]
        analyses.append("ac lin 1 1e9 1e9")
        for pin in PINS:
            analyses += [f"let c_{pin} = imag(1/v({pin}))/(2*pi*1e9)", f"echo capacitance {pin} {level} $&c_{pin}"]
    lines += ["", ".control", "set num_threads=1", *analyses, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def capacitances(log):
    found = {}
    for pin, level, value in CAP_LINE.findall(log):
        try:
            found.setdefault(pin, []).append(float(value))
        except ValueError:
            raise PinError(f"unreadable capacitance of {pin}: {value}") from None
    missing = [pin for pin in PINS if len(found.get(pin, [])) != 2]
    if missing:
        raise PinError(f"no capacitance at both levels for {', '.join(missing)}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not (args.out and header and netlist and vdd == vdd):
        print("pin_capacitance: SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD are needed", file=sys.stderr)
        return 1
    folder = Path(args.out)
    try:
        (folder / "pins.sp").write_text(deck(header, netlist, vdd))
        result = subprocess.run(["ngspice", "-b", "pins.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
        (folder / "pins.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise PinError(f"ngspice exited with {result.returncode}")
        found = capacitances(result.stdout)
    except (PinError, OSError, subprocess.TimeoutExpired) as error:
        print(f"pin_capacitance: {error}", file=sys.stderr)
        return 1
    print(f"{'pin':10s} {'low fF':>7s} {'high fF':>8s}")
    for pin in PINS:
        low, high = found[pin]
        print(f"{pin:10s} {low * 1e15:7.2f} {high * 1e15:8.2f}")
    print(f"cin_max_ff = {max(max(values) for values in found.values()) * 1e15:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
