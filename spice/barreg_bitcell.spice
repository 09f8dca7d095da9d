* barreg_bitcell
.subckt barreg_bitcell wwl wbl wblb rwl_a rwl_b lbl_a lbl_b vdd vss

* storage
xpu_q q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum pull-up, the write pass gate must beat it at ss
xpd_q q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ no read current flows through the storage, so minimum
xpu_qb qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xpu_q
xpd_qb qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xpd_q

* write pass gates
xpg_q wbl wwl q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ equal to the pull-up, about 3x its current at ss
xpg_qb wblb wwl qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xpg_q

* read stack a
xra_acc lbl_a rwl_a sa vss sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.15 as=0.078 pd=1.62 ps=1.34 $ discharges about 10 fF of local bitline in 0.35 ns at ss
xra_dat sa q vss vss sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.078 as=0.15 pd=1.34 ps=1.62 $ same width as the access device, shared diffusion

* read stack b
xrb_acc lbl_b rwl_b sb vss sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.15 as=0.078 pd=1.62 ps=1.34 $ as xra_acc
xrb_dat sb q vss vss sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.078 as=0.15 pd=1.34 ps=1.62 $ as xra_dat
.ends barreg_bitcell
