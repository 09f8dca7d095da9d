barreg slow-mode eight-word pattern at 50 MHz
.include ../../spice/barreg_cells.spice
.include ../../spice/barreg_body.spice
.include ../barreg_wires.spice
.include ../harness.spice
.include stimulus/pattern_slow_50mhz.spice

.save v(clk) v(rdata_a0) v(rdata_a1) v(rdata_a2) v(rdata_a3) v(rdata_a4) v(rdata_a5) v(rdata_a6) v(rdata_a7)
+ v(rdata_a8) v(rdata_a9) v(rdata_a10) v(rdata_a11) v(rdata_a12) v(rdata_a13) v(rdata_a14) v(perr_a)
+ v(rdata_b0) v(rdata_b1) v(rdata_b2) v(rdata_b3) v(rdata_b4) v(rdata_b5) v(rdata_b6) v(rdata_b7) v(rdata_b8)
+ v(rdata_b9) v(rdata_b10) v(rdata_b11) v(rdata_b12) v(rdata_b13) v(rdata_b14) v(perr_b) i(vmacro)
* the operating point of the whole macro takes minutes, so the run starts from the preloads
* bits are sampled far from any edge, and a long step skips the idle phases
.tran 50p {tstop} 0 200n uic

.control
run
set wr_singlescale
set wr_vecnames
wrdata pattern_slow_50mhz.dat v(clk) v(rdata_a0) v(rdata_a1) v(rdata_a2) v(rdata_a3) v(rdata_a4) v(rdata_a5) v(rdata_a6) v(rdata_a7) v(rdata_a8) v(rdata_a9) v(rdata_a10) v(rdata_a11) v(rdata_a12) v(rdata_a13) v(rdata_a14) v(perr_a) v(rdata_b0) v(rdata_b1) v(rdata_b2) v(rdata_b3) v(rdata_b4) v(rdata_b5) v(rdata_b6) v(rdata_b7) v(rdata_b8) v(rdata_b9) v(rdata_b10) v(rdata_b11) v(rdata_b12) v(rdata_b13) v(rdata_b14) v(perr_b)
rusage all
.endc
.end
