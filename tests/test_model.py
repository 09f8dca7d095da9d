import json
import math
from pathlib import Path

import numpy as np
import pytest

from barreg import model_bench
from barreg.measure import InputError
from barreg.model import Curve, ModelError, ReadPath, Surface, Waveform, crossing, driven_fall, error_pct

VDD = 1.8
VOLTS = np.linspace(0, VDD, 181)


def flat(value):
    return Curve(VOLTS, np.full_like(VOLTS, value))


# stages with a hand-computed answer

def steady(current):
    """A pull-down whose gate is on from the start, with the net current current(V)."""
    gate = np.array([0.0, 1e-12])
    return lambda v_start, v_end: driven_fall(flat(10e-15), lambda volts, _: current(volts), gate,
                                              np.array([VDD, VDD]), v_start, v_end)[0]


def test_constant_current_fall():
    # 10 fF through 0.9 V at 10 uA: 0.9 ns
    assert steady(lambda volts: 10e-6)(VDD, VDD / 2) == pytest.approx(0.9e-9, rel=1e-3)


def test_resistive_fall_is_rc_log():
    # a 100 kohm pull-down on 10 fF from 1.8 V to 0.6 V takes RC ln 3
    expected = 100e3 * 10e-15 * math.log(3)
    assert steady(lambda volts: volts / 100e3)(VDD, 0.6) == pytest.approx(expected, rel=2e-3)


def test_keeper_slows_the_fall_by_its_share():
    # 20 uA of stack against 5 uA of keeper is 15 uA net
    assert steady(lambda volts: 20e-6 - 5e-6)(VDD, 0.9) == pytest.approx(10e-15 * 0.9 / 15e-6, rel=1e-3)


def test_a_current_that_pushes_up_stalls_the_fall():
    with pytest.raises(ModelError, match="stops falling"):
        steady(lambda volts: -1e-6)(VDD, 0.9)


def test_driven_fall_with_the_gate_already_on_matches_the_static_fall():
    stack = Surface(VOLTS, [0.0, VDD], [np.zeros_like(VOLTS), np.full_like(VOLTS, 10e-6)])
    crossed, _, _ = driven_fall(flat(10e-15), stack, np.array([0.0, 1e-9]), np.array([VDD, VDD]), VDD, 0.9)
    assert crossed == pytest.approx(0.9e-9, rel=1e-3)


def test_driven_fall_waits_for_its_gate():
    # the gate steps on at 0.5 ns, so the same fall ends 0.5 ns later
    stack = Surface(VOLTS, [0.0, VDD], [np.zeros_like(VOLTS), np.full_like(VOLTS, 10e-6)])
    gate_times = np.array([0.0, 0.5e-9, 0.5001e-9, 3e-9])
    crossed, _, _ = driven_fall(flat(10e-15), stack, gate_times, np.array([0, 0, VDD, VDD]), VDD, 0.9)
    assert crossed == pytest.approx(1.4e-9, rel=2e-3)


def test_surface_interpolates_between_gates():
    stack = Surface(VOLTS, [0.0, VDD], [np.zeros_like(VOLTS), np.full_like(VOLTS, 10e-6)])
    assert stack.at(1.0, VDD / 4) == pytest.approx(2.5e-6)


def test_transfer_curve_threshold():
    # an inverter-like curve from 1.8 V to 0 V between 0.6 and 1.2 V crosses 0.9 V at 0.9 V
    out = np.clip((1.2 - VOLTS) / 0.6, 0, 1) * VDD
    assert crossing(Curve(VOLTS, out), 0.9) == pytest.approx(0.9, abs=1e-3)


def test_droop_of_an_unheld_line_is_the_edge_charge_over_its_capacitance():
    path = read_path(hold=flat(0.0))
    path.edge_charge, path.edge_time = 1e-15, 0.2e-9
    assert path.droop(500e-9)[1].max() == pytest.approx(1e-15 / 10e-15, rel=1e-3)


def test_a_keeper_holds_the_edge_dip_below_the_charge_over_capacitance():
    # a linear keeper of 10 uS against 1 fC over 1 ns on 10 fF: dip = (Q/t)/g (1 - exp(-t g / C))
    keeper = Curve(VOLTS, -(VDD - VOLTS) * 10e-6)
    path = read_path(hold=keeper)
    path.edge_charge, path.edge_time = 1e-15, 1e-9
    expected = 1e-15 / 1e-9 / 10e-6 * (1 - math.exp(-1e-9 * 10e-6 / 10e-15))
    assert path.droop(500e-9)[1].max() == pytest.approx(expected, rel=0.02)


def test_leakage_settles_where_the_keeper_balances_it():
    # 1 nA of leakage against a 10 uS keeper settles 0.1 mV down
    hold = Curve(VOLTS, 1e-9 - (VDD - VOLTS) * 10e-6)
    path = read_path(hold=hold)
    path.edge_charge, path.edge_time = 0.0, 1e-12
    times, droop = path.droop(500e-9)
    assert droop[-1] == pytest.approx(1e-4, rel=0.05)


def read_path(hold=None):
    on = Surface(VOLTS, [0.0, VDD], [np.zeros_like(VOLTS), np.full_like(VOLTS, 20e-6)])
    step = Waveform(np.array([0.0, 1e-12, 5e-9]), np.array([0.0, VDD, VDD]))
    return ReadPath(
        vdd=VDD, clock_to_enable={"fast": 0.3e-9, "slow": 0.35e-9}, enable_to_wordline=0.2e-9,
        wordline={"fast": step, "slow": step}, lbl_capacitance=flat(10e-15), stack_current=on,
        weak_keeper_current=flat(0.0), strong_keeper_current=flat(10e-6), nand_threshold=0.9,
        gbl_capacitance=flat(10e-15), pulldown_current=on, sense_threshold=0.9,
        nand_delay={"fast": 0.1e-9, "slow": 0.1e-9}, nand_output={"fast": step, "slow": step},
        output_delay={"fast": 0.3e-9, "slow": 0.3e-9}, hold_current=hold)


def test_access_is_the_sum_of_its_stages():
    path = read_path()
    # stages: 0.3 + 0.2 + local 10 fF * 0.9 V / 20 uA + 0.1 + global the same + 0.3
    expected = 0.3e-9 + 0.2e-9 + 0.45e-9 + 0.1e-9 + 0.45e-9 + 0.3e-9
    # the step waveforms cross vdd/2 half a picosecond after zero
    assert path.access("fast") == pytest.approx(expected, abs=5e-12)


def test_the_strong_keeper_slows_only_slow_mode():
    path = read_path()
    fast, slow = path.access("fast"), path.access("slow")
    # 10 uA of the 20 uA stack is lost to the strong keeper, so the local bitline stage doubles,
    # and the slow clock path is 0.05 ns longer
    assert slow - fast == pytest.approx(0.45e-9 + 0.05e-9, abs=5e-12)


def test_keeper_stop_is_where_the_stack_no_longer_wins():
    # 20 uA of stack against 10 uA of strong keeper
    assert read_path().keeper_stop() == pytest.approx(2.0)


def test_keeper_headroom_to_the_stage_budget():
    # 10 fF through 0.9 V in 1 ns takes 9 uA net, so 11 uA of the 20 uA stack may go to the strong keeper
    assert read_path().keeper_headroom(1e-9) == pytest.approx(1.1, rel=5e-3)


def test_a_keeper_that_stops_the_read_has_headroom_under_one():
    path = read_path()
    path.strong_keeper_current = flat(25e-6)
    assert path.keeper_stop() == pytest.approx(0.8)
    assert path.keeper_headroom(1e-9) == pytest.approx(0.44, rel=5e-3)
    with pytest.raises(ModelError, match="stops falling"):
        path.local_bitline("slow")
    assert path.local_bitline("fast")[0] == pytest.approx(0.45e-9, abs=5e-12)


def test_error_pct_in_both_orders():
    assert error_pct(1.1, 1.0) == pytest.approx(10.0)
    assert error_pct(0.9, 1.0) == pytest.approx(10.0)
    assert error_pct(1.0, 1.1) == pytest.approx(9.0909, rel=1e-4)


def test_error_pct_needs_a_positive_reference():
    with pytest.raises(ModelError):
        error_pct(1.0, 0.0)


# missing or garbled simulator output

def test_curve_rejects_a_value_that_is_not_a_number():
    with pytest.raises(ModelError):
        Curve([0.0, 1.0], [1.0, float("nan")])


def test_curve_rejects_a_single_point():
    with pytest.raises(ModelError):
        Curve([0.0], [1.0])


def test_echoed_lines_must_be_numbers():
    with pytest.raises(InputError):
        model_bench.echoed("capacitance 1.8 2e-14 nan\n", "capacitance", 3)
    with pytest.raises(InputError):
        model_bench.echoed("capacitance 1.8 2e-14\n", "capacitance", 3)
    with pytest.raises(InputError):
        model_bench.echoed("capacitance 1.8 x 1e-14\n", "capacitance", 3)


def test_a_missing_echoed_line_fails():
    with pytest.raises(InputError, match="no inner_node"):
        model_bench.echoed("capacitance 1.8 2e-14 1e-14\n", "inner_node", 1)


def test_a_nested_sweep_with_ragged_steps_fails():
    volts = np.array([1.8, 0.9, 0.0, 1.8, 0.0])
    gates = np.array([0.0, 0.0, 0.0, 1.8, 1.8])
    with pytest.raises(InputError):
        model_bench.surface(volts, gates, np.zeros(5))


def test_a_nested_sweep_becomes_a_surface():
    volts = np.array([1.8, 0.9, 0.0, 1.8, 0.9, 0.0])
    gates = np.array([0.0, 0.0, 0.0, 1.8, 1.8, 1.8])
    values = np.array([0, 0, 0, 3e-6, 2e-6, 0])
    found = model_bench.surface(volts, gates, values)
    assert found.at(0.9, 1.8) == pytest.approx(2e-6)
    assert found.at(1.8, 0.0) == 0


def test_a_missing_sweep_file_fails(tmp_path):
    with pytest.raises(InputError):
        model_bench.swept(tmp_path, "read_fast.dat", "xr.lbl_a", "vfr")


def test_a_garbled_sweep_file_fails(tmp_path):
    (tmp_path / "read_fast.dat").write_text("v-sweep v(xr.lbl_a) i(vfr)\n1.8 1.8 -1e-5\n1.7 oops -1e-5\n")
    with pytest.raises(InputError):
        model_bench.swept(tmp_path, "read_fast.dat", "xr.lbl_a", "vfr")


def test_a_netlist_without_the_blocks_fails(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("* barreg_slice, extracted by Magic\n.subckt barreg_slice a b\n.ends\n")
    code = model_bench.main(["--out", str(tmp_path / "run"), "--header", str(tmp_path / "header.spice"),
                             "--netlist", str(cells), "--vdd", "1.8"])
    assert code == 1


def test_slice_capacitors_are_read_from_the_netlist():
    caps = model_bench.capacitors("Cw0 lbl_a lbl_b 2.5e-16\nC1 lbl_a vss 1e-15\nX0 a b c d nfet\n")
    assert model_bench.net_capacitance(caps, "lbl_a") == pytest.approx(1.25e-15, rel=1e-6, abs=0)
    assert model_bench.net_capacitance(caps, "lbl_b") == pytest.approx(2.5e-16, rel=1e-6, abs=0)


def test_an_unreadable_capacitor_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.capacitors("Cw0 lbl_a lbl_b 2.5q\n")


def test_a_netlist_with_two_slices_fails(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("* barreg_slice, extracted by Magic\n.subckt barreg_slice a b\n.ends\n"
                     "* barreg_slice\n.subckt barreg_slice a b\n.ends\n")
    with pytest.raises(model_bench.BenchError, match="exactly once"):
        model_bench.netlists(tmp_path, tmp_path / "header.spice", cells)


# planted slips in the model's own physics, on the inputs of a model run at tt on the extracted slice

CASE = json.loads((Path(__file__).parent / "cases" / "model_stages_tt.json").read_text())


def case_path(stack=1.0, lbl_capacitance=1.0, pulldown=1.0, gbl_capacitance=1.0):
    def curve(name, scale=1.0):
        return Curve(CASE[name]["volts"], np.array(CASE[name]["values"]) * scale)

    def surface(name, scale):
        return Surface(CASE[name]["volts"], CASE[name]["gates"], np.array(CASE[name]["values"]) * scale)

    def wave(name):
        return Waveform(np.array(CASE[name]["times"]), np.array(CASE[name]["volts"]))

    return ReadPath(
        vdd=CASE["vdd"], clock_to_enable={}, enable_to_wordline=0.0, wordline={"fast": wave("wordline")},
        lbl_capacitance=curve("lbl_capacitance", lbl_capacitance), stack_current=surface("stack_current", stack),
        weak_keeper_current=curve("weak_keeper_current"), strong_keeper_current=curve("weak_keeper_current", 0.0),
        nand_threshold=CASE["nand_threshold"], gbl_capacitance=curve("gbl_capacitance", gbl_capacitance),
        pulldown_current=surface("pulldown_current", pulldown), sense_threshold=CASE["sense_threshold"],
        nand_output={"fast": wave("nand_output")})


def stage_errors(path):
    stages = {"local_bitline": path.local_bitline("fast")[0], "global_bitline": path.global_bitline("fast")}
    return model_bench.stage_errors(stages, CASE["reference"])


def test_the_case_meets_the_stage_rows():
    errors = stage_errors(case_path())
    assert errors["lbl_stage_error_pct"] < 15
    assert errors["gbl_stage_error_pct"] < 15


@pytest.mark.parametrize("slip", [dict(stack=2.0), dict(lbl_capacitance=0.5), dict(lbl_capacitance=2.0)])
def test_a_slip_in_the_local_bitline_fails_its_row(slip):
    assert stage_errors(case_path(**slip))["lbl_stage_error_pct"] > 15


@pytest.mark.parametrize("slip", [dict(pulldown=2.0), dict(gbl_capacitance=2.0)])
def test_a_slip_in_the_global_bitline_fails_its_row(slip):
    assert stage_errors(case_path(**slip))["gbl_stage_error_pct"] > 15
