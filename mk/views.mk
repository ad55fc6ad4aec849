# Views (specification S8): LEF and NLDM Liberty of the library; CDL.
#   make views        lib/ils_hd.lef, lib/ils_hd__<corner>.lib (5 corners) and
#                     lib/ils_hd.cdl, copied from BUILD/views after
#                     regenerating them there
#   make views-build  BUILD/views/ils_hd.lef and BUILD/views/ils_hd__<corner>.lib
# Liberty: one ngspice session per corner for every cell (CHAR_SESSIONS=N:
# N sessions at once, the cells dealt over them), corners in parallel
# (make -j; under make test each corner holds a job slot, Makefile's SLOT);
# netlists: BUILD/rc (R+C, checks/extract_rc.sh, the
# rule in mk/sim.mk).
# the three nominal corners, and two at 0.6 V (specification S7.1: the always-on
# domain's supply; their own slew index, every table point its own
# transient: scripts/liberty/sim.tcl)
VIEWS_CORNERS := tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95 tt_025C_0v60 ss_n40C_0v60
# ngspice sessions per corner, the cells dealt over them and run at once
CHAR_SESSIONS ?= 1
VIEWS_DIR     := $(BUILD)/views
VIEWS_NETDIR  := $(BUILD)/rc
VIEWS_NETS    := $(CELLS:%=$(VIEWS_NETDIR)/%.spice)
VIEWS_CELLGDS := $(CELLS:%=$(BUILD)/gds/%.gds)
VIEWS_LIBSRC  := $(wildcard scripts/liberty/*.tcl) cells/cells.tcl src/function.tcl
VIEWS_BUILT   := $(VIEWS_DIR)/ils_hd.lef $(VIEWS_CORNERS:%=$(VIEWS_DIR)/ils_hd__%.lib) $(VIEWS_DIR)/ils_hd.cdl

$(VIEWS_DIR)/ils_hd.lef: $(VIEWS_CELLGDS) scripts/lef.tcl
	@$(SLOT) tclsh scripts/lef.tcl $@ $(BUILD)/mag $(CELLS)

# the cells' schematic netlists (BUILD/netlist, written with the GDS) in the
# kit's CDL conventions
$(VIEWS_DIR)/ils_hd.cdl: $(VIEWS_CELLGDS) scripts/cdl.tcl scripts/sim/common.tcl cells/cells.tcl src/function.tcl
	@mkdir -p $(VIEWS_DIR)
	@$(SLOT) tclsh scripts/cdl.tcl $(BUILD) $@ $(CELLS)

# A corner's log keeps the time per cell (TIME lines) for the report.
# A cell whose devices the kit's models reject at a corner is an error.
$(VIEWS_DIR)/ils_hd__%.lib: $(VIEWS_NETS) $(VIEWS_CELLGDS) $(VIEWS_LIBSRC)
	@mkdir -p $(VIEWS_DIR)
	@$(SLOT) tclsh scripts/liberty/characterise.tcl --corner $* --netdir $(VIEWS_NETDIR) \
	    --magdir $(BUILD)/mag --work $(VIEWS_DIR)/work --out $@ --sessions $(CHAR_SESSIONS) \
	    $(CELLS) > $(VIEWS_DIR)/$*.log 2>&1; rc=$$?; \
	  grep -E '^(LIB|characterise)' $(VIEWS_DIR)/$*.log; exit $$rc

lib/ils_hd.lef: $(VIEWS_DIR)/ils_hd.lef
	@cp $< $@ && echo "views: $@"
lib/ils_hd.cdl: $(VIEWS_DIR)/ils_hd.cdl
	@cp $< $@ && echo "views: $@"
lib/ils_hd__%.lib: $(VIEWS_DIR)/ils_hd__%.lib
	@cp $< $@ && echo "views: $@"

views-build: $(VIEWS_BUILT)
views: lib/ils_hd.lef $(VIEWS_CORNERS:%=lib/ils_hd__%.lib) lib/ils_hd.cdl

.PHONY: views views-build
