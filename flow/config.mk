# pledac_digital through the stock ORFS flow on sky130hd

export DESIGN_NAME = pledac_digital
export DESIGN_NICKNAME = pledac_digital
export PLATFORM = sky130hd

export PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))..)
export VERILOG_FILES = $(addprefix $(PROJECT_DIR)/rtl/,pledac_digital.sv pledac_sequencer.sv pledac_sync.sv)
export SDC_FILE = $(PROJECT_DIR)/flow/pledac_digital.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast corners, both repaired
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55
export CORE_MARGIN = 4

# Spacing the cells apart leaves the detailed router fewer met1 shorts to
# clear, which took the run from 294 to 205 CPU seconds at a similar load.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
