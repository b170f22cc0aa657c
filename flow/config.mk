# serom_bist on the IHP SG13G2 platform

export DESIGN_NAME = serom_bist
export PLATFORM = ihp-sg13g2

# Sources from the project
SEROM_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
SEROM_ROOT := $(abspath $(SEROM_FLOW)/..)

export VERILOG_FILES = $(SEROM_ROOT)/rtl/serom_bist.sv
export VERILOG_INCLUDE_DIRS = $(SEROM_ROOT)/rom
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SEROM_FLOW)/serom_bist.sdc

# The flow unsets SDC_FILE before the clock tree step, so post_cts.tcl finds
# the constraints under this name
export SEROM_SDC = $(SEROM_FLOW)/serom_bist.sdc

# Repair at the slow and the fast corner together
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.05

# Floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Clock tree within the fanout limit of 8 from the Liberty
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair timing only once the constraints are read against the tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEROM_FLOW)/post_cts.tcl

# Tracks on the cell grid and the router's layer reserve
export MAKE_TRACKS = $(SEROM_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(SEROM_FLOW)/fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Worst slack of each corner after extraction, for the run script
export POST_FINAL_REPORT_TCL = $(SEROM_FLOW)/corner_slack.tcl
