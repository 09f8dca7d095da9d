barreg extracted write driver writing both values into a column of 16 cells
.include ../spice/barreg_bitcell.spice
.include drivers.spice
.include column_wires.spice
.csparam vtop={vdd}

* supplies, the block on its own source
vblock vdd 0 {vdd}
vground vss 0 0
vbench vddb 0 {vdd}

* data 1, 0, 1, 0 for 5 ns each
vd d_src 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 10n 0 10.1n {vdd} 15n {vdd} 15.1n 0)
xdrv_d d_src d vddb bench_input

* the block
xwdrv d wbl wblb vdd vss barreg_wdriver

* the column's 16 cells with their wordlines low, and the bitline wire along the column
xcell0 vss wbl wblb vss vss vdd vdd vdd vss barreg_bitcell
xcell1 vss wbl wblb vss vss vdd vdd vdd vss barreg_bitcell
xcell2 vss wbl wblb vss vss vdd vdd vdd vss barreg_bitcell
xcell3 vss wbl wblb vss vss vdd vdd vdd vss barreg_bitcell
xcell4 vss wbl wblb vss vss vdd vdd vdd vss barreg_bitcell
xcell5 vss wbl wblb vss vss vdd vdd vdd vss barreg_bitcell
xcell6 vss wbl wblb vss vss vdd vdd vdd vss barreg_bitcell
xcell7 vss wbl wblb vss vss vdd vdd vdd vss barreg_bitcell
xcell8 vss wbl wblb vss vss vdd vdd vdd vss barreg_bitcell
xcell9 vss wbl wblb vss vss vdd vdd vdd vss barreg_bitcell
xcell10 vss wbl wblb vss vss vdd vdd vdd vss barreg_bitcell
xcell11 vss wbl wblb vss vss vdd vdd vdd vss barreg_bitcell
xcell12 vss wbl wblb vss vss vdd vdd vdd vss barreg_bitcell
xcell13 vss wbl wblb vss vss vdd vdd vdd vss barreg_bitcell
xcell14 vss wbl wblb vss vss vdd vdd vdd vss barreg_bitcell
xcell15 vss wbl wblb vss vss vdd vdd vdd vss barreg_bitcell
cwire_wbl wbl 0 {c_column}
cwire_wblb wblb 0 {c_column}

.save v(d) v(wbl) v(wblb)
.tran 10p 20n

.control
run
let high = 0.9 * vtop
let low = 0.1 * vtop

* mid-phase and late samples of each value
meas tran one_wbl1 find v(wbl) at=2.5n
meas tran one_wblb1 find v(wblb) at=2.5n
meas tran one_wbl2 find v(wbl) at=4.5n
meas tran one_wblb2 find v(wblb) at=4.5n
meas tran zero_wbl1 find v(wbl) at=7.5n
meas tran zero_wblb1 find v(wblb) at=7.5n
meas tran zero_wbl2 find v(wbl) at=9.5n
meas tran zero_wblb2 find v(wblb) at=9.5n
meas tran one_wbl3 find v(wbl) at=14.5n
meas tran one_wblb3 find v(wblb) at=14.5n
meas tran zero_wbl3 find v(wbl) at=19.5n
meas tran zero_wblb3 find v(wblb) at=19.5n

let errors = (one_wbl1 lt high) + (one_wbl2 lt high) + (one_wbl3 lt high)
let errors = errors + (one_wblb1 gt low) + (one_wblb2 gt low) + (one_wblb3 gt low)
let errors = errors + (zero_wbl1 gt low) + (zero_wbl2 gt low) + (zero_wbl3 gt low)
let errors = errors + (zero_wblb1 lt high) + (zero_wblb2 lt high) + (zero_wblb3 lt high)
print errors
rusage all
.endc
.end
