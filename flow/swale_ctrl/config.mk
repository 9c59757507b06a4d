# ------------------------------------------------------------------------------
# config.mk  OpenROAD flow settings of swale_ctrl
# ------------------------------------------------------------------------------

export DESIGN_NAME     = swale_ctrl
export DESIGN_NICKNAME = swale_ctrl
export PLATFORM        = ihp-sg13g2

export CTRL_FLOW_DIR   = $(dir $(DESIGN_CONFIG))
export VERILOG_FILES   = $(CTRL_FLOW_DIR)../../rtl/swale_ctrl.sv
export SDC_FILE        = $(CTRL_FLOW_DIR)constraint.sdc

# SDC_FILE is unset by the time POST_CTS_TCL runs
export CTRL_SDC_FILE   = $(SDC_FILE)

# ==============================================================================
# Corners
# ==============================================================================

export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.0

# ==============================================================================
# Floorplan and placement
# ==============================================================================

export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(CTRL_FLOW_DIR)tracks.tcl
export FASTROUTE_TCL    = $(CTRL_FLOW_DIR)fastroute.tcl

# ==============================================================================
# Clock tree
# ==============================================================================
# The Liberty fanout limit of 8 applies to the clock tree too, so leaf
# clusters are kept at 8 sinks and the root is buffered by distance.

export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(CTRL_FLOW_DIR)post_cts.tcl

# ==============================================================================
# Routing and finish
# ==============================================================================
# Fill without decap cells
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export POST_FINAL_REPORT_TCL = $(CTRL_FLOW_DIR)corner_slack.tcl
