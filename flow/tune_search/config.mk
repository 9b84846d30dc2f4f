export DESIGN_NAME = tune_search
export PLATFORM = sky130hd

DESIGN_FOLDER := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(DESIGN_FOLDER)/../..)

# SOURCES
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/tune_search.sv
export SDC_FILE = $(DESIGN_FOLDER)/constraint.sdc
export ABC_AREA = 1

# CORNERS
CELL_LIBRARY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIBRARY)/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES = $(CELL_LIBRARY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION = 40
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.6

# TIMING REPAIR
# The port delays follow the built tree, so the stock repair after the tree
# is replaced by post_cts.tcl, which reads the SDC again first. SDC_FILE is
# unset by then, hence the second name.
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_FOLDER)/post_cts.tcl
export TUNE_SEARCH_SDC = $(SDC_FILE)
