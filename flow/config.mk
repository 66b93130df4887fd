# ---------------------------------------------------------------------------
# config.mk  stock-flow set-up of the trim controller
# ---------------------------------------------------------------------------
export DESIGN_NAME     = surslice_cal
export DESIGN_NICKNAME = surslice_cal
export PLATFORM        = sky130hd

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

# ===========================================================================
# Sources
# ===========================================================================
# Yosys' own Verilog reader stops on the return statements of the RTL's
# functions, so the built-in slang front end reads it.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(abspath $(FLOW_DIR)/../rtl/surslice_cal.sv)
export VERILOG_DEFINES    = -D SURSLICE_CELLS
export SDC_FILE           = $(FLOW_DIR)constraint.sdc

# ===========================================================================
# Corners
# ===========================================================================
# The Liberty nearest the project's ss (1.62 V, -40 C) and ff (1.98 V, 85 C).
LIB_DIR                   = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ===========================================================================
# Floorplan and placement
# ===========================================================================
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.6
export TNS_END_PERCENT  = 100
