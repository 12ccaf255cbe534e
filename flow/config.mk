# Akeril controller on sky130hd

export DESIGN_NAME = akeril_ctrl
export PLATFORM = sky130hd

AKERIL_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(AKERIL_FLOW)/../rtl/akeril_ctrl.sv
export SDC_FILE = $(AKERIL_FLOW)/akeril_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair at both corners, with the Liberty that the bench times
AKERIL_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(AKERIL_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(AKERIL_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55
export OR_SEED = 1
