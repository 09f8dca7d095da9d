barreg write of one cell at the fast-mode write pulse
.include ../spice/barreg_bitcell.spice
.include ../spice/barreg_wdriver.spice
.include ../spice/barreg_decoder.spice
.include ../spice/barreg_timing.spice
.include column_wires.spice
.include drivers.spice
.param tstop=10.5n
.csparam vtop={vdd}
.csparam t_end={tstop-10p}

* supplies, the bench drivers on their own source
vmacro vdd 0 {vdd}
vgnd vss 0 0
vbench vddb 0 {vdd}

* 100 MHz clock, the write pulse follows the falling edge at 5.5 ns
v_clk clk_src 0 pwl(0 0 0.5n 0 0.6n {vdd} 5.5n {vdd} 5.6n 0 10.5n 0)
xdrv_clk clk_src clk vddb bench_clock

* fast mode, write enabled
v_mode mode_src 0 pwl(0 0)
xdrv_mode mode_src mode vddb bench_input
v_we we_src 0 pwl(0 {vdd})
xdrv_we we_src we_q vddb bench_input

* write address, word 5
v_waddr0 waddr0_src 0 pwl(0 {vdd})
xdrv_waddr0 waddr0_src waddr0 vddb bench_input
v_waddr1 waddr1_src 0 pwl(0 0)
xdrv_waddr1 waddr1_src waddr1 vddb bench_input
v_waddr2 waddr2_src 0 pwl(0 {vdd})
xdrv_waddr2 waddr2_src waddr2 vddb bench_input
v_waddr3 waddr3_src 0 pwl(0 0)
xdrv_waddr3 waddr3_src waddr3 vddb bench_input

* data 1
v_wdata wdata_src 0 pwl(0 {vdd})
xdrv_wdata0 wdata_src wbit0 vddb bench_input
xdrv_wdata1 wdata_src wbit1 vddb bench_input

* timing and write decoder
xtiming clk mode we_q clk_l ren_a ren_b pre lat lat_n gpre wen slow_n vdd vss barreg_timing
xdec_w waddr0 waddr1 waddr2 waddr3 wen wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 vdd vss barreg_decoder

* measured column, every word
xcell0 wwl0 wbl0 wblb0 vss vss vdd vdd vdd vss barreg_bitcell
xcell1 wwl1 wbl0 wblb0 vss vss vdd vdd vdd vss barreg_bitcell
xcell2 wwl2 wbl0 wblb0 vss vss vdd vdd vdd vss barreg_bitcell
xcell3 wwl3 wbl0 wblb0 vss vss vdd vdd vdd vss barreg_bitcell
xcell4 wwl4 wbl0 wblb0 vss vss vdd vdd vdd vss barreg_bitcell
xcell5 wwl5 wbl0 wblb0 vss vss vdd vdd vdd vss barreg_bitcell
xcell6 wwl6 wbl0 wblb0 vss vss vdd vdd vdd vss barreg_bitcell
xcell7 wwl7 wbl0 wblb0 vss vss vdd vdd vdd vss barreg_bitcell
xcell8 wwl8 wbl0 wblb0 vss vss vdd vdd vdd vss barreg_bitcell
xcell9 wwl9 wbl0 wblb0 vss vss vdd vdd vdd vss barreg_bitcell
xcell10 wwl10 wbl0 wblb0 vss vss vdd vdd vdd vss barreg_bitcell
xcell11 wwl11 wbl0 wblb0 vss vss vdd vdd vdd vss barreg_bitcell
xcell12 wwl12 wbl0 wblb0 vss vss vdd vdd vdd vss barreg_bitcell
xcell13 wwl13 wbl0 wblb0 vss vss vdd vdd vdd vss barreg_bitcell
xcell14 wwl14 wbl0 wblb0 vss vss vdd vdd vdd vss barreg_bitcell
xcell15 wwl15 wbl0 wblb0 vss vss vdd vdd vdd vss barreg_bitcell
xwdrv0 wbit0 wbl0 wblb0 vdd vss barreg_wdriver

* rest of row 5
* The other 15 cells share one write driver and bitline pair, since they only load the wordline
* and a driver a column would add 140 kit devices to every sample.
xrow1 wwl5 wbl1 wblb1 vss vss vdd vdd vdd vss barreg_bitcell
xrow2 wwl5 wbl1 wblb1 vss vss vdd vdd vdd vss barreg_bitcell
xrow3 wwl5 wbl1 wblb1 vss vss vdd vdd vdd vss barreg_bitcell
xrow4 wwl5 wbl1 wblb1 vss vss vdd vdd vdd vss barreg_bitcell
xrow5 wwl5 wbl1 wblb1 vss vss vdd vdd vdd vss barreg_bitcell
xrow6 wwl5 wbl1 wblb1 vss vss vdd vdd vdd vss barreg_bitcell
xrow7 wwl5 wbl1 wblb1 vss vss vdd vdd vdd vss barreg_bitcell
xrow8 wwl5 wbl1 wblb1 vss vss vdd vdd vdd vss barreg_bitcell
xrow9 wwl5 wbl1 wblb1 vss vss vdd vdd vdd vss barreg_bitcell
xrow10 wwl5 wbl1 wblb1 vss vss vdd vdd vdd vss barreg_bitcell
xrow11 wwl5 wbl1 wblb1 vss vss vdd vdd vdd vss barreg_bitcell
xrow12 wwl5 wbl1 wblb1 vss vss vdd vdd vdd vss barreg_bitcell
xrow13 wwl5 wbl1 wblb1 vss vss vdd vdd vdd vss barreg_bitcell
xrow14 wwl5 wbl1 wblb1 vss vss vdd vdd vdd vss barreg_bitcell
xrow15 wwl5 wbl1 wblb1 vss vss vdd vdd vdd vss barreg_bitcell
xwdrv1 wbit1 wbl1 wblb1 vdd vss barreg_wdriver

* wire loads as in the macro, with the part that the drawn slice holds added back for the bare cells
cw_wwl0 wwl0 vss {c_row_whole}
cw_wwl1 wwl1 vss {c_row_whole}
cw_wwl2 wwl2 vss {c_row_whole}
cw_wwl3 wwl3 vss {c_row_whole}
cw_wwl4 wwl4 vss {c_row_whole}
cw_wwl5 wwl5 vss {c_row_whole}
cw_wwl6 wwl6 vss {c_row_whole}
cw_wwl7 wwl7 vss {c_row_whole}
cw_wwl8 wwl8 vss {c_row_whole}
cw_wwl9 wwl9 vss {c_row_whole}
cw_wwl10 wwl10 vss {c_row_whole}
cw_wwl11 wwl11 vss {c_row_whole}
cw_wwl12 wwl12 vss {c_row_whole}
cw_wwl13 wwl13 vss {c_row_whole}
cw_wwl14 wwl14 vss {c_row_whole}
cw_wwl15 wwl15 vss {c_row_whole}
cw_wbl0 wbl0 vss {c_column}
cw_wblb0 wblb0 vss {c_column}
cw_wbit0 wbit0 vss {c_write_bit}
cw_wbl1 wbl1 vss {c_column}
cw_wblb1 wblb1 vss {c_column}
cw_wbit1 wbit1 vss {c_write_bit}
cw_wen wen vss {c_enable}

* Only the write of 1 is simulated. Both directions were run with 10 samples at ss and at fs, and
* the write of 1 was the slower in every sample (0.184 to 0.219 ns against 0.123 to 0.166 ns at ss).

* measured cell xcell5 holds 0, its column a checkerboard, the row all 0
.ic v(xcell0.q)={vdd} v(xcell0.qb)=0
.ic v(xcell1.q)=0 v(xcell1.qb)={vdd}
.ic v(xcell2.q)={vdd} v(xcell2.qb)=0
.ic v(xcell3.q)=0 v(xcell3.qb)={vdd}
.ic v(xcell4.q)={vdd} v(xcell4.qb)=0
.ic v(xcell5.q)=0 v(xcell5.qb)={vdd}
.ic v(xcell6.q)={vdd} v(xcell6.qb)=0
.ic v(xcell7.q)=0 v(xcell7.qb)={vdd}
.ic v(xcell8.q)={vdd} v(xcell8.qb)=0
.ic v(xcell9.q)=0 v(xcell9.qb)={vdd}
.ic v(xcell10.q)={vdd} v(xcell10.qb)=0
.ic v(xcell11.q)=0 v(xcell11.qb)={vdd}
.ic v(xcell12.q)={vdd} v(xcell12.qb)=0
.ic v(xcell13.q)=0 v(xcell13.qb)={vdd}
.ic v(xcell14.q)={vdd} v(xcell14.qb)=0
.ic v(xcell15.q)=0 v(xcell15.qb)={vdd}
.ic v(xrow1.q)=0 v(xrow1.qb)={vdd}
.ic v(xrow2.q)=0 v(xrow2.qb)={vdd}
.ic v(xrow3.q)=0 v(xrow3.qb)={vdd}
.ic v(xrow4.q)=0 v(xrow4.qb)={vdd}
.ic v(xrow5.q)=0 v(xrow5.qb)={vdd}
.ic v(xrow6.q)=0 v(xrow6.qb)={vdd}
.ic v(xrow7.q)=0 v(xrow7.qb)={vdd}
.ic v(xrow8.q)=0 v(xrow8.qb)={vdd}
.ic v(xrow9.q)=0 v(xrow9.qb)={vdd}
.ic v(xrow10.q)=0 v(xrow10.qb)={vdd}
.ic v(xrow11.q)=0 v(xrow11.qb)={vdd}
.ic v(xrow12.q)=0 v(xrow12.qb)={vdd}
.ic v(xrow13.q)=0 v(xrow13.qb)={vdd}
.ic v(xrow14.q)=0 v(xrow14.qb)={vdd}
.ic v(xrow15.q)=0 v(xrow15.qb)={vdd}

* The default charge tolerance of 10 fC is more than a cell node holds, so the step would grow
* through the flip. At 0.5 fC, flip_ns and wpulse_ns stay within 1% of a run with a 5 ps step.
.option chgtol=5e-16
.save v(wwl5) v(xcell5.q)
.tran 10p {tstop} 0 200p

.control
run
let half = vtop / 2

* write pulse on the wordline
meas tran t_up when v(wwl5)=$&half rise=1
meas tran t_down when v(wwl5)=$&half fall=1
let wpulse_ns = (t_down - t_up) * 1e9
print wpulse_ns

* cell level at the wordline edges and at the end
meas tran q_up find v(xcell5.q) at=$&t_up
meas tran q_down find v(xcell5.q) at=$&t_down
meas tran q_end find v(xcell5.q) at=$&t_end
let flipped = q_up lt half and q_down gt half and q_end gt half
print flipped

* flip time, only when the write took
if flipped
  meas tran t_flip when v(xcell5.q)=$&half rise=1 td=$&t_up
  let flip_ns = (t_flip - t_up) * 1e9
  print flip_ns
end
rusage all
.endc
.end
