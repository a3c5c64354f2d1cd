# rom_cal in the stock flow, ihp-sg13g2

FLOW_DESIGN_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = rom_cal
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DESIGN_DIR)/../../rtl/rom_cal.sv
export SDC_FILE = $(FLOW_DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
# The flow repairs every corner listed here. typ is added beside slow and fast only
# because its 1.2 V, 25 C library gives the power report at the supply we quote.
export CORNERS = slow fast typ
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1

# Pins
# The Metal1 rails reach the ring's east and west sides through via stacks, and a Metal3
# pin beside one held the router for 50 s. Pins go on the north and south edges instead.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# Clock tree
# Liberty caps fanout at 8 and the tree builder ignores that, so the clusters are
# kept to 8 sinks and long trunks get buffers.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
# The platform's tracks miss the cell grid, so we lay them on the site pitch in x
# and a ninth of the row in y, and global routing keeps 30% of each layer free.
export MAKE_TRACKS = $(FLOW_DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DESIGN_DIR)/fastroute.tcl

# Plain fillers only. The platform's list adds decap cells, which leave DRC errors
# after routing on this kit.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Reports
export POST_FINAL_REPORT_TCL = $(FLOW_DESIGN_DIR)/corners.tcl
