import numpy as np
import pytest

from barreg import model_bench
from barreg.measure import InputError
from barreg.model_bench import (block_parameters, edge_parameters, first_crossing, last_crossing,
                                output_parameters, periphery_parameters, reference_figures, stage_errors)

VDD = 1.8
HALF = VDD / 2
RAMP = 20e-12
NS = 1e-9


# synthetic waveforms, built from edges whose crossing of a level falls exactly on a given time

def edge(time, rising, level=HALF, ramp=RAMP):
    start = time - (level if rising else VDD - level) / VDD * ramp
    low_high = [(start, 0.0), (start + ramp, VDD)]
    return low_high if rising else [(start, VDD), (start + ramp, 0.0)]


def signal(start_high, *edges):
    points = [(0.0, VDD if start_high else 0.0)]
    for pair in edges:
        points += pair
    return points


def write_wave(path, columns, stop, scale="time"):
    """A wrdata file of PWL signals, sampled at every signal's breakpoints."""
    times = sorted({0.0, stop} | {time for points in columns.values() for time, _ in points})
    rows = [[time] + [np.interp(time, *zip(*points)) for points in columns.values()] for time in times]
    header = " ".join([scale] + [name if name.startswith("i(") else f"v({name})" for name in columns])
    path.write_text(header + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def garble(path, line=3):
    lines = path.read_text().splitlines()
    row = lines[line - 1].split()
    lines[line - 1] = " ".join(row[:1] + ["oops"] + row[2:])
    path.write_text("\n".join(lines) + "\n")


def invert(path, name):
    rows = [line.split() for line in path.read_text().splitlines()]
    index = rows[0].index(name)
    for row in rows[1:]:
        row[index] = f"{VDD - float(row[index]):.9e}"
    path.write_text("\n".join(" ".join(row) for row in rows) + "\n")


def drop_column(path, name):
    rows = [line.split() for line in path.read_text().splitlines()]
    index = rows[0].index(name)
    path.write_text("\n".join(" ".join(row[:index] + row[index + 1:]) for row in rows) + "\n")


# crossings

TIMES = np.array([0.0, 1.0, 2.0, 3.0]) * NS
TRIANGLE = np.array([0.0, VDD, 0.0, VDD])


def test_first_crossing_of_each_direction():
    assert first_crossing(TIMES, TRIANGLE, HALF, True, 0.0) == pytest.approx(0.5 * NS)
    assert first_crossing(TIMES, TRIANGLE, HALF, False, 0.6 * NS) == pytest.approx(1.5 * NS)
    assert first_crossing(TIMES, TRIANGLE, 0.45, True, 2.0 * NS) == pytest.approx(2.25 * NS)


def test_a_crossing_the_wrong_way_fails():
    with pytest.raises(InputError, match="wrong way"):
        first_crossing(TIMES, TRIANGLE, HALF, False, 0.0)
    with pytest.raises(InputError, match="wrong way"):
        first_crossing(TIMES, TRIANGLE, HALF, True, 0.6 * NS)


def test_no_crossing_after_the_time_fails():
    with pytest.raises(InputError, match="no rising crossing"):
        first_crossing(TIMES, TRIANGLE, HALF, True, 2.6 * NS)


def test_last_crossing_in_a_window():
    assert last_crossing(TIMES, TRIANGLE, HALF, 0.0, 2.0 * NS) == pytest.approx(1.5 * NS)
    assert last_crossing(TIMES, TRIANGLE, HALF, 0.0, 3.0 * NS) == pytest.approx(2.5 * NS)
    with pytest.raises(InputError, match="no crossing"):
        last_crossing(TIMES, TRIANGLE, HALF, 0.6 * NS, 1.4 * NS)


# clock to wordline

def periphery_wave(path, enable=(0.30, 0.45)):
    fast, slow = (edge * 1e9 for edge in model_bench.STAGE_EDGES.values())
    write_wave(path, {
        "clk": signal(False, edge(fast * NS, True), edge((fast + 5) * NS, False), edge(slow * NS, True),
                      edge((slow + 5) * NS, False)),
        "ren_a": signal(False, edge((fast + enable[0]) * NS, True), edge((fast + 2.4) * NS, False),
                        edge((slow + enable[1]) * NS, True), edge((slow + 4.0) * NS, False)),
        "rwl_a7": signal(False, edge((fast + enable[0] + 0.2) * NS, True), edge((fast + 2.6) * NS, False),
                         edge((slow + enable[1] + 0.25) * NS, True), edge((slow + 4.2) * NS, False)),
        "wen": signal(False, edge((fast + 5.3) * NS, True), edge((fast + 7.7) * NS, False)),
    }, stop=(slow + 10) * NS)


@pytest.mark.parametrize("enable", [(0.30, 0.45), (0.45, 0.30)])
def test_periphery_parameters(tmp_path, enable):
    periphery_wave(tmp_path / "periphery.dat", enable)
    found = periphery_parameters(tmp_path, VDD)
    assert found["clock_to_enable"]["fast"] == pytest.approx(enable[0] * NS, abs=1e-13)
    assert found["clock_to_enable"]["slow"] == pytest.approx(enable[1] * NS, abs=1e-13)
    assert found["enable_to_wordline"] == pytest.approx(0.2 * NS, abs=1e-13)
    assert found["eval_end"] == pytest.approx(2.4 * NS, abs=1e-13)
    assert found["write_end"] == pytest.approx(2.7 * NS, abs=1e-13)
    slow_wordline = found["wordline"]["slow"]
    assert slow_wordline.crossing(HALF, rising=True) == pytest.approx(
        model_bench.STAGE_EDGES["slow"] + (enable[1] + 0.25) * NS, abs=1e-13)


def test_periphery_with_the_enable_swapped_fails(tmp_path):
    path = tmp_path / "periphery.dat"
    periphery_wave(path)
    invert(path, "v(ren_a)")
    with pytest.raises(InputError, match="wrong way"):
        periphery_parameters(tmp_path, VDD)


def test_periphery_without_a_wordline_fails(tmp_path):
    path = tmp_path / "periphery.dat"
    periphery_wave(path)
    drop_column(path, "v(rwl_a7)")
    with pytest.raises(InputError, match="rwl_a7"):
        periphery_parameters(tmp_path, VDD)


def test_garbled_periphery_fails(tmp_path):
    path = tmp_path / "periphery.dat"
    periphery_wave(path)
    garble(path)
    with pytest.raises(InputError, match="line 3"):
        periphery_parameters(tmp_path, VDD)


# nand2 to pin

NAND_THRESHOLD = 0.95
SENSE_THRESHOLD = 0.85


def output_wave(path, delays):
    """delays: mode -> (lbl at its threshold, nand2 after it, gbl after that, pin after that), in ns."""
    columns = {}
    for mode, (lbl, nand, gbl, pin) in delays.items():
        lbl_time = model_bench.NAND_START / NS + lbl
        columns[f"x{mode}.lbl_a"] = signal(True, edge(lbl_time * NS, False, NAND_THRESHOLD))
        columns[f"x{mode}_nand_a"] = signal(False, edge((lbl_time + nand) * NS, True))
        columns[f"gbl_{mode}"] = signal(False, edge(0.2 * NS, True), edge((lbl_time + nand + gbl) * NS, False,
                                                                          SENSE_THRESHOLD))
        columns[f"pin_{mode}"] = signal(False, edge((lbl_time + nand + gbl + pin) * NS, True))
    write_wave(path, columns, stop=model_bench.NAND_START + 4 * NS)


@pytest.mark.parametrize("order", [1, -1])
def test_output_parameters(tmp_path, order):
    delays = dict(zip(["fast", "slow"][::order], [(0.30, 0.12, 0.08, 0.30), (0.45, 0.16, 0.09, 0.33)]))
    output_wave(tmp_path / "output.dat", delays)
    found = output_parameters(tmp_path, VDD, NAND_THRESHOLD, SENSE_THRESHOLD, delays)
    for mode, (_, nand, gbl, pin) in delays.items():
        assert found[mode]["nand_delay"] == pytest.approx(nand * NS, abs=1e-13)
        assert found[mode]["simulated_gbl"] == pytest.approx(gbl * NS, abs=1e-13)
        assert found[mode]["output_delay"] == pytest.approx(pin * NS, abs=1e-13)
        assert found[mode]["nand_output"].crossing(HALF, rising=True) == pytest.approx(
            model_bench.NAND_START + sum(delays[mode][:2]) * NS, abs=1e-13)


def test_output_nand_wave_skips_a_start_up_glitch(tmp_path):
    delays = {"fast": (0.30, 0.12, 0.08, 0.30)}
    output_wave(tmp_path / "output.dat", delays)
    # the uic start swings the nand2 output through vdd/2 and back within the first picoseconds
    text = (tmp_path / "output.dat").read_text().splitlines()
    names = text[0].split()
    column = names.index("v(xfast_nand_a)")
    glitch = []
    for time, level in ((1e-14, 0.8), (2e-14, 1.0), (3e-14, 0.0)):
        row = text[1].split()
        row[0], row[column] = f"{time:.8e}", f"{level:.8e}"
        glitch.append(" ".join(row))
    (tmp_path / "output.dat").write_text("\n".join([text[0], text[1], *glitch, *text[2:]]) + "\n")
    found = output_parameters(tmp_path, VDD, NAND_THRESHOLD, SENSE_THRESHOLD, delays)
    assert found["fast"]["nand_output"].crossing(HALF, rising=True) == pytest.approx(
        model_bench.NAND_START + 0.42 * NS, abs=1e-13)


def test_output_with_the_pin_falling_fails(tmp_path):
    path = tmp_path / "output.dat"
    output_wave(path, {"fast": (0.30, 0.12, 0.08, 0.30)})
    invert(path, "v(pin_fast)")
    with pytest.raises(InputError, match="wrong way"):
        output_parameters(tmp_path, VDD, NAND_THRESHOLD, SENSE_THRESHOLD, ["fast"])


def test_output_without_a_mode_fails(tmp_path):
    output_wave(tmp_path / "output.dat", {"fast": (0.30, 0.12, 0.08, 0.30)})
    with pytest.raises(InputError, match="xslow"):
        output_parameters(tmp_path, VDD, NAND_THRESHOLD, SENSE_THRESHOLD, ["fast", "slow"])


# charge at the edge of eval

def edge_wave(path, microamps, start=1.0, stop=2.0):
    # the held line gives up charge, which flows out of the forcing source's positive node
    current = -microamps * 1e-6
    write_wave(path, {"i(vfe)": [(0.0, 0.0), (start * NS, 0.0), (start * NS + 1e-15, current),
                                 (stop * NS, current), (stop * NS + 1e-15, 0.0)],
                      "e_rwl_a": signal(False, edge(1.0 * NS, True))}, stop=3 * NS)


def test_edge_charge_and_time(tmp_path):
    # 2 uA for 1 ns: 2 fC, of which the middle 80% arrives in 0.8 ns
    edge_wave(tmp_path / "edge.dat", 2.0)
    charge, time = edge_parameters(tmp_path)
    assert charge == pytest.approx(2e-15, rel=1e-3, abs=0)
    assert time == pytest.approx(1.0 * NS, rel=1e-3)


def test_edge_time_follows_the_pulse(tmp_path):
    edge_wave(tmp_path / "edge.dat", 1.0, start=1.0, stop=1.5)
    charge, time = edge_parameters(tmp_path)
    assert charge == pytest.approx(0.5e-15, rel=1e-3, abs=0)
    assert time == pytest.approx(0.5 * NS, rel=1e-3)


def test_edge_time_runs_to_the_last_arrival(tmp_path):
    # 2 fC in 1 ns, 0.4 fC of it back to the line over the next 0.2 ns and out again by 2.6 ns, so the
    # charge last rises through 90% at 2.4 ns
    ramps = [(0.0, 0.0), (1.0 * NS, 0.0), (1.0 * NS + 1e-15, -2e-6), (2.0 * NS, -2e-6), (2.0 * NS + 1e-15, 2e-6),
             (2.2 * NS, 2e-6), (2.2 * NS + 1e-15, -1e-6), (2.6 * NS, -1e-6), (2.6 * NS + 1e-15, 0.0)]
    write_wave(tmp_path / "edge.dat", {"i(vfe)": ramps, "e_rwl_a": signal(False, edge(1.0 * NS, True))},
               stop=3 * NS)
    charge, time = edge_parameters(tmp_path)
    assert charge == pytest.approx(2e-15, rel=1e-3, abs=0)
    assert time == pytest.approx((2.4 - 1.1) / 0.8 * NS, rel=1e-3)


def test_an_edge_that_charges_the_line_fails(tmp_path):
    edge_wave(tmp_path / "edge.dat", -2.0)
    with pytest.raises(InputError, match="no charge"):
        edge_parameters(tmp_path)


# currents, capacitances and thresholds

GRID = np.round(np.linspace(VDD, 0.0, 13), 6)
GATES = [0.0, VDD / 2, VDD]


def stack(volts, gate):
    return 20e-6 * gate / VDD * np.minimum(volts / 0.3, 1.0)


def weak(volts):
    return 2e-6 * (VDD - volts) / VDD


def strong(volts):
    return 6e-6 * (VDD - volts) / VDD


def pulldown(volts, gate):
    return 30e-6 * gate / VDD * np.minimum(volts / 0.3, 1.0)


def inverter(volts, threshold):
    return VDD * np.clip(0.5 - (volts - threshold) / 0.2, 0.0, 1.0)


def sweep(path, node, source, gate, pull, extra=None):
    """A nested dc sweep, the forced node inner: the forcing source carries minus the circuit's pull."""
    names = ["v-sweep", f"v({node})", f"i({source})"] + ([f"v({gate})"] if gate else [])
    names += [f"v({name})" for name in (extra or {})]
    rows = []
    for level in (GATES if gate else [None]):
        for volts in GRID:
            row = [volts, volts, -pull(volts, level)] + ([level] if gate else [])
            row += [function(volts) for function in (extra or {}).values()]
            rows.append(row)
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row)
                                                       for row in rows) + "\n")


def block_files(folder):
    sweep(folder / "read_fast.dat", "xr.lbl_a", "vfr", "rwl", lambda v, g: stack(v, g) - weak(v),
          {"xr_nand_a": lambda v: inverter(v, NAND_THRESHOLD)})
    sweep(folder / "read_slow.dat", "xr.lbl_a", "vfr", "rwl", lambda v, g: stack(v, g) - weak(v) - strong(v))
    sweep(folder / "hold_slow.dat", "xh.lbl_a", "vfh", None, lambda v, g: 1e-9 - 4 * weak(v))
    sweep(folder / "global.dat", "gbl_g", "vfg", "nand_g", pulldown,
          {"sense_g": lambda v: inverter(v, SENSE_THRESHOLD)})
    edge_wave(folder / "edge.dat", 2.0)
    return "\n".join(f"capacitance {volts:.6g} {20e-15 + 1e-15 * volts:.6g} 10e-15" for volts in GRID) + "\n"


def test_block_parameters(tmp_path):
    found = block_parameters(tmp_path, None, VDD, block_files(tmp_path))
    assert found["stack_current"].at(0.9, VDD) == pytest.approx(20e-6, rel=1e-6)
    assert found["stack_current"].at(0.9, VDD / 2) == pytest.approx(10e-6, rel=1e-6)
    assert found["stack_current"].at(0.15, VDD) == pytest.approx(10e-6, rel=1e-6)
    # both keepers hold the line up, so each is a positive current against the fall
    assert found["weak_keeper_current"].at(0.9) == pytest.approx(1e-6, rel=1e-6)
    assert found["strong_keeper_current"].at(0.9) == pytest.approx(3e-6, rel=1e-6)
    assert found["hold_current"].at(0.9) == pytest.approx(1e-9 - 4e-6, rel=1e-6)
    assert found["pulldown_current"].at(0.9, VDD) == pytest.approx(30e-6, rel=1e-6)
    assert found["nand_threshold"] == pytest.approx(NAND_THRESHOLD, abs=1e-6)
    assert found["sense_threshold"] == pytest.approx(SENSE_THRESHOLD, abs=1e-6)
    assert found["lbl_capacitance"].at(VDD) == pytest.approx(21.8e-15, rel=1e-6, abs=0)
    assert found["gbl_capacitance"].at(0.9) == pytest.approx(10e-15, rel=1e-6, abs=0)
    assert found["edge_charge"] == pytest.approx(2e-15, rel=1e-3, abs=0)


@pytest.mark.parametrize("name", ["read_fast.dat", "read_slow.dat", "hold_slow.dat", "global.dat", "edge.dat"])
def test_block_parameters_without_a_file_fail(tmp_path, name):
    log = block_files(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(InputError, match=name):
        block_parameters(tmp_path, None, VDD, log)


@pytest.mark.parametrize("name", ["read_fast.dat", "global.dat"])
def test_garbled_block_files_fail(tmp_path, name):
    log = block_files(tmp_path)
    garble(tmp_path / name)
    with pytest.raises(InputError, match="line 3"):
        block_parameters(tmp_path, None, VDD, log)


def test_block_parameters_without_capacitances_fail(tmp_path):
    block_files(tmp_path)
    with pytest.raises(InputError, match="capacitance"):
        block_parameters(tmp_path, None, VDD, "")


# the transistor reference

def reference_wave(path, access, lbl=(0.29, 0.31), gbl=(0.07, 0.075), reads_one=(True, True, True)):
    """Three cycles as the reference deck runs them; access, lbl and gbl in ns for each fast cycle."""
    rises = [edge / NS for edge in model_bench.REFERENCE_EDGES]
    highs = [high / NS for high in model_bench.REFERENCE_HIGH]
    columns = {name: [(0.0, 0.0)] for name in ("clk", "rdata_a", "rwl_a7", "nand_a")}
    columns.update({name: [(0.0, VDD)] for name in ("rdata_b", "xslice.lbl_a", "gbla")})
    for cycle, (rise, high) in enumerate(zip(rises, highs)):
        wordline = rise + 0.68
        fall = wordline + (lbl + (0.44,))[cycle]
        nand = fall + 0.13
        columns["clk"] += edge(rise * NS, True) + edge((rise + high) * NS, False)
        columns["rwl_a7"] += edge(wordline * NS, True) + edge((rise + 3.0) * NS, False)
        columns["xslice.lbl_a"] += edge(fall * NS, False, NAND_THRESHOLD) + edge((rise + 3.5) * NS, True)
        columns["nand_a"] += edge(nand * NS, True) + edge((rise + 3.6) * NS, False)
        columns["gbla"] += edge((nand + (gbl + (0.1,))[cycle]) * NS, False, SENSE_THRESHOLD) + \
            edge((rise + 4.0) * NS, True)
        # a high output dips as the latch opens on the precharged line
        if cycle > 0 and reads_one[cycle - 1]:
            columns["rdata_a"] += edge((rise + 0.4) * NS, False)
        if reads_one[cycle]:
            columns["rdata_a"] += edge((rise + access[cycle]) * NS, True)
    columns["rdata_b"] = signal(False, edge((rises[0] + 1.3) * NS, True), edge((rises[1] + 0.95) * NS, False))
    for name in columns:
        columns[name].sort()
    write_wave(path, columns, stop=(rises[2] + highs[2] + 1) * NS)


@pytest.mark.parametrize("access", [(1.40, 1.50, 1.70), (1.50, 1.40, 1.60)])
def test_reference_figures(tmp_path, access):
    reference_wave(tmp_path / "reference.dat", access)
    found = reference_figures(tmp_path, VDD, NAND_THRESHOLD, SENSE_THRESHOLD)
    assert found["fast_first"] == pytest.approx(access[0] * NS, abs=1e-13)
    assert found["fast"] == pytest.approx(access[1] * NS, abs=1e-13)
    assert found["slow"] == pytest.approx(access[2] * NS, abs=1e-13)
    assert found["change"] == pytest.approx(0.95 * NS, abs=1e-13)


@pytest.mark.parametrize("lbl, gbl", [((0.29, 0.31), (0.07, 0.075)), ((0.31, 0.29), (0.075, 0.07))])
def test_reference_stages_are_the_second_cycle(tmp_path, lbl, gbl):
    reference_wave(tmp_path / "reference.dat", (1.4, 1.5, 1.7), lbl, gbl)
    found = reference_figures(tmp_path, VDD, NAND_THRESHOLD, SENSE_THRESHOLD)
    assert found["lbl_stage"] == pytest.approx(lbl[1] * NS, abs=1e-13)
    assert found["gbl_stage"] == pytest.approx(gbl[1] * NS, abs=1e-13)


def test_a_slow_read_of_0_leaves_no_slow_access(tmp_path):
    reference_wave(tmp_path / "reference.dat", (1.4, 1.5, 1.7), reads_one=(True, True, False))
    found = reference_figures(tmp_path, VDD, NAND_THRESHOLD, SENSE_THRESHOLD)
    assert found["slow"] is None
    assert found["fast"] == pytest.approx(1.5 * NS, abs=1e-13)


@pytest.mark.parametrize("reads_one", [(False, True, True), (True, False, True)])
def test_a_fast_read_of_0_fails(tmp_path, reads_one):
    reference_wave(tmp_path / "reference.dat", (1.4, 1.5, 1.7), reads_one=reads_one)
    with pytest.raises(InputError, match="fast cycle"):
        reference_figures(tmp_path, VDD, NAND_THRESHOLD, SENSE_THRESHOLD)


@pytest.mark.parametrize("column", ["v(gbla)", "v(nand_a)", "v(xslice.lbl_a)", "v(rwl_a7)", "v(rdata_b)"])
def test_a_reference_without_a_column_fails(tmp_path, column):
    path = tmp_path / "reference.dat"
    reference_wave(path, (1.4, 1.5, 1.7))
    drop_column(path, column)
    with pytest.raises(InputError, match="no column"):
        reference_figures(tmp_path, VDD, NAND_THRESHOLD, SENSE_THRESHOLD)


def test_a_garbled_reference_fails(tmp_path):
    path = tmp_path / "reference.dat"
    reference_wave(path, (1.4, 1.5, 1.7))
    garble(path, 10)
    with pytest.raises(InputError, match="line 10"):
        reference_figures(tmp_path, VDD, NAND_THRESHOLD, SENSE_THRESHOLD)


def test_a_missing_reference_fails(tmp_path):
    with pytest.raises(InputError, match="reference.dat"):
        reference_figures(tmp_path, VDD, NAND_THRESHOLD, SENSE_THRESHOLD)


def test_a_reference_with_its_nand2_falling_fails(tmp_path):
    path = tmp_path / "reference.dat"
    reference_wave(path, (1.4, 1.5, 1.7))
    invert(path, "v(nand_a)")
    with pytest.raises(InputError, match="wrong way"):
        reference_figures(tmp_path, VDD, NAND_THRESHOLD, SENSE_THRESHOLD)


def test_stage_errors():
    found = stage_errors({"local_bitline": 0.33e-9, "global_bitline": 0.06e-9},
                         {"lbl_stage": 0.30e-9, "gbl_stage": 0.08e-9})
    assert found["lbl_stage_error_pct"] == pytest.approx(10.0)
    assert found["gbl_stage_error_pct"] == pytest.approx(25.0)
