# cobtune sequencer on sky130hd
export DESIGN_NAME = cobtune_fsm
export DESIGN_NICKNAME = cobtune_fsm
export PLATFORM = sky130hd

export VERILOG_FILES = $(COBTUNE_ROOT)/rtl/cobtune_fsm.sv
export SDC_FILE = $(COBTUNE_ROOT)/flow/cobtune_fsm.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc

# Slow and fast corners, each repaired by the flow
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 20
export PLACE_DENSITY = 0.6
