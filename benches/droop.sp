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
.csparam vtop={vdd}

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* 1 MHz clock, high from 10 ns to 510 ns
vclk clk_src 0 pwl(0 0 10n 0 10.1n {vdd} 510n {vdd} 510.1n 0)
xbuf_clk clk_src vss vss vdd vdd clk sky130_fd_sc_hd__clkbuf_4

* slow mode, no write
vmode mode 0 {vdd}
vwe we_q 0 0
vwbit wbit 0 0

* read address a, word 3
vraddr_a0 raddr_a0 0 {vdd}
vraddr_a1 raddr_a1 0 {vdd}
vraddr_a2 raddr_a2 0 0
vraddr_a3 raddr_a3 0 0

* timing and port a decoder
xtiming clk mode we_q clk_l ren_a ren_b pre lat lat_n gpre wen slow_n vdd vss barreg_timing
xdec_a raddr_a0 raddr_a1 raddr_a2 raddr_a3 ren_a rwl_a0 rwl_a1 rwl_a2 rwl_a3 rwl_a4 rwl_a5 rwl_a6 rwl_a7 rwl_a8 rwl_a9 rwl_a10 rwl_a11 rwl_a12 rwl_a13 rwl_a14 rwl_a15 vdd vss barreg_decoder

* one column
xslice rwl_a0 rwl_a1 rwl_a2 rwl_a3 rwl_a4 rwl_a5 rwl_a6 rwl_a7 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss wbl wblb lbla_far lblb_far pre slow_n nand_a nand_b vdd vss barreg_slice
xhalf rwl_a8 rwl_a9 rwl_a10 rwl_a11 rwl_a12 rwl_a13 rwl_a14 rwl_a15 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss wbl wblb lbla_far lblb_far pre slow_n vdd vss barreg_halfcol
xgbla nand_a gpre gbla sense_a vdd vss barreg_globalbl
xgblb nand_b gpre gblb sense_b vdd vss barreg_globalbl
xlata sense_a lat lat_n rdata_a vdd vss barreg_outlatch
xlatb sense_b lat lat_n rdata_b vdd vss barreg_outlatch
xwdrv wbit wbl wblb vdd vss barreg_wdriver

* wire loads as in the macro
cw_rwl_a0 rwl_a0 vss 16f
cw_rwl_a1 rwl_a1 vss 16f
cw_rwl_a2 rwl_a2 vss 16f
cw_rwl_a3 rwl_a3 vss 16f
cw_rwl_a4 rwl_a4 vss 16f
cw_rwl_a5 rwl_a5 vss 16f
cw_rwl_a6 rwl_a6 vss 16f
cw_rwl_a7 rwl_a7 vss 16f
cw_rwl_a8 rwl_a8 vss 16f
cw_rwl_a9 rwl_a9 vss 16f
cw_rwl_a10 rwl_a10 vss 16f
cw_rwl_a11 rwl_a11 vss 16f
cw_rwl_a12 rwl_a12 vss 16f
cw_rwl_a13 rwl_a13 vss 16f
cw_rwl_a14 rwl_a14 vss 16f
cw_rwl_a15 rwl_a15 vss 16f
cw_wbl wbl vss 9.6f
cw_wblb wblb vss 9.6f
cw_xslice_lbl_a xslice.lbl_a vss 4.8f
cw_xslice_lbl_b xslice.lbl_b vss 4.8f
cw_lbla_far lbla_far vss 6f
cw_lblb_far lblb_far vss 6f
cw_gbla gbla vss 6f
cw_gblb gblb vss 6f
cw_pre pre vss 42f
cw_slow_n slow_n vss 42f
cw_gpre gpre vss 42f
cw_lat lat vss 42f
cw_lat_n lat_n vss 42f
cw_ren_a ren_a vss 15.6f
cw_wbit wbit vss 8f
cw_rdata_a rdata_a vss 4f
cw_rdata_b rdata_b vss 4f

* selected cell holds 0, every other cell of the column holds 1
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

.save v(clk) v(rwl_a3) v(xslice.lbl_a)
.tran 100p 530n 0 5n

.control
run
let half = vtop / 2

* evaluate phase
meas tran t_rise when v(clk)=$&half rise=1
meas tran t_fall when v(clk)=$&half fall=1
meas tran rwl_mid find v(rwl_a3) at=260n

* droop from the precharged level
meas tran lbl_start find v(xslice.lbl_a) at=$&t_rise
meas tran lbl_low min v(xslice.lbl_a) from=$&t_rise to=$&t_fall
if rwl_mid gt half
  let droop_mv = (lbl_start - lbl_low) * 1e3
  print droop_mv
else
  echo the read wordline of word 3 is low in the evaluate phase, so no droop is given
end
.endc
.end
