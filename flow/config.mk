# ----------------------------------------------------------------------------
# config.mk   ORFS configuration of demkap_ctrl on sg13g2
# ----------------------------------------------------------------------------
# The ORFS Makefile includes this file from its own folder, so paths count
# from this file's place and not from the working folder.

FLOW_DIR     := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT ?= $(abspath $(FLOW_DIR)/..)

# design
export DESIGN_NAME        = demkap_ctrl
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/demkap_ctrl.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Liberty corners
# The stock flow repairs one corner unless both are listed.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
# The platform's core margin of 17.5 um leaves the power ring 1.2 um from
# the die's edge, and a pin beside a ring via stack held detailed routing
# for 19 iterations and 4 minutes. 22.5 um leaves about 6 um.
export CORE_UTILIZATION = 30
export CORE_MARGIN      = 22.5
export PLACE_DENSITY    = 0.60

# timing repair
# Repaired to 0.3 ns of hold, since at 0.1 ns the synchroniser's second
# stage kept only 0.12 ns at the fast corner.
export HOLD_SLACK_MARGIN = 0.3

# clock tree
# Liberty's fanout limit of 8 binds the tree's leaves and its root.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
# The platform's tracks miss the cells' grid, which slows detailed routing.
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# fill
# plain fill only, the platform's list adds decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
