# ilsynth: `make` builds the library, `make test` runs every check.
# Cells build in parallel (one ilsynth process per cell).
# (the cores: nproc reads OMP_NUM_THREADS as a limit, which tests/run.sh
# sets to 1 for OpenMP programs, so it is asked without it)
MAKEFLAGS += -j$(shell env -u OMP_NUM_THREADS nproc) --no-print-directory
# a recipe that make test may run (make views-build) starts its tool under
# SLOT: it then holds one of make test's job slots (scripts/slot.sh); run
# by hand, SLOT runs the tool at once
SLOT := scripts/slot.sh
BUILD  := build
# The library: every cell declared in cells/cells.tcl, read from it.  The
# lp cells are long-L variants built from their base cell's schematic.
CELLS  := $(shell tclsh scripts/cells_list.tcl)
ifeq ($(strip $(CELLS)),)
$(error no cells: scripts/cells_list.tcl could not read cells/cells.tcl)
endif
SRC    := $(wildcard src/*.tcl) cells/cells.tcl bin/ilsynth

all: $(BUILD)/gds/ils_hd.gds $(BUILD)/orfs/sky130hd_ils_hd.cdl

$(BUILD)/gds/%.gds: $(SRC) $(wildcard cells/*.sch)
	@bin/ilsynth build $* --build $(BUILD) --tag "[$*]"

# the same cells in the order make -j starts them, the costliest build
# first (scripts/cells_list.tcl build), so that the longest build does not
# run alone at the end; the library GDS keeps the manifest order
BUILD_ORDER := $(shell tclsh scripts/cells_list.tcl build)
ifneq ($(sort $(BUILD_ORDER)),$(sort $(CELLS)))
$(error scripts/cells_list.tcl build does not list the library's cells)
endif

$(BUILD)/gds/ils_hd.gds: $(BUILD_ORDER:%=$(BUILD)/gds/%.gds)
	@checks/library_gds.sh $(BUILD) $(CELLS)

# the CDL an ORFS sky130hd design gives its LVS (README, "Using ils_hd in
# an ORFS sky130hd design": CDL_FILE): the platform's, the kit's cells, with
# the committed lib/ils_hd.cdl appended as it is (written each time: naming
# lib/ils_hd.cdl as a prerequisite would have make rebuild it from the
# views, mk/views.mk, which only make views may do)
FLOW_HOME ?= /opt/orfs/flow
$(BUILD)/orfs/sky130hd_ils_hd.cdl: $(FLOW_HOME)/platforms/sky130hd/cdl/sky130hd.cdl FORCE
	@mkdir -p $(@D) && cat $< lib/ils_hd.cdl >$@.tmp && mv $@.tmp $@
FORCE:

# more targets, one file per area (views, simulation, ...)
-include mk/*.mk

test: all
	@bash tests/run.sh $(BUILD) $(CELLS)

clean:
	rm -rf $(BUILD)

.PHONY: all test clean FORCE
