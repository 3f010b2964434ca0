# ==============================================================================
# config.mk    OpenROAD-flow-scripts settings of the controller
# ==============================================================================
ALARS_ROOT     := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
ALARS_FLOW_DIR := $(ALARS_ROOT)/flow/alars_sar_ctrl
CELL_LIB_DIR   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME        = alars_sar_ctrl
export DESIGN_NICKNAME    = alars_sar_ctrl
export PLATFORM           = sky130hd

# ------------------------------------------------------------------------------
# Sources and constraints
# ------------------------------------------------------------------------------
export VERILOG_FILES      = $(ALARS_ROOT)/rtl/alars_sar_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(ALARS_FLOW_DIR)/alars_sar_ctrl.sdc

# The flow unsets SDC_FILE before clock tree synthesis, so the hook reads this name
export ALARS_FLOW_SDC     = $(ALARS_FLOW_DIR)/alars_sar_ctrl.sdc

# The flow takes the SDC's period as picoseconds for ABC, so it is given here
export ABC_CLOCK_PERIOD_IN_PS = 4166667

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# The core supply spans 1.62 to 1.98 V from -40 to 105 C. The cells are slower
# cold than hot at 1.60 V (temperature inversion), and 1.95 V cold is the kit's
# fastest view. 1.98 V has no view of its own, and the 5 % derate covers the step.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(CELL_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(CELL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------
export CORE_UTILIZATION   = 40
export PLACE_DENSITY      = 0.60

# ------------------------------------------------------------------------------
# Timing repair
# ------------------------------------------------------------------------------
# Port budgets follow the built tree, so the flow's own repair after the tree is
# replaced by a hook that reads the SDC again first. Hold is repaired to 100 ps,
# a margin for the bench, which times one corner at a time.
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(ALARS_FLOW_DIR)/post_cts.tcl
