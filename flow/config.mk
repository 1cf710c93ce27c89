# freq_counter on sky130hd through the stock flow
export DESIGN_NAME = freq_counter
export DESIGN_NICKNAME = freq_counter
export PLATFORM = sky130hd

EUPHONY_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
export VERILOG_FILES = $(EUPHONY_ROOT)/rtl/freq_counter.sv
export SDC_FILE = $(EUPHONY_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast corners, both repaired
SC_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.25
export SETUP_SLACK_MARGIN = 0.5

# about 130 cells, so the die is set by utilisation and still carries the met4 and met5 straps
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55
