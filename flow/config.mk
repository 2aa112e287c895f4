export DESIGN_NAME = penrill_seq
export DESIGN_NICKNAME = penrill_seq
export PLATFORM = ihp-sg13g2

# run.sh passes the project root and the run folder
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/penrill_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/penrill_seq.sdc

# kit liberty, slow and fast corners of the 1.08 to 1.32 V core supply
export LIB_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export SLOW_LIB_FILES = $(LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES = $(TYP_LIB_FILES)
export CORNERS = slow fast

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.5
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/tracks.tcl

# the liberty fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# the flow repairs with the SDC derate on, the margin covers extraction after routing
export HOLD_SLACK_MARGIN = 0.1

# routing
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# fillers go in before detailed routing, and never decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(PROJECT_ROOT)/flow/fill.tcl

export NUM_CORES = 2
