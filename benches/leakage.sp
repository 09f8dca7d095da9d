barreg standby leakage
.include ../spice/barreg_cells.spice
.include ../spice/barreg_body.spice
.include barreg_wires.spice
.include harness.spice
.include stimulus/leakage.spice

* every input low, clock stopped
v_clk clk_src 0 0
v_mode mode_src 0 0
v_waddr0 waddr0_src 0 0
v_waddr1 waddr1_src 0 0
v_waddr2 waddr2_src 0 0
v_waddr3 waddr3_src 0 0
v_wdata0 wdata0_src 0 0
v_wdata1 wdata1_src 0 0
v_wdata2 wdata2_src 0 0
v_wdata3 wdata3_src 0 0
v_wdata4 wdata4_src 0 0
v_wdata5 wdata5_src 0 0
v_wdata6 wdata6_src 0 0
v_wdata7 wdata7_src 0 0
v_wdata8 wdata8_src 0 0
v_wdata9 wdata9_src 0 0
v_wdata10 wdata10_src 0 0
v_wdata11 wdata11_src 0 0
v_wdata12 wdata12_src 0 0
v_wdata13 wdata13_src 0 0
v_wdata14 wdata14_src 0 0
v_we we_src 0 0
v_pinv pinv_src 0 0
v_raddr_a0 raddr_a0_src 0 0
v_raddr_a1 raddr_a1_src 0 0
v_raddr_a2 raddr_a2_src 0 0
v_raddr_a3 raddr_a3_src 0 0
v_raddr_b0 raddr_b0_src 0 0
v_raddr_b1 raddr_b1_src 0 0
v_raddr_b2 raddr_b2_src 0 0
v_raddr_b3 raddr_b3_src 0 0

* uic skips the operating point, which is very slow on the whole macro
* gear integration, because trapezoidal ringing after the start swamps the leakage
.option method=gear
.save i(vmacro)
.tran 10p 60n 0 1n uic

.control
run
meas tran imacro avg i(vmacro) from=50n to=60n
let standby_na = -imacro * 1e9
print standby_na
rusage all
.endc
.end
