WORDS, BITS = 16, 16
FF_PER_UM = 0.2

# drawn pitches: make slice and make column print them
COLUMN_UM = 6.555
SLICE_UM = 30.74
HALFCOL_UM = 25.555

# read band between half-column and slice: two global bitlines and two output latches
PERIPHERY_UM = 30.73

# wire that no drawn block holds, in um
ARRAY_CONTROL_STUB_UM = 50
ENABLE_STUB_UM = 30
WRITE_BIT_UM = 40
ADDRESS_UM = 20
OUTPUT_UM = 20
LOGIC_CLOCK_UM = 60

# bench drivers and loads
INPUT_DRIVER = "sky130_fd_sc_hd__buf_2"
CLOCK_DRIVER = "sky130_fd_sc_hd__clkbuf_4"
OUTPUT_LOAD = "sky130_fd_sc_hd__inv_2"
OUTPUT_LOAD_FF = 10


def bus(name, width):
    return [f"{name}{bit}" for bit in range(width)]


def driver_line(pin, source=None, node=None):
    kind = "bench_clock" if pin == "clk" else "bench_input"
    return f"xdrv_{pin} {source or pin + '_src'} {node or pin} vddb {kind}"


def load_lines(pin, node=None):
    return [f"xload_{pin} {node or pin} vddb bench_output"]


def driver_subcircuits():
    """The bench's drivers and loads, one subcircuit each, so that every deck uses the same cells."""
    return [".subckt bench_input source pin vddb", f"x1 source 0 0 vddb vddb pin {INPUT_DRIVER}", ".ends bench_input", "",
            ".subckt bench_clock source pin vddb", f"x1 source 0 0 vddb vddb pin {CLOCK_DRIVER}", ".ends bench_clock", "",
            ".subckt bench_output pin vddb", f"x1 pin 0 0 vddb vddb load {OUTPUT_LOAD}", f"c1 pin 0 {OUTPUT_LOAD_FF}f",
            ".ends bench_output"]


def wire_ff(length_um):
    return FF_PER_UM * length_um


def wire_lengths(columns=range(BITS), outputs=()):
    """Estimated wire of each shared and column net, in um, for a deck that holds the given columns.
    The drawn leaves hold the wire that crosses them, so only the absent columns' share of the
    rows, the periphery band between half-column and slice, and the stubs to the periphery are left."""
    columns = list(columns)
    absent = BITS - len(columns)
    lengths = {}
    if absent:
        for line in bus("rwl_a", WORDS) + bus("rwl_b", WORDS) + bus("wwl", WORDS):
            lengths[line] = absent * COLUMN_UM
    for c in columns:
        for net in ("wbl", "wblb", "lbla_far", "lblb_far"):
            lengths[f"{net}{c}"] = PERIPHERY_UM
    for net in ("pre", "slow_n"):
        lengths[net] = absent * COLUMN_UM + ARRAY_CONTROL_STUB_UM
    for net in ("gpre", "lat", "lat_n"):
        lengths[net] = 2 * absent * COLUMN_UM + ARRAY_CONTROL_STUB_UM
    for net in ("ren_a", "ren_b", "wen"):
        lengths[net] = SLICE_UM + PERIPHERY_UM + HALFCOL_UM + ENABLE_STUB_UM
    for c in columns:
        lengths[f"wbit_q{c}"] = WRITE_BIT_UM
    for net in bus("raddr_a_q", 4) + bus("raddr_b_q", 4) + bus("waddr_q", 4):
        lengths[net] = ADDRESS_UM
    for net in outputs:
        lengths[net] = OUTPUT_UM
    lengths["clk_l"] = LOGIC_CLOCK_UM
    return lengths


def wire_lines(lengths):
    return [f"cw_{net} {net} vss {wire_ff(length):.3g}f" for net, length in lengths.items()]


def column_wire_params():
    """The same estimates as parameters, for the decks that hold one column at deck level."""
    lengths = wire_lengths([0])
    return {
        "c_row": wire_ff(lengths["rwl_a0"]),
        "c_row_whole": wire_ff(BITS * COLUMN_UM),
        "c_band": wire_ff(PERIPHERY_UM),
        "c_column": wire_ff(SLICE_UM + PERIPHERY_UM + HALFCOL_UM),
        "c_array_control": wire_ff(lengths["pre"]),
        "c_periphery_control": wire_ff(lengths["gpre"]),
        "c_enable": wire_ff(lengths["ren_a"]),
        "c_write_bit": wire_ff(WRITE_BIT_UM),
        "c_output": wire_ff(OUTPUT_UM),
    }


def periphery_lines(read_bits):
    """Instance lines of the logic, barreg_timing and the three decoders; read_bits[port] names the 16
    latch outputs that the port's parity checker sees."""
    pins = (["clk_l"] + bus("raddr_a", 4) + bus("raddr_b", 4) + bus("waddr", 4) + bus("wdata", BITS - 1) + ["we", "pinv"]
            + read_bits["a"] + read_bits["b"] + bus("raddr_a_q", 4) + bus("raddr_b_q", 4) + bus("waddr_q", 4)
            + bus("wbit_q", BITS) + ["we_q", "perr_a", "perr_b", "vdd", "vss"])
    lines = ["* logic", "xlogic " + " ".join(pins) + " barreg_logic", ""]
    lines += ["* timing", "xtiming clk mode we_q clk_l ren_a ren_b pre lat lat_n gpre wen slow_n vdd vss barreg_timing", ""]
    lines += ["* decoders"]
    for name, address, enable, line in (("xdec_a", "raddr_a_q", "ren_a", "rwl_a"), ("xdec_b", "raddr_b_q", "ren_b", "rwl_b"),
                                        ("xdec_w", "waddr_q", "wen", "wwl")):
        lines.append(" ".join([name, *bus(address, 4), enable, *bus(line, WORDS), "vdd vss barreg_decoder"]))
    return lines + [""]


def column_lines(column, outputs):
    """Instance lines of one column, with its latch outputs named by port in outputs."""
    near = [f"rwl_a{w}" for w in range(8)] + [f"rwl_b{w}" for w in range(8)] + [f"wwl{w}" for w in range(8)]
    far = [f"rwl_a{w}" for w in range(8, 16)] + [f"rwl_b{w}" for w in range(8, 16)] + [f"wwl{w}" for w in range(8, 16)]
    c = column
    lines = [f"* column {c}" + (", parity" if c == BITS - 1 else "")]
    lines.append(" ".join([f"xslice{c}", *near, f"wbl{c} wblb{c} lbla_far{c} lblb_far{c} pre slow_n nand_a{c} nand_b{c} vdd vss barreg_slice"]))
    lines.append(" ".join([f"xhalf{c}", *far, f"wbl{c} wblb{c} lbla_far{c} lblb_far{c} pre slow_n vdd vss barreg_halfcol"]))
    for port in "ab":
        lines.append(f"xgbl{port}{c} nand_{port}{c} gpre gbl{port}{c} sense_{port}{c} vdd vss barreg_globalbl")
    for port in "ab":
        lines.append(f"xlat{port}{c} sense_{port}{c} lat lat_n {outputs[port]} vdd vss barreg_outlatch")
    lines.append(f"xwdrv{c} wbit_q{c} wbl{c} wblb{c} vdd vss barreg_wdriver")
    return lines + [""]
