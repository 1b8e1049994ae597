# OpenROAD-flow-scripts configuration of dapcdc_seq on ihp-sg13g2

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

export DESIGN_NAME = dapcdc_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/dapcdc_seq.sv
export SDC_FILE = $(FLOW_DIR)/dapcdc_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# Timing repair at both ends of the library
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# The Liberty fanout limit of 8 applies to the clock tree too, so the leaf
# clusters stay at 8 sinks and the root is buffered along its length.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The platform's tracks miss the cell grid (0.48 um sites, 3.78 um rows). On
# them, with its layer adjustment of 0.05, global routing took four times as long.
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fillers without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
