# ORFS design: ils_tally on sky130hd, the user's path: plain RTL, and the
# ils_hd lines of the README ("Using ils_hd in an ORFS sky130hd design") as
# they stand, nothing else of ils_hd: no flow/common/ils.mk, no
# DONT_USE_CELLS on the library, no dont_touch, no hand-written instance.
# Yosys and ABC choose among the kit's cells and ours; the adders go through
# the README's adder map (lib/ils_hd_adders.v).  checks/block_flow.sh copies
# the README's lines into BUILD/block/ils_tally/readme.mk (ILS_README_MK)
# before the flow; a README whose lines stop working fails this block.
ILS_ROOT ?= $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
ILS_DIR  := $(ILS_ROOT)/flow/ils_tally

export DESIGN_NAME     = ils_tally
export DESIGN_NICKNAME = ils_tally
export PLATFORM        = sky130hd
export VERILOG_FILES = $(ILS_DIR)/ils_tally.v
export SDC_FILE      = $(ILS_DIR)/constraint.sdc

# the sign-off corner (checks/block_check.sh, flow/spec.tcl): the Liberty
# the README's lines give ORFS, and the kit's of the same corner
ILS_CORNER     = tt_025C_1v80
ILS_KIT_CORNER = tt_025C_1v80

# the README's lines, with ILS_HD this repository
ILS_HD := $(ILS_ROOT)
include $(ILS_README_MK)

# the block, as every block here: a small die, a simple flow, nothing drawn
# at random (of ORFS's steps only the detailed router can shuffle, and
# only when OR_SEED is set)
export DIE_AREA  = 0 0 84.64 84.32
export CORE_AREA = 10.12 10.88 74.52 73.44
export PLACE_DENSITY = 0.45
export GPL_TIMING_DRIVEN      = 0
export GPL_ROUTABILITY_DRIVEN = 0
export NUM_CORES ?= 2
override export OR_SEED =
