# ------------------------------------------------------------------------------------------------
# config.mk: rx_logic in the stock ORFS flow, ihp-sg13g2
# ------------------------------------------------------------------------------------------------
FLOW_INPUTS := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
RTL_DIR     := $(abspath $(FLOW_INPUTS)/../../rtl)

export DESIGN_NAME     = rx_logic
export PLATFORM        = ihp-sg13g2

# ---------------------------------------------------------------- sources
# The package ahead of the modules that import it; the default front end stops at the import.
export VERILOG_FILES      = $(RTL_DIR)/ocapick_pkg.sv $(filter-out %/ocapick_pkg.sv,$(wildcard $(RTL_DIR)/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_INPUTS)/rx_logic.sdc
export OCAPICK_SDC        = $(FLOW_INPUTS)/rx_logic.sdc

# ---------------------------------------------------------------- corners
# The flow repairs at slow and fast together; the bench then times each alone.
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# ---------------------------------------------------------------- floorplan and place
# At 55 % and a density of 0.70, Metal2 ran at 40 % of its capacity and detailed routing took
# over 20 minutes of wall time (doc/attempts/flow_cost.md).
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(FLOW_INPUTS)/make_tracks.tcl

# ---------------------------------------------------------------- clock tree
# Liberty's fanout limit of 8 binds the tree. Timing repair waits for the tree and the
# generated clock at ck125 (post_cts.tcl).
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
# The tree builder's own choice was sg13g2_buf_16 throughout: 13 mW of the logic's 29 mW.
export CTS_BUF_LIST           = sg13g2_buf_2 sg13g2_buf_4 sg13g2_buf_8
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_INPUTS)/post_cts.tcl

# ---------------------------------------------------------------- route and finish
export FASTROUTE_TCL = $(FLOW_INPUTS)/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2

# The repair after global routing took 830-900 CPU s and never reached the slow library's worst
# path, so timing rests on the repair after the tree (doc/attempts/flow_cost.md, attempt 4).
export SKIP_INCREMENTAL_REPAIR = 1

# The bench reads its own timing and power; the flow's IR-drop run is not used.
export PWR_NETS_VOLTAGES   =
export GND_NETS_VOLTAGES   =
export SKIP_REPORT_METRICS = 1
