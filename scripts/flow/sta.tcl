# DESIGN AND ONE CORNER
read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIBERTY)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# The 5 % derate is set here as well, so that the figures never depend on the SDC keeping it.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PARASITICS
if { [file exists $::env(FLOW_SPEF)] } {
  read_spef $::env(FLOW_SPEF)
  puts "flow_parasitics spef"
} else {
  estimate_parasitics -global_routing
  puts "flow_parasitics global_routing"
}

# CONSTRAINT CHECK
# rst_n has no input delay on purpose, so that warning is left out.
check_setup -no_clock -unconstrained_endpoints -multiple_clock -loops \
  -generated_clocks -no_output_delay > $::env(FLOW_CHECK)

# REPORTS
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# FIGURES
set corner $::env(FLOW_CORNER)
set electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] \
  + [sta::max_fanout_violation_count]}]
set cells 0
foreach inst [[ord::get_db_block] getInsts] {
  if { ![[$inst getMaster] isFiller] } {
    incr cells
  }
}
puts [format "flow_figure setup_slack_%s_ns %.4f" $corner [sta::worst_slack -max]]
puts [format "flow_figure hold_slack_%s_ns %.4f" $corner [sta::worst_slack -min]]
puts "flow_figure electrical_violations_$corner $electrical"
puts "flow_figure cells $cells"
