# One cell signed off alone (scripts/cell.sh): built in a folder of its
# own, then its own gates, one line each, in a few minutes.
#   make cell CELL=ils_hd__maj3_1   (into build/cell/CELL)
cell:
	@[ -n "$(CELL)" ] || { echo "make cell: CELL=NAME (a cell of cells/cells.tcl)"; exit 2; }
	@scripts/cell.sh $(CELL) $(BUILD)/cell/$(CELL)

.PHONY: cell
