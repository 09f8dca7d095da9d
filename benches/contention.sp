barreg slow-mode read of one slice against its keepers
.csparam vtop={vdd}

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0
vbench vddb 0 {vdd}

* drivers, precharge released at 1 ns and the wordlines raised at 1.4 ns
vpre pre_src 0 pwl(0 0 1n 0 1.1n {vdd})
vrwl rwl_src 0 pwl(0 0 1.4n 0 1.5n {vdd})
vlow low_src 0 0
vhigh high_src 0 {vdd}
xbuf_pre pre_src 0 0 vddb vddb pre sky130_fd_sc_hd__buf_2
xbuf_rwl_a rwl_src 0 0 vddb vddb rwl_a3 sky130_fd_sc_hd__buf_4
xbuf_rwl_b rwl_src 0 0 vddb vddb rwl_b4 sky130_fd_sc_hd__buf_4
xbuf_off low_src 0 0 vddb vddb rwl_off sky130_fd_sc_hd__buf_2
xbuf_wwl low_src 0 0 vddb vddb wwl_off sky130_fd_sc_hd__buf_2
xbuf_slow low_src 0 0 vddb vddb slow_n sky130_fd_sc_hd__buf_2
xbuf_far high_src 0 0 vddb vddb far sky130_fd_sc_hd__buf_2
xbuf_wbl low_src 0 0 vddb vddb wbl sky130_fd_sc_hd__buf_2
xbuf_wblb high_src 0 0 vddb vddb wblb sky130_fd_sc_hd__buf_2
xbuf_gpre high_src 0 0 vddb vddb gpre sky130_fd_sc_hd__buf_2

* wordline wire across 16 columns
cw_rwl_a3 rwl_a3 vss 16f
cw_rwl_b4 rwl_b4 vss 16f

* port a reads word 3 and port b word 4, both holding 1, the rest 0
xslice rwl_off rwl_off rwl_off rwl_a3 rwl_off rwl_off rwl_off rwl_off
+ rwl_off rwl_off rwl_off rwl_off rwl_b4 rwl_off rwl_off rwl_off
+ wwl_off wwl_off wwl_off wwl_off wwl_off wwl_off wwl_off wwl_off
+ wbl wblb far far pre slow_n nand_a nand_b vdd vss barreg_slice
xgbla nand_a gpre gbla sense_a vdd vss barreg_globalbl
xgblb nand_b gpre gblb sense_b vdd vss barreg_globalbl

.ic v(xslice.xcell0.q)=0 v(xslice.xcell0.qb)={vdd}
.ic v(xslice.xcell1.q)=0 v(xslice.xcell1.qb)={vdd}
.ic v(xslice.xcell2.q)=0 v(xslice.xcell2.qb)={vdd}
.ic v(xslice.xcell3.q)={vdd} v(xslice.xcell3.qb)=0
.ic v(xslice.xcell4.q)={vdd} v(xslice.xcell4.qb)=0
.ic v(xslice.xcell5.q)=0 v(xslice.xcell5.qb)={vdd}
.ic v(xslice.xcell6.q)=0 v(xslice.xcell6.qb)={vdd}
.ic v(xslice.xcell7.q)=0 v(xslice.xcell7.qb)={vdd}

.save v(rwl_a3) v(rwl_b4) v(nand_a) v(nand_b)
.tran 10p 6.5n

* a read that never trips its nand2 is given the whole 5 ns window, which fails the row
.control
run
let half = vtop / 2
let window_ns = 5
meas tran ta_rwl when v(rwl_a3)=$&half rise=1
meas tran tb_rwl when v(rwl_b4)=$&half rise=1
meas tran a_peak max v(nand_a) from=1.4n to=6.5n
meas tran b_peak max v(nand_b) from=1.4n to=6.5n
let lbl_a_ns = window_ns
let lbl_b_ns = window_ns
if a_peak gt half
  meas tran ta_nand when v(nand_a)=$&half rise=1
  let lbl_a_ns = (ta_nand - ta_rwl) * 1e9
end
if b_peak gt half
  meas tran tb_nand when v(nand_b)=$&half rise=1
  let lbl_b_ns = (tb_nand - tb_rwl) * 1e9
end
let lbl_ns = max(lbl_a_ns, lbl_b_ns)
print lbl_a_ns lbl_b_ns lbl_ns
rusage all
.endc
.end
