barreg write of one cell at the fast-mode write pulse
.include ../spice/barreg_bitcell.spice
.include ../spice/barreg_wdriver.spice
.include ../spice/barreg_decoder.spice
.include ../spice/barreg_timing.spice
.csparam vtop={vdd}

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* clock, 100 MHz with 100 ps edges, falling at 6 ns and 16 ns
vclk clk_src 0 pwl(0 0 1n 0 1.1n {vdd} 6n {vdd} 6.1n 0 11n 0 11.1n {vdd} 16n {vdd} 16.1n 0 21n 0 21.1n {vdd})
xbuf_clk clk_src vss vss vdd vdd clk sky130_fd_sc_hd__clkbuf_4

* controls
vmode mode 0 0
vwe we_src 0 {vdd}
xbuf_we we_src vss vss vdd vdd we_q sky130_fd_sc_hd__buf_2

* write address, row 5
vwaddr0 waddr0 0 {vdd}
vwaddr1 waddr1 0 0
vwaddr2 waddr2 0 {vdd}
vwaddr3 waddr3 0 0

* write data, 0 for the first write and 1 from the next rising edge
vdata data_src 0 pwl(0 0 11.5n 0 11.6n {vdd})
xbuf_data0 data_src vss vss vdd vdd wbit0 sky130_fd_sc_hd__buf_2
xbuf_data1 data_src vss vss vdd vdd wbit1 sky130_fd_sc_hd__buf_2
xbuf_data2 data_src vss vss vdd vdd wbit2 sky130_fd_sc_hd__buf_2
xbuf_data3 data_src vss vss vdd vdd wbit3 sky130_fd_sc_hd__buf_2
xbuf_data4 data_src vss vss vdd vdd wbit4 sky130_fd_sc_hd__buf_2
xbuf_data5 data_src vss vss vdd vdd wbit5 sky130_fd_sc_hd__buf_2
xbuf_data6 data_src vss vss vdd vdd wbit6 sky130_fd_sc_hd__buf_2
xbuf_data7 data_src vss vss vdd vdd wbit7 sky130_fd_sc_hd__buf_2
xbuf_data8 data_src vss vss vdd vdd wbit8 sky130_fd_sc_hd__buf_2
xbuf_data9 data_src vss vss vdd vdd wbit9 sky130_fd_sc_hd__buf_2
xbuf_data10 data_src vss vss vdd vdd wbit10 sky130_fd_sc_hd__buf_2
xbuf_data11 data_src vss vss vdd vdd wbit11 sky130_fd_sc_hd__buf_2
xbuf_data12 data_src vss vss vdd vdd wbit12 sky130_fd_sc_hd__buf_2
xbuf_data13 data_src vss vss vdd vdd wbit13 sky130_fd_sc_hd__buf_2
xbuf_data14 data_src vss vss vdd vdd wbit14 sky130_fd_sc_hd__buf_2
xbuf_data15 data_src vss vss vdd vdd wbit15 sky130_fd_sc_hd__buf_2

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

* rest of row 5, one cell a column
xrow1 wwl5 wbl1 wblb1 vss vss vdd vdd vdd vss barreg_bitcell
xwdrv1 wbit1 wbl1 wblb1 vdd vss barreg_wdriver
xrow2 wwl5 wbl2 wblb2 vss vss vdd vdd vdd vss barreg_bitcell
xwdrv2 wbit2 wbl2 wblb2 vdd vss barreg_wdriver
xrow3 wwl5 wbl3 wblb3 vss vss vdd vdd vdd vss barreg_bitcell
xwdrv3 wbit3 wbl3 wblb3 vdd vss barreg_wdriver
xrow4 wwl5 wbl4 wblb4 vss vss vdd vdd vdd vss barreg_bitcell
xwdrv4 wbit4 wbl4 wblb4 vdd vss barreg_wdriver
xrow5 wwl5 wbl5 wblb5 vss vss vdd vdd vdd vss barreg_bitcell
xwdrv5 wbit5 wbl5 wblb5 vdd vss barreg_wdriver
xrow6 wwl5 wbl6 wblb6 vss vss vdd vdd vdd vss barreg_bitcell
xwdrv6 wbit6 wbl6 wblb6 vdd vss barreg_wdriver
xrow7 wwl5 wbl7 wblb7 vss vss vdd vdd vdd vss barreg_bitcell
xwdrv7 wbit7 wbl7 wblb7 vdd vss barreg_wdriver
xrow8 wwl5 wbl8 wblb8 vss vss vdd vdd vdd vss barreg_bitcell
xwdrv8 wbit8 wbl8 wblb8 vdd vss barreg_wdriver
xrow9 wwl5 wbl9 wblb9 vss vss vdd vdd vdd vss barreg_bitcell
xwdrv9 wbit9 wbl9 wblb9 vdd vss barreg_wdriver
xrow10 wwl5 wbl10 wblb10 vss vss vdd vdd vdd vss barreg_bitcell
xwdrv10 wbit10 wbl10 wblb10 vdd vss barreg_wdriver
xrow11 wwl5 wbl11 wblb11 vss vss vdd vdd vdd vss barreg_bitcell
xwdrv11 wbit11 wbl11 wblb11 vdd vss barreg_wdriver
xrow12 wwl5 wbl12 wblb12 vss vss vdd vdd vdd vss barreg_bitcell
xwdrv12 wbit12 wbl12 wblb12 vdd vss barreg_wdriver
xrow13 wwl5 wbl13 wblb13 vss vss vdd vdd vdd vss barreg_bitcell
xwdrv13 wbit13 wbl13 wblb13 vdd vss barreg_wdriver
xrow14 wwl5 wbl14 wblb14 vss vss vdd vdd vdd vss barreg_bitcell
xwdrv14 wbit14 wbl14 wblb14 vdd vss barreg_wdriver
xrow15 wwl5 wbl15 wblb15 vss vss vdd vdd vdd vss barreg_bitcell
xwdrv15 wbit15 wbl15 wblb15 vdd vss barreg_wdriver

* wire loads as in the macro
cw_wwl0 wwl0 vss 16f
cw_wwl1 wwl1 vss 16f
cw_wwl2 wwl2 vss 16f
cw_wwl3 wwl3 vss 16f
cw_wwl4 wwl4 vss 16f
cw_wwl5 wwl5 vss 16f
cw_wwl6 wwl6 vss 16f
cw_wwl7 wwl7 vss 16f
cw_wwl8 wwl8 vss 16f
cw_wwl9 wwl9 vss 16f
cw_wwl10 wwl10 vss 16f
cw_wwl11 wwl11 vss 16f
cw_wwl12 wwl12 vss 16f
cw_wwl13 wwl13 vss 16f
cw_wwl14 wwl14 vss 16f
cw_wwl15 wwl15 vss 16f
cw_wbl0 wbl0 vss 9.6f
cw_wblb0 wblb0 vss 9.6f
cw_wbl1 wbl1 vss 9.6f
cw_wblb1 wblb1 vss 9.6f
cw_wbl2 wbl2 vss 9.6f
cw_wblb2 wblb2 vss 9.6f
cw_wbl3 wbl3 vss 9.6f
cw_wblb3 wblb3 vss 9.6f
cw_wbl4 wbl4 vss 9.6f
cw_wblb4 wblb4 vss 9.6f
cw_wbl5 wbl5 vss 9.6f
cw_wblb5 wblb5 vss 9.6f
cw_wbl6 wbl6 vss 9.6f
cw_wblb6 wblb6 vss 9.6f
cw_wbl7 wbl7 vss 9.6f
cw_wblb7 wblb7 vss 9.6f
cw_wbl8 wbl8 vss 9.6f
cw_wblb8 wblb8 vss 9.6f
cw_wbl9 wbl9 vss 9.6f
cw_wblb9 wblb9 vss 9.6f
cw_wbl10 wbl10 vss 9.6f
cw_wblb10 wblb10 vss 9.6f
cw_wbl11 wbl11 vss 9.6f
cw_wblb11 wblb11 vss 9.6f
cw_wbl12 wbl12 vss 9.6f
cw_wblb12 wblb12 vss 9.6f
cw_wbl13 wbl13 vss 9.6f
cw_wblb13 wblb13 vss 9.6f
cw_wbl14 wbl14 vss 9.6f
cw_wblb14 wblb14 vss 9.6f
cw_wbl15 wbl15 vss 9.6f
cw_wblb15 wblb15 vss 9.6f
cw_wbit0 wbit0 vss 8f
cw_wbit1 wbit1 vss 8f
cw_wbit2 wbit2 vss 8f
cw_wbit3 wbit3 vss 8f
cw_wbit4 wbit4 vss 8f
cw_wbit5 wbit5 vss 8f
cw_wbit6 wbit6 vss 8f
cw_wbit7 wbit7 vss 8f
cw_wbit8 wbit8 vss 8f
cw_wbit9 wbit9 vss 8f
cw_wbit10 wbit10 vss 8f
cw_wbit11 wbit11 vss 8f
cw_wbit12 wbit12 vss 8f
cw_wbit13 wbit13 vss 8f
cw_wbit14 wbit14 vss 8f
cw_wbit15 wbit15 vss 8f
cw_wen wen vss 15.6f

* measured cell xcell5 holds 1, its column a checkerboard, the row all 1
.ic v(xcell0.q)=0 v(xcell0.qb)={vdd}
.ic v(xcell1.q)={vdd} v(xcell1.qb)=0
.ic v(xcell2.q)=0 v(xcell2.qb)={vdd}
.ic v(xcell3.q)={vdd} v(xcell3.qb)=0
.ic v(xcell4.q)=0 v(xcell4.qb)={vdd}
.ic v(xcell5.q)={vdd} v(xcell5.qb)=0
.ic v(xcell6.q)=0 v(xcell6.qb)={vdd}
.ic v(xcell7.q)={vdd} v(xcell7.qb)=0
.ic v(xcell8.q)=0 v(xcell8.qb)={vdd}
.ic v(xcell9.q)={vdd} v(xcell9.qb)=0
.ic v(xcell10.q)=0 v(xcell10.qb)={vdd}
.ic v(xcell11.q)={vdd} v(xcell11.qb)=0
.ic v(xcell12.q)=0 v(xcell12.qb)={vdd}
.ic v(xcell13.q)={vdd} v(xcell13.qb)=0
.ic v(xcell14.q)=0 v(xcell14.qb)={vdd}
.ic v(xcell15.q)={vdd} v(xcell15.qb)=0
.ic v(xrow1.q)={vdd} v(xrow1.qb)=0
.ic v(xrow2.q)={vdd} v(xrow2.qb)=0
.ic v(xrow3.q)={vdd} v(xrow3.qb)=0
.ic v(xrow4.q)={vdd} v(xrow4.qb)=0
.ic v(xrow5.q)={vdd} v(xrow5.qb)=0
.ic v(xrow6.q)={vdd} v(xrow6.qb)=0
.ic v(xrow7.q)={vdd} v(xrow7.qb)=0
.ic v(xrow8.q)={vdd} v(xrow8.qb)=0
.ic v(xrow9.q)={vdd} v(xrow9.qb)=0
.ic v(xrow10.q)={vdd} v(xrow10.qb)=0
.ic v(xrow11.q)={vdd} v(xrow11.qb)=0
.ic v(xrow12.q)={vdd} v(xrow12.qb)=0
.ic v(xrow13.q)={vdd} v(xrow13.qb)=0
.ic v(xrow14.q)={vdd} v(xrow14.qb)=0
.ic v(xrow15.q)={vdd} v(xrow15.qb)=0

.save v(wwl5) v(xcell5.q)
.tran 10p 25n 0 20p

.control
run
let half = vtop / 2

* write pulses on the wordline
meas tran t_up1 when v(wwl5)=$&half rise=1
meas tran t_down1 when v(wwl5)=$&half fall=1
meas tran t_up2 when v(wwl5)=$&half rise=2
meas tran t_down2 when v(wwl5)=$&half fall=2
let wpulse_ns = (t_down1 - t_up1) * 1e9
print wpulse_ns

* cell level at each wordline edge and at the end
meas tran q_up1 find v(xcell5.q) at=$&t_up1
meas tran q_down1 find v(xcell5.q) at=$&t_down1
meas tran q_up2 find v(xcell5.q) at=$&t_up2
meas tran q_down2 find v(xcell5.q) at=$&t_down2
meas tran q_end find v(xcell5.q) at=24.9n
let flipped = q_up1 gt half and q_down1 lt half and q_up2 lt half and q_down2 gt half and q_end gt half
print flipped

* flip times, only when both writes took
if flipped
  meas tran t_fall when v(xcell5.q)=$&half fall=1 td=$&t_up1
  meas tran t_rise when v(xcell5.q)=$&half rise=1 td=$&t_up2
  let flip_ns = max(t_fall - t_up1, t_rise - t_up2) * 1e9
  print flip_ns
end
.endc
.end
