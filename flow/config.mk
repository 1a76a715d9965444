LEAPS_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
LEAPS_ROOT := $(abspath $(LEAPS_FLOW)/..)
KIT_LIB    := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = sar_ctrl
export PLATFORM    = ihp-sg13g2

# the flow's own slang front end reads the SystemVerilog; the kit cells that
# the RTL instantiates stay instances
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(LEAPS_ROOT)/rtl/sar_ctrl.sv
export SDC_FILE      = $(LEAPS_FLOW)/sar_ctrl.sdc
export LEAPS_SDC     = $(LEAPS_FLOW)/sar_ctrl.sdc

# the kit's Liberty; the flow repairs at the slow and the fast corner
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES      = $(TYP_LIB_FILES)

# floorplan: some 30 registers and 21 output buffers
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60
export PRE_FLOORPLAN_TCL = $(LEAPS_FLOW)/pre_floorplan.tcl
export MAKE_TRACKS       = $(LEAPS_FLOW)/make_tracks.tcl
export FASTROUTE_TCL     = $(LEAPS_FLOW)/fastroute.tcl

# the outputs have their kit buffers already; buffer the inputs only
export BUFFER_PORTS_ARGS = -inputs

# clock tree: Liberty's fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing repair after the tree, with the port budgets of the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL      = $(LEAPS_FLOW)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1

# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# detailed router seed, fixed
export OR_SEED = 1
