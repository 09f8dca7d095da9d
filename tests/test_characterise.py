from pathlib import Path

import pytest

from helpers import load_script

ROOT = Path(__file__).resolve().parent.parent


sweep = load_script("model_sweep")
pins = load_script("pin_capacitance")

FIGURES = "\n".join(f"{name} = 1.5" for name in sweep.FIGURES)


def test_sweep_figures_are_read():
    found = sweep.figures("slice netlist: extracted by Magic\n" + FIGURES + "\n")
    assert found["access_ns"] == 1.5
    assert set(sweep.FIGURES) <= set(found)


def test_a_sweep_point_without_a_figure_fails():
    with pytest.raises(sweep.SweepError, match="droop_mv"):
        sweep.figures(FIGURES.replace("droop_mv = 1.5", ""))


def test_a_garbled_sweep_figure_fails():
    with pytest.raises(sweep.SweepError):
        sweep.figures(FIGURES.replace("access_ns = 1.5", "access_ns = fast"))


def test_a_missing_sweep_point_fails(tmp_path):
    with pytest.raises(sweep.SweepError, match="missing"):
        sweep.collect(tmp_path)


def test_pin_capacitances_need_both_levels():
    log = "".join(f"capacitance {pin} 0 1e-15\ncapacitance {pin} 1.8 2e-15\n" for pin in pins.PINS)
    found = pins.capacitances(log)
    assert found["clk"] == [1e-15, 2e-15]
    with pytest.raises(pins.PinError, match="mode"):
        pins.capacitances(log.replace("capacitance mode 1.8 2e-15\n", ""))


def test_a_garbled_pin_capacitance_fails():
    log = "".join(f"capacitance {pin} 0 1e-15\ncapacitance {pin} 1.8 2e-15\n" for pin in pins.PINS)
    with pytest.raises(pins.PinError):
        pins.capacitances(log.replace("capacitance we 0 1e-15", "capacitance we 0 1e-1x"))
