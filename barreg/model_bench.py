"""Block simulations for the read model, its one-column transistor reference, and the model's figures."""

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from barreg import floorplan as BODY
from barreg import netlist
from barreg.measure import InputError, crossings, read_wrdata, value_at
from barreg.model import Curve, ModelError, ReadPath, Surface, Waveform, crossing, error_pct

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_USED = ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__buf_4", "sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__inv_2",
            "sky130_fd_sc_hd__clkbuf_16")
DRIVERS = ROOT / "benches" / "drivers.spice"
WORD = 7
OTHER_COLUMNS = 15
RAMP = 100e-12
DROOP_EVALUATE = 500e-9
DROOP_TABLE_END = 10e-6
NGSPICE_SECONDS = 600
SLOW_LBL_BUDGET = 4.0e-9


def wire_ff(length_um):
    return BODY.FF_PER_UM * length_um


# the nets that run across the array, loaded by the columns that a deck leaves out
ARRAY_NETS = ("pre", "slow_n", "gpre", "lat", "lat_n")
STUB_NETS = ("ren_a", "ren_b", "wen", "clk_l")

# the routed logic's clock tree starts at one clkbuf_16, which is all that clk_l drives
LOGIC_CLOCK_ROOT = "sky130_fd_sc_hd__clkbuf_16"


class BenchError(Exception):
    pass


# netlists

@dataclass
class Netlists:
    header: Path
    cells: Path
    kit: Path
    extracted: set
    slice_caps: dict
    halfcol_caps: dict

    def node(self, instance, word, name, block="barreg_slice"):
        if block in self.extracted:
            return f"{instance}.xcell{word}_{name}"
        return f"{instance}.xcell{word}.{name}"


def subckt_text(netlist, name):
    match = re.search(rf"^\.subckt {name} .*?^\.ends", netlist, re.M | re.S | re.I)
    if not match:
        raise BenchError(f"the netlist defines no subcircuit {name}")
    return match.group(0)


def capacitors(subckt):
    """Every capacitor of a subcircuit as (node, node, farads)."""
    found = []
    for line in subckt.splitlines():
        parts = line.split()
        if parts and parts[0][0] in "cC" and len(parts) >= 4:
            try:
                found.append((parts[1], parts[2], float(parts[3])))
            except ValueError:
                raise BenchError(f"unreadable capacitor line: {line}") from None
    return found


def net_capacitance(caps, net):
    return sum(value for first, second, value in caps if net in (first, second) and first != second)


def netlists(folder, header, cells):
    text = Path(cells).read_text()
    # ngspice keeps the first of two definitions, so a second slice would silently stand in
    if len(re.findall(r"^\.subckt barreg_slice ", text, re.M | re.I)) != 1:
        raise BenchError("the netlist must define barreg_slice exactly once")
    extracted = {block for block in ("barreg_slice", "barreg_halfcol")
                 if re.search(rf"^\* {block}, extracted", text, re.M)}
    slice_caps = capacitors(subckt_text(text, "barreg_slice"))
    halfcol_caps = capacitors(subckt_text(text, "barreg_halfcol"))
    for block in ("barreg_slice", "barreg_halfcol", "barreg_globalbl", "barreg_outlatch", "barreg_decoder",
                  "barreg_timing"):
        subckt_text(text, block)
    kit_root = os.environ.get("PDK_ROOT")
    if not kit_root or not (Path(kit_root) / KIT_CELLS).is_file():
        raise BenchError("the sky130A cell netlists are not under PDK_ROOT")
    # the benches use three of the library's cells, and parsing all of them costs seconds a deck
    library = (Path(kit_root) / KIT_CELLS).read_text()
    kit = Path(folder) / "kit_cells.spice"
    kit.write_text("\n".join(subckt_text(library, cell) for cell in KIT_USED) + "\n")
    return Netlists(Path(header), Path(cells), kit, extracted, slice_caps, halfcol_caps)


# deck pieces

def preamble(title, nets, vdd):
    # sparse rather than klu: the same figures, and faster on these small nested sweeps
    return [title, f".include {nets.header}", ".options sparse", f".include {nets.cells}", f".include {nets.kit}",
            f".include {DRIVERS}", "",
            f"vmacro vdd 0 {vdd}", "vgnd vss 0 0", f"vbench vddb 0 {vdd}", f"von on 0 {vdd}", "voff off 0 0", ""]


def buffer(name, source, node, cell=None):
    """A bench driver, or the given kit cell where a driver stands in for a block."""
    if cell is None:
        return BODY.driver_line(name, source, node)
    return f"xdrv_{name} {source} 0 0 vddb vddb {node} {cell}"


def gate_loads(net, sizes, columns):
    """The gates of the columns left out, one device a size with m set to the count."""
    counts = {}
    for size in sizes:
        counts[size] = counts.get(size, 0) + columns
    lines = []
    for number, ((kind, width, length), count) in enumerate(sorted(counts.items())):
        rail = "vss" if kind == "nfet" else "vdd"
        diffusion, perimeter = 0.29 * width, 2 * width + 0.58
        lines.append(f"xd{kind[0]}{number}_{net} {rail} {net} {rail} {rail} sky130_fd_pr__{kind}_01v8 w={width} "
                     f"l={length} ad={diffusion:.3f} as={diffusion:.3f} pd={perimeter:.3f} ps={perimeter:.3f} m={count}")
    return lines


def wordline_name(port, word):
    return f"rwl_{port}{word}"


def periphery(nets, columns_as_dummies, write_enable):
    """barreg_timing and both read decoders, with every column of the array as load.

    columns_as_dummies columns are gate and wire loads only; the rest are drawn in by the caller.
    """
    lines = ["* timing and read decoders",
             "xtiming clk mode we_q clk_l ren_a ren_b pre lat lat_n gpre wen slow_n vdd vss barreg_timing"]
    for port in "ab":
        wordlines = " ".join(wordline_name(port, word) for word in range(BODY.WORDS))
        lines.append(f"xdec_{port} raddr_{port}_q0 raddr_{port}_q1 raddr_{port}_q2 raddr_{port}_q3 ren_{port} "
                     f"{wordlines} vdd vss barreg_decoder")
    lines += ["", "* registered write enable", buffer("we_q", "on" if write_enable else "off", "we_q"), ""]

    lines.append(f"* loads of {columns_as_dummies} columns of the array on the shared nets")
    column = [line.split() for line in BODY.column_lines(0, {"a": "out_a", "b": "out_b"}) if line.startswith("x")]
    drawn_wordline = {"barreg_slice": nets.slice_caps, "barreg_halfcol": nets.halfcol_caps}
    lengths = BODY.wire_lengths(range(BODY.BITS - columns_as_dummies))
    for port in "ab":
        for word in range(BODY.WORDS):
            net = wordline_name(port, word)
            lines += gate_loads(net, netlist.gates(column, net), columns_as_dummies)
            block = "barreg_slice" if word < 8 else "barreg_halfcol"
            if block in nets.extracted:
                # drawn leaves: their own extracted wordline wire, the same in every row
                wire = columns_as_dummies * net_capacitance(drawn_wordline[block], f"rwl_{port}0")
            else:
                wire = wire_ff(columns_as_dummies * BODY.COLUMN_UM) * 1e-15
            lines.append(f"cw_{net} {net} vss {wire:.4g}")
    for net in ARRAY_NETS:
        lines += gate_loads(net, netlist.gates(column, net), columns_as_dummies)
    lines.append(f"xclock_root clk_l vss vss vdd vdd clock_tree {LOGIC_CLOCK_ROOT}")
    for net in ARRAY_NETS + STUB_NETS:
        lines.append(f"cw_{net} {net} vss {wire_ff(lengths[net]):.4g}f")
    lines.append("")
    return lines


def pwl(points):
    return "pwl(" + " ".join(f"{time:.4g} {value:.4g}" for time, value in points) + ")"


def edges(vdd, rises, falls, start_high=False):
    """PWL points of a signal with 100 ps edges, rising at rises and falling at falls."""
    points = [(0.0, vdd if start_high else 0.0)]
    for time, rising in sorted([(t, True) for t in rises] + [(t, False) for t in falls]):
        before, after = (0.0, vdd) if rising else (vdd, 0.0)
        points += [(time - RAMP / 2, before), (time + RAMP / 2, after)]
    return points


def address_sources(port, words, changes, vdd):
    """Latched read address bits driven through buffers; words[i] holds from changes[i]."""
    lines = []
    for bit in range(4):
        points = [(0.0, vdd * ((words[0] >> bit) & 1))]
        for word, previous, time in zip(words[1:], words, changes[1:]):
            old, new = vdd * ((previous >> bit) & 1), vdd * ((word >> bit) & 1)
            points += [(time - RAMP / 2, old), (time + RAMP / 2, new)]
        lines.append(f"vaddr_{port}{bit} raddr_{port}{bit}_src 0 {pwl(points)}")
        lines.append(buffer(f"raddr_{port}{bit}", f"raddr_{port}{bit}_src", f"raddr_{port}_q{bit}"))
        lines.append(f"cw_raddr_{port}_q{bit} raddr_{port}_q{bit} vss {wire_ff(BODY.ADDRESS_UM):.4g}f")
    return lines


def cell_preload(nets, instance, ones, block="barreg_slice", words=8):
    lines = []
    for word in range(words):
        q, qb = ("{vdd}", "0") if word in ones else ("0", "{vdd}")
        lines.append(f".ic v({nets.node(instance, word, 'q', block)})={q} v({nets.node(instance, word, 'qb', block)})={qb}")
    return lines


def timing_preset():
    levels = " ".join(f"v(xtiming.w{stage})={'{vdd}' if stage % 2 == 0 else '0'}" for stage in range(10))
    return ["* timing chains at rest with clk low", f".ic {levels}"]


def control(analyses):
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *analyses,
            "rusage all", ".endc", ".end"]


# block simulations

def slice_line(name, wordline_a, slow_n):
    """An extracted slice with one port a wordline driven and everything else idle."""
    rwl_a = ["off"] * 8
    rwl_a[WORD] = wordline_a
    return (f"{name} {' '.join(rwl_a)} {' '.join(['off'] * 8)} {' '.join(['off'] * 8)} off on on on on {slow_n} "
            f"{name}_nand_a {name}_nand_b vdd vss barreg_slice")


def bias_points(vdd, count=13):
    return [vdd * (1 - index / (count - 1)) for index in range(count)]


GATE_STEPS = 9


EDGE_START = 1e-9


def edge_slice_line():
    """Port a's word 7 holds 0 and port b's word 6 holds 1, both wordlines driven together."""
    rwl_a = ["off"] * 8
    rwl_a[WORD] = "e_rwl_a"
    rwl_b = ["off"] * 8
    rwl_b[WORD - 1] = "e_rwl_b"
    return (f"xe {' '.join(rwl_a)} {' '.join(rwl_b)} {' '.join(['off'] * 8)} e_wbl e_wblb on on on off "
            "xe_nand_a xe_nand_b vdd vss barreg_slice")


def storage_sources(nets, instance, ones, vdd, words=range(8)):
    lines = []
    for word in words:
        q, qb = (vdd, 0) if word in ones else (0, vdd)
        lines += [f"vq_{instance}{word} {nets.node(instance, word, 'q')} 0 {q}",
                  f"vqb_{instance}{word} {nets.node(instance, word, 'qb')} 0 {qb}"]
    return lines


def dc_deck(nets, vdd):
    """Static currents of a local and a global bitline against their own and their gate's voltage,
    and their capacitance."""
    step = vdd / 120
    gate_step = vdd / GATE_STEPS
    lines = preamble("barreg read model, block currents and capacitances", nets, vdd)
    lines += ["* port a word 7 reads a stored 1, the other cells hold 0",
              f"vrwl rwl 0 {vdd}", f"vslow slow_n 0 {vdd}",
              slice_line("xr", "rwl", "slow_n"), f"vfr xr.lbl_a 0 dc {vdd}", ""]
    lines += ["* port a word 7 selected on a stored 0, the other seven cells hold 1 (a held line)",
              slice_line("xh", "rwl", "slow_n"), f"vfh xh.lbl_a 0 dc {vdd}", ""]
    lines += ["* local bitline capacitance, wordlines off, through a bias tee",
              slice_line("xc", "off", "on"), f"vbc bias_c 0 dc {vdd}", "lbc bias_c xc.lbl_a 1",
              "ic_probe 0 xc.lbl_a dc 0 ac 1", ""]
    lines += ["* edge charge onto a held line forced at vdd: its own wordline rises on a stored 0 while port b",
              "* reads a 1 beside it and the write bitlines swap",
              f"ve_wl wl_src 0 {pwl(edges(vdd, [EDGE_START], []))}",
              buffer("e_rwl_a", "wl_src", "e_rwl_a", "sky130_fd_sc_hd__buf_4"),
              buffer("e_rwl_b", "wl_src", "e_rwl_b", "sky130_fd_sc_hd__buf_4"),
              f"cw_e_rwl_a e_rwl_a vss {wire_ff(BODY.BITS * BODY.COLUMN_UM):.4g}f",
              f"cw_e_rwl_b e_rwl_b vss {wire_ff(BODY.BITS * BODY.COLUMN_UM):.4g}f",
              f"ve_wb wb_src 0 {pwl(edges(vdd, [], [EDGE_START], start_high=True))}",
              buffer("e_wbl", "wb_src", "e_wbl"), buffer("e_wblb", "wl_src", "e_wblb"),
              edge_slice_line(), f"vfe xe.lbl_a 0 dc {vdd}", ""]
    lines += ["* global bitline against its pull-down's gate, and with it off for the capacitance",
              f"vnand nand_g 0 dc {vdd}",
              "xg nand_g on gbl_g sense_g vdd vss barreg_globalbl", f"vfg gbl_g 0 dc {vdd}",
              "xgc off on gbl_c sense_c vdd vss barreg_globalbl",
              f"vbg bias_g 0 dc {vdd}", "lbg bias_g gbl_c 1", "ig_probe 0 gbl_c dc 0 ac 1", ""]
    # stored values held by sources on the storage nodes, so that no sweep can flip a cell
    lines += storage_sources(nets, "xr", {WORD}, vdd)
    lines += storage_sources(nets, "xh", set(range(8)) - {WORD}, vdd)
    lines += storage_sources(nets, "xe", set(range(8)) - {WORD}, vdd)
    lines.append("")

    read = f"dc vfr {vdd} 0 -{step:.6g} vrwl 0 {vdd * 1.0001:.6g} {gate_step:.6g}"
    analyses = [
        read, "wrdata read_fast.dat v(xr.lbl_a) i(vfr) v(rwl) v(xr_nand_a)",
        "alter vslow dc = 0", read, "wrdata read_slow.dat v(xr.lbl_a) i(vfr) v(rwl)",
        f"alter vrwl dc = {vdd}", f"dc vfh {vdd} 0 -{step:.6g}", "wrdata hold_slow.dat v(xh.lbl_a) i(vfh)",
        f"dc vfg {vdd} 0 -{step:.6g} vnand 0 {vdd * 1.0001:.6g} {gate_step:.6g}",
        "wrdata global.dat v(gbl_g) i(vfg) v(nand_g) v(sense_g)",
        f"tran 2p {EDGE_START + 2e-9:.4g} 0 10p", "wrdata edge.dat i(vfe) v(e_rwl_a)",
    ]
    # capacitance from the admittance of each probed node at 1 GHz, where the bias tee is open
    for bias in bias_points(vdd):
        analyses += [f"alter vbc dc = {bias:.6g}", f"alter vbg dc = {bias:.6g}", "ac lin 1 1e9 1e9",
                     "let c_lbl = imag(1/v(xc.lbl_a))/(2*pi*1e9)", "let c_gbl = imag(1/v(gbl_c))/(2*pi*1e9)",
                     f"echo capacitance {bias:.6g} $&c_lbl $&c_gbl"]
    return "\n".join(lines + control(analyses)) + "\n"


PERIOD = 10e-9
STAGE_EDGES = {"fast": 2e-9, "slow": 12e-9}


def periphery_deck(nets, vdd):
    """Clock to row-gate enable and wordline at their loads, a fast cycle then a slow one."""
    t1, t2 = STAGE_EDGES["fast"], STAGE_EDGES["slow"]
    lines = preamble("barreg read model, clock to wordline", nets, vdd)
    lines += ["* clock and mode through the bench buffers",
              f"vclk clk_src 0 {pwl(edges(vdd, [t1, t2], [t1 + PERIOD / 2, t2 + PERIOD / 2]))}",
              buffer("clk", "clk_src", "clk", "sky130_fd_sc_hd__clkbuf_4"),
              f"vmode mode_src 0 {pwl(edges(vdd, [t1 + PERIOD / 2 + 1e-9], []))}",
              buffer("mode", "mode_src", "mode"), ""]
    lines += address_sources("a", [WORD], [0.0], vdd) + address_sources("b", [WORD], [0.0], vdd) + [""]
    lines += periphery(nets, BODY.BITS, write_enable=True)
    lines += timing_preset() + [""]
    lines += [".options trtol=1", f".tran 5p {t2 + PERIOD:.4g} 0 20p uic", ""]
    analyses = ["run", "wrdata periphery.dat v(clk) v(ren_a) v(rwl_a7) v(wen)"]
    return "\n".join(lines + control(analyses)) + "\n"


NAND_START = 2e-9
OUTPUT_VECTORS = [("x", ".lbl_a"), ("x", "_nand_a"), ("gbl_", ""), ("pin_", "")]


def output_deck(nets, vdd, lbl_waves):
    """nand2, global bitline, sense, latch and pin, driven by the model's local bitline waveforms."""
    lines = preamble("barreg read model, nand2 to pin", nets, vdd)
    lines += ["* the global bitlines precharge until 0.5 ns before the local bitlines reach the nand2 threshold",
              f"vgpre gpre_src 0 {pwl(edges(vdd, [NAND_START - 0.5e-9], []))}",
              buffer("gpre", "gpre_src", "gpre"), ""]
    for mode, wave in lbl_waves.items():
        name = f"x{mode}"
        shifted = [(NAND_START + t, v) for t, v in zip(wave.times, wave.volts) if NAND_START + t > 0]
        points = [(0.0, vdd)] + shifted[::8] + [shifted[-1]]
        lines += [f"* {mode} mode: local bitline as the model gives it",
                  slice_line(name, "off", "on"), f"vf_{mode} {name}.lbl_a 0 {pwl(points)}",
                  f"xg_{mode} {name}_nand_a gpre gbl_{mode} sense_{mode} vdd vss barreg_globalbl",
                  f"xl_{mode} sense_{mode} on off pin_{mode} vdd vss barreg_outlatch",
                  f"cw_pin_{mode} pin_{mode} vss {wire_ff(BODY.OUTPUT_UM):.4g}f",
                  *BODY.load_lines(mode, f"pin_{mode}"), ""]
    lines += [".options trtol=1", f".tran 2p {NAND_START + 4e-9:.4g} 0 10p uic", ""]
    vectors = " ".join(f"v({prefix}{mode}{suffix})" for mode in lbl_waves for prefix, suffix in OUTPUT_VECTORS)
    analyses = ["run", f"wrdata output.dat {vectors}"]
    return "\n".join(lines + control(analyses)) + "\n"


# the transistor reference: one column of the read path

REFERENCE_EDGES = [2e-9, 12e-9, 22e-9]     # cycles 1 and 2 fast, cycle 3 slow
REFERENCE_HIGH = [5e-9, 5e-9, 10e-9]
REFERENCE_VECTORS = ["clk", "rdata_a", "rdata_b", "rwl_a7", "xslice.lbl_a", "nand_a", "gbla"]


def reference_deck(nets, vdd):
    rises = REFERENCE_EDGES
    falls = [rise + high for rise, high in zip(rises, REFERENCE_HIGH)]
    mode_rise = falls[1] + 1e-9
    stop = falls[2] + 1e-9
    lines = preamble("barreg read model, one-column transistor reference", nets, vdd)
    lines += ["* clock and mode through the bench buffers",
              f"vclk clk_src 0 {pwl(edges(vdd, rises, falls))}",
              buffer("clk", "clk_src", "clk", "sky130_fd_sc_hd__clkbuf_4"),
              f"vmode mode_src 0 {pwl(edges(vdd, [mode_rise], []))}", buffer("mode", "mode_src", "mode"), ""]
    lines += ["* port a reads word 7 in every cycle, port b words 7, 6 and 7, so its pin falls in cycle 2"]
    lines += address_sources("a", [WORD], [0.0], vdd)
    lines += address_sources("b", [WORD, WORD - 1, WORD], [0.0, falls[0] + 1e-9, falls[1] + 1e-9], vdd)
    lines.append("")
    lines += periphery(nets, OTHER_COLUMNS, write_enable=False)

    near = " ".join([wordline_name("a", w) for w in range(8)] + [wordline_name("b", w) for w in range(8)])
    far = " ".join([wordline_name("a", w) for w in range(8, 16)] + [wordline_name("b", w) for w in range(8, 16)])
    lengths = BODY.wire_lengths([0])
    lines += ["* column 0: slice, half-column, global bitlines and latches",
              buffer("wwl", "off", "wwl_off"), buffer("wbl", "off", "wbl"), buffer("wblb", "on", "wblb"),
              f"xslice {near} {' '.join(['wwl_off'] * 8)} wbl wblb lbla_far lblb_far pre slow_n nand_a nand_b "
              "vdd vss barreg_slice",
              f"xhalf {far} {' '.join(['wwl_off'] * 8)} wbl wblb lbla_far lblb_far pre slow_n vdd vss barreg_halfcol"]
    for port in "ab":
        lines += [f"xgbl{port} nand_{port} gpre gbl{port} sense_{port} vdd vss barreg_globalbl",
                  f"xlat{port} sense_{port} lat lat_n rdata_{port} vdd vss barreg_outlatch",
                  f"cw_lbl{port}_far lbl{port}_far vss {wire_ff(lengths[f'lbl{port}_far0']):.4g}f",
                  f"cw_rdata_{port} rdata_{port} vss {wire_ff(BODY.OUTPUT_UM):.4g}f",
                  *BODY.load_lines(port, f"rdata_{port}")]
    lines += [f"cw_wbl wbl vss {wire_ff(lengths['wbl0']):.4g}f", f"cw_wblb wblb vss {wire_ff(lengths['wblb0']):.4g}f", ""]
    lines += ["* word 7 holds 1 in every bit, every other word 0"]
    lines += cell_preload(nets, "xslice", {WORD}) + cell_preload(nets, "xhalf", set(), "barreg_halfcol")
    lines += timing_preset() + [""]
    lines += ["* the read timing is converged in the time step", ".options trtol=1", f".tran 5p {stop:.4g} 0 20p uic", ""]
    analyses = ["run", "wrdata reference.dat " + " ".join(f"v({name})" for name in REFERENCE_VECTORS + ["ren_a", "lat"])]
    return "\n".join(lines + control(analyses)) + "\n"


# running

def run_ngspice(folder, name, text):
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(text)
    log = Path(folder) / f"{name}.log"
    # an init file of the bench's own: the hspice compatibility that signoff's sets makes the nested
    # dc sweeps about ten times slower, and the kit's combined models need none of it
    (Path(folder) / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(Path(folder).resolve()))
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                                timeout=NGSPICE_SECONDS, env=environment)
    except FileNotFoundError:
        raise BenchError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice took longer than {NGSPICE_SECONDS} s") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode} (see {log})")
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if re.match(r"\s*error", line, re.I) and "simulation(s) aborted" not in line]
    if errors:
        raise BenchError(f"{name}: {errors[0].strip()}")
    return result.stdout


def echoed(log, label, width):
    """Rows of numbers that a deck echoed after label."""
    rows = []
    for line in log.splitlines():
        parts = line.split()
        if parts and parts[0] == label:
            try:
                row = [float(part) for part in parts[1:]]
            except ValueError:
                raise InputError(f"unreadable {label} line: {line.strip()}") from None
            if len(row) != width or not all(np.isfinite(row)):
                raise InputError(f"{label} line without {width} numbers: {line.strip()}")
            rows.append(row)
    if not rows:
        raise InputError(f"the log holds no {label} line")
    return np.array(rows)


def swept(folder, name, node, source, *others):
    data = read_wrdata(Path(folder) / name, [node, f"i({source})", *others])
    volts = np.array(data[node])
    # the circuit's pull on the line: current out of the forcing source's positive node
    return volts, -np.array(data[f"i({source})"]), data


def surface(volts, gates, values):
    """A nested sweep's rows as a Surface: node voltage inner, gate voltage outer."""
    levels = np.unique(np.round(gates, 6))
    rows = []
    for level in levels:
        chosen = np.isclose(gates, level, atol=1e-5)
        order = np.argsort(volts[chosen])
        rows.append((volts[chosen][order], values[chosen][order]))
    grid = rows[0][0]
    if any(len(row[0]) != len(grid) or not np.allclose(row[0], grid, atol=1e-6) for row in rows):
        raise InputError("a nested sweep whose inner points differ between its outer steps")
    return Surface(grid, levels, np.array([row[1] for row in rows]))


def first_crossing(times, values, level, rising, after):
    """The first crossing of level after a time, which must go the way that rising asks."""
    way = "rising" if rising else "falling"
    for time, up in crossings(times, values, level):
        if time > after:
            if up != rising:
                raise InputError(f"a crossing of {level:.3g} at {time * 1e9:.3f} ns goes the wrong way for a {way} one")
            return time
    raise InputError(f"no {way} crossing of {level:.3g} after {after * 1e9:.3f} ns")


def last_crossing(times, values, level, after, before):
    found = [time for time, _ in crossings(times, values, level) if after < time < before]
    if not found:
        raise InputError(f"no crossing of {level:.3g} between {after * 1e9:.3f} and {before * 1e9:.3f} ns")
    return found[-1]


def block_parameters(folder, nets, vdd, log):
    """The model's currents, capacitances and thresholds from the static block simulation."""
    volts, pull_fast, read = swept(folder, "read_fast.dat", "xr.lbl_a", "vfr", "rwl", "xr_nand_a")
    gates = np.array(read["rwl"])
    slow_volts, pull_slow, slow = swept(folder, "read_slow.dat", "xr.lbl_a", "vfr", "rwl")
    hold_volts, pull_hold, _ = swept(folder, "hold_slow.dat", "xh.lbl_a", "vfh")
    gbl_volts, pull_gbl, glob = swept(folder, "global.dat", "gbl_g", "vfg", "nand_g", "sense_g")

    fast_surface = surface(volts, gates, pull_fast)
    slow_surface = surface(slow_volts, np.array(slow["rwl"]), pull_slow)
    grid = fast_surface.volts
    # with the wordline off, the line's pull is its keepers' (and the off cells' leakage)
    off_fast, off_slow = fast_surface.values[0], slow_surface.values[0]
    weak = Curve(grid, -off_fast)
    strong = Curve(grid, off_fast - off_slow)
    stack = Surface(grid, fast_surface.gates, fast_surface.values - off_fast)

    on = np.isclose(gates, gates.max(), atol=1e-5)
    nand = Curve(volts[on], np.array(read["xr_nand_a"])[on])
    gbl_gates = np.array(glob["nand_g"])
    on_gbl = np.isclose(gbl_gates, gbl_gates.max(), atol=1e-5)
    sense = Curve(gbl_volts[on_gbl], np.array(glob["sense_g"])[on_gbl])

    caps = echoed(log, "capacitance", 3)
    lbl_cap = Curve(caps[:, 0], caps[:, 1])
    edge_charge, edge_time = edge_parameters(folder)

    return dict(
        lbl_capacitance=lbl_cap, stack_current=stack, weak_keeper_current=weak, strong_keeper_current=strong,
        nand_threshold=crossing(nand, vdd / 2), gbl_capacitance=Curve(caps[:, 0], caps[:, 2]),
        pulldown_current=surface(gbl_volts, gbl_gates, pull_gbl), sense_threshold=crossing(sense, vdd / 2),
        hold_current=Curve(hold_volts, pull_hold), edge_charge=edge_charge, edge_time=edge_time)


def edge_parameters(folder):
    """Charge drawn from a held line at the start of eval, and the time over which 80% of it arrives."""
    wave = read_wrdata(Path(folder) / "edge.dat", ["time", "i(vfe)"])
    times = np.array(wave["time"])
    # the source's current out of its positive node is the charge the line gives up
    drawn = -np.array(wave["i(vfe)"])
    charge = np.concatenate([[0.0], np.cumsum(0.5 * (drawn[1:] + drawn[:-1]) * np.diff(times))])
    total = charge[-1]
    if not total > 0:
        raise InputError(f"the held line gave up no charge at the edge ({total:.3g} C)")
    # the line takes some of the charge back after its first arrival, so the cumulative charge is not
    # monotonic: each share is timed where the charge last rises through it, which agrees best with
    # the droop bench
    early, late = (settled(times, charge, share * total) for share in (0.1, 0.9))
    return total, max(late - early, 1e-12) / 0.8


def settled(times, values, level):
    """The time after which values stay at or above level."""
    index = np.nonzero(values < level)[0][-1]
    before, after = values[index], values[index + 1]
    return times[index] + (level - before) / (after - before) * (times[index + 1] - times[index])


def periphery_parameters(folder, vdd):
    wave = read_wrdata(Path(folder) / "periphery.dat", ["time", "clk", "ren_a", "rwl_a7", "wen"])
    times, half = np.array(wave["time"]), vdd / 2
    clock, wordline = {}, {}
    for mode, edge in STAGE_EDGES.items():
        clk = first_crossing(times, wave["clk"], half, True, edge - 1e-9)
        ren = first_crossing(times, wave["ren_a"], half, True, clk)
        clock[mode] = ren - clk
        window = (times >= clk) & (times <= clk + 4e-9)
        wordline[mode] = Waveform(times[window], np.array(wave["rwl_a7"])[window])
    clk = first_crossing(times, wave["clk"], half, True, STAGE_EDGES["fast"] - 1e-9)
    ren = first_crossing(times, wave["ren_a"], half, True, clk)
    fall = first_crossing(times, wave["clk"], half, False, clk)
    write_start = first_crossing(times, wave["wen"], half, True, fall)
    return dict(clock_to_enable=clock, wordline=wordline,
                enable_to_wordline=first_crossing(times, wave["rwl_a7"], half, True, ren) - ren,
                eval_end=first_crossing(times, wave["ren_a"], half, False, ren) - clk,
                write_end=first_crossing(times, wave["wen"], half, False, write_start) - fall)


def output_parameters(folder, vdd, nand_threshold, sense_threshold, modes):
    names = [f"{prefix}{mode}{suffix}" for mode in modes for prefix, suffix in OUTPUT_VECTORS]
    wave = read_wrdata(Path(folder) / "output.dat", ["time", *names])
    times, half = np.array(wave["time"]), vdd / 2
    found = {}
    for mode in modes:
        lbl = first_crossing(times, wave[f"x{mode}.lbl_a"], nand_threshold, False, 0)
        nand = first_crossing(times, wave[f"x{mode}_nand_a"], half, True, lbl - 0.5e-9)
        gbl = first_crossing(times, wave[f"gbl_{mode}"], sense_threshold, False, NAND_START - 0.4e-9)
        pin = first_crossing(times, wave[f"pin_{mode}"], half, True, gbl)
        # the nand2 output from just before the read, because the uic start can swing it past vdd/2
        # in the first picoseconds, where the model would otherwise start the global bitline stage
        kept = times >= lbl - 0.5e-9
        found[mode] = dict(nand_delay=nand - lbl, output_delay=pin - gbl, simulated_gbl=gbl - nand,
                           nand_output=Waveform(times[kept], np.array(wave[f"x{mode}_nand_a"])[kept]))
    return found


def reference_figures(folder, vdd, nand_threshold, sense_threshold):
    """Access in each cycle of the reference, and its local and global bitline stages in the second."""
    wave = read_wrdata(Path(folder) / "reference.dat", ["time", *REFERENCE_VECTORS])
    times, half = wave["time"], vdd / 2
    rises = [first_crossing(times, wave["clk"], half, True, edge - 1e-9) for edge in REFERENCE_EDGES]
    ends = rises[1:] + [times[-1]]
    access = []
    for rise, end in zip(rises, ends):
        read_one = value_at(times, wave["rdata_a"], end - 50e-12) > half
        access.append(last_crossing(times, wave["rdata_a"], half, rise, end) - rise if read_one else None)
    if None in access[:2]:
        raise InputError("the reference read a 0 in a fast cycle")
    # port b reads a 0 in cycle 2 after a 1 in cycle 1: its first crossing is the earliest output change
    change = first_crossing(times, wave["rdata_b"], half, False, rises[1]) - rises[1]
    wordline = first_crossing(times, wave["rwl_a7"], half, True, rises[1])
    lbl = first_crossing(times, wave["xslice.lbl_a"], nand_threshold, False, wordline)
    nand = first_crossing(times, wave["nand_a"], half, True, wordline)
    gbl = first_crossing(times, wave["gbla"], sense_threshold, False, nand)
    return dict(fast=access[1], fast_first=access[0], slow=access[2], change=change,
                lbl_stage=lbl - wordline, gbl_stage=gbl - nand)


def stage_errors(stages, reference):
    """The modelled stages of a fast read against the same stages of the reference, in percent."""
    return dict(lbl_stage_error_pct=error_pct(stages["local_bitline"], reference["lbl_stage"]),
                gbl_stage_error_pct=error_pct(stages["global_bitline"], reference["gbl_stage"]))


def write_droop_table(path, times, droops):
    rows = ["time_s,droop_v"] + [f"{time:.6g},{value:.6g}" for time, value in zip(times, droops)]
    Path(path).write_text("\n".join(rows) + "\n")


def parse_args(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    parser.add_argument("--no-reference", action="store_true", help="model figures only (sweeps outside CI)")
    args = parser.parse_args(argv)
    for name in ("out", "header", "netlist"):
        if not getattr(args, name):
            parser.error(f"--{name} or its SIGNOFF_ variable is needed")
    if not np.isfinite(args.vdd):
        parser.error("--vdd or SIGNOFF_VDD is needed")
    return args


def model(folder, nets, vdd, log):
    blocks = block_parameters(folder, nets, vdd, log)
    run_ngspice(folder, "model_periphery", periphery_deck(nets, vdd))
    front = periphery_parameters(folder, vdd)
    path = ReadPath(vdd=vdd, clock_to_enable=front["clock_to_enable"],
                    enable_to_wordline=front["enable_to_wordline"], wordline=front["wordline"],
                    lbl_capacitance=blocks["lbl_capacitance"], stack_current=blocks["stack_current"],
                    weak_keeper_current=blocks["weak_keeper_current"],
                    strong_keeper_current=blocks["strong_keeper_current"], nand_threshold=blocks["nand_threshold"],
                    gbl_capacitance=blocks["gbl_capacitance"], pulldown_current=blocks["pulldown_current"],
                    sense_threshold=blocks["sense_threshold"], hold_current=blocks["hold_current"],
                    edge_charge=blocks["edge_charge"], edge_time=blocks["edge_time"])
    # the nand2 and what follows it see the local bitline that the model gives
    waves = {"fast": path.local_bitline("fast")[1]}
    try:
        waves["slow"] = path.local_bitline("slow")[1]
    except ModelError as error:
        print(f"slow-mode read: {error}")
    run_ngspice(folder, "model_output", output_deck(nets, vdd, waves))
    back = output_parameters(folder, vdd, blocks["nand_threshold"], blocks["sense_threshold"], waves)
    for mode, found in back.items():
        path.nand_delay[mode] = found["nand_delay"]
        path.output_delay[mode] = found["output_delay"]
        path.nand_output[mode] = found["nand_output"]
    return path, blocks, front, back


def main(argv=None):
    args = parse_args(argv)
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        nets = netlists(folder, args.header, args.netlist)
        print(f"slice netlist: {'extracted by Magic' if nets.extracted else 'schematic'}")
        log = run_ngspice(folder, "model_blocks", dc_deck(nets, args.vdd))
        path, blocks, front, back = model(folder, nets, args.vdd, log)
        fast = path.access("fast")
        slow = path.access("slow") if "slow" in back else None
        headroom, stop = path.keeper_headroom(SLOW_LBL_BUDGET), path.keeper_stop()
        times, droops = path.droop(DROOP_TABLE_END)
        droop = float(droops[times <= DROOP_EVALUATE * 1.0001].max())
        write_droop_table(folder / "droop.csv", times, droops)
        reference = None
        if not args.no_reference:
            run_ngspice(folder, "model_reference", reference_deck(nets, args.vdd))
            reference = reference_figures(folder, args.vdd, blocks["nand_threshold"], blocks["sense_threshold"])
    except (BenchError, InputError, ModelError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    half = args.vdd / 2
    print("stages (ns), fast and slow mode:")
    for name, fast_stage in path.stages["fast"].items():
        slow_stage = f"{path.stages['slow'][name] * 1e9:7.4f}" if slow else "      -"
        print(f"  {name:20s} {fast_stage * 1e9:7.4f} {slow_stage}")
    print(f"  global bitline as simulated from the nand2: {back['fast']['simulated_gbl'] * 1e9:.4f} ns fast")
    if reference:
        print(f"  reference, fast: local bitline {reference['lbl_stage'] * 1e9:.4f} ns, "
              f"global bitline {reference['gbl_stage'] * 1e9:.4f} ns")
    print(f"  lbl {blocks['lbl_capacitance'].at(args.vdd) * 1e15:.2f} fF at vdd, gbl {blocks['gbl_capacitance'].at(args.vdd) * 1e15:.2f} fF; "
          f"stack {blocks['stack_current'].at(half, args.vdd) * 1e6:.2f} uA, weak keeper {blocks['weak_keeper_current'].at(half) * 1e6:.2f} uA, "
          f"strong keeper {blocks['strong_keeper_current'].at(half) * 1e6:.2f} uA at vdd/2")
    print(f"  nand2 threshold {blocks['nand_threshold']:.3f} V, sense threshold {blocks['sense_threshold']:.3f} V, "
          f"edge charge {blocks['edge_charge'] * 1e15:.3f} fC over {blocks['edge_time'] * 1e9:.3f} ns")
    print(f"access_ns = {fast * 1e9:.4f}")
    if slow:
        print(f"access_slow_ns = {slow * 1e9:.4f}")
    print(f"droop_mv = {droop * 1e3:.3f}")
    print(f"eval_end_ns = {front['eval_end'] * 1e9:.4f}")
    print(f"write_end_ns = {front['write_end'] * 1e9:.4f}")
    # a 50% duty cycle: the high phase holds the evaluation (fast) or the whole read (slow), the low
    # phase the write pulse
    print(f"fmax_fast_mhz = {1e-6 / (2 * max(front['eval_end'], front['write_end'])):.1f}")
    if slow:
        print(f"fmax_slow_mhz = {1e-6 / (2 * max(slow, front['write_end'])):.1f}")
    # multiples of the strong keeper's current at which a slow read takes its stage budget, and stops
    print(f"keeper_headroom = {headroom:.4f}")
    print(f"keeper_stop = {stop:.4f}")
    if reference:
        print(f"reference_access_ns = {reference['fast'] * 1e9:.4f}")
        if reference["slow"] is not None:
            print(f"reference_access_slow_ns = {reference['slow'] * 1e9:.4f}")
        else:
            print("reference: the slow-mode read returns 0")
        print(f"reference_first_cycle_ns = {reference['fast_first'] * 1e9:.4f}")
        print(f"reference_output_change_ns = {reference['change'] * 1e9:.4f}")
        print(f"access_error_pct = {error_pct(fast, reference['fast']):.3f}")
        if slow and reference["slow"] is not None:
            print(f"access_slow_error_pct = {error_pct(slow, reference['slow']):.3f}")
        for name, value in stage_errors(path.stages["fast"], reference).items():
            print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
