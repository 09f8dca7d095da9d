* barreg testbench harness

* supplies, the macro on its own source
vmacro vdd 0 {vdd}
vgnd vss 0 0
vbench vddb 0 {vdd}

* input drivers
xdrv_clk clk_src 0 0 vddb vddb clk sky130_fd_sc_hd__clkbuf_4
xdrv_mode mode_src 0 0 vddb vddb mode sky130_fd_sc_hd__buf_2
xdrv_waddr0 waddr0_src 0 0 vddb vddb waddr0 sky130_fd_sc_hd__buf_2
xdrv_waddr1 waddr1_src 0 0 vddb vddb waddr1 sky130_fd_sc_hd__buf_2
xdrv_waddr2 waddr2_src 0 0 vddb vddb waddr2 sky130_fd_sc_hd__buf_2
xdrv_waddr3 waddr3_src 0 0 vddb vddb waddr3 sky130_fd_sc_hd__buf_2
xdrv_wdata0 wdata0_src 0 0 vddb vddb wdata0 sky130_fd_sc_hd__buf_2
xdrv_wdata1 wdata1_src 0 0 vddb vddb wdata1 sky130_fd_sc_hd__buf_2
xdrv_wdata2 wdata2_src 0 0 vddb vddb wdata2 sky130_fd_sc_hd__buf_2
xdrv_wdata3 wdata3_src 0 0 vddb vddb wdata3 sky130_fd_sc_hd__buf_2
xdrv_wdata4 wdata4_src 0 0 vddb vddb wdata4 sky130_fd_sc_hd__buf_2
xdrv_wdata5 wdata5_src 0 0 vddb vddb wdata5 sky130_fd_sc_hd__buf_2
xdrv_wdata6 wdata6_src 0 0 vddb vddb wdata6 sky130_fd_sc_hd__buf_2
xdrv_wdata7 wdata7_src 0 0 vddb vddb wdata7 sky130_fd_sc_hd__buf_2
xdrv_wdata8 wdata8_src 0 0 vddb vddb wdata8 sky130_fd_sc_hd__buf_2
xdrv_wdata9 wdata9_src 0 0 vddb vddb wdata9 sky130_fd_sc_hd__buf_2
xdrv_wdata10 wdata10_src 0 0 vddb vddb wdata10 sky130_fd_sc_hd__buf_2
xdrv_wdata11 wdata11_src 0 0 vddb vddb wdata11 sky130_fd_sc_hd__buf_2
xdrv_wdata12 wdata12_src 0 0 vddb vddb wdata12 sky130_fd_sc_hd__buf_2
xdrv_wdata13 wdata13_src 0 0 vddb vddb wdata13 sky130_fd_sc_hd__buf_2
xdrv_wdata14 wdata14_src 0 0 vddb vddb wdata14 sky130_fd_sc_hd__buf_2
xdrv_we we_src 0 0 vddb vddb we sky130_fd_sc_hd__buf_2
xdrv_pinv pinv_src 0 0 vddb vddb pinv sky130_fd_sc_hd__buf_2
xdrv_raddr_a0 raddr_a0_src 0 0 vddb vddb raddr_a0 sky130_fd_sc_hd__buf_2
xdrv_raddr_a1 raddr_a1_src 0 0 vddb vddb raddr_a1 sky130_fd_sc_hd__buf_2
xdrv_raddr_a2 raddr_a2_src 0 0 vddb vddb raddr_a2 sky130_fd_sc_hd__buf_2
xdrv_raddr_a3 raddr_a3_src 0 0 vddb vddb raddr_a3 sky130_fd_sc_hd__buf_2
xdrv_raddr_b0 raddr_b0_src 0 0 vddb vddb raddr_b0 sky130_fd_sc_hd__buf_2
xdrv_raddr_b1 raddr_b1_src 0 0 vddb vddb raddr_b1 sky130_fd_sc_hd__buf_2
xdrv_raddr_b2 raddr_b2_src 0 0 vddb vddb raddr_b2 sky130_fd_sc_hd__buf_2
xdrv_raddr_b3 raddr_b3_src 0 0 vddb vddb raddr_b3 sky130_fd_sc_hd__buf_2

* output loads
xload_rdata_a0 rdata_a0 0 0 vddb vddb rdata_a0_load sky130_fd_sc_hd__inv_2
cload_rdata_a0 rdata_a0 0 10f
xload_rdata_a1 rdata_a1 0 0 vddb vddb rdata_a1_load sky130_fd_sc_hd__inv_2
cload_rdata_a1 rdata_a1 0 10f
xload_rdata_a2 rdata_a2 0 0 vddb vddb rdata_a2_load sky130_fd_sc_hd__inv_2
cload_rdata_a2 rdata_a2 0 10f
xload_rdata_a3 rdata_a3 0 0 vddb vddb rdata_a3_load sky130_fd_sc_hd__inv_2
cload_rdata_a3 rdata_a3 0 10f
xload_rdata_a4 rdata_a4 0 0 vddb vddb rdata_a4_load sky130_fd_sc_hd__inv_2
cload_rdata_a4 rdata_a4 0 10f
xload_rdata_a5 rdata_a5 0 0 vddb vddb rdata_a5_load sky130_fd_sc_hd__inv_2
cload_rdata_a5 rdata_a5 0 10f
xload_rdata_a6 rdata_a6 0 0 vddb vddb rdata_a6_load sky130_fd_sc_hd__inv_2
cload_rdata_a6 rdata_a6 0 10f
xload_rdata_a7 rdata_a7 0 0 vddb vddb rdata_a7_load sky130_fd_sc_hd__inv_2
cload_rdata_a7 rdata_a7 0 10f
xload_rdata_a8 rdata_a8 0 0 vddb vddb rdata_a8_load sky130_fd_sc_hd__inv_2
cload_rdata_a8 rdata_a8 0 10f
xload_rdata_a9 rdata_a9 0 0 vddb vddb rdata_a9_load sky130_fd_sc_hd__inv_2
cload_rdata_a9 rdata_a9 0 10f
xload_rdata_a10 rdata_a10 0 0 vddb vddb rdata_a10_load sky130_fd_sc_hd__inv_2
cload_rdata_a10 rdata_a10 0 10f
xload_rdata_a11 rdata_a11 0 0 vddb vddb rdata_a11_load sky130_fd_sc_hd__inv_2
cload_rdata_a11 rdata_a11 0 10f
xload_rdata_a12 rdata_a12 0 0 vddb vddb rdata_a12_load sky130_fd_sc_hd__inv_2
cload_rdata_a12 rdata_a12 0 10f
xload_rdata_a13 rdata_a13 0 0 vddb vddb rdata_a13_load sky130_fd_sc_hd__inv_2
cload_rdata_a13 rdata_a13 0 10f
xload_rdata_a14 rdata_a14 0 0 vddb vddb rdata_a14_load sky130_fd_sc_hd__inv_2
cload_rdata_a14 rdata_a14 0 10f
xload_perr_a perr_a 0 0 vddb vddb perr_a_load sky130_fd_sc_hd__inv_2
cload_perr_a perr_a 0 10f
xload_rdata_b0 rdata_b0 0 0 vddb vddb rdata_b0_load sky130_fd_sc_hd__inv_2
cload_rdata_b0 rdata_b0 0 10f
xload_rdata_b1 rdata_b1 0 0 vddb vddb rdata_b1_load sky130_fd_sc_hd__inv_2
cload_rdata_b1 rdata_b1 0 10f
xload_rdata_b2 rdata_b2 0 0 vddb vddb rdata_b2_load sky130_fd_sc_hd__inv_2
cload_rdata_b2 rdata_b2 0 10f
xload_rdata_b3 rdata_b3 0 0 vddb vddb rdata_b3_load sky130_fd_sc_hd__inv_2
cload_rdata_b3 rdata_b3 0 10f
xload_rdata_b4 rdata_b4 0 0 vddb vddb rdata_b4_load sky130_fd_sc_hd__inv_2
cload_rdata_b4 rdata_b4 0 10f
xload_rdata_b5 rdata_b5 0 0 vddb vddb rdata_b5_load sky130_fd_sc_hd__inv_2
cload_rdata_b5 rdata_b5 0 10f
xload_rdata_b6 rdata_b6 0 0 vddb vddb rdata_b6_load sky130_fd_sc_hd__inv_2
cload_rdata_b6 rdata_b6 0 10f
xload_rdata_b7 rdata_b7 0 0 vddb vddb rdata_b7_load sky130_fd_sc_hd__inv_2
cload_rdata_b7 rdata_b7 0 10f
xload_rdata_b8 rdata_b8 0 0 vddb vddb rdata_b8_load sky130_fd_sc_hd__inv_2
cload_rdata_b8 rdata_b8 0 10f
xload_rdata_b9 rdata_b9 0 0 vddb vddb rdata_b9_load sky130_fd_sc_hd__inv_2
cload_rdata_b9 rdata_b9 0 10f
xload_rdata_b10 rdata_b10 0 0 vddb vddb rdata_b10_load sky130_fd_sc_hd__inv_2
cload_rdata_b10 rdata_b10 0 10f
xload_rdata_b11 rdata_b11 0 0 vddb vddb rdata_b11_load sky130_fd_sc_hd__inv_2
cload_rdata_b11 rdata_b11 0 10f
xload_rdata_b12 rdata_b12 0 0 vddb vddb rdata_b12_load sky130_fd_sc_hd__inv_2
cload_rdata_b12 rdata_b12 0 10f
xload_rdata_b13 rdata_b13 0 0 vddb vddb rdata_b13_load sky130_fd_sc_hd__inv_2
cload_rdata_b13 rdata_b13 0 10f
xload_rdata_b14 rdata_b14 0 0 vddb vddb rdata_b14_load sky130_fd_sc_hd__inv_2
cload_rdata_b14 rdata_b14 0 10f
xload_perr_b perr_b 0 0 vddb vddb perr_b_load sky130_fd_sc_hd__inv_2
cload_perr_b perr_b 0 10f

* timing chains at rest with clk low, so no write pulse can start before the first edge
.ic v(xtiming.w0)={vdd} v(xtiming.w1)=0 v(xtiming.w2)={vdd} v(xtiming.w3)=0 v(xtiming.w4)={vdd} v(xtiming.w5)=0 v(xtiming.w6)={vdd} v(xtiming.w7)=0 v(xtiming.w8)={vdd} v(xtiming.w9)=0
