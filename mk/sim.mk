# Views and simulation: behavioural Verilog, R+C extraction,
# ngspice per corner (levels, arcs, delays, leakage), reports, datasheets.
#   make lib/ils_hd.v   behavioural Verilog from the declared functions
#   make sim            reports/sim.md and reports/leakage.csv (with the
#                       nearest kit cells extracted from their own layouts
#                       like ours, BUILD/kit/rc, and the DC lowest supply)
#   make hysteresis     reports/hysteresis.md: the Schmitt cells' VT+, VT-
#                       and noisy-input edges at four corners (specification S12.1)
#   make datasheets     reports/datasheets/CELL.md (+ PNG if < 60 kB)
SIM_CORNERS := tt ss
SIM_SRC := scripts/sim/sim.tcl scripts/sim/common.tcl scripts/sim/kitmap.tcl cells/cells.tcl src/function.tcl
CELL_GDS := $(CELLS:%=$(BUILD)/gds/%.gds)
# the nearest kit cells, and the kit's inv_1 (the bench's soundness check)
KIT_CELLS := $(sort $(shell tclsh scripts/cells_list.tcl kit) sky130_fd_sc_hd__inv_1)
KIT_RC := $(KIT_CELLS:%=$(BUILD)/kit/rc/%.spice)
CELL_RC := $(CELLS:%=$(BUILD)/rc/%.spice)
# the cells the library-wide benches drive with logic levels alone; a cell
# with a bias pin has its own bench (scripts/sim/csth.tcl, make csth)
SIM_CELLS := $(shell tclsh scripts/cells_list.tcl logic)
BIAS_CELLS := $(shell tclsh scripts/cells_list.tcl bias)
PNG_MAX := 60000

#   (specify delays from the committed tt Liberty, `make views`)
lib/ils_hd.v: $(CELL_GDS) scripts/verilog.tcl scripts/sim/common.tcl scripts/sim/kitmap.tcl cells/cells.tcl src/function.tcl scripts/liberty/parse.tcl lib/ils_hd__tt_025C_1v80.lib lib/ils_hd__tt_025C_0v60.lib
	@tclsh scripts/verilog.tcl $(BUILD) $@ --liberty lib/ils_hd__tt_025C_1v80.lib --liberty lib/ils_hd__tt_025C_0v60.lib $(CELLS)

# the gds rule also writes BUILD/mag/CELL.mag and BUILD/netlist/CELL.spice
$(BUILD)/rc/%.spice: $(BUILD)/gds/%.gds checks/extract_rc.sh checks/extract_rc.tcl checks/rc_canon.tcl
	@$(SLOT) checks/extract_rc.sh $(BUILD) $*

# a kit cell's own layout extracted exactly as ours (BUILD/kit, never committed)
$(BUILD)/kit/rc/%.spice: checks/extract_kit_rc.sh checks/extract_rc.sh checks/extract_rc.tcl checks/rc_canon.tcl
	@checks/extract_kit_rc.sh $(BUILD) $*

# one ngspice session per corner for the whole library
$(BUILD)/sim/%.result: $(CELL_RC) $(KIT_RC) $(SIM_SRC)
	@tclsh scripts/sim/sim.tcl $(BUILD) $* $(SIM_CELLS) || { rm -f $@; exit 1; }

# the DC lowest supply, ours and the kit cells, one session (an explicit
# rule: it wins over the corner pattern above)
$(BUILD)/sim/vmin.result: $(CELL_RC) $(KIT_RC) scripts/sim/vmin.tcl scripts/sim/common.tcl scripts/sim/kitmap.tcl cells/cells.tcl src/function.tcl
	@tclsh scripts/sim/vmin.tcl $(BUILD) $(SIM_CELLS) || { rm -f $@; exit 1; }

reports/sim.md reports/leakage.csv &: $(SIM_CORNERS:%=$(BUILD)/sim/%.result) $(BUILD)/sim/vmin.result scripts/sim/report.tcl
	@tclsh scripts/sim/kit_agree.tcl $(BUILD)/sim/tt.result
	@tclsh scripts/sim/report.tcl sim $(BUILD) reports $(SIM_CELLS)

sim: reports/sim.md reports/leakage.csv

# the Schmitt-trigger cells' hysteresis and noisy-input bench (specification S12.1):
# one run per corner (DC up and down, then the noisy ramp), then the report
SCHMITT_CELLS := $(shell tclsh scripts/cells_list.tcl schmitt)
HYST_CORNERS := tt ss ff tt0v60
HYST_SRC := scripts/sim/hysteresis.tcl scripts/sim/common.tcl scripts/sim/kitmap.tcl cells/cells.tcl src/function.tcl
$(BUILD)/sim/hyst_%.result: $(SCHMITT_CELLS:%=$(BUILD)/rc/%.spice) $(KIT_RC) $(HYST_SRC)
	@tclsh scripts/sim/hysteresis.tcl $(BUILD) $* $(SCHMITT_CELLS) || { rm -f $@; exit 1; }

reports/hysteresis.md: $(HYST_CORNERS:%=$(BUILD)/sim/hyst_%.result)
	@tclsh scripts/sim/hysteresis.tcl report $(BUILD) $@ $(SCHMITT_CELLS)

hysteresis: reports/hysteresis.md
.PHONY: hysteresis
kit-rc: $(KIT_RC)

# one KLayout start-up renders every cell (batch mode, -b: no display, no
# user settings read or written; the images are byte for byte those of -zz)
$(BUILD)/datasheets/png.stamp: $(CELL_GDS) scripts/sim/render.py
	@klayout -b -r scripts/sim/render.py -rd gds_dir=$(BUILD)/gds \
	    -rd out_dir=$(BUILD)/datasheets -rd cells="$(CELLS)"
	@touch $@

# timing, energy and pin capacitance from the committed lib/ils_hd__CORNER.lib
# and the kit's Liberty (only the kit cells needed are parsed). Not listed as
# prerequisites on purpose: even as order-only ones make would re-characterise
# them after a build (`make views` does that); report.tcl reads them as
# committed and stops if one is missing. The lp variant trade comes from
# reports/leakage.csv.
datasheets: $(BUILD)/datasheets/png.stamp $(SIM_CORNERS:%=$(BUILD)/sim/%.result) $(BUILD)/sim/vmin.result scripts/sim/report.tcl \
	    $(if $(SCHMITT_CELLS),$(HYST_CORNERS:%=$(BUILD)/sim/hyst_%.result)) \
	    scripts/liberty/parse.tcl reports/leakage.csv $(BIAS_CELLS:%=$(BUILD)/sim/csth_%.result) scripts/sim/csth_datasheet.tcl
	@mkdir -p reports/datasheets
	@for c in $(CELLS); do \
	    p=$(BUILD)/datasheets/$$c.png; \
	    if [ $$(stat -c %s $$p) -lt $(PNG_MAX) ]; then cp $$p reports/datasheets/; \
	    else rm -f reports/datasheets/$$c.png; echo "$$c.png is over $(PNG_MAX) bytes: not copied"; fi; \
	done
	@tclsh scripts/sim/report.tcl datasheets $(BUILD) reports/datasheets $(SIM_CELLS)
	@for c in $(BIAS_CELLS); do tclsh scripts/sim/csth_datasheet.tcl $(BUILD) reports/datasheets $$c || exit 1; done
	@scripts/report_stamp.sh "make datasheets" $(CELLS:%=reports/datasheets/%.md)

# a cell with a bias pin: its own bench at its stated operating points
# (specification S12.2), reports/csth_CELL.md and BUILD/sim/csth_CELL.result
$(BUILD)/sim/csth_%.result: $(BUILD)/rc/%.spice $(BUILD)/rc/ils_hd__maj3_1.spice $(BUILD)/kit/rc/sky130_fd_sc_hd__maj3_1.spice scripts/sim/csth.tcl scripts/sim/common.tcl cells/cells.tcl
	@mkdir -p $(BUILD)/sim
	@tclsh scripts/sim/csth.tcl $(BUILD) reports/csth_$*.md $*
csth: $(BIAS_CELLS:%=$(BUILD)/sim/csth_%.result)

.PHONY: sim datasheets kit-rc csth

# the leakage study (the lp sizes of specification S3.9): not part of make
# test; hours on 2 cores (the history of the work, "Status (standby
# leakage like for like)"); reports/leakage_study.md and plots
study: $(CELL_GDS) $(KIT_RC)
	@scripts/study/run.sh $(BUILD)

.PHONY: study
