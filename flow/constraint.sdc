create_clock -name clk -period 10.0 -waveform {0 5} [get_ports clk]

# Every delay below is taken from the clk pin of the macro. The logic's clock arrives later, through
# barreg_timing's clk_l driver: 0.099 ns at ff and 0.171 ns at ss in access_fast, rounded outward.
set_clock_latency -source -min 0.09 [get_clocks clk]
set_clock_latency -source -max 0.20 [get_clocks clk]

set soc_inputs [get_ports {raddr_a[*] raddr_b[*] waddr[*] wdata[*] we pinv}]
set read_bits [get_ports {rbit_a[*] rbit_b[*]}]
set flags [get_ports {perr_a perr_b}]
set row_selects [get_ports {raddr_a_q[*] raddr_b_q[*]}]
set write_controls [get_ports {waddr_q[*] wbit_q[*] we_q}]

# inputs
# The soc launches on the rising edge, settles within 5.0 ns and holds for 0.9 ns. The hold is
# declared so that the flow needs no delay cells: the latches and registers close about 0.9 ns
# after the edge at the slow corner, clock tree and clk_l included, behind no port buffer.
set_input_delay -clock clk -source_latency_included -max 5.0 $soc_inputs
set_input_delay -clock clk -source_latency_included -min 0.9 $soc_inputs
# read bits pass the output latches by the fast-mode access limit and hold until the next rising edge
set_input_delay -clock clk -source_latency_included -max 3.0 $read_bits
set_input_delay -clock clk -source_latency_included -min 0.0 $read_bits

# outputs
# the soc samples the flags 4.0 ns before the next rising edge
set_output_delay -clock clk -source_latency_included -max 4.0 $flags
# row selects settle in the read decoders before eval at the next rising edge
set_output_delay -clock clk -source_latency_included -max 1.0 $row_selects
# the write decoder, drivers and wen use these from the falling edge, so they settle 0.5 ns before it
set_output_delay -clock clk -source_latency_included -max 5.5 $write_controls
# receivers need no hold past the rising edge
set_output_delay -clock clk -source_latency_included -min 0.0 [all_outputs]

# drivers as in the benches, and a 10 fF load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_load 0.010 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
