# ORFS design configuration of the DLL's logic on sky130hd.
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)
HD_LIB   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export PLATFORM        = sky130hd
export DESIGN_NAME     = dll_logic
export DESIGN_NICKNAME = dll_logic

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(RTL_DIR)/dll_logic.sv $(RTL_DIR)/dll_seq.sv \
                       $(RTL_DIR)/dll_sync2.sv $(RTL_DIR)/dll_reset_sync.sv
export SDC_FILE      = $(FLOW_DIR)/dll_logic.sdc

# ABC maps against the typical view, about twice as fast as the slow one the flow closes at.
# A target of a third of the 8 ns period (in ps) keeps it mapping for speed.
export ABC_CLOCK_PERIOD_IN_PS = 2700

# Repair and sign off at both ends of the supply and temperature range. The kit has no
# 1.71 V or 1.89 V view, so the next one outside the range is taken at each end.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Padding spreads the sequencer's gates in the core's middle, where the detailed router's met1
# shorts gathered. One run without it never finished routing.
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.55
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# repair margins above the few tens of ps between the flow's last slack and the final report's
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.2
