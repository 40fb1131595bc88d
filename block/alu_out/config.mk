# ALU output block: flow configuration

BLOCK_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(BLOCK_DIR)../..)

export DESIGN_NAME = alu_out
export DESIGN_NICKNAME = alu_out
export PLATFORM = ihp-sg13g2

# control logic synthesised alone, and the structural top around it
export SYNTH_NETLIST_FILES = $(PROJECT_DIR)/build/block/alu_ctrl.v $(PROJECT_DIR)/build/block/alu_out.v
export SDC_FILE = $(BLOCK_DIR)constraint.sdc

# the library
export ADDITIONAL_LEFS = $(PROJECT_DIR)/build/lef/jms.lef
export ADDITIONAL_GDS = $(wildcard $(PROJECT_DIR)/build/gds/jms_*.gds)
export ADDITIONAL_TYP_LIBS = $(PROJECT_DIR)/lib/jms_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(PROJECT_DIR)/lib/jms_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS = $(PROJECT_DIR)/lib/jms_fast_1p32V_m40C.lib
export CORNERS = typ slow fast

# floorplan on the frame's grid, with the library's taps
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(BLOCK_DIR)tracks.tcl
export TAPCELL_TCL = $(BLOCK_DIR)tapcell.tcl
export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)keep.tcl

# The power ring's via stacks at each row end sit beside Metal3 pins on the
# left and right edges, and the router took 20 more iterations to clear them.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# The kit's decap cells break M1.b beside some neighbours, so only fillers fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1
