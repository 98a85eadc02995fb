export PLATFORM    = asap7
export DESIGN_NAME = jasfab_ctrl

JASFAB_ROOT := $(realpath $(dir $(lastword $(MAKEFILE_LIST)))..)

export VERILOG_FILES      = $(sort $(wildcard $(JASFAB_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(JASFAB_ROOT)/flow/jasfab_ctrl.sdc

# abc maps for the first period in the SDC, cnt_clk's, and restructures
# the band counter only when the platform's half-adder map is left out
export ADDER_MAP_FILE =

# synthesis at the slow corner, timing and repair at both
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60

export SETUP_SLACK_MARGIN = 10
export HOLD_SLACK_MARGIN  = 10

export POST_FINAL_REPORT_TCL = $(JASFAB_ROOT)/flow/corners.tcl
