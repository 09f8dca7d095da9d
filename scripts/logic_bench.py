"""Icarus benches of the logic: the whole-macro model and the power-up test of the RTL and of the mapped netlist."""

import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ROOT / "rtl" / "barreg_logic.sv"
NETLIST = ROOT / "build" / "barreg_logic.v"
BENCHES = ROOT / "benches" / "logic"
KIT_VERILOG = Path("sky130A/libs.ref/sky130_fd_sc_hd/verilog")

FIGURE_LINE = re.compile(r"\s*(\w+)\s*=(.*)")


class BenchError(Exception):
    pass


@dataclass
class Run:
    name: str
    sources: list
    figures: tuple
    defines: tuple = ()


def kit_models():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    folder = Path(pdk) / KIT_VERILOG
    models = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for path in models:
        if not path.is_file():
            raise BenchError(f"missing kit cell model {path}")
    return models


def mapped_netlist():
    if not NETLIST.is_file():
        raise BenchError(f"missing {NETLIST.relative_to(ROOT)}, run make logic")

    # a netlist older than the RTL would pass the power-up test for a design that no longer exists
    if NETLIST.stat().st_mtime < LOGIC.stat().st_mtime:
        raise BenchError(f"{NETLIST.relative_to(ROOT)} is older than {LOGIC.relative_to(ROOT)}, run make logic")
    return NETLIST


def plan():
    model = [LOGIC, ROOT / "rtl" / "barreg_array_model.sv", ROOT / "rtl" / "barreg_model.sv", BENCHES / "barreg_tb.sv"]
    powerup = BENCHES / "barreg_logic_powerup_tb.sv"
    return [
        Run("macro", model, ("failures", "flag_errors")),
        Run("powerup_rtl", [LOGIC, powerup], ("unknown_outputs",)),
        Run("powerup_gates", [mapped_netlist(), *kit_models(), powerup], ("unknown_outputs",),
            ("FUNCTIONAL", "UNIT_DELAY=#1")),
    ]


def read_figures(text, names):
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.fullmatch(line)
        if not match:
            continue
        name, value = match[1], match[2].strip()
        if name not in names:
            raise BenchError(f"unexpected figure line '{line.strip()}'")
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"unreadable figure line '{line.strip()}'")
        if name in found:
            raise BenchError(f"{name} is printed twice")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no line for {', '.join(missing)}")
    return found


def tool(name):
    path = shutil.which(name)
    if not path:
        raise BenchError(f"{name} not found on PATH")
    return path


def simulate(run, work):
    for path in run.sources:
        if not Path(path).is_file():
            raise BenchError(f"missing source {path}")

    binary = work / f"{run.name}.vvp"
    command = [tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale", "-o", str(binary)]
    command += [f"-D{define}" for define in run.defines]
    command += [str(path) for path in run.sources]
    compiled = subprocess.run(command, cwd=work, capture_output=True, text=True)
    (work / f"{run.name}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode:
        raise BenchError(f"{run.name}: iverilog failed, see {work / run.name}.compile.log")

    simulated = subprocess.run([tool("vvp"), "-n", str(binary)], cwd=work, capture_output=True, text=True)
    log = work / f"{run.name}.log"
    log.write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode:
        raise BenchError(f"{run.name}: vvp exited with {simulated.returncode}, see {log}")
    try:
        return read_figures(simulated.stdout, run.figures)
    except BenchError as error:
        raise BenchError(f"{run.name}: {error}, see {log}") from None


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("SIGNOFF_DIR is not set")
    work = Path(folder).resolve()
    work.mkdir(parents=True, exist_ok=True)

    results = {run.name: simulate(run, work) for run in plan()}
    print(f"failures = {results['macro']['failures']}")
    print(f"flag_errors = {results['macro']['flag_errors']}")
    print(f"unknown_outputs = {results['powerup_rtl']['unknown_outputs'] + results['powerup_gates']['unknown_outputs']}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        sys.exit(1)
