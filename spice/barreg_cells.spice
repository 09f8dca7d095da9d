* barreg block subcircuits and the mapped logic
.include barreg_bitcell.spice
.include barreg_localbl.spice
.include barreg_slice.spice
.include barreg_halfcol.spice
.include barreg_globalbl.spice
.include barreg_outlatch.spice
.include barreg_wdriver.spice
.include barreg_decoder.spice
.include barreg_timing.spice
.include ../build/barreg_logic.spice
