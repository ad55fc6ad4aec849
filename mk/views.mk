# Views (issue 4): LEF and NLDM Liberty of the library.
#   make views        lib/ils_hd.lef and lib/ils_hd__<corner>.lib (3 corners),
#                     copied from BUILD/views after regenerating them there
#   make views-build  BUILD/views/ils_hd.lef and BUILD/views/ils_hd__<corner>.lib
# Liberty: one ngspice session per corner for every cell, corners in
# parallel (make -j); netlists: BUILD/rc (R+C, checks/extract_rc.sh) when
# that script exists, else C-only Magic extraction into BUILD/views/net.
VIEWS_CORNERS := tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95
VIEWS_DIR     := $(BUILD)/views
VIEWS_NETDIR  := $(if $(wildcard checks/extract_rc.sh),$(BUILD)/rc,$(VIEWS_DIR)/net)
VIEWS_NETS    := $(CELLS:%=$(VIEWS_NETDIR)/%.spice)
VIEWS_CELLGDS := $(CELLS:%=$(BUILD)/gds/%.gds)
VIEWS_LIBSRC  := $(wildcard scripts/liberty/*.tcl) cells/cells.tcl src/function.tcl
VIEWS_BUILT   := $(VIEWS_DIR)/ils_hd.lef $(VIEWS_CORNERS:%=$(VIEWS_DIR)/ils_hd__%.lib)

$(VIEWS_DIR)/ils_hd.lef: $(VIEWS_CELLGDS) scripts/lef.tcl
	@tclsh scripts/lef.tcl $@ $(BUILD)/mag $(CELLS)

# A corner's log keeps the time per cell (TIME lines) for the report.
# A cell whose devices the kit's models reject at a corner is an error.
$(VIEWS_DIR)/ils_hd__%.lib: $(VIEWS_NETS) $(VIEWS_CELLGDS) $(VIEWS_LIBSRC)
	@mkdir -p $(VIEWS_DIR)
	@tclsh scripts/liberty/characterise.tcl --corner $* --netdir $(VIEWS_NETDIR) \
	    --magdir $(BUILD)/mag --work $(VIEWS_DIR)/work --out $@ \
	    $(CELLS) > $(VIEWS_DIR)/$*.log 2>&1; rc=$$?; \
	  grep -E '^(LIB|characterise)' $(VIEWS_DIR)/$*.log; exit $$rc

# C-only fallback netlists (no checks/extract_rc.sh)
$(VIEWS_DIR)/net/%.spice: $(BUILD)/gds/%.gds checks/views_extract.sh checks/views_extract.tcl
	@checks/views_extract.sh $(BUILD) $* $(VIEWS_DIR)/net

# R+C netlists, when no other mk file makes them
ifeq ($(wildcard mk/sim.mk),)
$(BUILD)/rc/%.spice: $(BUILD)/gds/%.gds checks/extract_rc.sh checks/extract_rc.tcl
	@checks/extract_rc.sh $(BUILD) $*
endif

lib/ils_hd.lef: $(VIEWS_DIR)/ils_hd.lef
	@cp $< $@ && echo "views: $@"
lib/ils_hd__%.lib: $(VIEWS_DIR)/ils_hd__%.lib
	@cp $< $@ && echo "views: $@"

views-build: $(VIEWS_BUILT)
views: lib/ils_hd.lef $(VIEWS_CORNERS:%=lib/ils_hd__%.lib)

.PHONY: views views-build
