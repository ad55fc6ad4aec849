# ORFS design: ils_adder8 on sky130hd with the ils_hd library (issue 5).
#   make -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=flow/ils_adder8/config.mk \
#        WORK_HOME=build/block ILS_ROOT=$(PWD)
# (mk/block.mk does this; results, logs, objects, reports go to WORK_HOME)
ILS_ROOT ?= $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
ILS_DIR  := $(ILS_ROOT)/flow/ils_adder8
# the library views; mk/block.mk may point them elsewhere
ILS_LEF  ?= $(ILS_ROOT)/lib/ils_hd.lef
ILS_LIB  ?= $(ILS_ROOT)/lib/ils_hd__tt_025C_1v80.lib
ILS_GDS  ?= $(ILS_ROOT)/build/gds/ils_hd.gds

export DESIGN_NAME     = ils_adder8
export DESIGN_NICKNAME = ils_adder8
export PLATFORM        = sky130hd

export VERILOG_FILES = $(ILS_DIR)/ils_adder8.v
export SDC_FILE      = $(ILS_DIR)/constraint.sdc

export ADDITIONAL_LEFS = $(ILS_LEF)
export ADDITIONAL_LIBS = $(ILS_LIB)
export ADDITIONAL_GDS  = $(ILS_GDS)
# LVS: ORFS reads one CDL: the kit's with lib/ils_hd.cdl appended, written
# by checks/block_flow.sh (the platform's config.mk is read after this one
# and would overwrite a plain setting)
ILS_CDL  ?= $(ILS_ROOT)/build/block/sky130hd_ils_hd.cdl
override export CDL_FILE = $(ILS_CDL)

# never let synthesis or the resizer pick our cells: every ils_hd instance
# is written by hand (instances.txt)
export DONT_USE_CELLS = ils_hd__inv_1 ils_hd__inv_2 ils_hd__buf_1 \
    ils_hd__maj3_1 ils_hd__maji3_1 ils_hd__tw211_1 \
    ils_hd__maj3lp_1 ils_hd__maji3lp_1 ils_hd__tw211lp_1 \
    ils_hd__ha_1 ils_hd__tiehi_1 ils_hd__tielo_1
# ... nor touch them: dont_touch in the database from floorplan on, but
# cleared for the PDN stage, whose global_connect skips dont_touch cells
export PRE_FLOORPLAN_TCL = $(ILS_ROOT)/flow/common/hook_pre_floorplan.tcl
export PRE_PDN_TCL       = $(ILS_ROOT)/flow/common/hook_pre_pdn.tcl
export POST_PDN_TCL      = $(ILS_ROOT)/flow/common/hook_post_pdn.tcl
# repair_design may buffer the weak lp output c5_n in front of u_nc5 (only)
export PRE_RESIZE_TCL    = $(ILS_DIR)/hook_pre_resize.tcl
export POST_RESIZE_TCL   = $(ILS_DIR)/hook_post_resize.tcl
# ILS_PAD_SITES empty sites each side of our cells (0: none). It worked around
# an npc.2 fault at the cells' left edge, since fixed in the generator
export ILS_PAD_SITES ?= 0
export PRE_GLOBAL_PLACE_TCL            = $(ILS_ROOT)/flow/common/hook_pad.tcl
export PRE_DETAIL_PLACE_TCL            = $(ILS_ROOT)/flow/common/hook_pad.tcl
export PRE_CTS_TCL                     = $(ILS_ROOT)/flow/common/hook_pad.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(ILS_ROOT)/flow/common/hook_pad.tcl
export PRE_GLOBAL_ROUTE_TCL            = $(ILS_ROOT)/flow/common/hook_pad.tcl

# the kit's adder map would make full adders of the sum logic
export ADDER_MAP_FILE :=

# core 64 um: under ~55 um the platform PDN (met4/met5 straps) fails
export DIE_AREA  = 0 0 84.64 84.32
export CORE_AREA = 10.12 10.88 74.52 73.44
export PLACE_DENSITY = 0.45

# small combinational block: keep the flow simple and keep our buffers
export GPL_TIMING_DRIVEN     = 0
export GPL_ROUTABILITY_DRIVEN = 0
export DONT_BUFFER_PORTS     = 1
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_LAST_GASP        = 1
export TNS_END_PERCENT       = 100
export NUM_CORES            ?= 2
