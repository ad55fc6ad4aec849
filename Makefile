# ilsynth: `make` builds the library, `make test` runs every check.
# Cells build in parallel (one ilsynth process per cell).
MAKEFLAGS += -j$(shell nproc) --no-print-directory
BUILD  := build
# The library: every cell declared in cells/cells.tcl.  The lp cells are
# long-L variants built from their base cell's schematic.
CELLS  := ils_hd__inv_1 ils_hd__inv_2 ils_hd__buf_1 ils_hd__maj3_1 \
          ils_hd__maji3_1 ils_hd__tw211_1 \
          ils_hd__maj3lp_1 ils_hd__maji3lp_1 ils_hd__tw211lp_1
SRC    := $(wildcard src/*.tcl) cells/cells.tcl bin/ilsynth

all: $(BUILD)/gds/ils_hd.gds

$(BUILD)/gds/%.gds: $(SRC) $(wildcard cells/*.sch)
	@bin/ilsynth build $* --build $(BUILD) --tag "[$*]"

$(BUILD)/gds/ils_hd.gds: $(CELLS:%=$(BUILD)/gds/%.gds)
	@checks/library_gds.sh $(BUILD) $(CELLS)

# more targets, one file per area (views, simulation, ...)
-include mk/*.mk

test: all
	@bash tests/run.sh $(BUILD) $(CELLS)

clean:
	rm -rf $(BUILD)

.PHONY: all test clean
