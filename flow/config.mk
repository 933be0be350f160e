# Decimator in the stock flow

export DESIGN_NAME     = decimator
export DESIGN_NICKNAME = decimator
export PLATFORM        = sky130hd

export PROJECT_ROOT       := $(abspath $(dir $(DESIGN_CONFIG))/..)
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/decimator.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/decimator.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# Repair at the slow and fast corners (the project's ss_cold and ff_hot)
SC_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

export HOLD_SLACK_MARGIN = 0.1
