# Gulf trim search, stock flow
export DESIGN_NAME = gulf_trim
export PLATFORM = ihp-sg13g2

export GULF_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(abspath $(GULF_FLOW_DIR)/../rtl/gulf_trim.sv)
export SDC_FILE = $(GULF_FLOW_DIR)/gulf_trim.sdc

# Read SystemVerilog with the built-in slang frontend
export SYNTH_HDL_FRONTEND = slang

# Repair and time both corners
# Hold is repaired to 50 ps, because the flow's slack can differ from a
# fresh extraction by about 25 ps.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# Size the core
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# Build the clock tree within the fanout limit
# The Liberty's fanout limit of 8 binds clock nets too, so leaves are
# clustered by 8 and the root is buffered along its length.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Align tracks with the cells
# The platform's tracks miss the cells' grid, which makes detailed routing
# about three times slower.
export MAKE_TRACKS = $(GULF_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(GULF_FLOW_DIR)/fastroute.tcl

# Fill without decap cells
# Decap cells placed before detailed routing leave violations behind.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Skip IR drop, record each corner's slack
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
export POST_FINAL_REPORT_TCL = $(GULF_FLOW_DIR)/corner_slack.tcl
