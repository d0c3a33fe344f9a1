# jontra_ctrl on the kit's stock OpenROAD-flow-scripts, run by flow/run.sh from build/flow
export DESIGN_NAME     = jontra_ctrl
export DESIGN_NICKNAME = jontra_ctrl
export PLATFORM        = ihp-sg13g2

export FLOW_DIR        := $(dir $(lastword $(MAKEFILE_LIST)))
export VERILOG_FILES   = $(FLOW_DIR)../rtl/jontra_ctrl.sv
export SDC_FILE        = $(FLOW_DIR)jontra_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

STDCELL_LIB     = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES  = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# the power ring needs a core of about 100 um
export DIE_AREA        = 0 0 150 150
export CORE_AREA       = 25 25 125 125
export PLACE_DENSITY   = 0.35

# Liberty's fanout limit of 8 binds the tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# capclk, therm and sar come from the sequencer beside the block; a port buffer on them
# would spend 0.13 ns of the capture margin at the slow corner
export BUFFER_PORTS_ARGS = -outputs

export MAKE_TRACKS     = $(FLOW_DIR)make_tracks.tcl
export FASTROUTE_TCL   = $(FLOW_DIR)fastroute.tcl

# decap cells break Metal1 spacing
export FILL_CELLS      = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL        = 1
export OR_SEED         = 1
