# ------------------------------------------------------------------------------------------------
# post_cts.tcl: constraints on the built tree, then timing repair
# ------------------------------------------------------------------------------------------------
# The SDC creates the generated clock at ck125 only once the tree is built (the tree builder
# stops on a generated clock behind a divider). SDC_FILE is unset in this stage, so the path
# comes under a name of its own.
set ::clock_tree_built 1
source $::env(OCAPICK_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
