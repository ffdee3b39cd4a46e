# dolmen_ctrl on asap7
export DOLMEN_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export PLATFORM         = asap7
export DESIGN_NAME      = dolmen_ctrl
export DESIGN_NICKNAME  = dolmen_ctrl
export VERILOG_FILES    = $(DOLMEN_ROOT)/rtl/dolmen_ctrl.sv
export SDC_FILE         = $(DOLMEN_ROOT)/flow/constraints.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
# Synthesis maps at the slow corner; every later step repairs and times both.
export CORNER           = WC
export CORNERS          = slow fast
export SLOW_LIB_FILES   = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES   = $(BC_NLDM_LIB_FILES)

# Floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 1
export PLACE_DENSITY    = 0.55

# Repair
export SETUP_SLACK_MARGIN = 20
export HOLD_SLACK_MARGIN  = 20

# Final report
export POST_FINAL_REPORT_TCL = $(DOLMEN_ROOT)/flow/corners.tcl
