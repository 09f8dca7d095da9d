barreg extracted global bitline and sense inverter through read, precharge and hold phases
.include drivers.spice
.csparam vtop={vdd}

* supplies, the block on its own source
vblock vdd 0 {vdd}
vground vss 0 0
vbench vddb 0 {vdd}

* precharge low until 3 ns, read 1 at 3 ns, read 0 held from 9 ns to 19 ns, read 1 at 22 ns
vgpre gpre_src 0 pwl(0 0 3n 0 3.1n {vdd} 6n {vdd} 6.1n 0 9n 0 9.1n {vdd} 19n {vdd} 19.1n 0
+ 22n 0 22.1n {vdd} 25n {vdd} 25.1n 0)
xdrv_gpre gpre_src gpre vddb bench_clock

* The nand rises from a kit nand2, as the slice's does when a local bitline
* falls, and falls 0.2 ns ahead of the precharge.
vread read_src 0 pwl(0 {vdd} 3.5n {vdd} 3.6n 0 5.8n 0 5.9n {vdd} 22.5n {vdd} 22.6n 0 24.8n 0 24.9n {vdd})
vfar far_src 0 {vdd}
xdrv_read read_src lbl vddb bench_input
xdrv_far far_src lbl_far vddb bench_input
xnand lbl lbl_far 0 0 vddb vddb nand sky130_fd_sc_hd__nand2_1

* the block
xgbl nand gpre gbl sense vdd vss barreg_globalbl

* output latch input, transparent
vlat lat_src 0 {vdd}
vlat_n lat_n_src 0 0
xdrv_lat lat_src lat vddb bench_input
xdrv_lat_n lat_n_src lat_n vddb bench_input
xlat sense lat lat_n q vdd vss barreg_outlatch

.save v(sense) v(gbl) v(nand) v(gpre)
.tran 10p 28n

.control
run
let high = 0.9 * vtop
let low = 0.1 * vtop

* mid-phase samples
meas tran pre_sense1 find v(sense) at=2n
meas tran pre_gbl1 find v(gbl) at=2n
meas tran one_sense1 find v(sense) at=5n
meas tran one_gbl1 find v(gbl) at=5n
meas tran pre_sense2 find v(sense) at=8n
meas tran pre_gbl2 find v(gbl) at=8n
meas tran zero_sense1 find v(sense) at=11n
meas tran zero_gbl1 find v(gbl) at=11n
meas tran zero_sense2 find v(sense) at=18.5n
meas tran zero_gbl2 find v(gbl) at=18.5n
meas tran pre_sense3 find v(sense) at=21n
meas tran pre_gbl3 find v(gbl) at=21n
meas tran one_sense2 find v(sense) at=24n
meas tran one_gbl2 find v(gbl) at=24n
meas tran pre_sense4 find v(sense) at=27n
meas tran pre_gbl4 find v(gbl) at=27n

let errors = (one_sense1 lt high) + (one_sense2 lt high)
let errors = errors + (one_gbl1 gt low) + (one_gbl2 gt low)
let errors = errors + (pre_sense1 gt low) + (pre_sense2 gt low) + (pre_sense3 gt low) + (pre_sense4 gt low)
let errors = errors + (zero_sense1 gt low) + (zero_sense2 gt low)
let errors = errors + (pre_gbl1 lt high) + (pre_gbl2 lt high) + (pre_gbl3 lt high) + (pre_gbl4 lt high)
let errors = errors + (zero_gbl1 lt high) + (zero_gbl2 lt high)
print errors
rusage all
.endc
.end
