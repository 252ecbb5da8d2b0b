# Trim register on sky130hd, for the stock OpenROAD flow (flow/run.sh)
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = ember_trimreg
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(abspath $(FLOW_DIR)/../rtl/ember_trimreg.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/ember_trimreg.sdc

# Floorplan, about half full once placed
export DIE_AREA      = 0 0 50 50
export CORE_AREA     = 5 5 45 45
export PLACE_DENSITY = 0.5

# Timing corners
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# The flow repairs hold on its own parasitic estimate, so it keeps 0.1 ns in hand for the
# bench, which extracts again at each corner's RC
export HOLD_SLACK_MARGIN = 0.1
