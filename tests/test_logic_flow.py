import os
import subprocess
import sys
from pathlib import Path

import pytest

from helpers import load_script

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "logic_flow.py"

logic_flow = load_script("logic_flow")


def case(name):
    return (CASES / name).read_text()


# routing violations

def test_clean_route_counts_nothing():
    # the first route left 5 markers and global routing 3 antenna nets, all repaired later
    assert logic_flow.route_violations(case("logic_flow_route.log"), "") == (0, 0)


def test_markers_and_antenna_nets_of_the_final_route():
    markers = logic_flow.route_violations(case("logic_flow_markers.log"), case("logic_flow_markers.rpt"))
    assert markers == (2, 1)


def test_missing_marker_report_fails():
    with pytest.raises(logic_flow.FlowError, match="report is missing"):
        logic_flow.route_violations(case("logic_flow_route.log"), None)


def test_report_that_disagrees_with_the_log_fails():
    with pytest.raises(logic_flow.FlowError, match="lists 2 violations"):
        logic_flow.route_violations(case("logic_flow_route.log"), case("logic_flow_markers.rpt"))


def test_route_log_without_final_antenna_check_fails():
    with pytest.raises(logic_flow.FlowError, match="no antenna check"):
        logic_flow.route_violations(case("logic_flow_cut.log"), "")


def test_route_log_without_counts_fails():
    with pytest.raises(logic_flow.FlowError, match="no 'Number of violations'"):
        logic_flow.route_violations("[INFO DRT-0194] Start detail routing.\n", "")


# timing

def test_slow_corner_figures():
    figures = logic_flow.corner_timing(case("logic_flow_slow.log"), "slow")
    assert figures["setup"] == 0.0
    assert figures["hold"] == 0.7655
    assert figures["borrow"] == 1.0948
    assert figures["beyond"] == 0.8022
    assert figures["beyond_pin"] == "perr_b"


def test_fast_corner_figures():
    figures = logic_flow.corner_timing(case("logic_flow_fast.log"), "fast")
    assert (figures["setup"], figures["hold"]) == (0.0, 0.2458)


def test_other_corner_is_not_read():
    with pytest.raises(logic_flow.FlowError, match="no setup, hold, borrow, beyond"):
        logic_flow.corner_timing(case("logic_flow_slow.log"), "fast")


def test_crashed_session_fails():
    with pytest.raises(logic_flow.FlowError, match="no setup, hold"):
        logic_flow.corner_timing(case("logic_flow_crashed.log"), "slow")


def test_unconstrained_slack_fails():
    with pytest.raises(logic_flow.FlowError, match="no constrained path"):
        logic_flow.corner_timing(case("logic_flow_unconstrained.log"), "slow")


def test_garbled_slack_fails():
    text = case("logic_flow_slow.log").replace("timing slow hold 0.7655", "timing slow hold 0.76.55")
    with pytest.raises(logic_flow.FlowError, match="not a number"):
        logic_flow.corner_timing(text, "slow")


def test_repeated_figure_fails():
    text = case("logic_flow_slow.log") + "timing slow hold 0.9000\n"
    with pytest.raises(logic_flow.FlowError, match="printed twice"):
        logic_flow.corner_timing(text, "slow")


# command

def test_missing_flow_fails_without_figures(tmp_path):
    env = dict(os.environ, FLOW_HOME=str(tmp_path / "nokit"))
    env.pop("SIGNOFF_DIR", None)
    result = subprocess.run(
        [sys.executable, str(SCRIPT), "--work", str(tmp_path / "work")],
        cwd=ROOT, env=env, capture_output=True, text=True, timeout=120,
    )
    assert result.returncode != 0
    assert "the flow failed" in result.stderr
    assert " = " not in result.stdout
