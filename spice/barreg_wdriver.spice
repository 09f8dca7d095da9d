* barreg_wdriver
.subckt barreg_wdriver d wbl wblb vdd vss

* complement
xcp wblb d vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.18 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ charges 12 fF of bitline in the high phase
xcn wblb d vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ the low bitline sinks the cell's pull-up during the write

* true
xtp wbl wblb vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.18 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as xcp
xtn wbl wblb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ as xcn
.ends barreg_wdriver
