# ==============================================================================
# config.mk        ORFS settings of the control logic
# ==============================================================================

DUCQ4_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR    := $(abspath $(DUCQ4_FLOW_DIR)/..)
LIB_DIR        := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DUCQ4_FLOW_DIR
export DESIGN_NAME            = ducq4_ctrl
export PLATFORM               = sky130hd

export VERILOG_FILES          = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SYNTH_HDL_FRONTEND     = slang
export SDC_FILE               = $(DUCQ4_FLOW_DIR)/ducq4_ctrl.sdc
export DUCQ4_SDC              = $(SDC_FILE)

# ABC maps to the typical library, about twice as fast as the slow corner,
# so it aims at 6 ns for the 15.61 ns of clk_logic. Left unset, the flow
# would pass the SDC's first period in ns as picoseconds.
export ABC_CLOCK_PERIOD_IN_PS = 6000

# The kit's full-adder cells chain into ripple carries that missed 15.61 ns
# at slow, so ABC builds the counters' adders from gates.
export ADDER_MAP_FILE        :=

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

export CORNERS                = slow fast
export SLOW_LIB_FILES         = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES         = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION       = 40
export PLACE_DENSITY          = 0.60

export PRE_DETAIL_PLACE_TCL   = $(DUCQ4_FLOW_DIR)/padding.tcl
export PRE_CTS_TCL            = $(DUCQ4_FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL   = $(DUCQ4_FLOW_DIR)/padding.tcl

# ------------------------------------------------------------------------------
# Timing repair
# ------------------------------------------------------------------------------

export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(DUCQ4_FLOW_DIR)/post_cts.tcl

# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

# Pin access costs minutes on this build and global routing has already
# stored it, so the detailed router reuses it.
export DETAILED_ROUTE_ARGS    = -droute_end_iter 64 -verbose 1 -no_pin_access

# ------------------------------------------------------------------------------
# Machine
# ------------------------------------------------------------------------------

export NUM_CORES              = 2
