export DESIGN_NAME     = arbeon_ctrl
export DESIGN_NICKNAME = arbeon_ctrl
export PLATFORM        = ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/arbeon_ctrl.sv
export SDC_FILE           = $(FLOW_DIR)/arbeon_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The flow repairs timing with all three libraries. Slack is judged at slow and fast, and
# power at the typical one, 1.2 V.
export CORNERS           = slow fast typ
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.60

# CLOCK TREE
# The library's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# The platform's tracks miss the cells' grid, so these follow it.
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2
