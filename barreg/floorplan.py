WORDS, BITS = 16, 16
FF_PER_UM = 0.2

# drawn read slice and half-column (make slice prints their sizes)
COLUMN_UM = 6.555
SLICE_UM = 30.74
HALFCOL_UM = 25.555


def bus(name, width):
    return [f"{name}{bit}" for bit in range(width)]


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
