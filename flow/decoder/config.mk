# DESIGN
FLOW_DECODER_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_DECODER_DIR)/../..)

export DESIGN_NAME = decoder
export PLATFORM = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/decoder.sv
export VERILOG_INCLUDE_DIRS = $(PROJECT_ROOT)/rtl
export SDC_FILE = $(FLOW_DECODER_DIR)/constraint.sdc

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.55

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# The platform's tracks miss the cells' grid, which slows detailed routing.
export MAKE_TRACKS = $(FLOW_DECODER_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DECODER_DIR)/fastroute.tcl

# FILL
# The platform's decap cells are left out of the fill, which keeps the route clean.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# FINAL REPORT
export POST_FINAL_REPORT_TCL = $(FLOW_DECODER_DIR)/corner_slack.tcl
