# Correction logic through the stock ORFS flow on sky130hd
export DESIGN_NAME     = betapipe_correct
export DESIGN_NICKNAME = betapipe_correct
export PLATFORM        = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(BETAPIPE_ROOT)/rtl/betapipe_correct.sv
export SDC_FILE           = $(BETAPIPE_ROOT)/flow/constraint.sdc

# slow and fast corners, repaired together
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# The SDC is read again once the tree exists, so input delays count from the real clock arrival.
export SKIP_CTS_REPAIR_TIMING = 1
export BETAPIPE_SDC           = $(BETAPIPE_ROOT)/flow/constraint.sdc
export POST_CTS_TCL           = $(BETAPIPE_ROOT)/flow/post_cts.tcl

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6
