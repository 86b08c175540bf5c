# ORFS configuration of the enable sequencer in ihp-sg13g2
SEQUENCER_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SEQUENCER_ROOT := $(abspath $(SEQUENCER_FLOW)/..)
SEQUENCER_LIB_DIR := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = emedac_sequencer
export DESIGN_NICKNAME = emedac_sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SEQUENCER_ROOT)/rtl/emedac_sequencer.sv
export SDC_FILE = $(SEQUENCER_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The 40 ns period leaves room, so ABC maps for area
export ABC_AREA = 1

# Repair at both corners that the routed design is timed at
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SEQUENCER_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(SEQUENCER_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(SEQUENCER_FLOW)/make_tracks.tcl

# The Liberty fanout limit of 8 binds the clock tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
export FASTROUTE_TCL = $(SEQUENCER_FLOW)/fastroute.tcl

# No decap cells among the fillers, which go in after detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
