* barreg_timing
.subckt barreg_timing clk mode we_q clk_l ren_a ren_b pre lat lat_n gpre wen slow_n vdd vss

* clock input
xck0_p ck_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one load on the pin
xck0_n ck_n clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xck1_p ck ck_n vdd vdd sky130_fd_pr__pfet_01v8 w=6.5 l=0.18 ad=1.885 as=1.885 pd=13.58 ps=13.58 $ merge gate, replica chain and mode latch
xck1_n ck ck_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xckl_p clk_l ck_n vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.18 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 29 register and latch clock pins of the logic
xckl_n clk_l ck_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* mode latch, open while the clock is low
* a mode change after the falling edge at the pin then reaches the merge gate only once ck is low
xml_tn mode ck_n ml vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, mode is slow
xml_tp mode ck ml vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xml_i_p mlb ml vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.18 ad=0.305 as=0.305 pd=2.68 ps=2.68
xml_i_n mlb ml vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xml_fp1 mlf1 mlb vdd vdd sky130_fd_pr__pfet_01v8 w=0.52 l=0.18 ad=0.078 as=0.151 pd=1.34 ps=1.62 $ clocked feedback, minimum
xml_fp2 ml ck_n mlf1 vdd sky130_fd_pr__pfet_01v8 w=0.52 l=0.18 ad=0.151 as=0.078 pd=1.62 ps=1.34
xml_fn2 ml ck mlf2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.063 pd=1.42 ps=1.14
xml_fn1 mlf2 mlb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=1.14 ps=1.42
xms_p ms mlb vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.18 ad=0.305 as=0.305 pd=2.68 ps=2.68
xms_n ms mlb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xslow_p slow_n ms vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 64 strong-keeper enables and 160 um of wire
xslow_n slow_n ms vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* replica chain, odd, long channels
xr0_p r0 ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ sets the fast eval width, about 1.3 times the read path
xr0_n r0 ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr1_p r1 r0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xr1_n r1 r0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr2_p r2 r1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xr2_n r2 r1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr3_p r3 r2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xr3_n r3 r2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr4_p r4 r3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xr4_n r4 r3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr5_p r5 r4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xr5_n r5 r4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr6_p r6 r5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xr6_n r6 r5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr7_p r7 r6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xr7_n r7 r6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr8_p dly r7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xr8_n dly r7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* merge gate, eval_n = not((dly or ms) and ck)
xm_nck eval_n ck mx vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.3 pd=4.58 ps=4.3 $ top of the stack, the rising clock starts eval
xm_nd mx dly vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.3 as=0.58 pd=4.3 ps=4.58
xm_nm mx ms vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.3 as=0.58 pd=4.3 ps=4.58
xm_pck eval_n ck vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ends eval at the falling clock in both modes
xm_pd my dly vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=0.18 ad=1.087 as=0.562 pd=8.08 ps=7.8 $ series pair, ends the fast pulse
xm_pm eval_n ms my vdd sky130_fd_pr__pfet_01v8 w=3.75 l=0.18 ad=0.562 as=1.087 pd=7.8 ps=8.08

* row-gate enables, one branch a port
xraa1_p rea1 eval_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.18 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ taper of about four
xraa1_n rea1 eval_n vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
xraa2_p rea2 rea1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xraa2_n rea2 rea1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xraa3_p ren_a rea2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 16 row gates and 48 um of decoder column
xraa3_n ren_a rea2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrab1_p reb1 eval_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.18 ad=0.609 as=0.609 pd=4.78 ps=4.78
xrab1_n reb1 eval_n vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
xrab2_p reb2 reb1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrab2_n reb2 reb1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrab3_p ren_b reb2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrab3_n ren_b reb2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* local precharge, off from the start of eval until the row-gate enable has fallen
* the late copy of ren_a keeps pre high until the read wordlines are down, so no stack that
* read a 1 fights the precharge at the end of eval
xpl1_p pl1 ren_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpl1_n pl1 ren_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpl2_p pl2 pl1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.18 ad=0.305 as=0.305 pd=2.68 ps=2.68
xpl2_n pl2 pl1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpr1_p pr1 eval_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.58 l=0.18 ad=0.458 as=0.458 pd=3.74 ps=3.74
xpr1_n pr1 eval_n vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
xpr2_p1 pr2_m pr1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=0.6 pd=8.58 ps=4.3 $ nor2 of eval and the late enable, series pull-up
xpr2_p2 pr2 pl2 pr2_m vdd sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=0.75 as=1.45 pd=5.3 ps=10.58
xpr2_n1 pr2 pr1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ turns the precharge off at the start of eval, as fast as before
xpr2_n2 pr2 pl2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpr3_p pre pr2 vdd vdd sky130_fd_pr__pfet_01v8 w=17.5 l=0.18 ad=5.075 as=5.075 pd=35.58 ps=35.58 $ 64 precharge gates and 160 um of wire, about 170 fF
xpr3_n pre pr2 vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58

* output latch enables
xla1_p la1 eval_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.58 l=0.18 ad=0.458 as=0.458 pd=3.74 ps=3.74
xla1_n la1 eval_n vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
xla2_p lat_n la1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 32 latches, then the lat inverter
xla2_n lat_n la1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xla3_p lat lat_n vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.18 ad=2.9 as=2.9 pd=20.58 ps=20.58
xla3_n lat lat_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* global precharge, held off until the latches have closed and the local precharge is back on
* It follows pr2, which ends with the late row-gate enable, so the nand2 outputs have fallen
* and no pull-down that read a 1 fights the global precharge.
xgd0_p gd0 pr2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ delay past the latch closing
xgd0_n gd0 pr2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgd1_p gd1 gd0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26
xgd1_n gd1 gd0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgd2_p gd2 gd1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26
xgd2_n gd2 gd1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgd3_p gd3 gd2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26
xgd3_n gd3 gd2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgn_p1 gp0 pr2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.18 ad=0.305 as=0.305 pd=2.68 ps=2.68 $ gp0 is low once pr2 and its delayed copy are both high
xgn_p2 gp0 gd3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.18 ad=0.305 as=0.305 pd=2.68 ps=2.68
xgn_n1 gp0 pr2 gx vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.98
xgn_n2 gx gd3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=1.98 ps=2.26
xgp1_p gp1 gp0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgp1_n gp1 gp0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgp2_p gpre gp1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.18 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 32 precharge gates and 160 um of wire
xgp2_n gpre gp1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* write pulse chain, even, tapped every two stages
xw0_p w0 ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ sets the write pulse width
xw0_n w0 ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xw1_p w1 w0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xw1_n w1 w0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xw2_p w2 w1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xw2_n w2 w1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xw3_p w3 w2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xw3_n w3 w2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xw4_p w4 w3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xw4_n w4 w3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xw5_p w5 w4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xw5_n w5 w4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xw6_p w6 w5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xw6_n w6 w5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xw7_p w7 w6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xw7_n w7 w6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xw8_p w8 w7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xw8_n w8 w7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xw9_p w9 w8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xw9_n w9 w8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* write enable, wen = w2 and w9 and we_q
* the pulse starts at w2, three chain stages after the falling clock, so that in slow mode the read
* wordlines have fallen and the output latches have closed before the write wordline rises
xwn1 wen_n w2 wx1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.3 pd=4.58 ps=4.3
xwn2 wx1 w9 wx2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.3 as=0.3 pd=4.3 ps=4.3
xwn3 wx2 we_q vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.3 as=0.58 pd=4.3 ps=4.58
xwp1 wen_n w2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.58 l=0.18 ad=0.458 as=0.458 pd=3.74 ps=3.74
xwp2 wen_n w9 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xwp3 wen_n we_q vdd vdd sky130_fd_pr__pfet_01v8 w=1.58 l=0.18 ad=0.458 as=0.458 pd=3.74 ps=3.74
xwen_p wen wen_n vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=0.18 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ 16 row gates of the write decoder
xwen_n wen wen_n vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends barreg_timing
