# ORFS design: ils_csth on sky130hd with the ils_hd library (release 3): the
# paper's current-summing threshold gate, four instances, their bias VGG a
# top-level port brought to each on met2 (flow/ils_csth/about.md).  The
# settings every block shares: flow/common/ils.mk.
ILS_ROOT ?= $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
ILS_DIR  := $(ILS_ROOT)/flow/ils_csth

export DESIGN_NAME     = ils_csth
export DESIGN_NICKNAME = ils_csth
export VERILOG_FILES = $(ILS_DIR)/ils_csth.v
export SDC_FILE      = $(ILS_DIR)/constraint.sdc

# the corner of the ils_hd Liberty this block is built and timed with (read
# by checks/block_flow.sh and checks/block_check.sh): csth3_1 is
# characterised only at 0.6 V (its Liberty's header says why)
ILS_CORNER = tt_025C_0v60
# the kit ships no sky130_fd_sc_hd Liberty below 1.28 V: no kit corner pairs
# with it, and the sign-off times the block through its ils_hd cells alone
# (flow/ils_csth/about.md, "Timing corner")
ILS_KIT_CORNER = none

include $(ILS_ROOT)/flow/common/ils.mk

# the bias net on met2 alone (flow/common/ils_bias.tcl)
export ILS_BIAS_NET = vgg
export PRE_GLOBAL_PLACE_TCL = $(ILS_ROOT)/flow/common/hook_bias_place.tcl
export PRE_DETAIL_ROUTE_TCL = $(ILS_ROOT)/flow/common/hook_bias_route.tcl
