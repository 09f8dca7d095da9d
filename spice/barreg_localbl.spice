* barreg_localbl
.subckt barreg_localbl lbl pre slow_n vdd vss

* precharge, off while pre is high
xpre lbl pre vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ restores 10 fF in well under the low phase at ss

* weak keeper
xkinv_p kb lbl vdd vdd sky130_fd_pr__pfet_01v8 w=0.52 l=0.18 ad=0.149 as=0.149 pd=1.62 ps=1.62 $ minimum feedback inverter, light load on the bitline
xkinv_n kb lbl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xkinv_p
xkeep lbl kb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long channel, about a tenth of a read stack

* strong keeper, slow mode only
xsen ks slow_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.18 ad=0.232 as=0.12 pd=2.18 ps=1.9 $ 0.18 um against standby leakage, widened so the series pair is still set by the keeper
xskeep lbl kb ks vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.096 as=0.186 pd=1.58 ps=1.86 $ holds a 2 fF coupled dip under 150 mV at sf and 85 C, 0.57 of the 1.12 um at which fs at 85 C stops reading
.ends barreg_localbl
