# The 8-bit adders at transistor level (issue 19): the routed block
# flow/ils_adders extracted (devices and C), split into its two adders,
# simulated with the kit's RCA beside them (scripts/adders/).
#   make adders-sweep    tt from 1.8 V and ss from 1.6 V down in 25 mV steps,
#                        each adder until it fails, two sessions at once
#                        (BUILD/adders/sweep), then reports/adders_sweep.tsv
#                        (whose lowest supplies make test confirms) and
#                        reports/adders.md with its plot
#   make adders-report   reports/adders.md and reports/adders_waves.png
#                        from the last sweep
ADDERS_DESIGN := ils_adders
ADDERS_GDS := $(BUILD)/block/$(ADDERS_DESIGN)/orfs/results/sky130hd/$(ADDERS_DESIGN)/base/6_final.gds
ADDERS_NET := $(BUILD)/adders/net/adder_rca.spice

$(ADDERS_GDS):
	@$(MAKE) block-$(ADDERS_DESIGN)

$(ADDERS_NET): $(ADDERS_GDS) scripts/adders/extract.sh scripts/adders/extract.tcl scripts/adders/split.tcl scripts/adders/netlists.tcl scripts/adders/lib.tcl
	@scripts/adders/extract.sh $(BUILD) $(ADDERS_DESIGN)
	@tclsh scripts/adders/netlists.tcl $(BUILD) --block $(BUILD)/adders/block

adders-sweep: $(ADDERS_NET)
	@rm -rf $(BUILD)/adders/sweep
	@( tclsh scripts/adders/sweep.tcl $(BUILD) tt > $(BUILD)/adders/sweep_tt.log 2>&1; echo $$? > $(BUILD)/adders/sweep_tt.rc ) & \
	 ( tclsh scripts/adders/sweep.tcl $(BUILD) ss > $(BUILD)/adders/sweep_ss.log 2>&1; echo $$? > $(BUILD)/adders/sweep_ss.rc ) & \
	 wait; grep -h -E '^(step|sweep|SWEEP|FAIL)' $(BUILD)/adders/sweep_tt.log $(BUILD)/adders/sweep_ss.log; \
	 [ "$$(cat $(BUILD)/adders/sweep_tt.rc)" = 0 ] && [ "$$(cat $(BUILD)/adders/sweep_ss.rc)" = 0 ]
	@tclsh scripts/adders/report.tcl table $(BUILD)/adders/sweep reports/adders_sweep.tsv
	@tclsh scripts/adders/report.tcl md $(BUILD) reports

adders-report:
	@tclsh scripts/adders/report.tcl md $(BUILD) reports

.PHONY: adders-sweep adders-report
