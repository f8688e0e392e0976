flow_dir := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = offset_search
export DESIGN_NICKNAME = offset_search
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(flow_dir)../logic/offset_search.sv
export SDC_FILE = $(flow_dir)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# repair at both Liberty corners that the timing is judged at
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.2

export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.6

# the Liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid, and the layer adjustment in place of the platform's script
export MAKE_TRACKS = $(flow_dir)tracks.tcl
export FASTROUTE_TCL =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# no decap cells among the fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
