PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = sky130hd

# The flow places and routes the Yosys netlist of `make sequencer`, the one that the
# whole-circuit benches simulate, and runs no synthesis of its own.
export SYNTH_NETLIST_FILES = $(PROJECT_ROOT)/build/sequencer/sequencer.v
export SDC_FILE = $(PROJECT_ROOT)/flow/sequencer.sdc

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# 27 cells in a 50 um core, wide enough for one met4 and one met5 strap of the stock grid
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.4
