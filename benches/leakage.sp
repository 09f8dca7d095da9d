barreg standby leakage
.include ../spice/barreg_cells.spice
.include ../spice/barreg_body.spice
.include harness.spice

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

* checkerboard
.ic v(xslice0.xcell0.q)=0 v(xslice0.xcell0.qb)={vdd}
.ic v(xslice1.xcell0.q)={vdd} v(xslice1.xcell0.qb)=0
.ic v(xslice2.xcell0.q)=0 v(xslice2.xcell0.qb)={vdd}
.ic v(xslice3.xcell0.q)={vdd} v(xslice3.xcell0.qb)=0
.ic v(xslice4.xcell0.q)=0 v(xslice4.xcell0.qb)={vdd}
.ic v(xslice5.xcell0.q)={vdd} v(xslice5.xcell0.qb)=0
.ic v(xslice6.xcell0.q)=0 v(xslice6.xcell0.qb)={vdd}
.ic v(xslice7.xcell0.q)={vdd} v(xslice7.xcell0.qb)=0
.ic v(xslice8.xcell0.q)=0 v(xslice8.xcell0.qb)={vdd}
.ic v(xslice9.xcell0.q)={vdd} v(xslice9.xcell0.qb)=0
.ic v(xslice10.xcell0.q)=0 v(xslice10.xcell0.qb)={vdd}
.ic v(xslice11.xcell0.q)={vdd} v(xslice11.xcell0.qb)=0
.ic v(xslice12.xcell0.q)=0 v(xslice12.xcell0.qb)={vdd}
.ic v(xslice13.xcell0.q)={vdd} v(xslice13.xcell0.qb)=0
.ic v(xslice14.xcell0.q)=0 v(xslice14.xcell0.qb)={vdd}
.ic v(xslice15.xcell0.q)={vdd} v(xslice15.xcell0.qb)=0
.ic v(xslice0.xcell1.q)={vdd} v(xslice0.xcell1.qb)=0
.ic v(xslice1.xcell1.q)=0 v(xslice1.xcell1.qb)={vdd}
.ic v(xslice2.xcell1.q)={vdd} v(xslice2.xcell1.qb)=0
.ic v(xslice3.xcell1.q)=0 v(xslice3.xcell1.qb)={vdd}
.ic v(xslice4.xcell1.q)={vdd} v(xslice4.xcell1.qb)=0
.ic v(xslice5.xcell1.q)=0 v(xslice5.xcell1.qb)={vdd}
.ic v(xslice6.xcell1.q)={vdd} v(xslice6.xcell1.qb)=0
.ic v(xslice7.xcell1.q)=0 v(xslice7.xcell1.qb)={vdd}
.ic v(xslice8.xcell1.q)={vdd} v(xslice8.xcell1.qb)=0
.ic v(xslice9.xcell1.q)=0 v(xslice9.xcell1.qb)={vdd}
.ic v(xslice10.xcell1.q)={vdd} v(xslice10.xcell1.qb)=0
.ic v(xslice11.xcell1.q)=0 v(xslice11.xcell1.qb)={vdd}
.ic v(xslice12.xcell1.q)={vdd} v(xslice12.xcell1.qb)=0
.ic v(xslice13.xcell1.q)=0 v(xslice13.xcell1.qb)={vdd}
.ic v(xslice14.xcell1.q)={vdd} v(xslice14.xcell1.qb)=0
.ic v(xslice15.xcell1.q)=0 v(xslice15.xcell1.qb)={vdd}
.ic v(xslice0.xcell2.q)=0 v(xslice0.xcell2.qb)={vdd}
.ic v(xslice1.xcell2.q)={vdd} v(xslice1.xcell2.qb)=0
.ic v(xslice2.xcell2.q)=0 v(xslice2.xcell2.qb)={vdd}
.ic v(xslice3.xcell2.q)={vdd} v(xslice3.xcell2.qb)=0
.ic v(xslice4.xcell2.q)=0 v(xslice4.xcell2.qb)={vdd}
.ic v(xslice5.xcell2.q)={vdd} v(xslice5.xcell2.qb)=0
.ic v(xslice6.xcell2.q)=0 v(xslice6.xcell2.qb)={vdd}
.ic v(xslice7.xcell2.q)={vdd} v(xslice7.xcell2.qb)=0
.ic v(xslice8.xcell2.q)=0 v(xslice8.xcell2.qb)={vdd}
.ic v(xslice9.xcell2.q)={vdd} v(xslice9.xcell2.qb)=0
.ic v(xslice10.xcell2.q)=0 v(xslice10.xcell2.qb)={vdd}
.ic v(xslice11.xcell2.q)={vdd} v(xslice11.xcell2.qb)=0
.ic v(xslice12.xcell2.q)=0 v(xslice12.xcell2.qb)={vdd}
.ic v(xslice13.xcell2.q)={vdd} v(xslice13.xcell2.qb)=0
.ic v(xslice14.xcell2.q)=0 v(xslice14.xcell2.qb)={vdd}
.ic v(xslice15.xcell2.q)={vdd} v(xslice15.xcell2.qb)=0
.ic v(xslice0.xcell3.q)={vdd} v(xslice0.xcell3.qb)=0
.ic v(xslice1.xcell3.q)=0 v(xslice1.xcell3.qb)={vdd}
.ic v(xslice2.xcell3.q)={vdd} v(xslice2.xcell3.qb)=0
.ic v(xslice3.xcell3.q)=0 v(xslice3.xcell3.qb)={vdd}
.ic v(xslice4.xcell3.q)={vdd} v(xslice4.xcell3.qb)=0
.ic v(xslice5.xcell3.q)=0 v(xslice5.xcell3.qb)={vdd}
.ic v(xslice6.xcell3.q)={vdd} v(xslice6.xcell3.qb)=0
.ic v(xslice7.xcell3.q)=0 v(xslice7.xcell3.qb)={vdd}
.ic v(xslice8.xcell3.q)={vdd} v(xslice8.xcell3.qb)=0
.ic v(xslice9.xcell3.q)=0 v(xslice9.xcell3.qb)={vdd}
.ic v(xslice10.xcell3.q)={vdd} v(xslice10.xcell3.qb)=0
.ic v(xslice11.xcell3.q)=0 v(xslice11.xcell3.qb)={vdd}
.ic v(xslice12.xcell3.q)={vdd} v(xslice12.xcell3.qb)=0
.ic v(xslice13.xcell3.q)=0 v(xslice13.xcell3.qb)={vdd}
.ic v(xslice14.xcell3.q)={vdd} v(xslice14.xcell3.qb)=0
.ic v(xslice15.xcell3.q)=0 v(xslice15.xcell3.qb)={vdd}
.ic v(xslice0.xcell4.q)=0 v(xslice0.xcell4.qb)={vdd}
.ic v(xslice1.xcell4.q)={vdd} v(xslice1.xcell4.qb)=0
.ic v(xslice2.xcell4.q)=0 v(xslice2.xcell4.qb)={vdd}
.ic v(xslice3.xcell4.q)={vdd} v(xslice3.xcell4.qb)=0
.ic v(xslice4.xcell4.q)=0 v(xslice4.xcell4.qb)={vdd}
.ic v(xslice5.xcell4.q)={vdd} v(xslice5.xcell4.qb)=0
.ic v(xslice6.xcell4.q)=0 v(xslice6.xcell4.qb)={vdd}
.ic v(xslice7.xcell4.q)={vdd} v(xslice7.xcell4.qb)=0
.ic v(xslice8.xcell4.q)=0 v(xslice8.xcell4.qb)={vdd}
.ic v(xslice9.xcell4.q)={vdd} v(xslice9.xcell4.qb)=0
.ic v(xslice10.xcell4.q)=0 v(xslice10.xcell4.qb)={vdd}
.ic v(xslice11.xcell4.q)={vdd} v(xslice11.xcell4.qb)=0
.ic v(xslice12.xcell4.q)=0 v(xslice12.xcell4.qb)={vdd}
.ic v(xslice13.xcell4.q)={vdd} v(xslice13.xcell4.qb)=0
.ic v(xslice14.xcell4.q)=0 v(xslice14.xcell4.qb)={vdd}
.ic v(xslice15.xcell4.q)={vdd} v(xslice15.xcell4.qb)=0
.ic v(xslice0.xcell5.q)={vdd} v(xslice0.xcell5.qb)=0
.ic v(xslice1.xcell5.q)=0 v(xslice1.xcell5.qb)={vdd}
.ic v(xslice2.xcell5.q)={vdd} v(xslice2.xcell5.qb)=0
.ic v(xslice3.xcell5.q)=0 v(xslice3.xcell5.qb)={vdd}
.ic v(xslice4.xcell5.q)={vdd} v(xslice4.xcell5.qb)=0
.ic v(xslice5.xcell5.q)=0 v(xslice5.xcell5.qb)={vdd}
.ic v(xslice6.xcell5.q)={vdd} v(xslice6.xcell5.qb)=0
.ic v(xslice7.xcell5.q)=0 v(xslice7.xcell5.qb)={vdd}
.ic v(xslice8.xcell5.q)={vdd} v(xslice8.xcell5.qb)=0
.ic v(xslice9.xcell5.q)=0 v(xslice9.xcell5.qb)={vdd}
.ic v(xslice10.xcell5.q)={vdd} v(xslice10.xcell5.qb)=0
.ic v(xslice11.xcell5.q)=0 v(xslice11.xcell5.qb)={vdd}
.ic v(xslice12.xcell5.q)={vdd} v(xslice12.xcell5.qb)=0
.ic v(xslice13.xcell5.q)=0 v(xslice13.xcell5.qb)={vdd}
.ic v(xslice14.xcell5.q)={vdd} v(xslice14.xcell5.qb)=0
.ic v(xslice15.xcell5.q)=0 v(xslice15.xcell5.qb)={vdd}
.ic v(xslice0.xcell6.q)=0 v(xslice0.xcell6.qb)={vdd}
.ic v(xslice1.xcell6.q)={vdd} v(xslice1.xcell6.qb)=0
.ic v(xslice2.xcell6.q)=0 v(xslice2.xcell6.qb)={vdd}
.ic v(xslice3.xcell6.q)={vdd} v(xslice3.xcell6.qb)=0
.ic v(xslice4.xcell6.q)=0 v(xslice4.xcell6.qb)={vdd}
.ic v(xslice5.xcell6.q)={vdd} v(xslice5.xcell6.qb)=0
.ic v(xslice6.xcell6.q)=0 v(xslice6.xcell6.qb)={vdd}
.ic v(xslice7.xcell6.q)={vdd} v(xslice7.xcell6.qb)=0
.ic v(xslice8.xcell6.q)=0 v(xslice8.xcell6.qb)={vdd}
.ic v(xslice9.xcell6.q)={vdd} v(xslice9.xcell6.qb)=0
.ic v(xslice10.xcell6.q)=0 v(xslice10.xcell6.qb)={vdd}
.ic v(xslice11.xcell6.q)={vdd} v(xslice11.xcell6.qb)=0
.ic v(xslice12.xcell6.q)=0 v(xslice12.xcell6.qb)={vdd}
.ic v(xslice13.xcell6.q)={vdd} v(xslice13.xcell6.qb)=0
.ic v(xslice14.xcell6.q)=0 v(xslice14.xcell6.qb)={vdd}
.ic v(xslice15.xcell6.q)={vdd} v(xslice15.xcell6.qb)=0
.ic v(xslice0.xcell7.q)={vdd} v(xslice0.xcell7.qb)=0
.ic v(xslice1.xcell7.q)=0 v(xslice1.xcell7.qb)={vdd}
.ic v(xslice2.xcell7.q)={vdd} v(xslice2.xcell7.qb)=0
.ic v(xslice3.xcell7.q)=0 v(xslice3.xcell7.qb)={vdd}
.ic v(xslice4.xcell7.q)={vdd} v(xslice4.xcell7.qb)=0
.ic v(xslice5.xcell7.q)=0 v(xslice5.xcell7.qb)={vdd}
.ic v(xslice6.xcell7.q)={vdd} v(xslice6.xcell7.qb)=0
.ic v(xslice7.xcell7.q)=0 v(xslice7.xcell7.qb)={vdd}
.ic v(xslice8.xcell7.q)={vdd} v(xslice8.xcell7.qb)=0
.ic v(xslice9.xcell7.q)=0 v(xslice9.xcell7.qb)={vdd}
.ic v(xslice10.xcell7.q)={vdd} v(xslice10.xcell7.qb)=0
.ic v(xslice11.xcell7.q)=0 v(xslice11.xcell7.qb)={vdd}
.ic v(xslice12.xcell7.q)={vdd} v(xslice12.xcell7.qb)=0
.ic v(xslice13.xcell7.q)=0 v(xslice13.xcell7.qb)={vdd}
.ic v(xslice14.xcell7.q)={vdd} v(xslice14.xcell7.qb)=0
.ic v(xslice15.xcell7.q)=0 v(xslice15.xcell7.qb)={vdd}
.ic v(xhalf0.xcell0.q)=0 v(xhalf0.xcell0.qb)={vdd}
.ic v(xhalf1.xcell0.q)={vdd} v(xhalf1.xcell0.qb)=0
.ic v(xhalf2.xcell0.q)=0 v(xhalf2.xcell0.qb)={vdd}
.ic v(xhalf3.xcell0.q)={vdd} v(xhalf3.xcell0.qb)=0
.ic v(xhalf4.xcell0.q)=0 v(xhalf4.xcell0.qb)={vdd}
.ic v(xhalf5.xcell0.q)={vdd} v(xhalf5.xcell0.qb)=0
.ic v(xhalf6.xcell0.q)=0 v(xhalf6.xcell0.qb)={vdd}
.ic v(xhalf7.xcell0.q)={vdd} v(xhalf7.xcell0.qb)=0
.ic v(xhalf8.xcell0.q)=0 v(xhalf8.xcell0.qb)={vdd}
.ic v(xhalf9.xcell0.q)={vdd} v(xhalf9.xcell0.qb)=0
.ic v(xhalf10.xcell0.q)=0 v(xhalf10.xcell0.qb)={vdd}
.ic v(xhalf11.xcell0.q)={vdd} v(xhalf11.xcell0.qb)=0
.ic v(xhalf12.xcell0.q)=0 v(xhalf12.xcell0.qb)={vdd}
.ic v(xhalf13.xcell0.q)={vdd} v(xhalf13.xcell0.qb)=0
.ic v(xhalf14.xcell0.q)=0 v(xhalf14.xcell0.qb)={vdd}
.ic v(xhalf15.xcell0.q)={vdd} v(xhalf15.xcell0.qb)=0
.ic v(xhalf0.xcell1.q)={vdd} v(xhalf0.xcell1.qb)=0
.ic v(xhalf1.xcell1.q)=0 v(xhalf1.xcell1.qb)={vdd}
.ic v(xhalf2.xcell1.q)={vdd} v(xhalf2.xcell1.qb)=0
.ic v(xhalf3.xcell1.q)=0 v(xhalf3.xcell1.qb)={vdd}
.ic v(xhalf4.xcell1.q)={vdd} v(xhalf4.xcell1.qb)=0
.ic v(xhalf5.xcell1.q)=0 v(xhalf5.xcell1.qb)={vdd}
.ic v(xhalf6.xcell1.q)={vdd} v(xhalf6.xcell1.qb)=0
.ic v(xhalf7.xcell1.q)=0 v(xhalf7.xcell1.qb)={vdd}
.ic v(xhalf8.xcell1.q)={vdd} v(xhalf8.xcell1.qb)=0
.ic v(xhalf9.xcell1.q)=0 v(xhalf9.xcell1.qb)={vdd}
.ic v(xhalf10.xcell1.q)={vdd} v(xhalf10.xcell1.qb)=0
.ic v(xhalf11.xcell1.q)=0 v(xhalf11.xcell1.qb)={vdd}
.ic v(xhalf12.xcell1.q)={vdd} v(xhalf12.xcell1.qb)=0
.ic v(xhalf13.xcell1.q)=0 v(xhalf13.xcell1.qb)={vdd}
.ic v(xhalf14.xcell1.q)={vdd} v(xhalf14.xcell1.qb)=0
.ic v(xhalf15.xcell1.q)=0 v(xhalf15.xcell1.qb)={vdd}
.ic v(xhalf0.xcell2.q)=0 v(xhalf0.xcell2.qb)={vdd}
.ic v(xhalf1.xcell2.q)={vdd} v(xhalf1.xcell2.qb)=0
.ic v(xhalf2.xcell2.q)=0 v(xhalf2.xcell2.qb)={vdd}
.ic v(xhalf3.xcell2.q)={vdd} v(xhalf3.xcell2.qb)=0
.ic v(xhalf4.xcell2.q)=0 v(xhalf4.xcell2.qb)={vdd}
.ic v(xhalf5.xcell2.q)={vdd} v(xhalf5.xcell2.qb)=0
.ic v(xhalf6.xcell2.q)=0 v(xhalf6.xcell2.qb)={vdd}
.ic v(xhalf7.xcell2.q)={vdd} v(xhalf7.xcell2.qb)=0
.ic v(xhalf8.xcell2.q)=0 v(xhalf8.xcell2.qb)={vdd}
.ic v(xhalf9.xcell2.q)={vdd} v(xhalf9.xcell2.qb)=0
.ic v(xhalf10.xcell2.q)=0 v(xhalf10.xcell2.qb)={vdd}
.ic v(xhalf11.xcell2.q)={vdd} v(xhalf11.xcell2.qb)=0
.ic v(xhalf12.xcell2.q)=0 v(xhalf12.xcell2.qb)={vdd}
.ic v(xhalf13.xcell2.q)={vdd} v(xhalf13.xcell2.qb)=0
.ic v(xhalf14.xcell2.q)=0 v(xhalf14.xcell2.qb)={vdd}
.ic v(xhalf15.xcell2.q)={vdd} v(xhalf15.xcell2.qb)=0
.ic v(xhalf0.xcell3.q)={vdd} v(xhalf0.xcell3.qb)=0
.ic v(xhalf1.xcell3.q)=0 v(xhalf1.xcell3.qb)={vdd}
.ic v(xhalf2.xcell3.q)={vdd} v(xhalf2.xcell3.qb)=0
.ic v(xhalf3.xcell3.q)=0 v(xhalf3.xcell3.qb)={vdd}
.ic v(xhalf4.xcell3.q)={vdd} v(xhalf4.xcell3.qb)=0
.ic v(xhalf5.xcell3.q)=0 v(xhalf5.xcell3.qb)={vdd}
.ic v(xhalf6.xcell3.q)={vdd} v(xhalf6.xcell3.qb)=0
.ic v(xhalf7.xcell3.q)=0 v(xhalf7.xcell3.qb)={vdd}
.ic v(xhalf8.xcell3.q)={vdd} v(xhalf8.xcell3.qb)=0
.ic v(xhalf9.xcell3.q)=0 v(xhalf9.xcell3.qb)={vdd}
.ic v(xhalf10.xcell3.q)={vdd} v(xhalf10.xcell3.qb)=0
.ic v(xhalf11.xcell3.q)=0 v(xhalf11.xcell3.qb)={vdd}
.ic v(xhalf12.xcell3.q)={vdd} v(xhalf12.xcell3.qb)=0
.ic v(xhalf13.xcell3.q)=0 v(xhalf13.xcell3.qb)={vdd}
.ic v(xhalf14.xcell3.q)={vdd} v(xhalf14.xcell3.qb)=0
.ic v(xhalf15.xcell3.q)=0 v(xhalf15.xcell3.qb)={vdd}
.ic v(xhalf0.xcell4.q)=0 v(xhalf0.xcell4.qb)={vdd}
.ic v(xhalf1.xcell4.q)={vdd} v(xhalf1.xcell4.qb)=0
.ic v(xhalf2.xcell4.q)=0 v(xhalf2.xcell4.qb)={vdd}
.ic v(xhalf3.xcell4.q)={vdd} v(xhalf3.xcell4.qb)=0
.ic v(xhalf4.xcell4.q)=0 v(xhalf4.xcell4.qb)={vdd}
.ic v(xhalf5.xcell4.q)={vdd} v(xhalf5.xcell4.qb)=0
.ic v(xhalf6.xcell4.q)=0 v(xhalf6.xcell4.qb)={vdd}
.ic v(xhalf7.xcell4.q)={vdd} v(xhalf7.xcell4.qb)=0
.ic v(xhalf8.xcell4.q)=0 v(xhalf8.xcell4.qb)={vdd}
.ic v(xhalf9.xcell4.q)={vdd} v(xhalf9.xcell4.qb)=0
.ic v(xhalf10.xcell4.q)=0 v(xhalf10.xcell4.qb)={vdd}
.ic v(xhalf11.xcell4.q)={vdd} v(xhalf11.xcell4.qb)=0
.ic v(xhalf12.xcell4.q)=0 v(xhalf12.xcell4.qb)={vdd}
.ic v(xhalf13.xcell4.q)={vdd} v(xhalf13.xcell4.qb)=0
.ic v(xhalf14.xcell4.q)=0 v(xhalf14.xcell4.qb)={vdd}
.ic v(xhalf15.xcell4.q)={vdd} v(xhalf15.xcell4.qb)=0
.ic v(xhalf0.xcell5.q)={vdd} v(xhalf0.xcell5.qb)=0
.ic v(xhalf1.xcell5.q)=0 v(xhalf1.xcell5.qb)={vdd}
.ic v(xhalf2.xcell5.q)={vdd} v(xhalf2.xcell5.qb)=0
.ic v(xhalf3.xcell5.q)=0 v(xhalf3.xcell5.qb)={vdd}
.ic v(xhalf4.xcell5.q)={vdd} v(xhalf4.xcell5.qb)=0
.ic v(xhalf5.xcell5.q)=0 v(xhalf5.xcell5.qb)={vdd}
.ic v(xhalf6.xcell5.q)={vdd} v(xhalf6.xcell5.qb)=0
.ic v(xhalf7.xcell5.q)=0 v(xhalf7.xcell5.qb)={vdd}
.ic v(xhalf8.xcell5.q)={vdd} v(xhalf8.xcell5.qb)=0
.ic v(xhalf9.xcell5.q)=0 v(xhalf9.xcell5.qb)={vdd}
.ic v(xhalf10.xcell5.q)={vdd} v(xhalf10.xcell5.qb)=0
.ic v(xhalf11.xcell5.q)=0 v(xhalf11.xcell5.qb)={vdd}
.ic v(xhalf12.xcell5.q)={vdd} v(xhalf12.xcell5.qb)=0
.ic v(xhalf13.xcell5.q)=0 v(xhalf13.xcell5.qb)={vdd}
.ic v(xhalf14.xcell5.q)={vdd} v(xhalf14.xcell5.qb)=0
.ic v(xhalf15.xcell5.q)=0 v(xhalf15.xcell5.qb)={vdd}
.ic v(xhalf0.xcell6.q)=0 v(xhalf0.xcell6.qb)={vdd}
.ic v(xhalf1.xcell6.q)={vdd} v(xhalf1.xcell6.qb)=0
.ic v(xhalf2.xcell6.q)=0 v(xhalf2.xcell6.qb)={vdd}
.ic v(xhalf3.xcell6.q)={vdd} v(xhalf3.xcell6.qb)=0
.ic v(xhalf4.xcell6.q)=0 v(xhalf4.xcell6.qb)={vdd}
.ic v(xhalf5.xcell6.q)={vdd} v(xhalf5.xcell6.qb)=0
.ic v(xhalf6.xcell6.q)=0 v(xhalf6.xcell6.qb)={vdd}
.ic v(xhalf7.xcell6.q)={vdd} v(xhalf7.xcell6.qb)=0
.ic v(xhalf8.xcell6.q)=0 v(xhalf8.xcell6.qb)={vdd}
.ic v(xhalf9.xcell6.q)={vdd} v(xhalf9.xcell6.qb)=0
.ic v(xhalf10.xcell6.q)=0 v(xhalf10.xcell6.qb)={vdd}
.ic v(xhalf11.xcell6.q)={vdd} v(xhalf11.xcell6.qb)=0
.ic v(xhalf12.xcell6.q)=0 v(xhalf12.xcell6.qb)={vdd}
.ic v(xhalf13.xcell6.q)={vdd} v(xhalf13.xcell6.qb)=0
.ic v(xhalf14.xcell6.q)=0 v(xhalf14.xcell6.qb)={vdd}
.ic v(xhalf15.xcell6.q)={vdd} v(xhalf15.xcell6.qb)=0
.ic v(xhalf0.xcell7.q)={vdd} v(xhalf0.xcell7.qb)=0
.ic v(xhalf1.xcell7.q)=0 v(xhalf1.xcell7.qb)={vdd}
.ic v(xhalf2.xcell7.q)={vdd} v(xhalf2.xcell7.qb)=0
.ic v(xhalf3.xcell7.q)=0 v(xhalf3.xcell7.qb)={vdd}
.ic v(xhalf4.xcell7.q)={vdd} v(xhalf4.xcell7.qb)=0
.ic v(xhalf5.xcell7.q)=0 v(xhalf5.xcell7.qb)={vdd}
.ic v(xhalf6.xcell7.q)={vdd} v(xhalf6.xcell7.qb)=0
.ic v(xhalf7.xcell7.q)=0 v(xhalf7.xcell7.qb)={vdd}
.ic v(xhalf8.xcell7.q)={vdd} v(xhalf8.xcell7.qb)=0
.ic v(xhalf9.xcell7.q)=0 v(xhalf9.xcell7.qb)={vdd}
.ic v(xhalf10.xcell7.q)={vdd} v(xhalf10.xcell7.qb)=0
.ic v(xhalf11.xcell7.q)=0 v(xhalf11.xcell7.qb)={vdd}
.ic v(xhalf12.xcell7.q)={vdd} v(xhalf12.xcell7.qb)=0
.ic v(xhalf13.xcell7.q)=0 v(xhalf13.xcell7.qb)={vdd}
.ic v(xhalf14.xcell7.q)={vdd} v(xhalf14.xcell7.qb)=0
.ic v(xhalf15.xcell7.q)=0 v(xhalf15.xcell7.qb)={vdd}

* uic skips the operating point, which is very slow on the whole macro
* gear integration, because trapezoidal ringing after the start swamps the leakage
* the current is within 2% of its final value after 50 ns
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
