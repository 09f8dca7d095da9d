* barreg_halfcol
.subckt barreg_halfcol rwl_a0 rwl_a1 rwl_a2 rwl_a3 rwl_a4 rwl_a5 rwl_a6 rwl_a7 rwl_b0 rwl_b1 rwl_b2 rwl_b3 rwl_b4 rwl_b5 rwl_b6 rwl_b7 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wbl wblb lbl_a lbl_b pre slow_n vdd vss

* words 8 to 15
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
.ends barreg_halfcol
