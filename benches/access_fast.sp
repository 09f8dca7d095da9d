barreg fast-mode worst-case reads
.include ../spice/barreg_cells.spice
.include ../spice/barreg_body.spice
.include barreg_wires.spice
.include harness.spice
.include stimulus/access_fast.spice

.save v(clk) v(rdata_a0) v(rdata_a1) v(rdata_a2) v(rdata_a3) v(rdata_a4) v(rdata_a5) v(rdata_a6) v(rdata_a7)
+ v(rdata_a8) v(rdata_a9) v(rdata_a10) v(rdata_a11) v(rdata_a12) v(rdata_a13) v(rdata_a14) v(perr_a)
+ v(rdata_b0) v(rdata_b1) v(rdata_b2) v(rdata_b3) v(rdata_b4) v(rdata_b5) v(rdata_b6) v(rdata_b7) v(rdata_b8)
+ v(rdata_b9) v(rdata_b10) v(rdata_b11) v(rdata_b12) v(rdata_b13) v(rdata_b14) v(perr_b) i(vmacro) v(ren_a)
+ v(rwl_a7) v(rwl_b7) v(wwl7) v(lat) v(pre) v(clk_l)
* the operating point of the whole macro takes minutes, so the run starts from the preloads
* trtol sets the accuracy of the read timing, the maximum step hardly at all
* bypass skips the evaluation of devices whose terminals have not moved, with the same figures
.options trtol=2 bypass=1
.tran 20p {tstop} 0 500p uic

* read path stages in cycle 1, the read of word 7
.csparam half={vdd/2}
.csparam cycle1={t0+period-1n}

.control
run
meas tran logic_clock trig v(clk) val=$&half rise=1 td=$&cycle1 targ v(clk_l) val=$&half rise=1 td=$&cycle1
meas tran row_gate trig v(clk) val=$&half rise=1 td=$&cycle1 targ v(ren_a) val=$&half rise=1 td=$&cycle1
meas tran wordline trig v(ren_a) val=$&half rise=1 td=$&cycle1 targ v(rwl_a7) val=$&half rise=1 td=$&cycle1
meas tran eval_end trig v(ren_a) val=$&half fall=1 td=$&cycle1 targ v(clk) val=$&half fall=1 td=$&cycle1
let stage_logic_clock_ns = logic_clock * 1e9
let stage_row_gate_ns = row_gate * 1e9
let stage_wordline_ns = wordline * 1e9
let eval_end_margin_ns = eval_end * 1e9
print stage_logic_clock_ns stage_row_gate_ns stage_wordline_ns eval_end_margin_ns

* write wordline of word 7 against the read of word 7 and the closing latches, same cycle
meas tran rwl_a_down when v(rwl_a7)=$&half fall=1 td=$&cycle1
meas tran rwl_b_down when v(rwl_b7)=$&half fall=1 td=$&cycle1
meas tran latch_down when v(lat)=$&half fall=1 td=$&cycle1
meas tran wwl_up when v(wwl7)=$&half rise=1 td=$&cycle1
let write_margin_ns = (wwl_up - max(max(rwl_a_down, rwl_b_down), latch_down)) * 1e9
print write_margin_ns

* local precharge off before the wordline rises and back on only after it has fallen
meas tran pre_up when v(pre)=$&half rise=1 td=$&cycle1
meas tran pre_down when v(pre)=$&half fall=1 td=$&cycle1
meas tran rwl_a_up when v(rwl_a7)=$&half rise=1 td=$&cycle1
let precharge_off_lead_ns = (rwl_a_up - pre_up) * 1e9
let precharge_on_lag_ns = (pre_down - max(rwl_a_down, rwl_b_down)) * 1e9
print precharge_off_lead_ns precharge_on_lag_ns
set wr_singlescale
set wr_vecnames
wrdata access_fast.dat v(clk) v(rdata_a0) v(rdata_a1) v(rdata_a2) v(rdata_a3) v(rdata_a4) v(rdata_a5) v(rdata_a6) v(rdata_a7) v(rdata_a8) v(rdata_a9) v(rdata_a10) v(rdata_a11) v(rdata_a12) v(rdata_a13) v(rdata_a14) v(perr_a) v(rdata_b0) v(rdata_b1) v(rdata_b2) v(rdata_b3) v(rdata_b4) v(rdata_b5) v(rdata_b6) v(rdata_b7) v(rdata_b8) v(rdata_b9) v(rdata_b10) v(rdata_b11) v(rdata_b12) v(rdata_b13) v(rdata_b14) v(perr_b)
rusage all
.endc
.end
