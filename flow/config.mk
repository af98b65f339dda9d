# ORFS set-up of the test sequencer, sky130hd, 50 MHz; flow/run.sh drives it
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = ormtia_seq
export DESIGN_NICKNAME = ormtia_seq
export PLATFORM        = sky130hd

# SYSTEMVERILOG THROUGH YOSYS'S BUILT-IN SLANG
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/ormtia_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# TIMING CORNERS: supply 1.71-1.89 V, -40 to 85 C, bracketed by the library's corners
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.2

# FLOORPLAN: 110 cells after synthesis, 24 pins; die 67 um square
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.55

# REPEATABLE ROUTING
export OR_SEED = 1

# NO METAL FILL: the stock flow streams it to wrong layers
export USE_FILL = 0
