# ORFS design: ils_vote on sky130hd with the ils_hd library (release 2):
# the release-2 threshold cells, fa_1 and the drives hand-instantiated
# beside synthesised kit logic.  checks/block_flow.sh runs it like every
# flow/DESIGN; the settings every block shares: flow/common/ils.mk.
ILS_ROOT ?= $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
ILS_DIR  := $(ILS_ROOT)/flow/ils_vote

export DESIGN_NAME     = ils_vote
export DESIGN_NICKNAME = ils_vote
export VERILOG_FILES = $(ILS_DIR)/ils_vote.v
export SDC_FILE      = $(ILS_DIR)/constraint.sdc

include $(ILS_ROOT)/flow/common/ils.mk

# the resizer sizes u_wake (instances.txt: "sized") within its own family,
# in repair_design and repair_timing after global route (specification S3.10); the
# pre hook keeps the placement padding of flow/common/hook_pad.tcl
export PRE_GLOBAL_ROUTE_TCL  = $(ILS_DIR)/hook_size_pre.tcl
export POST_GLOBAL_ROUTE_TCL = $(ILS_DIR)/hook_size_post.tcl
# repair_timing sizes to 0.1 ns of slack, not just to 0: the routed wires
# then still leave the wake line's path positive (sized to inv_2 at a 0
# margin, it met by 0.08 ns after route)
export SETUP_SLACK_MARGIN = 0.1
