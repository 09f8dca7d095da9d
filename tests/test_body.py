import re

from helpers import ROOT, load_script

body = load_script("body")


def test_generated_files_are_current():
    for name, write in body.FILES.items():
        assert (ROOT / name).read_text() == write(), f"{name} is out of date: run make body"


def test_product_subcircuit_holds_instances_only():
    # lvs of the top cell reads the body through spice/barreg.spice, and an ideal element there fails it
    for line in (ROOT / "spice" / "barreg_body.spice").read_text().splitlines():
        if line.strip() and not line.startswith("*"):
            assert line.startswith("x"), line


def test_every_wire_is_a_capacitor_on_a_body_net():
    nets = set()
    for line in (ROOT / "spice" / "barreg_body.spice").read_text().splitlines():
        if line.startswith("x"):
            nets.update(line.split()[1:-1])
    wires = [line for line in (ROOT / "benches" / "barreg_wires.spice").read_text().splitlines() if not line.startswith("*")]
    assert wires
    for line in wires:
        name, node, ground, value = line.split()
        assert name.startswith("cw_") and ground == "vss" and node in nets, line
        assert re.fullmatch(r"\d+(\.\d+)?f", value), line


def test_whole_macro_decks_include_the_wires():
    for deck in ("pattern_fast", "pattern_slow", "access_fast", "access_slow", "leakage"):
        text = (ROOT / "benches" / f"{deck}.sp").read_text()
        assert ".include barreg_wires.spice" in text, deck
