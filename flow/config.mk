# freq_counter on sky130hd through the stock flow
export DESIGN_NAME = freq_counter
export DESIGN_NICKNAME = freq_counter
export PLATFORM = sky130hd

export PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/freq_counter.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast corners, both repaired
SC_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.5

# a few dozen cells: the die only has to carry two met4 straps
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55
