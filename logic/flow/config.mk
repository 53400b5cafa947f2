# gayvar_trim on sky130_fd_sc_hd, stock flow
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = gayvar_trim
export DESIGN_NICKNAME = gayvar_trim
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../gayvar_trim.sv
export SDC_FILE = $(FLOW_DIR)/gayvar_trim.sdc
export SYNTH_HDL_FRONTEND = slang

# slow at 1.4 V and -40 C is slower than at 100 C, and fast at 1.95 V and -40 C is the fastest
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v40.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55

# a share of the machine, beside the analog benches
export NUM_CORES = 2
