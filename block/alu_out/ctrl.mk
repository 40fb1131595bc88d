# ALU output block: control logic, synthesised alone

BLOCK_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = alu_ctrl
export DESIGN_NICKNAME = alu_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(BLOCK_DIR)alu_ctrl.v
export SDC_FILE = $(BLOCK_DIR)constraint.sdc
