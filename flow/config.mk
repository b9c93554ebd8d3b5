# -----------------------------------------------------------------------------
# config.mk  ORFS settings for the controller on sky130hd
# -----------------------------------------------------------------------------

# OCAVO_ROOT and OCAVO_LIB come from flow/run.sh

# -----------------------------------------------------------------------------
# Design
# -----------------------------------------------------------------------------

export DESIGN_NAME        = controller
export DESIGN_NICKNAME    = ocavo_controller
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(OCAVO_ROOT)/rtl/prbs.sv \
                            $(OCAVO_ROOT)/rtl/sequencer.sv \
                            $(OCAVO_ROOT)/rtl/trim_search.sv \
                            $(OCAVO_ROOT)/rtl/controller.sv
export SYNTH_HDL_FRONTEND = slang

# The platform's adder map turns every adder into a chain of the kit's full
# and half adder cells, whose carry takes about 0.75 ns a bit at the slow
# corner. Without it, abc builds the adders from plain gates.
export ADDER_MAP_FILE     =
export SDC_FILE           = $(OCAVO_ROOT)/flow/controller.sdc

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(OCAVO_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(OCAVO_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# -----------------------------------------------------------------------------
# Floorplan and placement
# -----------------------------------------------------------------------------

export CORE_UTILIZATION   = 35
export PLACE_DENSITY      = 0.55

# -----------------------------------------------------------------------------
# Timing repair
# -----------------------------------------------------------------------------

# The stock repair after the tree still sees port delays against the ideal
# clock, so it is skipped and post_cts.tcl repairs with the budgets re-read.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(OCAVO_ROOT)/flow/post_cts.tcl
export CONTROLLER_SDC     = $(OCAVO_ROOT)/flow/controller.sdc

export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1

# -----------------------------------------------------------------------------
# Routing
# -----------------------------------------------------------------------------

export OR_SEED            = 7
