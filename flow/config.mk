# ORFS design configuration of the sequencer; flow/__main__.py sets FLOW_DIR and ROOT_DIR
export DESIGN_NAME = qtc_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(ROOT_DIR)/logic/qtc_seq.sv
export SDC_FILE = $(FLOW_DIR)/qtc_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# Floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# Repair at both Liberty corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid, and routing
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fillers without decap cells, placed before detailed routing so that its markers cover them
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill.tcl
