# gelcol sequencer on the stock flow

# Paths and size, from the bench's command line
FLOW_SOURCE := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT := $(abspath $(FLOW_SOURCE)/..)
ROWS ?= 2
COLS ?= 2
SAMPLE_TICKS ?= 220
ROW_SPACING ?= 110

export PLATFORM = ihp-sg13g2
export DESIGN_NAME = gelcol_logic
export DESIGN_NICKNAME = gelcol_$(ROWS)x$(COLS)
export VERILOG_FILES = $(FLOW_SOURCE)/gelcol_logic.sv \
	$(PROJECT_ROOT)/rtl/gelcol_sequencer.sv \
	$(PROJECT_ROOT)/rtl/gelcol_index_store.sv
export VERILOG_TOP_PARAMS = ROWS $(ROWS) COLS $(COLS) \
	SAMPLE_TICKS $(SAMPLE_TICKS) ROW_SPACING $(ROW_SPACING)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_SOURCE)/constraint.sdc

# Repair at both library corners
export CORNERS = slow fast

# Floorplan and placement
# At two by two, 70% also routed cleanly but took half as long again in
# detailed routing, and 75% failed detailed placement after the clock tree.
export CORE_UTILIZATION ?= 60
export PLACE_DENSITY ?= 0.72

# Clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair margins, taken up by the 5% derate of the timing script
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Tracks on the cells' grid
export MAKE_TRACKS = $(FLOW_SOURCE)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_SOURCE)/fastroute.tcl

# Skip the final IR drop analysis, which no figure reads
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
