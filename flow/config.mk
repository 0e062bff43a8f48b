export PLATFORM          = asap7
export DESIGN_NAME       = phorvel_ctrl
export DESIGN_NICKNAME   = phorvel

export VERILOG_FILES     = $(sort $(wildcard $(PHORVEL_ROOT)/rtl/*.sv))
export SDC_FILE          = $(PHORVEL_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNER            = WC
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES    = $(BC_NLDM_LIB_FILES)

# FLOORPLAN
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60

# REPAIR
export HOLD_SLACK_MARGIN = 20

export POST_FLOORPLAN_TCL = $(PHORVEL_ROOT)/flow/floorplan_checks.tcl
export POST_FINAL_REPORT_TCL = $(PHORVEL_ROOT)/flow/final_checks.tcl
