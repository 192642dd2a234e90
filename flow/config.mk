FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

# DESIGN
export DESIGN_NAME        = eldra_correction
export DESIGN_NICKNAME    = eldra_correction
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(abspath $(FLOW_DIR)/../rtl/eldra_correction.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# CORNERS
# Both Liberty corners are loaded in every step, so that repair sees the slow setup and the fast hold paths
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.65

# CLOCK TREE
# The Liberty fanout limit of 8 also binds the clock tree, at the leaves and at the root
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# The platform's tracks miss the cell grid, so our own tracks and layer adjustment are used
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# FILL
# Fillers without decaps are placed before detailed routing, so that its DRC count covers them
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill_before_route.tcl
