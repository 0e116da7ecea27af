# kerfrac control logic on ASAP7

# Locate the checkout from this file, so that a copy of the checkout runs its own RTL
ifeq ($(KERFRAC_HOME),)
  export KERFRAC_HOME := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
endif

export PLATFORM = asap7
export DESIGN_NAME = kerfrac_logic
export DESIGN_NICKNAME = kerfrac_logic

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(KERFRAC_HOME)/rtl/*.sv))
export SDC_FILE = $(KERFRAC_HOME)/flow/constraint.sdc

# Synthesise at the slow corner, repair and report at both
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# Write each corner's worst slack after global routing and after the final extraction
export POST_GLOBAL_ROUTE_TCL = $(KERFRAC_HOME)/flow/grt_slack.tcl
export POST_FINAL_REPORT_TCL = $(KERFRAC_HOME)/flow/final_slack.tcl

# Leave out the flow's own stage reports, which no figure reads
export SKIP_REPORT_METRICS = 1

# Repair hold past zero, so that routing and extraction keep it positive
export HOLD_SLACK_MARGIN = 25

# Floorplan
# Synthesis gives about 4700 cells of 580 um2. A 46 um square core is filled to about
# 30 percent, and the placer spreads the cells to 45 percent. Detailed routing takes
# four iterations here, and took four to six with a 40 um core at 60 percent.
export DIE_AREA = 0 0 50 50
export CORE_AREA = 2 2 48 48
export PLACE_DENSITY = 0.45

# Keep a site free on each side of every cell
# Pin access then takes each cell alone. With abutting cells it worked through 3657
# groups of neighbours, about 100 s of CPU in global and again in detailed routing.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
