# ORFS design: ils_vote on sky130hd with the ils_hd library (issues 14, 15):
# the release-2 threshold cells and drives hand-instantiated beside
# synthesised kit logic.  mk/block.mk runs it like every flow/DESIGN.
ILS_ROOT ?= $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
ILS_DIR  := $(ILS_ROOT)/flow/ils_vote
ILS_LEF  ?= $(ILS_ROOT)/lib/ils_hd.lef
ILS_LIB  ?= $(ILS_ROOT)/lib/ils_hd__tt_025C_1v80.lib
ILS_GDS  ?= $(ILS_ROOT)/build/gds/ils_hd.gds

export DESIGN_NAME     = ils_vote
export DESIGN_NICKNAME = ils_vote
export PLATFORM        = sky130hd

export VERILOG_FILES = $(ILS_DIR)/ils_vote.v
export SDC_FILE      = $(ILS_DIR)/constraint.sdc

export ADDITIONAL_LEFS = $(ILS_LEF)
export ADDITIONAL_LIBS = $(ILS_LIB)
export ADDITIONAL_GDS  = $(ILS_GDS)
# LVS: ORFS reads one CDL: the kit's with lib/ils_hd.cdl appended, written
# by checks/block_flow.sh
ILS_CDL  ?= $(ILS_ROOT)/build/block/sky130hd_ils_hd.cdl
override export CDL_FILE = $(ILS_CDL)

# synthesis and the resizer never pick our cells: every ils_hd instance is
# written by hand (instances.txt)
export DONT_USE_CELLS = ils_hd__*
export PRE_FLOORPLAN_TCL = $(ILS_ROOT)/flow/common/hook_pre_floorplan.tcl
export PRE_PDN_TCL       = $(ILS_ROOT)/flow/common/hook_pre_pdn.tcl
export POST_PDN_TCL      = $(ILS_ROOT)/flow/common/hook_post_pdn.tcl
export ILS_PAD_SITES ?= 0

# core 64 um: under ~55 um the platform PDN (met4/met5 straps) fails
export DIE_AREA  = 0 0 84.64 84.32
export CORE_AREA = 10.12 10.88 74.52 73.44
export PLACE_DENSITY = 0.45

export GPL_TIMING_DRIVEN     = 0
export GPL_ROUTABILITY_DRIVEN = 0
export DONT_BUFFER_PORTS     = 1
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_LAST_GASP        = 1
export TNS_END_PERCENT       = 100
export NUM_CORES            ?= 2
