barreg extracted output latch, transparent and holding with both data values
.include drivers.spice
.include column_wires.spice
.csparam vtop={vdd}

* supplies, the block on its own source
vblock vdd 0 {vdd}
vground vss 0 0
vbench vddb 0 {vdd}

* lat high (transparent) until 6 ns, 10 to 13 ns and from 19 ns; d moves 1 ns into each hold
vlat lat_src 0 pwl(0 {vdd} 6n {vdd} 6.1n 0 10n 0 10.1n {vdd} 13n {vdd} 13.1n 0 19n 0 19.1n {vdd})
vlat_n lat_n_src 0 pwl(0 0 6n 0 6.1n {vdd} 10n {vdd} 10.1n 0 13n 0 13.1n {vdd} 19n {vdd} 19.1n 0)
vd d_src 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 7n 0 7.1n {vdd} 14n {vdd} 14.1n 0)
xdrv_lat lat_src lat vddb bench_clock
xdrv_lat_n lat_n_src lat_n vddb bench_clock
xdrv_d d_src d vddb bench_input

* the block
xlat d lat lat_n q vdd vss barreg_outlatch

* pin load as in the harness, the wire to the pin, and the logic's port buffer
xload q vddb bench_output
cwire q 0 {c_output}
xchecker q 0 0 vddb vddb checker sky130_fd_sc_hd__buf_2

.save v(q) v(d) v(lat) v(lat_n)
.tran 10p 22n

.control
run
let high = 0.9 * vtop
let low = 0.1 * vtop

* mid-phase samples
meas tran open_one1 find v(q) at=2n
meas tran open_zero1 find v(q) at=5n
meas tran hold_zero find v(q) at=9n
meas tran open_one2 find v(q) at=12n
meas tran hold_one1 find v(q) at=16n
meas tran hold_one2 find v(q) at=18.5n
meas tran open_zero2 find v(q) at=21n

let errors = (open_one1 lt high) + (open_one2 lt high) + (hold_one1 lt high) + (hold_one2 lt high)
let errors = errors + (open_zero1 gt low) + (open_zero2 gt low) + (hold_zero gt low)
print errors
rusage all
.endc
.end
