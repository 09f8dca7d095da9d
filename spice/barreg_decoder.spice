* barreg_decoder
.subckt barreg_decoder a0 a1 a2 a3 en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss

* address complements
xai0_p a0b a0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.18 ad=0.305 as=0.305 pd=2.68 ps=2.68 $ drives four predecoder inputs
xai0_n a0b a0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xai1_p a1b a1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.18 ad=0.305 as=0.305 pd=2.68 ps=2.68
xai1_n a1b a1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xai2_p a2b a2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.18 ad=0.305 as=0.305 pd=2.68 ps=2.68
xai2_n a2b a2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xai3_p a3b a3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.18 ad=0.305 as=0.305 pd=2.68 ps=2.68
xai3_n a3b a3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* nand2 predecoders, active low
xp00_p1 p0_0 a1b vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.18 ad=0.305 as=0.305 pd=2.68 ps=2.68 $ settles in the low phase, so moderate
xp00_p2 p0_0 a0b vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.18 ad=0.305 as=0.305 pd=2.68 ps=2.68
xp00_n1 p0_0 a1b p00_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.98 $ series pair at twice the unit width
xp00_n2 p00_s a0b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=1.98 ps=2.26
xp01_p1 p0_1 a1b vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.18 ad=0.305 as=0.305 pd=2.68 ps=2.68
xp01_p2 p0_1 a0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.18 ad=0.305 as=0.305 pd=2.68 ps=2.68
xp01_n1 p0_1 a1b p01_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.98
xp01_n2 p01_s a0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=1.98 ps=2.26
xp02_p1 p0_2 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.18 ad=0.305 as=0.305 pd=2.68 ps=2.68
xp02_p2 p0_2 a0b vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.18 ad=0.305 as=0.305 pd=2.68 ps=2.68
xp02_n1 p0_2 a1 p02_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.98
xp02_n2 p02_s a0b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=1.98 ps=2.26
xp03_p1 p0_3 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.18 ad=0.305 as=0.305 pd=2.68 ps=2.68
xp03_p2 p0_3 a0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.18 ad=0.305 as=0.305 pd=2.68 ps=2.68
xp03_n1 p0_3 a1 p03_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.98
xp03_n2 p03_s a0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=1.98 ps=2.26
xp10_p1 p1_0 a3b vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.18 ad=0.305 as=0.305 pd=2.68 ps=2.68
xp10_p2 p1_0 a2b vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.18 ad=0.305 as=0.305 pd=2.68 ps=2.68
xp10_n1 p1_0 a3b p10_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.98
xp10_n2 p10_s a2b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=1.98 ps=2.26
xp11_p1 p1_1 a3b vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.18 ad=0.305 as=0.305 pd=2.68 ps=2.68
xp11_p2 p1_1 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.18 ad=0.305 as=0.305 pd=2.68 ps=2.68
xp11_n1 p1_1 a3b p11_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.98
xp11_n2 p11_s a2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=1.98 ps=2.26
xp12_p1 p1_2 a3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.18 ad=0.305 as=0.305 pd=2.68 ps=2.68
xp12_p2 p1_2 a2b vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.18 ad=0.305 as=0.305 pd=2.68 ps=2.68
xp12_n1 p1_2 a3 p12_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.98
xp12_n2 p12_s a2b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=1.98 ps=2.26
xp13_p1 p1_3 a3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.18 ad=0.305 as=0.305 pd=2.68 ps=2.68
xp13_p2 p1_3 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.18 ad=0.305 as=0.305 pd=2.68 ps=2.68
xp13_n1 p1_3 a3 p13_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.98
xp13_n2 p13_s a2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=1.98 ps=2.26

* nor2 row selects, high on the addressed row
xrs0_p1 rs0_m p0_0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.58 l=0.18 ad=0.237 as=0.458 pd=3.46 ps=3.74 $ series pull-up, settles before the enable
xrs0_p2 rs0 p1_0 rs0_m vdd sky130_fd_pr__pfet_01v8 w=1.58 l=0.18 ad=0.458 as=0.237 pd=3.74 ps=3.46
xrs0_n1 rs0 p0_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xrs0_n2 rs0 p1_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrs1_p1 rs1_m p0_1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.58 l=0.18 ad=0.237 as=0.458 pd=3.46 ps=3.74
xrs1_p2 rs1 p1_0 rs1_m vdd sky130_fd_pr__pfet_01v8 w=1.58 l=0.18 ad=0.458 as=0.237 pd=3.74 ps=3.46
xrs1_n1 rs1 p0_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrs1_n2 rs1 p1_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrs2_p1 rs2_m p0_2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.58 l=0.18 ad=0.237 as=0.458 pd=3.46 ps=3.74
xrs2_p2 rs2 p1_0 rs2_m vdd sky130_fd_pr__pfet_01v8 w=1.58 l=0.18 ad=0.458 as=0.237 pd=3.74 ps=3.46
xrs2_n1 rs2 p0_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrs2_n2 rs2 p1_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrs3_p1 rs3_m p0_3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.58 l=0.18 ad=0.237 as=0.458 pd=3.46 ps=3.74
xrs3_p2 rs3 p1_0 rs3_m vdd sky130_fd_pr__pfet_01v8 w=1.58 l=0.18 ad=0.458 as=0.237 pd=3.74 ps=3.46
xrs3_n1 rs3 p0_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrs3_n2 rs3 p1_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrs4_p1 rs4_m p0_0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.58 l=0.18 ad=0.237 as=0.458 pd=3.46 ps=3.74
xrs4_p2 rs4 p1_1 rs4_m vdd sky130_fd_pr__pfet_01v8 w=1.58 l=0.18 ad=0.458 as=0.237 pd=3.74 ps=3.46
xrs4_n1 rs4 p0_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrs4_n2 rs4 p1_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrs5_p1 rs5_m p0_1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.58 l=0.18 ad=0.237 as=0.458 pd=3.46 ps=3.74
xrs5_p2 rs5 p1_1 rs5_m vdd sky130_fd_pr__pfet_01v8 w=1.58 l=0.18 ad=0.458 as=0.237 pd=3.74 ps=3.46
xrs5_n1 rs5 p0_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrs5_n2 rs5 p1_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrs6_p1 rs6_m p0_2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.58 l=0.18 ad=0.237 as=0.458 pd=3.46 ps=3.74
xrs6_p2 rs6 p1_1 rs6_m vdd sky130_fd_pr__pfet_01v8 w=1.58 l=0.18 ad=0.458 as=0.237 pd=3.74 ps=3.46
xrs6_n1 rs6 p0_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrs6_n2 rs6 p1_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrs7_p1 rs7_m p0_3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.58 l=0.18 ad=0.237 as=0.458 pd=3.46 ps=3.74
xrs7_p2 rs7 p1_1 rs7_m vdd sky130_fd_pr__pfet_01v8 w=1.58 l=0.18 ad=0.458 as=0.237 pd=3.74 ps=3.46
xrs7_n1 rs7 p0_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrs7_n2 rs7 p1_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrs8_p1 rs8_m p0_0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.58 l=0.18 ad=0.237 as=0.458 pd=3.46 ps=3.74
xrs8_p2 rs8 p1_2 rs8_m vdd sky130_fd_pr__pfet_01v8 w=1.58 l=0.18 ad=0.458 as=0.237 pd=3.74 ps=3.46
xrs8_n1 rs8 p0_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrs8_n2 rs8 p1_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrs9_p1 rs9_m p0_1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.58 l=0.18 ad=0.237 as=0.458 pd=3.46 ps=3.74
xrs9_p2 rs9 p1_2 rs9_m vdd sky130_fd_pr__pfet_01v8 w=1.58 l=0.18 ad=0.458 as=0.237 pd=3.74 ps=3.46
xrs9_n1 rs9 p0_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrs9_n2 rs9 p1_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrs10_p1 rs10_m p0_2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.58 l=0.18 ad=0.237 as=0.458 pd=3.46 ps=3.74
xrs10_p2 rs10 p1_2 rs10_m vdd sky130_fd_pr__pfet_01v8 w=1.58 l=0.18 ad=0.458 as=0.237 pd=3.74 ps=3.46
xrs10_n1 rs10 p0_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrs10_n2 rs10 p1_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrs11_p1 rs11_m p0_3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.58 l=0.18 ad=0.237 as=0.458 pd=3.46 ps=3.74
xrs11_p2 rs11 p1_2 rs11_m vdd sky130_fd_pr__pfet_01v8 w=1.58 l=0.18 ad=0.458 as=0.237 pd=3.74 ps=3.46
xrs11_n1 rs11 p0_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrs11_n2 rs11 p1_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrs12_p1 rs12_m p0_0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.58 l=0.18 ad=0.237 as=0.458 pd=3.46 ps=3.74
xrs12_p2 rs12 p1_3 rs12_m vdd sky130_fd_pr__pfet_01v8 w=1.58 l=0.18 ad=0.458 as=0.237 pd=3.74 ps=3.46
xrs12_n1 rs12 p0_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrs12_n2 rs12 p1_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrs13_p1 rs13_m p0_1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.58 l=0.18 ad=0.237 as=0.458 pd=3.46 ps=3.74
xrs13_p2 rs13 p1_3 rs13_m vdd sky130_fd_pr__pfet_01v8 w=1.58 l=0.18 ad=0.458 as=0.237 pd=3.74 ps=3.46
xrs13_n1 rs13 p0_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrs13_n2 rs13 p1_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrs14_p1 rs14_m p0_2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.58 l=0.18 ad=0.237 as=0.458 pd=3.46 ps=3.74
xrs14_p2 rs14 p1_3 rs14_m vdd sky130_fd_pr__pfet_01v8 w=1.58 l=0.18 ad=0.458 as=0.237 pd=3.74 ps=3.46
xrs14_n1 rs14 p0_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrs14_n2 rs14 p1_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrs15_p1 rs15_m p0_3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.58 l=0.18 ad=0.237 as=0.458 pd=3.46 ps=3.74
xrs15_p2 rs15 p1_3 rs15_m vdd sky130_fd_pr__pfet_01v8 w=1.58 l=0.18 ad=0.458 as=0.237 pd=3.74 ps=3.46
xrs15_n1 rs15 p0_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrs15_n2 rs15 p1_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* nand2 row gates, enable on the top device
xg0_p1 g0 rs0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.18 ad=0.305 as=0.305 pd=2.68 ps=2.68 $ rises at the end of the enable
xg0_p2 g0 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xg0_n1 g0 en g0_s vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.189 pd=3.1 ps=2.82 $ late input nearest the output, the critical fall
xg0_n2 g0_s rs0 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.189 as=0.365 pd=2.82 ps=3.1
xg1_p1 g1 rs1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.18 ad=0.305 as=0.305 pd=2.68 ps=2.68
xg1_p2 g1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xg1_n1 g1 en g1_s vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.189 pd=3.1 ps=2.82
xg1_n2 g1_s rs1 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.189 as=0.365 pd=2.82 ps=3.1
xg2_p1 g2 rs2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.18 ad=0.305 as=0.305 pd=2.68 ps=2.68
xg2_p2 g2 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xg2_n1 g2 en g2_s vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.189 pd=3.1 ps=2.82
xg2_n2 g2_s rs2 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.189 as=0.365 pd=2.82 ps=3.1
xg3_p1 g3 rs3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.18 ad=0.305 as=0.305 pd=2.68 ps=2.68
xg3_p2 g3 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xg3_n1 g3 en g3_s vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.189 pd=3.1 ps=2.82
xg3_n2 g3_s rs3 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.189 as=0.365 pd=2.82 ps=3.1
xg4_p1 g4 rs4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.18 ad=0.305 as=0.305 pd=2.68 ps=2.68
xg4_p2 g4 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xg4_n1 g4 en g4_s vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.189 pd=3.1 ps=2.82
xg4_n2 g4_s rs4 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.189 as=0.365 pd=2.82 ps=3.1
xg5_p1 g5 rs5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.18 ad=0.305 as=0.305 pd=2.68 ps=2.68
xg5_p2 g5 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xg5_n1 g5 en g5_s vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.189 pd=3.1 ps=2.82
xg5_n2 g5_s rs5 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.189 as=0.365 pd=2.82 ps=3.1
xg6_p1 g6 rs6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.18 ad=0.305 as=0.305 pd=2.68 ps=2.68
xg6_p2 g6 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xg6_n1 g6 en g6_s vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.189 pd=3.1 ps=2.82
xg6_n2 g6_s rs6 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.189 as=0.365 pd=2.82 ps=3.1
xg7_p1 g7 rs7 vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.18 ad=0.305 as=0.305 pd=2.68 ps=2.68
xg7_p2 g7 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xg7_n1 g7 en g7_s vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.189 pd=3.1 ps=2.82
xg7_n2 g7_s rs7 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.189 as=0.365 pd=2.82 ps=3.1
xg8_p1 g8 rs8 vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.18 ad=0.305 as=0.305 pd=2.68 ps=2.68
xg8_p2 g8 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xg8_n1 g8 en g8_s vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.189 pd=3.1 ps=2.82
xg8_n2 g8_s rs8 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.189 as=0.365 pd=2.82 ps=3.1
xg9_p1 g9 rs9 vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.18 ad=0.305 as=0.305 pd=2.68 ps=2.68
xg9_p2 g9 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xg9_n1 g9 en g9_s vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.189 pd=3.1 ps=2.82
xg9_n2 g9_s rs9 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.189 as=0.365 pd=2.82 ps=3.1
xg10_p1 g10 rs10 vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.18 ad=0.305 as=0.305 pd=2.68 ps=2.68
xg10_p2 g10 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xg10_n1 g10 en g10_s vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.189 pd=3.1 ps=2.82
xg10_n2 g10_s rs10 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.189 as=0.365 pd=2.82 ps=3.1
xg11_p1 g11 rs11 vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.18 ad=0.305 as=0.305 pd=2.68 ps=2.68
xg11_p2 g11 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xg11_n1 g11 en g11_s vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.189 pd=3.1 ps=2.82
xg11_n2 g11_s rs11 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.189 as=0.365 pd=2.82 ps=3.1
xg12_p1 g12 rs12 vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.18 ad=0.305 as=0.305 pd=2.68 ps=2.68
xg12_p2 g12 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xg12_n1 g12 en g12_s vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.189 pd=3.1 ps=2.82
xg12_n2 g12_s rs12 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.189 as=0.365 pd=2.82 ps=3.1
xg13_p1 g13 rs13 vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.18 ad=0.305 as=0.305 pd=2.68 ps=2.68
xg13_p2 g13 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xg13_n1 g13 en g13_s vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.189 pd=3.1 ps=2.82
xg13_n2 g13_s rs13 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.189 as=0.365 pd=2.82 ps=3.1
xg14_p1 g14 rs14 vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.18 ad=0.305 as=0.305 pd=2.68 ps=2.68
xg14_p2 g14 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xg14_n1 g14 en g14_s vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.189 pd=3.1 ps=2.82
xg14_n2 g14_s rs14 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.189 as=0.365 pd=2.82 ps=3.1
xg15_p1 g15 rs15 vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.18 ad=0.305 as=0.305 pd=2.68 ps=2.68
xg15_p2 g15 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xg15_n1 g15 en g15_s vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.189 pd=3.1 ps=2.82
xg15_n2 g15_s rs15 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.189 as=0.365 pd=2.82 ps=3.1

* wordline drivers
xd0_p wl0 g0 vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=0.18 ad=1.087 as=1.087 pd=8.08 ps=8.08 $ 16 access gates and 80 um of wire, about 30 fF
xd0_n wl0 g0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half the pmos
xd1_p wl1 g1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=0.18 ad=1.087 as=1.087 pd=8.08 ps=8.08
xd1_n wl1 g1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xd2_p wl2 g2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=0.18 ad=1.087 as=1.087 pd=8.08 ps=8.08
xd2_n wl2 g2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xd3_p wl3 g3 vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=0.18 ad=1.087 as=1.087 pd=8.08 ps=8.08
xd3_n wl3 g3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xd4_p wl4 g4 vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=0.18 ad=1.087 as=1.087 pd=8.08 ps=8.08
xd4_n wl4 g4 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xd5_p wl5 g5 vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=0.18 ad=1.087 as=1.087 pd=8.08 ps=8.08
xd5_n wl5 g5 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xd6_p wl6 g6 vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=0.18 ad=1.087 as=1.087 pd=8.08 ps=8.08
xd6_n wl6 g6 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xd7_p wl7 g7 vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=0.18 ad=1.087 as=1.087 pd=8.08 ps=8.08
xd7_n wl7 g7 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xd8_p wl8 g8 vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=0.18 ad=1.087 as=1.087 pd=8.08 ps=8.08
xd8_n wl8 g8 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xd9_p wl9 g9 vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=0.18 ad=1.087 as=1.087 pd=8.08 ps=8.08
xd9_n wl9 g9 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xd10_p wl10 g10 vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=0.18 ad=1.087 as=1.087 pd=8.08 ps=8.08
xd10_n wl10 g10 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xd11_p wl11 g11 vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=0.18 ad=1.087 as=1.087 pd=8.08 ps=8.08
xd11_n wl11 g11 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xd12_p wl12 g12 vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=0.18 ad=1.087 as=1.087 pd=8.08 ps=8.08
xd12_n wl12 g12 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xd13_p wl13 g13 vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=0.18 ad=1.087 as=1.087 pd=8.08 ps=8.08
xd13_n wl13 g13 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xd14_p wl14 g14 vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=0.18 ad=1.087 as=1.087 pd=8.08 ps=8.08
xd14_n wl14 g14 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xd15_p wl15 g15 vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=0.18 ad=1.087 as=1.087 pd=8.08 ps=8.08
xd15_n wl15 g15 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends barreg_decoder
