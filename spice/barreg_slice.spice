* barreg_slice
.subckt barreg_slice rwl_a0 rwl_a1 rwl_a2 rwl_a3 rwl_a4 rwl_a5 rwl_a6 rwl_a7 rwl_b0 rwl_b1 rwl_b2 rwl_b3 rwl_b4 rwl_b5 rwl_b6 rwl_b7 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wbl wblb lbl_a_far lbl_b_far pre slow_n nand_a nand_b vdd vss

* words 0 to 7
xcell0 wwl0 wbl wblb rwl_a0 rwl_b0 lbl_a lbl_b vdd vss barreg_bitcell
xcell1 wwl1 wbl wblb rwl_a1 rwl_b1 lbl_a lbl_b vdd vss barreg_bitcell
xcell2 wwl2 wbl wblb rwl_a2 rwl_b2 lbl_a lbl_b vdd vss barreg_bitcell
xcell3 wwl3 wbl wblb rwl_a3 rwl_b3 lbl_a lbl_b vdd vss barreg_bitcell
xcell4 wwl4 wbl wblb rwl_a4 rwl_b4 lbl_a lbl_b vdd vss barreg_bitcell
xcell5 wwl5 wbl wblb rwl_a5 rwl_b5 lbl_a lbl_b vdd vss barreg_bitcell
xcell6 wwl6 wbl wblb rwl_a6 rwl_b6 lbl_a lbl_b vdd vss barreg_bitcell
xcell7 wwl7 wbl wblb rwl_a7 rwl_b7 lbl_a lbl_b vdd vss barreg_bitcell

* local bitline heads
xlbl_a lbl_a pre slow_n vdd vss barreg_localbl
xlbl_b lbl_b pre slow_n vdd vss barreg_localbl

* high-skew nand2, port a
xna_p1 nand_a lbl_a vdd vdd sky130_fd_pr__pfet_01v8 w=1.58 l=0.18 ad=0.464 as=0.464 pd=3.74 ps=3.74 $ the rising output is the read edge, so three times the nmos
xna_p2 nand_a lbl_a_far vdd vdd sky130_fd_pr__pfet_01v8 w=1.58 l=0.18 ad=0.464 as=0.464 pd=3.74 ps=3.74 $ as xna_p1
xna_n1 nand_a lbl_a na vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.063 pd=1.42 ps=1.14 $ falls only in precharge, minimum
xna_n2 na lbl_a_far vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.12 pd=1.14 ps=1.42 $ as xna_n1

* high-skew nand2, port b
xnb_p1 nand_b lbl_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.58 l=0.18 ad=0.464 as=0.464 pd=3.74 ps=3.74 $ as xna_p1
xnb_p2 nand_b lbl_b_far vdd vdd sky130_fd_pr__pfet_01v8 w=1.58 l=0.18 ad=0.464 as=0.464 pd=3.74 ps=3.74 $ as xna_p1
xnb_n1 nand_b lbl_b nb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.063 pd=1.42 ps=1.14 $ as xna_n1
xnb_n2 nb lbl_b_far vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.12 pd=1.14 ps=1.42 $ as xna_n1
.ends barreg_slice
