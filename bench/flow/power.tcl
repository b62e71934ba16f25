# ------------------------------------------------------------------------------------------------
# power.tcl: routed rx_logic power at typical, simulated activity
# ------------------------------------------------------------------------------------------------
read_liberty $::env(FLOW_LIB)
read_db      $::env(FLOW_ODB)

set ::clock_tree_built 1
source $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

# The mission-mode VCD of bench/flow_power_tb.sv on the synthesis netlist; the pins it
# leaves (buffers and tree added later) take propagated activity.
read_vcd -scope flow_power_tb/dut $::env(FLOW_VCD)
report_activity_annotation > $::env(FLOW_REPORT)
report_power -digits 5 >> $::env(FLOW_REPORT)
report_power -digits 5
