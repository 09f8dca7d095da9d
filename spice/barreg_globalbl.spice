* barreg_globalbl
.subckt barreg_globalbl nand gpre gbl sense vdd vss

* pull-down and precharge
xpd gbl nand vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ discharges about 8 fF past the sense threshold in 0.15 ns at ss
xpre gbl gpre vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ restores the line within the low phase at ss

* keeper from the sense output
xkeep gbl sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long channel, an eighth of the pull-down

* sense inverter, high skew
xsp sense gbl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.587 as=0.587 pd=4.58 ps=4.58 $ the rising output is the read edge
xsn sense gbl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ falls only in precharge, minimum
.ends barreg_globalbl
