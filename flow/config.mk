# crabgap_seq on ihp-sg13g2; CRABGAP_ROOT is given by flow/crabgap_seq.tcl
export DESIGN_NAME     = crabgap_seq
export DESIGN_NICKNAME = crabgap_seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(CRABGAP_ROOT)/rtl/crabgap_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(CRABGAP_ROOT)/flow/crabgap_seq.sdc
export CRABGAP_SDC        = $(CRABGAP_ROOT)/flow/crabgap_seq.sdc

# Repair at both corners
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION  = 15
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY     = 0.4

# The Liberty fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export POST_CTS_TCL     = $(CRABGAP_ROOT)/flow/post_cts.tcl

# Routing
export MAKE_TRACKS   = $(CRABGAP_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(CRABGAP_ROOT)/flow/fastroute.tcl

# Decap cells are left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
