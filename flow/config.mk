GEMBAR_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
GEMBAR_ROOT := $(abspath $(GEMBAR_FLOW)/..)

export PLATFORM    = ihp-sg13g2
export DESIGN_NAME = gembar_sar

# SystemVerilog through Yosys's slang frontend
export VERILOG_FILES      = $(GEMBAR_ROOT)/rtl/gembar_sar.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(GEMBAR_FLOW)/constraint.sdc

# repair at both Liberty corners, the typical one stays the default view
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN = 0.1

# a core of 210 sites by 27 rows on the site grid, inset for the TopMetal power ring
export DIE_AREA      = 0 0 141.12 147.42
export CORE_AREA     = 20.16 22.68 120.96 124.74
export PLACE_DENSITY = 0.60

# routing tracks and layer adjustment
export MAKE_TRACKS   = $(GEMBAR_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(GEMBAR_FLOW)/fastroute.tcl

# clock tree: Liberty's fanout limit of 8 binds the leaves, and the root needs buffers
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# fillers only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# final DRC, antenna and corner slack reports
export PRE_FINAL_REPORT_TCL  = $(GEMBAR_FLOW)/final_layout.tcl
export POST_FINAL_REPORT_TCL = $(GEMBAR_FLOW)/final_timing.tcl

# fixed seed, two cores
export NUM_CORES = 2
export OR_SEED   = 7
