barreg extracted half-column, slow-mode local bitline droop over a 500 ns evaluate phase
.csparam vtop={vdd}

* supplies, the half-column on its own source
vhalf vdd 0 {vdd}
vground vss 0 0
vbench vddb 0 {vdd}

* 1 MHz clock, evaluate phase from 10 ns to 510 ns
vpre pre_src 0 pwl(0 0 10n 0 10.1n {vdd} 510n {vdd} 510.1n 0)
xdrv_pre pre_src 0 0 vddb vddb pre sky130_fd_sc_hd__clkbuf_4

* slow mode
vslow slow_src 0 pwl(0 0 530n 0)
xdrv_slow slow_src 0 0 vddb vddb slow_n sky130_fd_sc_hd__buf_2

* port a reads word 3 (holds 0), port b reads word 5 (holds 1)
vread rwl_on 0 pwl(0 0 10n 0 10.1n {vdd} 510n {vdd} 510.1n 0)
vidle rwl_off 0 pwl(0 0 530n 0)
xdrv_rwl_a0 rwl_off 0 0 vddb vddb rwl_a0 sky130_fd_sc_hd__buf_4
xdrv_rwl_a1 rwl_off 0 0 vddb vddb rwl_a1 sky130_fd_sc_hd__buf_4
xdrv_rwl_a2 rwl_off 0 0 vddb vddb rwl_a2 sky130_fd_sc_hd__buf_4
xdrv_rwl_a3 rwl_on 0 0 vddb vddb rwl_a3 sky130_fd_sc_hd__buf_4
xdrv_rwl_a4 rwl_off 0 0 vddb vddb rwl_a4 sky130_fd_sc_hd__buf_4
xdrv_rwl_a5 rwl_off 0 0 vddb vddb rwl_a5 sky130_fd_sc_hd__buf_4
xdrv_rwl_a6 rwl_off 0 0 vddb vddb rwl_a6 sky130_fd_sc_hd__buf_4
xdrv_rwl_a7 rwl_off 0 0 vddb vddb rwl_a7 sky130_fd_sc_hd__buf_4
xdrv_rwl_b0 rwl_off 0 0 vddb vddb rwl_b0 sky130_fd_sc_hd__buf_4
xdrv_rwl_b1 rwl_off 0 0 vddb vddb rwl_b1 sky130_fd_sc_hd__buf_4
xdrv_rwl_b2 rwl_off 0 0 vddb vddb rwl_b2 sky130_fd_sc_hd__buf_4
xdrv_rwl_b3 rwl_off 0 0 vddb vddb rwl_b3 sky130_fd_sc_hd__buf_4
xdrv_rwl_b4 rwl_off 0 0 vddb vddb rwl_b4 sky130_fd_sc_hd__buf_4
xdrv_rwl_b5 rwl_on 0 0 vddb vddb rwl_b5 sky130_fd_sc_hd__buf_4
xdrv_rwl_b6 rwl_off 0 0 vddb vddb rwl_b6 sky130_fd_sc_hd__buf_4
xdrv_rwl_b7 rwl_off 0 0 vddb vddb rwl_b7 sky130_fd_sc_hd__buf_4

* no write, but the write bitlines swing through the phase
xdrv_wwl0 rwl_off 0 0 vddb vddb wwl0 sky130_fd_sc_hd__buf_4
xdrv_wwl1 rwl_off 0 0 vddb vddb wwl1 sky130_fd_sc_hd__buf_4
xdrv_wwl2 rwl_off 0 0 vddb vddb wwl2 sky130_fd_sc_hd__buf_4
xdrv_wwl3 rwl_off 0 0 vddb vddb wwl3 sky130_fd_sc_hd__buf_4
xdrv_wwl4 rwl_off 0 0 vddb vddb wwl4 sky130_fd_sc_hd__buf_4
xdrv_wwl5 rwl_off 0 0 vddb vddb wwl5 sky130_fd_sc_hd__buf_4
xdrv_wwl6 rwl_off 0 0 vddb vddb wwl6 sky130_fd_sc_hd__buf_4
xdrv_wwl7 rwl_off 0 0 vddb vddb wwl7 sky130_fd_sc_hd__buf_4
vwbit wbit_src 0 pwl(0 0 12n 0 12.1n {vdd} 100n {vdd} 100.1n 0 200n 0 200.1n {vdd} 300n {vdd} 300.1n 0
+ 400n 0 400.1n {vdd} 505n {vdd} 505.1n 0)
vwbitb wbitb_src 0 pwl(0 {vdd} 12n {vdd} 12.1n 0 100n 0 100.1n {vdd} 200n {vdd} 200.1n 0 300n 0 300.1n {vdd}
+ 400n {vdd} 400.1n 0 505n 0 505.1n {vdd})
xdrv_wbl wbit_src 0 0 vddb vddb wbl sky130_fd_sc_hd__buf_4
xdrv_wblb wbitb_src 0 0 vddb vddb wblb sky130_fd_sc_hd__buf_4

* the half-column
xhalf rwl_a0 rwl_a1 rwl_a2 rwl_a3 rwl_a4 rwl_a5 rwl_a6 rwl_a7 rwl_b0 rwl_b1 rwl_b2 rwl_b3 rwl_b4 rwl_b5 rwl_b6 rwl_b7
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wbl wblb lbl_a lbl_b pre slow_n vdd vss barreg_halfcol

* the mirrored neighbour's port a line, falling across the column boundary
* (0.22 fF extracted from two half-columns side by side)
vneighbour neighbour 0 pwl(0 {vdd} 11n {vdd} 11.1n 0 510n 0 510.1n {vdd})
cneighbour lbl_a neighbour 0.22f

* far inputs of the slice's nand2s, at the slice's sizes, near inputs held high
xfar_ap nand_a lbl_a vdd vdd sky130_fd_pr__pfet_01v8 w=1.58 l=0.18 ad=0.464 as=0.464 pd=3.74 ps=3.74
xfar_an na lbl_a 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.12 pd=1.14 ps=1.42
xnear_an nand_a vdd na 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.063 pd=1.42 ps=1.14
xfar_bp nand_b lbl_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.58 l=0.18 ad=0.464 as=0.464 pd=3.74 ps=3.74
xfar_bn nb lbl_b 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.12 pd=1.14 ps=1.42
xnear_bn nand_b vdd nb 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.063 pd=1.42 ps=1.14

* wordline wire over the other 15 columns, about 2.4 fF a column as extracted
cw_rwl_a0 rwl_a0 0 36f
cw_rwl_a1 rwl_a1 0 36f
cw_rwl_a2 rwl_a2 0 36f
cw_rwl_a3 rwl_a3 0 36f
cw_rwl_a4 rwl_a4 0 36f
cw_rwl_a5 rwl_a5 0 36f
cw_rwl_a6 rwl_a6 0 36f
cw_rwl_a7 rwl_a7 0 36f
cw_rwl_b0 rwl_b0 0 36f
cw_rwl_b1 rwl_b1 0 36f
cw_rwl_b2 rwl_b2 0 36f
cw_rwl_b3 rwl_b3 0 36f
cw_rwl_b4 rwl_b4 0 36f
cw_rwl_b5 rwl_b5 0 36f
cw_rwl_b6 rwl_b6 0 36f
cw_rwl_b7 rwl_b7 0 36f
cw_wwl0 wwl0 0 36f
cw_wwl1 wwl1 0 36f
cw_wwl2 wwl2 0 36f
cw_wwl3 wwl3 0 36f
cw_wwl4 wwl4 0 36f
cw_wwl5 wwl5 0 36f
cw_wwl6 wwl6 0 36f
cw_wwl7 wwl7 0 36f

* word 3 holds 0, every other word holds 1
.ic v(xhalf.xcell0.q)={vdd} v(xhalf.xcell0.qb)=0
.ic v(xhalf.xcell1.q)={vdd} v(xhalf.xcell1.qb)=0
.ic v(xhalf.xcell2.q)={vdd} v(xhalf.xcell2.qb)=0
.ic v(xhalf.xcell3.q)=0 v(xhalf.xcell3.qb)={vdd}
.ic v(xhalf.xcell4.q)={vdd} v(xhalf.xcell4.qb)=0
.ic v(xhalf.xcell5.q)={vdd} v(xhalf.xcell5.qb)=0
.ic v(xhalf.xcell6.q)={vdd} v(xhalf.xcell6.qb)=0
.ic v(xhalf.xcell7.q)={vdd} v(xhalf.xcell7.qb)=0

.save v(pre) v(rwl_a3) v(rwl_b5) v(lbl_a) v(lbl_b)
.tran 20p 530n 0 1n

.control
run
let half = vtop / 2

* evaluate phase
meas tran t_rise when v(pre)=$&half rise=1
meas tran t_fall when v(pre)=$&half fall=1
let t_edge = t_rise + 5n
let t_precharged = t_rise - 1n
meas tran rwl_mid find v(rwl_a3) at=260n
meas tran other_low find v(lbl_b) at=260n

* held line against its level before pre rises, since the edge of pre lifts it a little
meas tran lbl_start find v(lbl_a) at=$&t_precharged
meas tran lbl_edge find v(lbl_a) at=$&t_edge
meas tran lbl_low min v(lbl_a) from=$&t_rise to=$&t_fall
meas tran edge_low min v(lbl_a) from=$&t_rise to=$&t_edge
meas tran tail_low min v(lbl_a) from=$&t_edge to=$&t_fall
if rwl_mid gt half and other_low lt half
  let droop_mv = (lbl_start - lbl_low) * 1e3
  let edge_dip_mv = (lbl_start - edge_low) * 1e3
  let tail_droop_mv = (lbl_edge - tail_low) * 1e3
  print droop_mv edge_dip_mv tail_droop_mv
else
  echo word 3 is not read or the port b line did not fall, so no droop is given
end
rusage all
.endc
.end
