barreg bitcell hold static noise margin
.include ../spice/barreg_bitcell.spice
.csparam vtop={vdd}

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* hold, every wordline low and every bitline high
vwwl wwl 0 0
vrwl_a rwl_a 0 0
vrwl_b rwl_b 0 0
vwbl wbl 0 {vdd}
vwblb wblb 0 {vdd}
vlbl_a lbl_a 0 {vdd}
vlbl_b lbl_b 0 {vdd}

xcell wwl wbl wblb rwl_a rwl_b lbl_a lbl_b vdd vss barreg_bitcell

* storage node forcing
* 1 ohm forces a node and 1e12 ohm leaves it free. The two are swapped between the
* sweeps, so both curves come from the same mismatch sample.
vforce_q force_q 0 0
rforce_q force_q xcell.q 1
vforce_qb force_qb 0 0
rforce_qb force_qb xcell.qb 1e12

.save v(xcell.q) v(xcell.qb)

.control
set wr_singlescale
set wr_vecnames

* qb as a function of q
dc vforce_q 0 $&vtop 1m
wrdata qb_of_q.dat v(xcell.qb)
meas dc trip_qb_v when v(xcell.qb)=v(xcell.q)

* q as a function of qb
alter rforce_q 1e12
alter rforce_qb 1
dc vforce_qb 0 $&vtop 1m
wrdata q_of_qb.dat v(xcell.q)
meas dc trip_q_v when v(xcell.q)=v(xcell.qb)
rusage all
.endc
.end
