import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "runs.py"


def log(folder, bench, corner, text):
    path = folder / "barreg.sim" / "spec" / bench / corner
    path.mkdir(parents=True)
    (path / "run.log").write_text(text)


def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)


def test_iterations_and_minutes(tmp_path):
    log(tmp_path, "pattern_fast", "tt", "Total elapsed time (seconds) = 90.0 \nTransient iterations = 1234\n")
    log(tmp_path, "access_slow", "ss", "Transient iterations = 77\nTotal elapsed time (seconds) = 30 \n")
    done = run(tmp_path)
    assert done.returncode == 0
    table = done.stdout.split("\n\n")[0]
    rows = {line.split()[0] + " " + line.split()[1]: line.split()[2:] for line in table.splitlines()[1:]}
    assert rows["pattern_fast tt"] == ["1234", "1.5"]
    assert rows["access_slow ss"] == ["77", "0.5"]


def test_unfinished_run_fails(tmp_path):
    log(tmp_path, "pattern_slow", "ff", "Doing analysis at TEMP = 85\n")
    done = run(tmp_path)
    assert done.returncode == 1
    assert "did not finish" in done.stdout


def test_no_runs_fails(tmp_path):
    done = run(tmp_path)
    assert done.returncode == 1


def test_minutes_of_every_bench(tmp_path):
    log(tmp_path, "access_fast", "tt", "Transient iterations = 10\nTotal elapsed time (seconds) = 120 \n")
    log(tmp_path, "access_fast", "ss", "Transient iterations = 10\nTotal elapsed time (seconds) = 60 \n")
    log(tmp_path, "hold_snm", "tt_sample_1", "no timing here\n")
    log(tmp_path / "barreg" / "faults" / "stuck", "access_fast", "ss", "Transient iterations = 10\nTotal elapsed time (seconds) = 30 \n")
    done = run(tmp_path)
    assert done.returncode == 0
    summary = {line.rsplit(None, 3)[0]: line.split()[-3:] for line in done.stdout.split("\n\n")[1].splitlines()[1:]}
    assert summary["access_fast"] == ["2", "2", "3.0"]
    assert summary["access_fast (stuck)"] == ["1", "1", "0.5"]
    assert summary["hold_snm"] == ["1", "0", "0.0"]
    assert summary["all timed runs"] == ["4", "3", "3.5"]
