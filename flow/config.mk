# ORFS configuration of the sequencer macro

CAUDAL_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

export DESIGN_NAME = caudal_seq
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(CAUDAL_ROOT)/rtl/caudal_seq.sv
export SDC_FILE      = $(CAUDAL_ROOT)/flow/constraint.sdc

# The stock Verilog reader stops at the return statements in the functions.
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA = 1

# corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan, core on the site and row grid inside the platform's 17.5 um ring margin
export DIE_AREA      = 0 0 155.52 151.20
export CORE_AREA     = 17.76 18.90 137.76 132.30
export PLACE_DENSITY = 0.6

# Track pitches follow the cell grid (0.48 site, 0.42 row) rather than the platform file.
# ORFS takes tracks only from a Tcl file, so it is written into the run folder.
TRACKS_TCL := $(CAUDAL_ROOT)/build/flow/make_tracks.tcl
define TRACKS_TEXT
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $$layer -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
endef
$(shell mkdir -p $(dir $(TRACKS_TCL)))
$(file > $(TRACKS_TCL),$(TRACKS_TEXT))
export MAKE_TRACKS = $(TRACKS_TCL)

# An empty FASTROUTE_TCL makes the flow use ROUTING_LAYER_ADJUSTMENT.
export FASTROUTE_TCL =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# clock tree, limited by the Liberty fanout of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export HOLD_SLACK_MARGIN = 0.1

# Decap cells are left out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED   = 1
export NUM_CORES := $(shell nproc)
