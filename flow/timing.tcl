# run through the flow's make target "run", with TIMING_CORNER set to slow or fast

set corner $::env(TIMING_CORNER)
set rc_rules [dict get {slow max fast min} $corner]
set reports $::env(REPORTS_DIR)/timing_$corner.rpt

# one corner a session, so that no latency of the other corner mixes in
foreach lib $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $lib
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# max rc with the slow cells and min rc with the fast, from the kit's calibre-correlated rules
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file \
  $::env(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A.$rc_rules.calibre
write_spef $::env(RESULTS_DIR)/6_final_$corner.spef
read_spef $::env(RESULTS_DIR)/6_final_$corner.spef

# reports
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded \
  -fields {slew capacitance} -digits 3 > $reports
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded \
  -fields {slew capacitance} -digits 3 >> $reports
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $reports

# time borrowed by the read address latches, and the worst path that ends elsewhere
set borrow 0.0
set borrow_pin none
foreach path_end [find_timing_paths -path_delay max -to [all_registers -level_sensitive -data_pins] \
                    -group_path_count 1000 -endpoint_path_count 1] {
  set opens [expr {[[$path_end target_clk_edge] time] + [$path_end target_clk_delay]}]
  set taken [expr {[$path_end data_required_time] - $opens}]
  if {[$path_end is_latch_check] && $taken > $borrow} {
    set borrow $taken
    set borrow_pin [get_full_name [$path_end pin]]
  }
}
set beyond [lindex [find_timing_paths -path_delay max \
                      -to [concat [all_registers -edge_triggered -data_pins] [all_outputs]]] 0]

puts "timing $corner borrow [sta::format_time $borrow 4] $borrow_pin"
puts "timing $corner beyond [sta::format_time [$beyond slack] 4] [get_full_name [$beyond pin]]"
puts "timing $corner setup [format %.4f [worst_slack -max]]"
puts "timing $corner hold [format %.4f [worst_slack -min]]"
