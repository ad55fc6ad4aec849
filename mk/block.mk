# Block flow and sign-off (issue 5): an 8-bit adder in ORFS (sky130hd) with
# the ils_hd cells hand-instantiated in its carry chain (flow/ils_adder8).
#   make block         ORFS synth..finish into build/block/orfs (stage times),
#                      then the sign-off of 6_final.gds into build/block/signoff
#                      and reports/block.md
#   make originality   XOR of our cells against same-width kit cells,
#                      reports/originality.md
# Views: lib/ils_hd.lef, lib/ils_hd__tt_025C_1v80.lib, lib/ils_hd.v (override
# with ILS_LEF=..., ILS_LIB=..., ILS_VERILOG=... on the command line).

block: $(BUILD)/gds/ils_hd.gds $(CELLS:%=$(BUILD)/gds/%.gds)
	@checks/block_flow.sh $(BUILD)
	@checks/block_check.sh $(BUILD) all

originality: $(CELLS:%=$(BUILD)/gds/%.gds)
	@checks/originality.sh $(BUILD) $(CELLS)

.PHONY: block originality
