import sys
from pathlib import Path

import pytest

from barreg.measure import InputError

from helpers import load_script

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
GRID_PS = 10


sh = load_script("setup_hold")


# ideal waveforms of a case, with faults put in by hand

def ramped(start, changes, stop_ps):
    """Levels on the grid of a signal that ramps 100 ps about each change time."""
    values = []
    level, index = start, 0
    for time in range(0, stop_ps, GRID_PS):
        while index < len(changes) and time >= changes[index][0] + sh.HALF_RAMP_PS:
            level = changes[index][1]
            index += 1
        if index < len(changes) and time > changes[index][0] - sh.HALF_RAMP_PS:
            target = changes[index][1]
            fraction = (time - changes[index][0] + sh.HALF_RAMP_PS) / sh.RAMP_PS
            values.append(level + (target - level) * fraction)
        else:
            values.append(level)
    return values


def ideal(case, faults=None):
    faults = faults or {}
    rises = [edge + sh.HALF_RAMP_PS for edge in sh.edges(case)]
    downs = [fall + sh.HALF_RAMP_PS for fall in sh.falls(case)]
    changes = {name: [] for name in sh.saved()}
    start = {name: 0 for name in sh.saved()}
    start["clk"] = 0
    changes["clk"] = sh.clock_changes(case)
    start["mode"], changes["mode"] = sh.mode_changes(case)
    for group in sh.GROUPS:
        for pin, (first, moves) in sh.input_changes(case, group).items():
            if pin in changes:
                start[pin], changes[pin] = first, moves

    memory = sh.preload()
    for word, bits in memory.items():
        for column, bit in zip(sh.COLUMNS, bits):
            start[f"{sh.cell_node(word, column)}.q"] = bit
    start["slow_n"] = int(case.cycle_mode(0) == "fast")
    for cycle in range(case.cycles):
        rise, fall = rises[cycle], downs[cycle]
        slow = case.cycle_mode(cycle) == "slow"
        wanted = {f"waddr_q{bit}": sh.group_value("waddr", cycle) >> bit & 1 for bit in range(4)}
        wdata, pinv = sh.group_value("wdata", cycle), sh.group_value("pinv", cycle)
        wanted.update({"we_q": sh.group_value("we", cycle), "wbit_q0": wdata, "xlogic.pinv_q": pinv, "wbit_q15": wdata ^ pinv})
        for port in "ab":
            data, parity = memory[sh.group_value(f"raddr_{port}", cycle)]
            wanted.update({f"rdata_{port}0": data, f"rpar_{port}": parity, f"perr_{port}": data ^ parity})
        wanted.update(faults.get(cycle, {}))
        for name, bit in wanted.items():
            changes[name].append((rise + 1000, bit))
        changes["slow_n"].append((rise - 1000, int(not slow)))
        for port in "ab":
            changes[f"ren_{port}"] += [(rise + 300, 1), ((fall + 300) if slow else (rise + 2500), 0)]
        if wanted["we_q"]:
            word = sum(wanted[f"waddr_q{bit}"] << bit for bit in range(4))
            memory[word] = (wanted["wbit_q0"], wanted["wbit_q15"])
            for column, bit in zip(sh.COLUMNS, memory[word]):
                changes[f"{sh.cell_node(word, column)}.q"].append((fall + 1000, bit))
    stop = sh.stop_ps(case)
    return {name: ramped(start[name], sorted(changes[name]), stop) for name in sh.saved()}, stop


def write_dat(path, case, faults=None, vdd=1.8, drop=None):
    levels, stop = ideal(case, faults)
    names = [name for name in sh.saved() if name != drop]
    lines = [" ".join(["time"] + [f"v({name})" for name in names])]
    for index, time in enumerate(range(0, stop, GRID_PS)):
        lines.append(" ".join([f"{time * 1e-12:.6e}"] + [f"{levels[name][index] * vdd:.4f}" for name in names]))
    path.write_text("\n".join(lines) + "\n")
    return path


def data_case(kind="setup", offsets=(300, 200, 100, 0)):
    return sh.Case("known", "fast", kind, {group: list(offsets) for group in sh.GROUPS})


# known answers

def test_clean_run_passes_every_offset(tmp_path):
    case = data_case()
    tests, anomalies = sh.judge(case, sh.Waves(write_dat(tmp_path / "run.dat", case), 1.8))
    assert not anomalies
    assert tests and all(test.passed for test in tests)
    for test in tests:
        assert test.measured_ps == pytest.approx(test.nominal_ps, abs=GRID_PS)
    for group in sh.GROUPS:
        result = sh.boundary(group, tests)
        assert (result.passing_ps, result.failing_ps, result.resolution_ps) == (0, None, None)


def test_wrong_read_sets_the_read_boundary_alone(tmp_path):
    case = data_case()

    # step 2 is cycles 6 and 7; port a reads word 5 in cycle 6, which holds 1 in column 0
    faults = {6: {"rdata_a0": 0, "perr_a": 0}}
    tests, _ = sh.judge(case, sh.Waves(write_dat(tmp_path / "run.dat", case, faults), 1.8))
    result = sh.boundary("raddr_a", tests)
    assert (result.passing_ps, result.failing_ps, result.resolution_ps) == (200, 100, 100)
    assert result.passing_measured == pytest.approx(200, abs=GRID_PS)
    assert "port a" in result.first_failure
    assert sh.boundary("raddr_b", tests).failing_ps is None
    assert sh.boundary("waddr", tests).failing_ps is None


def test_missed_write_fails_the_write_inputs(tmp_path):
    case = data_case("hold")

    # cycle 4 writes word 3; the register says so but the cells keep the old word
    faults = {4: {"we_q": 0}}
    tests, _ = sh.judge(case, sh.Waves(write_dat(tmp_path / "run.dat", case, faults), 1.8))
    assert sh.boundary("we", tests).failing_ps == 200
    assert "we registered 0" in sh.boundary("we", tests).first_failure
    assert sh.boundary("raddr_a", tests).failing_ps is None


def test_late_mode_is_a_failure(tmp_path):
    case = sh.Case("known", "both", "mode_rise", {direction: [300, 0] for direction in sh.DIRECTIONS})
    levels, _ = ideal(case)
    path = write_dat(tmp_path / "run.dat", case)
    assert sh.boundary("fast_to_slow", sh.judge(case, sh.Waves(path, 1.8))[0]).failing_ps is None

    # cycle 5 should run slow; leave eval as a fast pulse there
    text = path.read_text().splitlines()
    names = text[0].split()
    column = names.index("v(ren_a)")
    rise = sh.edges(case)[5] + sh.HALF_RAMP_PS
    for index in range(1, len(text)):
        row = text[index].split()
        if rise + 2600 <= float(row[0]) * 1e12 <= rise + 10500:
            row[column] = "0.0000"
        text[index] = " ".join(row)
    path.write_text("\n".join(text) + "\n")
    result = sh.boundary("fast_to_slow", sh.judge(case, sh.Waves(path, 1.8))[0])
    assert (result.passing_ps, result.failing_ps) == (300, 0)
    assert "not in slow mode" in result.first_failure


def test_boundary_counts_a_pass_after_a_failure():
    tests = [sh.Test("we", step, nominal, nominal, 0, [] if passed else ["wrong"])
             for step, (nominal, passed) in enumerate([(300, True), (200, False), (100, True), (0, False)])]
    result = sh.boundary("we", tests)
    assert (result.passing_ps, result.failing_ps, result.reversals) == (300, 200, 1)


def test_next_offsets_split_or_extend():
    assert sh.next_offsets(sh.Boundary("we", 150, 0), [150, 0]) == [125, 100, 75, 50, 25]
    assert sh.next_offsets(sh.Boundary("we", 75, 50), [150, 75, 50]) == [75] * 5
    assert sh.next_offsets(sh.Boundary("we", -300, None), [0, -300]) == [-450, -600, -750, -900, -1050]
    assert sh.next_offsets(sh.Boundary("we", None, 600), [600, 0]) == [750, 900, 1050, 1200, 1350]
    assert sh.needs_refining({"we": sh.Boundary("we", 150, 0)})
    assert not sh.needs_refining({"we": sh.Boundary("we", 25, 0), "pinv": sh.Boundary("pinv", 0, None)})


def test_stimulus_puts_each_edge_at_its_offset():
    case = data_case("setup", (250,))
    edge = sh.edges(case)[sh.WARMUP]
    changes = sh.input_changes(case, "we")["we"][1]
    assert (edge + sh.HALF_RAMP_PS - 250, sh.group_value("we", sh.WARMUP)) in changes
    hold = data_case("hold", (250,))
    changes = sh.input_changes(hold, "we")["we"][1]
    assert (sh.edges(hold)[sh.WARMUP] + sh.HALF_RAMP_PS + 250, sh.group_value("we", sh.WARMUP + 1)) in changes


def test_bench_files_are_current():
    assert (sh.HERE / "reduced.spice").read_text() == sh.circuit_text()
    assert (sh.HERE / "analysis.spice").read_text() == sh.analysis_text()


# inputs that must fail

def test_missing_column_fails(tmp_path):
    case = data_case()
    with pytest.raises(InputError, match="rpar_a"):
        sh.Waves(write_dat(tmp_path / "run.dat", case, drop="rpar_a"), 1.8)


def test_garbled_file_fails():
    with pytest.raises(InputError, match="line 3"):
        sh.Waves(CASES / "setup_hold_garbled.dat", 1.8)


def test_short_run_fails(tmp_path):
    case = data_case()
    path = write_dat(tmp_path / "run.dat", case)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(InputError, match="does not cross"):
        sh.judge(case, sh.Waves(path, 1.8))


def test_unsimulated_folder_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sh, "OUT", tmp_path)
    assert sh.main(["table", "--corner", "ss", "--kind", "setup"]) == 1


def test_unknown_corner_fails():
    with pytest.raises(InputError, match="nokit"):
        sh.corner_vdd("nokit")


def test_case_refusals():
    with pytest.raises(ValueError):
        sh.Case("bad", "slow", "mode_rise", {direction: [0] for direction in sh.DIRECTIONS})
    with pytest.raises(ValueError):
        sh.Case("bad", "fast", "setup", {"we": [0]})
    with pytest.raises(ValueError):
        sh.Case("bad", "fast", "setup", {group: [] for group in sh.GROUPS})
