import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8
PINS = ["clk"] + [pin for port in "ab" for pin in [f"rdata_{port}{bit}" for bit in range(15)] + [f"perr_{port}"]]


def measure(*arguments):
    return subprocess.run([sys.executable, "-m", "barreg.measure", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def figures(done):
    assert done.returncode == 0, done.stderr
    found = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    return found


# waveform builder

def steps(start, *changes, ramp=0.2):
    """Breakpoints in ns of a pin that starts at a level and swaps at each 50% time given."""
    points = [(0.0, start * VDD)]
    level = start
    for middle in changes:
        points += [(middle - ramp / 2, level * VDD), (middle + ramp / 2, (1 - level) * VDD)]
        level = 1 - level
    return points


def level_at(points, time):
    if time <= points[0][0]:
        return points[0][1]
    for (start, low), (end, high) in zip(points, points[1:]):
        if start <= time <= end:
            return low + (high - low) * (time - start) / (end - start)
    return points[-1][1]


def write_wave(path, signals, stop, drop=()):
    pins = [pin for pin in PINS if pin not in drop]
    times = sorted({0.0, stop} | {time for points in signals.values() for time, _ in points if time < stop})
    lines = [" time            " + "".join(f"v({pin})".ljust(16) for pin in pins)]
    for time in times:
        values = [time * 1e-9] + [level_at(signals.get(pin, [(0.0, 0.0)]), time) for pin in pins]
        lines.append(" " + "  ".join(f"{value:.8e}" for value in values) + " ")
    path.write_text("\n".join(lines) + "\n")
    return path


def base_signals():
    # clock rises at 2.05, 12.05 and 22.05 ns, so the samples are at 12.0 and 22.0 ns
    return {
        "clk": steps(0, 2.05, 7.05, 12.05, 17.05, 22.05, ramp=0.1),
        "rdata_a0": steps(0, 2.05 + 1.2, 12.05 + 2.5),
        "rdata_a14": steps(0, 12.05 + 0.9),
        "perr_a": steps(0, 12.05 + 1.7),
        "rdata_b0": steps(0, 12.05 + 0.6),
        "rdata_b14": steps(0, 12.05 + 2.0),
        "perr_b": steps(0, 3.0, 3.4),
    }


def read(tmp_path, signals, stop=22.6, plan="two_cycles.plan", **options):
    data = write_wave(tmp_path / "read.dat", signals, stop, **options)
    return measure("read", "--plan", CASES / plan, "--data", data, "--vdd", VDD)


# read

def test_clean_run(tmp_path):
    found = figures(read(tmp_path, base_signals()))
    assert found["errors"] == 0
    assert found["flag_errors"] == 0
    assert found["access_ns"] == pytest.approx(2.5, abs=1e-4)
    assert found["perr_ns"] == pytest.approx(1.7, abs=1e-4)


def test_worst_read_comes_first(tmp_path):
    signals = base_signals()
    signals["rdata_a0"] = steps(0, 2.05 + 2.5, 12.05 + 1.2)
    signals["perr_b"] = steps(0, 3.0, 2.05 + 1.9)
    found = figures(read(tmp_path, signals))
    assert found["errors"] == 0
    assert found["access_ns"] == pytest.approx(2.5, abs=1e-4)
    assert found["perr_ns"] == pytest.approx(1.9, abs=1e-4)


def test_slow_ramp_crossing_is_interpolated(tmp_path):
    signals = base_signals()
    signals["rdata_b14"] = [(0.0, 0.0), (12.05 + 2.0, 0.0), (12.05 + 4.0, VDD)]
    found = figures(read(tmp_path, signals))
    assert found["access_ns"] == pytest.approx(3.0, abs=1e-4)


def test_threshold_follows_supply(tmp_path):
    signals = base_signals()
    signals["rdata_b14"] = [(0.0, 0.0), (14.0, 0.0), (14.2, 0.8)]
    assert figures(read(tmp_path, signals))["errors"] == 1
    data = write_wave(tmp_path / "low.dat", signals, 22.6)
    found = figures(measure("read", "--plan", CASES / "two_cycles.plan", "--data", data, "--vdd", 1.5))
    assert found["errors"] == 0


def test_wrong_bit(tmp_path):
    signals = base_signals()
    del signals["rdata_b14"]
    found = figures(read(tmp_path, signals))
    assert found["errors"] == 1
    assert found["flag_errors"] == 0
    assert math.isnan(found["access_ns"])
    assert math.isnan(found["perr_ns"])


def test_late_bit_misses_sample(tmp_path):
    signals = base_signals()
    signals["rdata_b14"] = steps(0, 21.98)
    found = figures(read(tmp_path, signals))
    assert found["errors"] == 0
    assert found["access_ns"] == pytest.approx(21.98 - 12.05, abs=1e-4)
    signals["rdata_b14"] = steps(0, 22.03)
    assert figures(read(tmp_path, signals))["errors"] == 1


def test_flag_glitch_before_sample(tmp_path):
    signals = base_signals()
    signals["perr_b"] = steps(0, 13.0, 21.9)
    found = figures(read(tmp_path, signals))
    assert found["flag_errors"] == 0
    assert found["perr_ns"] == pytest.approx(21.9 - 12.05, abs=1e-4)


def test_flag_glitch_at_sample(tmp_path):
    signals = base_signals()
    signals["perr_b"] = steps(0, 13.0, 22.02)
    found = figures(read(tmp_path, signals))
    assert found["flag_errors"] == 1
    assert found["errors"] == 0
    assert math.isnan(found["perr_ns"])


def test_inverted_parity_flag_low(tmp_path):
    signals = base_signals()
    del signals["perr_a"]
    found = figures(read(tmp_path, signals))
    assert found["flag_errors"] == 1
    assert found["errors"] == 0
    assert found["access_ns"] == pytest.approx(2.5, abs=1e-4)
    assert math.isnan(found["perr_ns"])


def test_cut_short(tmp_path):
    found = figures(read(tmp_path, base_signals(), stop=20.0))
    assert found["errors"] == 2
    assert found["flag_errors"] == 1
    assert math.isnan(found["access_ns"])


def test_listing_names_wrong_read(tmp_path):
    signals = base_signals()
    del signals["rdata_b14"]
    data = write_wave(tmp_path / "read.dat", signals, 22.6)
    done = measure("read", "--plan", CASES / "two_cycles.plan", "--data", data, "--vdd", VDD, "--verbose")
    assert done.returncode == 0
    assert "cycle 1 port b word 4: read 0x0001" in done.stderr


# output hold

def test_output_hold_is_the_first_move_after_the_edge(tmp_path):
    found = figures(read(tmp_path, base_signals()))
    # rdata_b0 swaps at 0.6 ns with a 0.2 ns ramp, so it has moved by 10% of the supply 0.08 ns earlier
    assert found["output_hold_ns"] == pytest.approx(0.52, abs=1e-4)


def test_output_hold_sees_a_dip_on_a_held_pin(tmp_path):
    signals = base_signals()
    # rdata_a0 holds 1 from cycle 0 and dips by 30% from 0.2 to 0.4 ns after the edge
    signals["rdata_a0"] = [(0.0, 0.0), (3.15, 0.0), (3.35, VDD), (12.25, VDD), (12.35, 0.7 * VDD), (12.45, VDD),
                           (14.45, VDD), (14.65, 0.0)]
    found = figures(read(tmp_path, signals))
    assert found["errors"] == 0
    assert found["output_hold_ns"] == pytest.approx(0.2 + 0.1 / 3, abs=1e-4)


def test_output_hold_takes_the_earlier_port_in_both_orders(tmp_path):
    early, late = 12.05 + 0.3, 12.05 + 0.45
    for a_glitch, b_glitch in ((early, late), (late, early)):
        signals = base_signals()
        signals["rdata_a14"] = [(0.0, 0.0), (a_glitch, 0.0), (a_glitch + 0.1, 0.5 * VDD), (a_glitch + 0.2, 0.0),
                                (12.85, 0.0), (13.05, VDD)]
        signals["rdata_b14"] = [(0.0, 0.0), (b_glitch, 0.0), (b_glitch + 0.1, 0.5 * VDD), (b_glitch + 0.2, 0.0),
                                (13.95, 0.0), (14.15, VDD)]
        found = figures(read(tmp_path, signals))
        assert found["output_hold_ns"] == pytest.approx(0.3 + 0.02, abs=1e-4)


def test_output_hold_skips_the_first_cycle(tmp_path):
    signals = base_signals()
    # a move 0.1 ns after the first edge has no earlier read to hold
    signals["rdata_a14"] = [(0.0, 0.0), (2.15, 0.0), (2.25, 0.5 * VDD), (2.35, 0.0), (12.85, 0.0), (13.05, VDD)]
    assert figures(read(tmp_path, signals))["output_hold_ns"] == pytest.approx(0.52, abs=1e-4)


# read inputs that must fail

def fails(done, words):
    assert done.returncode != 0
    assert done.stdout == ""
    assert words in done.stderr


def test_missing_file(tmp_path):
    fails(measure("read", "--plan", CASES / "two_cycles.plan", "--data", tmp_path / "none.dat", "--vdd", VDD), "cannot read")


def test_empty_file(tmp_path):
    (tmp_path / "empty.dat").write_text("")
    fails(measure("read", "--plan", CASES / "two_cycles.plan", "--data", tmp_path / "empty.dat", "--vdd", VDD), "empty")


def test_header_only(tmp_path):
    data = write_wave(tmp_path / "read.dat", base_signals(), 22.6)
    data.write_text(data.read_text().splitlines()[0] + "\n")
    fails(measure("read", "--plan", CASES / "two_cycles.plan", "--data", data, "--vdd", VDD), "no data rows")


def test_missing_column(tmp_path):
    fails(read(tmp_path, base_signals(), drop=["rdata_b7"]), "rdata_b7")


@pytest.mark.parametrize("damage", ["text", "short", "nan"])
def test_garbled_line(tmp_path, damage):
    data = write_wave(tmp_path / "read.dat", base_signals(), 22.6)
    lines = data.read_text().splitlines()
    fields = lines[5].split()
    if damage == "text":
        fields[3] = "1.2e-0x9"
    elif damage == "short":
        fields.pop()
    else:
        fields[3] = "nan"
    lines[5] = " ".join(fields)
    data.write_text("\n".join(lines) + "\n")
    fails(measure("read", "--plan", CASES / "two_cycles.plan", "--data", data, "--vdd", VDD), "line 6")


def test_time_backwards(tmp_path):
    data = write_wave(tmp_path / "read.dat", base_signals(), 22.6)
    lines = data.read_text().splitlines()
    lines[4], lines[5] = lines[5], lines[4]
    data.write_text("\n".join(lines) + "\n")
    fails(measure("read", "--plan", CASES / "two_cycles.plan", "--data", data, "--vdd", VDD), "backwards")


def test_repeated_scale(tmp_path):
    data = write_wave(tmp_path / "read.dat", base_signals(), 22.6)
    lines = data.read_text().splitlines()
    lines[0] = lines[0].replace("v(rdata_a3)", "time")
    data.write_text("\n".join(lines) + "\n")
    fails(measure("read", "--plan", CASES / "two_cycles.plan", "--data", data, "--vdd", VDD), "wr_singlescale")


@pytest.mark.parametrize("plan, words", [("wrong_port.plan", "line 4"), ("no_cycles.plan", "no cycles"),
                                         ("missing.plan", "cannot read"), ("long_period.plan", "period")])
def test_bad_plan(tmp_path, plan, words):
    fails(read(tmp_path, base_signals(), plan=plan), words)


def test_extra_clock_edge(tmp_path):
    signals = base_signals()
    signals["clk"] = steps(0, 2.05, 7.05, 12.05, 17.05, 22.05, 27.05, 32.05, ramp=0.1)
    fails(read(tmp_path, signals, stop=32.6), "clock rises 4 times")


# butterfly

@pytest.mark.parametrize("first, second, snm", [
    ("snm_step_qb", "snm_step_q", 900.0),
    ("snm_ramp_qb", "snm_early_q", 500.0),
    ("snm_early_qb", "snm_ramp_q", 500.0),
    ("snm_ramp_qb", "snm_ramp_q", 600.0),
])
def test_snm(first, second, snm):
    found = figures(measure("snm", "--data", CASES / f"{first}.dat", CASES / f"{second}.dat"))
    assert found["snm_mv"] == pytest.approx(snm, abs=0.01)


def test_snm_garbled():
    fails(measure("snm", "--data", CASES / "snm_garbled.dat", CASES / "snm_step_q.dat"), "line 4")


def test_snm_missing():
    fails(measure("snm", "--data", CASES / "snm_step_qb.dat", CASES / "none.dat"), "cannot read")
