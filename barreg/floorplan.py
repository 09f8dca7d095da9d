WORDS, BITS = 16, 16
FF_PER_UM = 0.2

# drawn read slice (make slice prints its size); the schematic half-column is taken to match it
COLUMN_UM = 10.6
SLICE_UM = 27.255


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
