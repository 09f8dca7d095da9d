import pytest

from barreg import netlist


@pytest.fixture
def cells(tmp_path, monkeypatch):
    (tmp_path / "pair.spice").write_text(
        "* pair\n.subckt pair in out vdd vss\n"
        "xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.52 l=0.18 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ pull-up\n"
        "xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4\n"
        "xs vss out in vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6\n"
        ".ends pair\n")
    (tmp_path / "twice.spice").write_text(
        "* twice\n.subckt twice a y vdd vss\nx1 a m vdd vss pair\nx2 m y vdd vss pair\n.ends twice\n")
    monkeypatch.setattr(netlist, "SPICE", tmp_path)
    netlist.subcircuit.cache_clear()
    yield
    netlist.subcircuit.cache_clear()


def test_gates_through_two_levels(cells):
    lines = [["xtop", "d", "q", "vdd", "vss", "twice"]]
    assert sorted(netlist.gates(lines, "d")) == [("nfet", 0.42, 0.15), ("pfet", 0.52, 0.18)]
    # xs hangs its gate on each pair's output, so the second pair's shows on q
    assert netlist.gates(lines, "q") == [("nfet", 1.0, 0.15)]
    assert netlist.gates(lines, "vdd") == []


def test_a_device_at_deck_level(cells):
    lines = [["xd", "a", "g", "b", "vss", "sky130_fd_pr__nfet_01v8", "w=2", "l=0.15"]]
    assert netlist.gates(lines, "g") == [("nfet", 2.0, 0.15)]
    assert netlist.gates(lines, "a") == []


def test_missing_subcircuit_fails(cells):
    with pytest.raises(FileNotFoundError):
        netlist.gates([["x1", "a", "b", "nothere"]], "a")
