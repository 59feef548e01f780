# counter through the stock flow on ihp-sg13g2

export DESIGN_NAME = counter
export DESIGN_NICKNAME = counter
export PLATFORM = ihp-sg13g2

COUNTER_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

export VERILOG_FILES = $(abspath $(COUNTER_FLOW_DIR)/../../rtl/counter.sv)
export SDC_FILE = $(COUNTER_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# timing at both ends of the kit
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export POST_FINAL_REPORT_TCL = $(COUNTER_FLOW_DIR)/corner_slack.tcl

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# The platform's tracks miss the cells' grid (0.48 um sites, 3.78 um rows).
export MAKE_TRACKS = $(COUNTER_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(COUNTER_FLOW_DIR)/fastroute.tcl

# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# plain fillers, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
