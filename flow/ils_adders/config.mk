# ORFS design: ils_adders on sky130hd with the ils_hd library (specification S13.1):
# the paper's 8-bit ripple-carry and carry-lookahead adders side by side,
# every cell hand-instantiated (flow/ils_adders/about.md).
# checks/block_flow.sh runs it like every flow/DESIGN; the settings every
# block shares: flow/common/ils.mk.
ILS_ROOT ?= $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
ILS_DIR  := $(ILS_ROOT)/flow/ils_adders

export DESIGN_NAME     = ils_adders
export DESIGN_NICKNAME = ils_adders
export VERILOG_FILES = $(ILS_DIR)/ils_adders.v
export SDC_FILE      = $(ILS_DIR)/constraint.sdc

include $(ILS_ROOT)/flow/common/ils.mk
