export DESIGN_NAME     = tislew_sar
export DESIGN_NICKNAME = tislew_sar
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_FLOW)/../rtl/tislew_sar.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT_FLOW)/constraint.sdc

export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.60

# both Liberty corners in every repair
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# the clock tree: Liberty's fanout limit of 8 binds its leaves
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid
export MAKE_TRACKS   = $(PROJECT_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_FLOW)/fastroute.tcl
