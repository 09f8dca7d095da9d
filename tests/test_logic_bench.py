import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from helpers import load_script

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "logic_bench.py"
FAULT = ROOT / "tests" / "faults" / "parity_bit_dropped.patch"


@pytest.fixture(scope="module")
def script():
    return load_script("logic_bench")


@pytest.fixture(scope="module")
def built():
    for tool in ("make", "yosys", "iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} not found on PATH"
    result = subprocess.run(
        ["make", "-f", "mk/logic.mk", "logic"],
        cwd=ROOT, capture_output=True, text=True, timeout=300,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    assert (ROOT / "build" / "barreg_logic.v").is_file()


def run_bench(work, path=None, unset=()):
    environment = dict(os.environ, SIGNOFF_DIR=str(work))
    if path is not None:
        environment["PATH"] = path
    for name in unset:
        environment.pop(name, None)
    return subprocess.run(
        [sys.executable, str(SCRIPT)],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300,
    )


def fake_vvp(folder, body):
    folder.mkdir()
    vvp = folder / "vvp"
    vvp.write_text(f"#!/bin/sh\n{body}\n")
    vvp.chmod(0o755)
    return f"{folder}:{os.environ['PATH']}"


# reading the simulator's output

def test_reads_macro_figures(script):
    text = (CASES / "logic_bench_macro.log").read_text()
    assert script.read_figures(text, ("failures", "flag_errors")) == {"failures": 0, "flag_errors": 0}


def test_reads_powerup_figure(script):
    text = (CASES / "logic_bench_powerup.log").read_text()
    assert script.read_figures(text, ("unknown_outputs",)) == {"unknown_outputs": 0}


@pytest.mark.parametrize("case, message", [
    ("logic_bench_missing.log", "no line for flag_errors"),
    ("logic_bench_garbled.log", "unreadable"),
    ("logic_bench_twice.log", "printed twice"),
])
def test_bad_output_is_refused(script, case, message):
    text = (CASES / case).read_text()
    with pytest.raises(script.BenchError, match=message):
        script.read_figures(text, ("failures", "flag_errors"))


def test_figure_of_another_bench_is_refused(script):
    text = (CASES / "logic_bench_macro.log").read_text()
    with pytest.raises(script.BenchError, match="unexpected"):
        script.read_figures(text, ("unknown_outputs",))


def test_stale_netlist_is_refused(tmp_path, monkeypatch):
    module = load_script("logic_bench")
    netlist = tmp_path / "barreg_logic.v"
    logic = tmp_path / "barreg_logic.sv"
    netlist.write_text("module barreg_logic; endmodule\n")
    logic.write_text("module barreg_logic; endmodule\n")
    os.utime(netlist, (1_000_000, 1_000_000))
    monkeypatch.setattr(module, "ROOT", tmp_path)
    monkeypatch.setattr(module, "NETLIST", netlist)
    monkeypatch.setattr(module, "LOGIC", logic)
    with pytest.raises(module.BenchError, match="older than"):
        module.mapped_netlist()


# the whole command

def test_clean_design_passes(built, tmp_path):
    result = run_bench(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines == ["failures = 0", "flag_errors = 0", "unknown_outputs = 0"]
    for name in ("macro", "powerup_rtl", "powerup_gates"):
        assert (tmp_path / f"{name}.log").is_file()


def test_every_run_reaches_its_samples(built, tmp_path):
    assert run_bench(tmp_path).returncode == 0
    macro = (tmp_path / "macro.log").read_text()
    planned, judged = map(int, re.search(r"reads planned (\d+), judged (\d+)", macro).groups())
    assert planned == judged > 8000
    for name in ("powerup_rtl", "powerup_gates"):
        text = (tmp_path / f"{name}.log").read_text()
        assert "output bits unknown before the first rising edge: 21 of 31" in text
        assert "samples after the first rising edge: 16" in text


@pytest.mark.parametrize("body, message", [
    (f"cat {CASES / 'logic_bench_garbled.log'}", "unreadable"),
    (f"cat {CASES / 'logic_bench_missing.log'}", "no line for flag_errors"),
    ("true", "no line for"),
    (f"cat {CASES / 'logic_bench_macro.log'}; exit 1", "exited with 1"),
    (f"cat {CASES / 'logic_bench_macro.log'}", "unexpected figure line"),
])
def test_bad_simulator_fails(built, tmp_path, body, message):
    result = run_bench(tmp_path / "work", fake_vvp(tmp_path / "bin", body))
    assert result.returncode != 0
    assert message in result.stderr
    assert not re.search(r"(?m)^\w+ = ", result.stdout)


def test_missing_simulator_fails(built, tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    result = run_bench(tmp_path / "work", str(empty))
    assert result.returncode != 0
    assert "iverilog not found" in result.stderr


def test_missing_work_folder_fails(built, tmp_path):
    result = run_bench(tmp_path, unset=("SIGNOFF_DIR",))
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr


def test_compile_error_fails(built, tmp_path):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    iverilog = bin_folder / "iverilog"
    iverilog.write_text("#!/bin/sh\necho 'syntax error' >&2\nexit 2\n")
    iverilog.chmod(0o755)
    result = run_bench(tmp_path / "work", f"{bin_folder}:{os.environ['PATH']}")
    assert result.returncode != 0
    assert "iverilog failed" in result.stderr


# planted fault

def test_fault_applies_to_the_logic():
    assert re.search("deliberate test bug", FAULT.read_text().split("\n", 1)[0], re.I)
    result = subprocess.run(
        ["patch", "-p1", "--dry-run", "--batch", "-i", str(FAULT)],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )
    assert result.returncode == 0, result.stdout + result.stderr
