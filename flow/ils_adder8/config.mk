# ORFS design: ils_adder8 on sky130hd with the ils_hd library.
#   make -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=flow/ils_adder8/config.mk \
#        WORK_HOME=build/block/ils_adder8/orfs ILS_ROOT=$(PWD)
# (checks/block_flow.sh does this; results, logs, objects, reports go to
# WORK_HOME).  The settings every block shares: flow/common/ils.mk.
ILS_ROOT ?= $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
ILS_DIR  := $(ILS_ROOT)/flow/ils_adder8

export DESIGN_NAME     = ils_adder8
export DESIGN_NICKNAME = ils_adder8
export VERILOG_FILES = $(ILS_DIR)/ils_adder8.v
export SDC_FILE      = $(ILS_DIR)/constraint.sdc

include $(ILS_ROOT)/flow/common/ils.mk

# repair_design may buffer the weak lp output c5_n in front of u_nc5 (only)
export PRE_RESIZE_TCL    = $(ILS_DIR)/hook_pre_resize.tcl
export POST_RESIZE_TCL   = $(ILS_DIR)/hook_post_resize.tcl
# the kit's adder map would make full adders of the sum logic
export ADDER_MAP_FILE :=
