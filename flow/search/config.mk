ifndef PROJECT_ROOT
PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
endif
export PROJECT_ROOT

export DESIGN_NAME = search
export DESIGN_NICKNAME = search
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/search.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/search/constraint.sdc

# CORNERS
# The flow repairs only the corners it is given, so it gets the same slow and
# fast libraries that the report times.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# SYNTHESIS
# The flow reads the period for ABC out of the SDC with sed, which cannot
# follow a Tcl variable, so it is given here (50 us).
export ABC_AREA = 1
export ABC_CLOCK_PERIOD_IN_PS = 50000000

# FLOORPLAN
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.6
