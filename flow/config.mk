# ------------------------------------------------------------------------------
# config.mk: ORFS settings of the test sequencer
# ------------------------------------------------------------------------------

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT  := $(patsubst %/,%,$(dir $(FLOW_DIR)))

# ---- Design --------------------------------------------------------------------
export DESIGN_NAME   = sequencer
export PLATFORM      = ihp-sg13g2
export VERILOG_FILES = $(PROJECT)/rtl/sequencer.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# Every built file goes under build/flow, never into the project or the flow.
export WORK_HOME    ?= $(PROJECT)/build/flow
export NUM_CORES    ?= 2

# ---- Corners -------------------------------------------------------------------
# The stock flow repairs one corner unless both are named.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# ---- Floorplan -----------------------------------------------------------------
# The core ring needs 16.5 um outside the core.
export DIE_AREA      = 0 0 110 110
export CORE_AREA     = 22.5 22.5 87.5 87.5
export PLACE_DENSITY = 0.4

# The platform's tracks miss the cell grid, which triples the routing time.
export MAKE_TRACKS   = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# ---- Clock tree ----------------------------------------------------------------
# Liberty's fanout limit of 8 binds the tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ---- Finish --------------------------------------------------------------------
# Decap cells are left out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
