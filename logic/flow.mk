export DESIGN_NAME = cendual_seq
export DESIGN_NICKNAME = cendual_seq
export PLATFORM = ihp-sg13g2

LOGIC_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(LOGIC_DIR)cendual_seq.sv
export SDC_FILE = $(LOGIC_DIR)cendual_seq.sdc

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN
# The power ring needs a core of 100 um or more, far larger than the logic, and its two
# rings take 16.5 um outside the core, so the pins need a wider margin than the default.
export DIE_AREA = 0 0 170 170
export CORE_AREA = 25 25 145 145
export PLACE_DENSITY = 0.40

export MAKE_TRACKS = $(LOGIC_DIR)make_tracks.tcl
export FASTROUTE_TCL = $(LOGIC_DIR)fastroute.tcl

# CLOCK TREE
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# FILL
# Decap cells placed as filler break the routing rules.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Metal fill from the platform's fill.json, so that the block meets the density rules on its own
export USE_FILL = 1
