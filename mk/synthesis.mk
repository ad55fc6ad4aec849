# Synthesis with ils_hd: Yosys and ABC map the designs of
# tests/cases/synthesis to the kit Liberty alone and to the kit plus
# ils_hd, at every corner lib/ holds an ils_hd Liberty for; every mapping
# is simulated against its RTL in every input state.  Writes
# reports/synthesis.md.  Needs only the committed lib/ views.
#   make synthesis
synthesis:
	@tclsh scripts/synthesis.tcl --out $(BUILD)/synthesis

.PHONY: synthesis
