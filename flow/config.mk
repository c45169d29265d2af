# Trim controller on sky130hd

export DESIGN_NAME = rx_trim_ctrl
export PLATFORM    = sky130hd

# Project paths
RHOTIK_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
RHOTIK_ROOT     := $(abspath $(RHOTIK_FLOW_DIR)/..)

export VERILOG_FILES      = $(RHOTIK_ROOT)/rtl/rx_trim_ctrl.sv
export SDC_FILE           = $(RHOTIK_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Slow and fast corners
SC_LIB_DIR            = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.55

# Timing repair
export HOLD_SLACK_MARGIN = 0.1

# One thread, fixed router seed
export NUM_CORES = 1
export OR_SEED   = 1
