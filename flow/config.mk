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

# synthesis for area: the logic has hundreds of ns to spare at 1.2 MHz, and
# the speed script's buffers and larger gates only add cells to route
export ABC_AREA = 1

# the kit's Liberty; the flow repairs at the slow and the fast corner
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES      = $(TYP_LIB_FILES)

# floorplan: some 1,600 cells after synthesis, 130 of them registers, and
# 19,500 um2 of cell area. A site of padding either side of every cell leaves
# the router room at the pins; without it the detailed router took twice as
# long on this logic
export CORE_UTILIZATION = 45
export PLACE_DENSITY    = 0.60
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export PRE_FLOORPLAN_TCL = $(LEAPS_FLOW)/pre_floorplan.tcl
export MAKE_TRACKS       = $(LEAPS_FLOW)/make_tracks.tcl
export FASTROUTE_TCL     = $(LEAPS_FLOW)/fastroute.tcl

# the outputs have their kit buffers already; buffer the inputs only
export BUFFER_PORTS_ARGS = -inputs

# clock tree: Liberty's fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing repair after the tree, with the port budgets of the built tree
export PRE_CTS_TCL       = $(LEAPS_FLOW)/pre_cts.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL      = $(LEAPS_FLOW)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1

# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# detailed router seed, fixed
export OR_SEED = 1
