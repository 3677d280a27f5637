# Stock ORFS flow for trim_seq on ihp-sg13g2. flow.sh runs it from a copy in build/.

export DESIGN_NAME = trim_seq
export DESIGN_NICKNAME = trim_seq
export PLATFORM = ihp-sg13g2

RUN_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES = $(RUN_DIR)/trim_seq.sv
export SDC_FILE = $(RUN_DIR)/trim_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair and report both Liberty corners, with synthesis on the slow one
export CORNERS = slow fast
export LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export HOLD_SLACK_MARGIN = 0.05

# Setup is repaired to 0.4 ns rather than just met, because FINE leaves only 2 ns and a
# weak gate on that path passed the default margin with 0.28 ns to spare
export SETUP_SLACK_MARGIN = 0.4

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# Clock tree
# The Liberty fanout limit of 8 holds on clock nets too, so the leaves get at most eight
# sinks and the root is buffered along its length.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
# The platform's tracks miss the cell grid. These pitches and a layer adjustment of 0.3
# route far faster.
export MAKE_TRACKS = $(RUN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(RUN_DIR)/fastroute.tcl

# The fill after routing takes no decap cells, which are clean only when placed before
# detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2

export POST_FINAL_REPORT_TCL = $(RUN_DIR)/corner_slack.tcl
