barreg_logic smoke test on sky130_fd_sc_hd transistors

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../build/barreg_logic.spice

.param supply=1.8
.option seed=1

* clock rises at 5 ns and 15 ns, falls at 10 ns and 20 ns
Vvdd vdd 0 {supply}
Vclk clk 0 pulse(0 {supply} 5n 100p 100p 4.9n 10n)

* every input steps from its first to its second value at 7 ns, while clk is high
.subckt drive out first=0 second=0
Vout out 0 pwl(0 {first*supply} 7n {first*supply} 7.1n {second*supply})
.ends drive

* read addresses 5 and 10, then 12 and 3
* write word 1: waddr 3, wdata 0x1234, we 1, pinv 0
* write word 2: waddr 12, wdata 0x6dcb, we 0, pinv 1
* rbit_a 0xa5a4 (odd), then 0x5a5a (even)
* rbit_b 0x0f0f (even), then 0xf0f1 (odd)
Xraddr_a0 raddr_a0 drive first=1 second=0
Xraddr_a1 raddr_a1 drive first=0 second=0
Xraddr_a2 raddr_a2 drive first=1 second=1
Xraddr_a3 raddr_a3 drive first=0 second=1

Xraddr_b0 raddr_b0 drive first=0 second=1
Xraddr_b1 raddr_b1 drive first=1 second=1
Xraddr_b2 raddr_b2 drive first=0 second=0
Xraddr_b3 raddr_b3 drive first=1 second=0

Xwaddr0 waddr0 drive first=1 second=0
Xwaddr1 waddr1 drive first=1 second=0
Xwaddr2 waddr2 drive first=0 second=1
Xwaddr3 waddr3 drive first=0 second=1

Xwdata0 wdata0 drive first=0 second=1
Xwdata1 wdata1 drive first=0 second=1
Xwdata2 wdata2 drive first=1 second=0
Xwdata3 wdata3 drive first=0 second=1
Xwdata4 wdata4 drive first=1 second=0
Xwdata5 wdata5 drive first=1 second=0
Xwdata6 wdata6 drive first=0 second=1
Xwdata7 wdata7 drive first=0 second=1
Xwdata8 wdata8 drive first=0 second=1
Xwdata9 wdata9 drive first=1 second=0
Xwdata10 wdata10 drive first=0 second=1
Xwdata11 wdata11 drive first=0 second=1
Xwdata12 wdata12 drive first=1 second=0
Xwdata13 wdata13 drive first=0 second=1
Xwdata14 wdata14 drive first=0 second=1

Xwe we drive first=1 second=0
Xpinv pinv drive first=0 second=1

Xrbit_a0 rbit_a0 drive first=0 second=0
Xrbit_a1 rbit_a1 drive first=0 second=1
Xrbit_a2 rbit_a2 drive first=1 second=0
Xrbit_a3 rbit_a3 drive first=0 second=1
Xrbit_a4 rbit_a4 drive first=0 second=1
Xrbit_a5 rbit_a5 drive first=1 second=0
Xrbit_a6 rbit_a6 drive first=0 second=1
Xrbit_a7 rbit_a7 drive first=1 second=0
Xrbit_a8 rbit_a8 drive first=1 second=0
Xrbit_a9 rbit_a9 drive first=0 second=1
Xrbit_a10 rbit_a10 drive first=1 second=0
Xrbit_a11 rbit_a11 drive first=0 second=1
Xrbit_a12 rbit_a12 drive first=0 second=1
Xrbit_a13 rbit_a13 drive first=1 second=0
Xrbit_a14 rbit_a14 drive first=0 second=1
Xrbit_a15 rbit_a15 drive first=1 second=0

Xrbit_b0 rbit_b0 drive first=1 second=1
Xrbit_b1 rbit_b1 drive first=1 second=0
Xrbit_b2 rbit_b2 drive first=1 second=0
Xrbit_b3 rbit_b3 drive first=1 second=0
Xrbit_b4 rbit_b4 drive first=0 second=1
Xrbit_b5 rbit_b5 drive first=0 second=1
Xrbit_b6 rbit_b6 drive first=0 second=1
Xrbit_b7 rbit_b7 drive first=0 second=1
Xrbit_b8 rbit_b8 drive first=1 second=0
Xrbit_b9 rbit_b9 drive first=1 second=0
Xrbit_b10 rbit_b10 drive first=1 second=0
Xrbit_b11 rbit_b11 drive first=1 second=0
Xrbit_b12 rbit_b12 drive first=0 second=1
Xrbit_b13 rbit_b13 drive first=0 second=1
Xrbit_b14 rbit_b14 drive first=0 second=1
Xrbit_b15 rbit_b15 drive first=0 second=1

Xlogic clk raddr_a0 raddr_a1 raddr_a2 raddr_a3 raddr_b0 raddr_b1 raddr_b2 raddr_b3 waddr0 waddr1
+ waddr2 waddr3 wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7 wdata8 wdata9 wdata10
+ wdata11 wdata12 wdata13 wdata14 we pinv rbit_a0 rbit_a1 rbit_a2 rbit_a3 rbit_a4 rbit_a5 rbit_a6
+ rbit_a7 rbit_a8 rbit_a9 rbit_a10 rbit_a11 rbit_a12 rbit_a13 rbit_a14 rbit_a15 rbit_b0 rbit_b1
+ rbit_b2 rbit_b3 rbit_b4 rbit_b5 rbit_b6 rbit_b7 rbit_b8 rbit_b9 rbit_b10 rbit_b11 rbit_b12
+ rbit_b13 rbit_b14 rbit_b15 raddr_a_q0 raddr_a_q1 raddr_a_q2 raddr_a_q3 raddr_b_q0 raddr_b_q1
+ raddr_b_q2 raddr_b_q3 waddr_q0 waddr_q1 waddr_q2 waddr_q3 wbit_q0 wbit_q1 wbit_q2 wbit_q3 wbit_q4
+ wbit_q5 wbit_q6 wbit_q7 wbit_q8 wbit_q9 wbit_q10 wbit_q11 wbit_q12 wbit_q13 wbit_q14 wbit_q15 we_q
+ perr_a perr_b vdd 0 barreg_logic

.control
set num_threads=1
tran 100p 20n

* decode buses to integers
let vth = 0.9
let raddr_a_code = 0
let raddr_b_code = 0
let waddr_code = 0
foreach bit 0 1 2 3
  let raddr_a_code = raddr_a_code + (v(raddr_a_q$bit) gt vth) * 2^$bit
  let raddr_b_code = raddr_b_code + (v(raddr_b_q$bit) gt vth) * 2^$bit
  let waddr_code = waddr_code + (v(waddr_q$bit) gt vth) * 2^$bit
end
let wbit_code = 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let wbit_code = wbit_code + (v(wbit_q$bit) gt vth) * 2^$bit
end
let we_code = v(we_q) gt vth
let perr_a_code = v(perr_a) gt vth
let perr_b_code = v(perr_b) gt vth

* read address latches
meas tran raddr_a_follow find raddr_a_code at=4n
meas tran raddr_b_follow find raddr_b_code at=4n
meas tran raddr_a_hold find raddr_a_code at=9n
meas tran raddr_b_hold find raddr_b_code at=9n
meas tran raddr_a_next find raddr_a_code at=14n
meas tran raddr_b_next find raddr_b_code at=14n

* write registers after each rising edge
meas tran waddr_word1 find waddr_code at=9n
meas tran wbit_word1 find wbit_code at=9n
meas tran we_word1 find we_code at=9n
meas tran waddr_word2 find waddr_code at=19n
meas tran wbit_word2 find wbit_code at=19n
meas tran we_word2 find we_code at=19n

* read parity flags
meas tran perr_a_first find perr_a_code at=6n
meas tran perr_b_first find perr_b_code at=6n
meas tran perr_a_second find perr_a_code at=9n
meas tran perr_b_second find perr_b_code at=9n
.endc

.end
