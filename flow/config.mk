# sawxo_trim through OpenROAD-flow-scripts, platform ihp-sg13g2 (flow/run.sh:
# make -C $FLOW_HOME DESIGN_CONFIG=<this file> WORK_HOME=build/flow).
# Paths below are this project's; the flow's own design folder is not used.
SAWXO_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
SAWXO_ROOT := $(abspath $(SAWXO_FLOW)/..)

export DESIGN_NAME     = sawxo_trim
export DESIGN_NICKNAME = sawxo_trim
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(SAWXO_ROOT)/rtl/sawxo_trim.sv
export SDC_FILE      = $(SAWXO_FLOW)/constraint.sdc
# SystemVerilog through Yosys's built-in read_slang
export SYNTH_HDL_FRONTEND = slang

# Repair at both Liberty corners of the platform, not the typical one alone
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# Repair hold to 0.1 ns of slack, so that the 5 % derate of the report
# (constraint.sdc) and the extraction of the routed design keep it positive
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.5

# About 110 flip-flops and 700 gates: a small core, loosely filled
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.6

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid (0.48 um in x, 0.42 um in y, Metal1-Metal5) and a
# routing layer adjustment of 0.3: the platform's tracks miss the grid
export MAKE_TRACKS   = $(SAWXO_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(SAWXO_FLOW)/fastroute.tcl

# The flow's `make lvs` fails as installed and is not run
