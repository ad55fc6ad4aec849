# Blocks (specification S10.3): ORFS designs under flow/ (sky130hd + ils_hd
# cells hand-instantiated), each flow/DESIGN/config.mk a design.
#   make block         for every design: ORFS synth..finish into
#                      build/block/DESIGN/orfs (stage times), then the
#                      sign-off of 6_final.gds into build/block/DESIGN/signoff
#                      and reports/block_DESIGN.md
#   make block-DESIGN  one design
#   make originality   XOR of our cells against same-width kit cells,
#                      reports/originality.md
# Views: lib/ils_hd.lef, lib/ils_hd__tt_025C_1v80.lib, lib/ils_hd.v (override
# with ILS_LEF=..., ILS_LIB=..., ILS_VERILOG=... on the command line).
BLOCKS := $(patsubst flow/%/config.mk,%,$(wildcard flow/*/config.mk))
# make -j$(nproc) runs up to nproc designs at once: each gets nproc over the
# designs run at once as ORFS's NUM_CORES and KLayout's THREADS (their sum
# stays within nproc); one design asked for alone gets every core
NPROC        := $(shell env -u OMP_NUM_THREADS nproc)
BLOCK_ASKED  := $(words $(sort $(filter block-%,$(MAKECMDGOALS)) $(if $(filter block,$(MAKECMDGOALS)),$(BLOCKS:%=block-%))))
BLOCK_AT_ONCE := $(shell n=$(BLOCK_ASKED); p=$(NPROC); [ $$n -lt 1 ] && n=1; [ $$n -gt $$p ] && n=$$p; echo $$n)
BLOCK_CORES  := $(shell echo $$(( $(NPROC) / $(BLOCK_AT_ONCE) )))

block: $(BLOCKS:%=block-%)

block-%: $(BUILD)/gds/ils_hd.gds $(CELLS:%=$(BUILD)/gds/%.gds)
	@NUM_CORES=$(BLOCK_CORES) checks/block_flow.sh $(BUILD) $*
	@THREADS=$(BLOCK_CORES) checks/block_check.sh $(BUILD) all $*

originality: $(CELLS:%=$(BUILD)/gds/%.gds)
	@checks/originality.sh $(BUILD) $(CELLS)

.PHONY: block originality
