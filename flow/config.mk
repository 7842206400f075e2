# cal_fsm through the stock flow on sky130hd
PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME = cal_fsm
export DESIGN_NICKNAME = cal_fsm
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/cal_fsm.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc

# timing corners
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.3
export SETUP_SLACK_MARGIN = 0.5

# Timing is repaired once the tree is built, in post_cts.tcl, with the
# propagated clock.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl
export CAL_FSM_SDC = $(SDC_FILE)
export PROJECT_FLOW_DIR = $(PROJECT_ROOT)/flow
export PRE_DETAIL_PLACE_TCL = $(PROJECT_ROOT)/flow/pad_conb.tcl
export PRE_GLOBAL_ROUTE_TCL = $(PROJECT_ROOT)/flow/pad_conb.tcl

# The tree feeds only 37 flip-flops at 10 MHz, and the default clkbuf_16 cells
# drew more than the flip-flops' own clock energy.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
export TNS_END_PERCENT = 100
