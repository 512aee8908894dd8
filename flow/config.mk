# avelo_ctrl through the kit's stock OpenROAD flow; paths count from the project's root
export DESIGN_NAME     = avelo_ctrl
export DESIGN_NICKNAME = avelo_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = rtl/avelo_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = flow/constraint.sdc

# timed and repaired at both Liberty corners
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# the power ring wants a core of 100 um
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120

# Liberty's fanout limit of 8 binds the clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# worst slack at each corner, for flow/ctrl_flow.sh
export POST_FINAL_REPORT_TCL = flow/corner_slack.tcl
