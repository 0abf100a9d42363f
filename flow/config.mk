export DESIGN_NAME     = harvest_ctrl
export DESIGN_NICKNAME = harvest_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/harvest_ctrl.sv
export SDC_FILE      = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.6
export SYNTH_ARGS       = -noabc
export OR_SEED          = 1

# Pins on the left and right edges met the core ring on met3, so pins sit on the top and bottom.
export PLACE_PINS_ARGS  = -exclude left:* -exclude right:*
