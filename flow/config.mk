# tsense_ctrl on ihp-sg13g2 through the stock ORFS Makefile

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
KIT_LIB_DIR := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = tsense_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/tsense_ctrl.sv
export SYNTH_HDL_FRONTEND = slang

# The clock gates become the kit's integrated gate cell
export VERILOG_DEFINES = -D TSENSE_KIT_CELLS
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export TSENSE_SDC = $(SDC_FILE)

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES = $(SLOW_LIB_FILES)
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# The clock ports keep no input buffer. The other ports are buffered as usual.
export PRE_GLOBAL_PLACE_TCL = $(FLOW_DIR)/clock_ports.tcl

# Decap cells are left out of the fill, which keeps detailed routing clean on this kit.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# clock tree
# No clock is declared while the tree is built, so CTS builds none (it warns CTS-0083). clk drives the
# control gate, the synchroniser and the timer's first stage, the control gate the sequencer and the
# gates of the window and hold registers, and each ring clock its gate cell, all directly.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export DETAILED_ROUTE_END_ITERATION = 64
export MAX_REPAIR_TIMING_ITER = 20

# one thread, because the sign-off run shares its cores with the simulations
export NUM_CORES = 1
