export DESIGN_NAME = lewleak_ctrl
export PLATFORM = ihp-sg13g2

LOGIC_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(LOGIC_DIR)/../rtl/lewleak_ctrl.sv
export SDC_FILE = $(LOGIC_DIR)/lewleak_ctrl.sdc

# both corners timed and repaired in one session
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan, wide enough for the platform's top-metal stripes and its core rings
export DIE_AREA = 0 0 95.0 95.0
export CORE_AREA = 17.5 17.5 77.5 77.5
export PLACE_DENSITY = 0.5
export MAKE_TRACKS = $(LOGIC_DIR)/tracks.tcl

# clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# repair after the tree, against the constraints read again with the clock propagated
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(LOGIC_DIR)/post_cts.tcl
export LOGIC_SDC = $(SDC_FILE)
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# routing
export FASTROUTE_TCL = $(LOGIC_DIR)/fastroute.tcl

# decap cells left out of the fill, which is placed before detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# worst slack at each corner, after extraction
export POST_FINAL_REPORT_TCL = $(LOGIC_DIR)/corner_slack.tcl
