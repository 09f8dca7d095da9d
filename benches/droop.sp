barreg slow-mode local bitline droop over a 500 ns evaluate phase
.include ../spice/barreg_bitcell.spice
.include ../spice/barreg_localbl.spice
.include ../spice/barreg_slice.spice
.include ../spice/barreg_halfcol.spice
.include ../spice/barreg_globalbl.spice
.include ../spice/barreg_outlatch.spice
.include ../spice/barreg_wdriver.spice
.include ../spice/barreg_decoder.spice
.include ../spice/barreg_timing.spice
.include column_wires.spice
.include drivers.spice
.csparam vtop={vdd}

* supplies, the bench drivers on their own source
vmacro vdd 0 {vdd}
vgnd vss 0 0
vbench vddb 0 {vdd}

* 1 MHz clock, high from 10 ns to 510 ns
v_clk clk_src 0 pwl(0 0 10n 0 10.1n {vdd} 510n {vdd} 510.1n 0)
xdrv_clk clk_src clk vddb bench_clock

* slow mode, no write
v_mode mode_src 0 pwl(0 {vdd})
xdrv_mode mode_src mode vddb bench_input
v_we we_src 0 pwl(0 0)
xdrv_we we_src we_q vddb bench_input

* The buffer output stands in for the data register, so it toggles just after the rising edge
* and the write bitlines switch beside the held line while it is evaluated.
v_wdata wdata_src 0 pwl(0 {vdd} 10.2n {vdd} 10.3n 0)
xdrv_wdata wdata_src wbit vddb bench_input

* port a reads word 3, which holds 0, and port b reads word 2, which holds 1
v_raddr_a0 raddr_a0_src 0 pwl(0 {vdd})
xdrv_raddr_a0 raddr_a0_src raddr_a0 vddb bench_input
v_raddr_a1 raddr_a1_src 0 pwl(0 {vdd})
xdrv_raddr_a1 raddr_a1_src raddr_a1 vddb bench_input
v_raddr_a2 raddr_a2_src 0 pwl(0 0)
xdrv_raddr_a2 raddr_a2_src raddr_a2 vddb bench_input
v_raddr_a3 raddr_a3_src 0 pwl(0 0)
xdrv_raddr_a3 raddr_a3_src raddr_a3 vddb bench_input
v_raddr_b0 raddr_b0_src 0 pwl(0 0)
xdrv_raddr_b0 raddr_b0_src raddr_b0 vddb bench_input
v_raddr_b1 raddr_b1_src 0 pwl(0 {vdd})
xdrv_raddr_b1 raddr_b1_src raddr_b1 vddb bench_input
v_raddr_b2 raddr_b2_src 0 pwl(0 0)
xdrv_raddr_b2 raddr_b2_src raddr_b2 vddb bench_input
v_raddr_b3 raddr_b3_src 0 pwl(0 0)
xdrv_raddr_b3 raddr_b3_src raddr_b3 vddb bench_input

* timing and read decoders
xtiming clk mode we_q clk_l ren_a ren_b pre lat lat_n gpre wen slow_n vdd vss barreg_timing
xdec_a raddr_a0 raddr_a1 raddr_a2 raddr_a3 ren_a rwl_a0 rwl_a1 rwl_a2 rwl_a3 rwl_a4 rwl_a5 rwl_a6 rwl_a7 rwl_a8 rwl_a9 rwl_a10 rwl_a11 rwl_a12 rwl_a13 rwl_a14 rwl_a15 vdd vss barreg_decoder
xdec_b raddr_b0 raddr_b1 raddr_b2 raddr_b3 ren_b rwl_b0 rwl_b1 rwl_b2 rwl_b3 rwl_b4 rwl_b5 rwl_b6 rwl_b7 rwl_b8 rwl_b9 rwl_b10 rwl_b11 rwl_b12 rwl_b13 rwl_b14 rwl_b15 vdd vss barreg_decoder

* one column
xslice rwl_a0 rwl_a1 rwl_a2 rwl_a3 rwl_a4 rwl_a5 rwl_a6 rwl_a7 rwl_b0 rwl_b1 rwl_b2 rwl_b3 rwl_b4 rwl_b5 rwl_b6 rwl_b7 vss vss vss vss vss vss vss vss wbl wblb lbla_far lblb_far pre slow_n nand_a nand_b vdd vss barreg_slice
xhalf rwl_a8 rwl_a9 rwl_a10 rwl_a11 rwl_a12 rwl_a13 rwl_a14 rwl_a15 rwl_b8 rwl_b9 rwl_b10 rwl_b11 rwl_b12 rwl_b13 rwl_b14 rwl_b15 vss vss vss vss vss vss vss vss wbl wblb lbla_far lblb_far pre slow_n vdd vss barreg_halfcol
xgbla nand_a gpre gbla sense_a vdd vss barreg_globalbl
xgblb nand_b gpre gblb sense_b vdd vss barreg_globalbl
xlata sense_a lat lat_n rdata_a vdd vss barreg_outlatch
xlatb sense_b lat lat_n rdata_b vdd vss barreg_outlatch
xwdrv wbit wbl wblb vdd vss barreg_wdriver

* The mirrored neighbour's port a line faces the held line across the column boundary, 0.29 fF
* extracted from two slices side by side, and falls as it reads a 1 early in the phase.
v_neighbour neighbour_src 0 pwl(0 {vdd} 11n {vdd} 11.1n 0)
xdrv_neighbour neighbour_src neighbour vddb bench_input
cneighbour xslice.lbl_a neighbour 0.29f

* wire loads as in the macro, the rows with the other 15 columns' share, and none inside the drawn
* blocks, whose extracted netlists hold their own
cw_rwl_a0 rwl_a0 vss {c_row}
cw_rwl_a1 rwl_a1 vss {c_row}
cw_rwl_a2 rwl_a2 vss {c_row}
cw_rwl_a3 rwl_a3 vss {c_row}
cw_rwl_a4 rwl_a4 vss {c_row}
cw_rwl_a5 rwl_a5 vss {c_row}
cw_rwl_a6 rwl_a6 vss {c_row}
cw_rwl_a7 rwl_a7 vss {c_row}
cw_rwl_a8 rwl_a8 vss {c_row}
cw_rwl_a9 rwl_a9 vss {c_row}
cw_rwl_a10 rwl_a10 vss {c_row}
cw_rwl_a11 rwl_a11 vss {c_row}
cw_rwl_a12 rwl_a12 vss {c_row}
cw_rwl_a13 rwl_a13 vss {c_row}
cw_rwl_a14 rwl_a14 vss {c_row}
cw_rwl_a15 rwl_a15 vss {c_row}
cw_rwl_b0 rwl_b0 vss {c_row}
cw_rwl_b1 rwl_b1 vss {c_row}
cw_rwl_b2 rwl_b2 vss {c_row}
cw_rwl_b3 rwl_b3 vss {c_row}
cw_rwl_b4 rwl_b4 vss {c_row}
cw_rwl_b5 rwl_b5 vss {c_row}
cw_rwl_b6 rwl_b6 vss {c_row}
cw_rwl_b7 rwl_b7 vss {c_row}
cw_rwl_b8 rwl_b8 vss {c_row}
cw_rwl_b9 rwl_b9 vss {c_row}
cw_rwl_b10 rwl_b10 vss {c_row}
cw_rwl_b11 rwl_b11 vss {c_row}
cw_rwl_b12 rwl_b12 vss {c_row}
cw_rwl_b13 rwl_b13 vss {c_row}
cw_rwl_b14 rwl_b14 vss {c_row}
cw_rwl_b15 rwl_b15 vss {c_row}
cw_wbl wbl vss {c_band}
cw_wblb wblb vss {c_band}
cw_lbla_far lbla_far vss {c_band}
cw_lblb_far lblb_far vss {c_band}
cw_pre pre vss {c_array_control}
cw_slow_n slow_n vss {c_array_control}
cw_gpre gpre vss {c_periphery_control}
cw_lat lat vss {c_periphery_control}
cw_lat_n lat_n vss {c_periphery_control}
cw_ren_a ren_a vss {c_enable}
cw_ren_b ren_b vss {c_enable}
cw_wbit wbit vss {c_write_bit}
cw_rdata_a rdata_a vss {c_output}
cw_rdata_b rdata_b vss {c_output}

* word 3 holds 0, every other cell of the column holds 1
.ic v(xslice.xcell0.q)={vdd} v(xslice.xcell0.qb)=0
.ic v(xslice.xcell1.q)={vdd} v(xslice.xcell1.qb)=0
.ic v(xslice.xcell2.q)={vdd} v(xslice.xcell2.qb)=0
.ic v(xslice.xcell3.q)=0 v(xslice.xcell3.qb)={vdd}
.ic v(xslice.xcell4.q)={vdd} v(xslice.xcell4.qb)=0
.ic v(xslice.xcell5.q)={vdd} v(xslice.xcell5.qb)=0
.ic v(xslice.xcell6.q)={vdd} v(xslice.xcell6.qb)=0
.ic v(xslice.xcell7.q)={vdd} v(xslice.xcell7.qb)=0
.ic v(xhalf.xcell0.q)={vdd} v(xhalf.xcell0.qb)=0
.ic v(xhalf.xcell1.q)={vdd} v(xhalf.xcell1.qb)=0
.ic v(xhalf.xcell2.q)={vdd} v(xhalf.xcell2.qb)=0
.ic v(xhalf.xcell3.q)={vdd} v(xhalf.xcell3.qb)=0
.ic v(xhalf.xcell4.q)={vdd} v(xhalf.xcell4.qb)=0
.ic v(xhalf.xcell5.q)={vdd} v(xhalf.xcell5.qb)=0
.ic v(xhalf.xcell6.q)={vdd} v(xhalf.xcell6.qb)=0
.ic v(xhalf.xcell7.q)={vdd} v(xhalf.xcell7.qb)=0

.save v(clk) v(rwl_a3) v(rwl_b2) v(xslice.lbl_a) v(xslice.lbl_b) v(wbl)
.tran 100p 530n 0 5n

.control
run
let half = vtop / 2

* evaluate phase
meas tran t_rise when v(clk)=$&half rise=1
meas tran t_fall when v(clk)=$&half fall=1
let t_tail = t_rise + 5n
meas tran rwl_a_mid find v(rwl_a3) at=260n
meas tran rwl_b_mid find v(rwl_b2) at=260n

* the aggressors must have switched
meas tran lbl_b_low min v(xslice.lbl_b) from=$&t_rise to=$&t_fall
meas tran wbl_start find v(wbl) at=$&t_rise
meas tran wbl_tail find v(wbl) at=$&t_tail
let aggressors = rwl_a_mid gt half and rwl_b_mid gt half and lbl_b_low lt half and wbl_start gt half and wbl_tail lt half

* droop from the precharged level
meas tran lbl_start find v(xslice.lbl_a) at=$&t_rise
meas tran lbl_low min v(xslice.lbl_a) from=$&t_rise to=$&t_fall
meas tran lbl_edge_low min v(xslice.lbl_a) from=$&t_rise to=$&t_tail
meas tran lbl_tail_start find v(xslice.lbl_a) at=$&t_tail
meas tran lbl_tail_low min v(xslice.lbl_a) from=$&t_tail to=$&t_fall

* meas min looks only at time points inside the window, so the level at its start is folded in
if lbl_tail_low gt lbl_tail_start
  let lbl_tail_low = lbl_tail_start
end
if aggressors
  let droop_mv = (lbl_start - lbl_low) * 1e3
  let edge_dip_mv = (lbl_start - lbl_edge_low) * 1e3
  let tail_droop_mv = (lbl_tail_start - lbl_tail_low) * 1e3
  print droop_mv
  print edge_dip_mv
  print tail_droop_mv
else
  echo a wordline, the port b bitline or the write bitline did not switch as planned, so no droop is given
end
rusage all
.endc
.end
