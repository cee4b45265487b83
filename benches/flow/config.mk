# saawta_ctrl on sky130hd

FLOW_CONFIG_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
SAAWTA_ROOT := $(abspath $(FLOW_CONFIG_DIR)/../..)
SKY130HD_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = saawta_ctrl
export DESIGN_NICKNAME = saawta_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(SAAWTA_ROOT)/rtl/saawta_ctrl.sv
export SDC_FILE = $(FLOW_CONFIG_DIR)/saawta_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair at the slow and the fast corner. Both views are the ones at -40 C,
# because at 1.60 V the ss cells are slower cold than hot, and hold is
# tighter with the cold ff cells.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.25
export SETUP_SLACK_MARGIN = 0.5

# Repair after the tree against port budgets taken from it. SDC_FILE is unset
# by then, so the hook finds the constraints under a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_CONFIG_DIR)/post_cts.tcl
export SAAWTA_CTRL_SDC = $(SDC_FILE)

# Buffer the ports with buf_2, which repair can size up. The flow's own
# choice is a delay buffer, slow at the ss corner on the live code path.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.5
