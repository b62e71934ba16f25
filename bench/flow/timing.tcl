# ------------------------------------------------------------------------------------------------
# timing.tcl: routed rx_logic timed at one corner
# ------------------------------------------------------------------------------------------------
# One Liberty in the session, so that a generated clock's latency never mixes corners.
read_liberty $::env(FLOW_LIB)
read_db      $::env(FLOW_ODB)

set ::clock_tree_built 1
source $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

# ---------------------------------------------------------------- report
set report $::env(FLOW_REPORT)
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3 > $report
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3 >> $report
report_clock_latency -digits 3 >> $report
check_setup -verbose >> $report

# ---------------------------------------------------------------- figures
puts "setup_slack = [format %.4f [sta::worst_slack -max]]"
puts "hold_slack = [format %.4f [sta::worst_slack -min]]"
puts "clock_latency = [format %.4f [mean_clock_arrival clk]]"
