* barreg
* the logic needs the sky130_fd_sc_hd cell netlists of the PDK
.include barreg_cells.spice

.subckt barreg clk mode waddr0 waddr1 waddr2 waddr3 wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6
+ wdata7 wdata8 wdata9 wdata10 wdata11 wdata12 wdata13 wdata14 we pinv raddr_a0 raddr_a1 raddr_a2
+ raddr_a3 raddr_b0 raddr_b1 raddr_b2 raddr_b3 rdata_a0 rdata_a1 rdata_a2 rdata_a3 rdata_a4 rdata_a5
+ rdata_a6 rdata_a7 rdata_a8 rdata_a9 rdata_a10 rdata_a11 rdata_a12 rdata_a13 rdata_a14 perr_a
+ rdata_b0 rdata_b1 rdata_b2 rdata_b3 rdata_b4 rdata_b5 rdata_b6 rdata_b7 rdata_b8 rdata_b9 rdata_b10
+ rdata_b11 rdata_b12 rdata_b13 rdata_b14 perr_b vdd vss
.include barreg_body.spice
.ends barreg
