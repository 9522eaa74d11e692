export DESIGN_NAME = dp_ctrl
export PLATFORM    = sky130hd

FLOW_SOURCE := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

export VERILOG_FILES      = $(FLOW_SOURCE)/../rtl/dp_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_SOURCE)/dp_ctrl.sdc

# the platform's half-adder map makes the count and the fill counter slow ripples at the slow corner
export ADDER_MAP_FILE :=

# corners
# The kit has no Liberty at the specification's -20 C. At 1.60 V the -40 C file is the slower of the two ss ones
# (temperature inversion), and at 1.95 V the -40 C file is the faster of the two ff ones.
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION = 35
export CORE_MARGIN      = 2

# repair
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1
export TNS_END_PERCENT    = 100

export OR_SEED   = 1
export NUM_CORES ?= 2
