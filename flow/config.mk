FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = decim
export DESIGN_NICKNAME = decim
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../decim/decim.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# CORNERS
# The stock flow repairs a single corner unless both are named.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.1

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree, so the leaves are clustered by 8 at most.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# The platform's tracks miss the cells' grid; these pitches and the lower layer adjustment
# in fastroute.tcl keep detailed routing short.
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# FILL
# Decap cells are left out, because placed before detailed routing they break its rules.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
