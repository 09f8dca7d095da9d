import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from barreg import pattern

from helpers import load_script

ROOT = Path(__file__).resolve().parent.parent
CROSSINGS = ROOT / "benches" / "crossings"
NAME = "pattern_slow_50mhz"


def clock(text):
    body = re.search(r"(?ms)^v_clk clk_src 0 pwl\((.*?)\)$", text)[1].replace("\n+", " ")
    tokens = body.split()
    points = [(0.0 if time == "0" else float(time[:-1]), level) for time, level in zip(tokens[::2], tokens[1::2])]
    rises = [start for (start, low), (_, high) in zip(points, points[1:]) if (low, high) == ("0", "{vdd}")]
    falls = [start for (start, high), (_, low) in zip(points, points[1:]) if (high, low) == ("{vdd}", "0")]
    return rises, falls


def reads(plan_text):
    return [line for line in plan_text.splitlines() if not line.startswith(("#", "period_ns"))]


# 50 MHz stimulus

def test_variant_files_are_current(tmp_path):
    done = subprocess.run([sys.executable, "-m", "barreg.pattern", "--variant", "pattern_slow", "20", NAME, "--out", tmp_path],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert sorted(path.name for path in tmp_path.iterdir()) == [NAME + ".plan", NAME + ".spice"]
    for suffix in (".spice", ".plan"):
        assert (tmp_path / (NAME + suffix)).read_bytes() == (CROSSINGS / "stimulus" / (NAME + suffix)).read_bytes()


def test_variant_timing():
    text = pattern.spice_text(pattern.variant("pattern_slow", 20_000, NAME))
    rises, falls = clock(text)
    assert len(rises) == 13 and len(falls) == 12
    assert all(later - earlier == pytest.approx(20.0) for earlier, later in zip(rises, rises[1:]))

    # the datasheet's slow range asks for a high phase of at least 9 ns
    assert all(fall - rise - 0.1 >= 9.0 for rise, fall in zip(rises, falls))
    assert ".param period=20n" in text
    assert "v_mode mode_src 0 pwl(0 {vdd})" in text


def test_variant_reads_as_the_slow_pattern():
    slow = pattern.pattern_slow()
    fast = pattern.variant("pattern_slow", 20_000, NAME)
    assert reads(pattern.plan_text(fast)) == reads(pattern.plan_text(slow))
    assert "period_ns,20\n" in pattern.plan_text(fast)
    assert "period_ns,1000\n" in pattern.plan_text(slow)
    assert pattern.spice_text(fast).split("* preload")[1] == pattern.spice_text(slow).split("* preload")[1]


def test_variant_refusals(tmp_path):
    with pytest.raises(ValueError):
        pattern.variant("pattern_medium", 20_000, NAME)
    with pytest.raises(ValueError):
        pattern.variant("pattern_slow", 600, NAME)
    with pytest.raises(ValueError):
        pattern.variant("pattern_slow", 20_001, NAME)
    with pytest.raises(ValueError):
        pattern.write_variant(pattern.variant("pattern_slow", 20_000, NAME), ROOT / "benches" / "stimulus")
    assert not list(tmp_path.iterdir())


# 50 MHz deck

def test_deck_follows_the_slow_deck():
    slow = (ROOT / "benches" / "pattern_slow.sp").read_text().splitlines()
    deck = (CROSSINGS / f"{NAME}.sp").read_text().splitlines()
    assert deck[0] == slow[0] + " at 50 MHz"
    expected = []
    for line in slow[1:]:
        line = line.replace(".include ../spice/", ".include ../../spice/")
        line = line.replace(".include harness.spice", ".include ../harness.spice")
        line = line.replace(".include barreg_wires.spice", ".include ../barreg_wires.spice")
        line = line.replace("stimulus/pattern_slow.spice", f"stimulus/{NAME}.spice")
        line = line.replace("wrdata pattern_slow.dat", f"wrdata {NAME}.dat")
        expected.append(line)
    assert deck[1:] == expected


# corners

def test_crossings_are_new_corners_in_range():
    corners = tomllib.loads((CROSSINGS / "corners.toml").read_text())["corner"]
    locked = tomllib.loads((ROOT / "signoff" / "barreg.limits.toml").read_text())["corner"]
    assert [corner["name"] for corner in corners] == load_script("crossings").CROSSINGS

    def key(corner):
        return corner["process"], corner["vdd"], corner["temp"], corner.get("res"), corner.get("cap")

    assert len({key(corner) for corner in corners}) == len(corners)
    assert not {key(corner) for corner in corners} & {key(corner) for corner in locked}
    for corner in corners:
        assert corner["process"] in ("ss", "ff", "fs", "sf")
        assert corner["vdd"] in (1.62, 1.98) and corner["temp"] in (-40, 85)
        assert corner["res"] == corner["cap"] and corner["res"] in ("low", "high")


def test_crossings_stay_out_of_ci():
    for path in (ROOT / "signoff").glob("*.toml"):
        assert "crossings" not in path.read_text(), path
