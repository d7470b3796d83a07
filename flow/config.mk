PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# flow/run.py names the design and its floorplan on the command line.
export DESIGN_NAME = $(DESIGN)
export DESIGN_NICKNAME = $(DESIGN)
export PLATFORM = sky130hd

# The flow places and routes the Yosys netlist of the project's Makefile and runs no
# synthesis of its own.
export SYNTH_NETLIST_FILES = $(PROJECT_ROOT)/build/$(DESIGN)/$(DESIGN).v
export SDC_FILE = $(PROJECT_ROOT)/flow/$(DESIGN).sdc

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# PORT BUFFERS
# The flow's own choice was the delay cell clkdlybuf4s15_1, whose slow edges cost power and
# slowed the whole-circuit transistor runs by about a tenth.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# FLOORPLAN
export DIE_AREA CORE_AREA CORE_UTILIZATION PLACE_DENSITY
