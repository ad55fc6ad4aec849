# The 8-bit adders at transistor level (specification S13): the routed block
# flow/ils_adders extracted (devices and C), split into its four adders
# (rca, cla and their lp twins rcalp, clalp), simulated with the kit's RCA
# beside them (scripts/adders/).
#   make adders-sweep    tt from 1.8 V and ss from 1.6 V down in 25 mV steps,
#                        each adder until it fails, two sessions at once
#                        (BUILD/adders/sweep), then reports/adders_sweep.tsv
#                        (whose lowest supplies make test confirms) and
#                        reports/adders.md with its plot
#   make adders-rc       the block extracted with its wiring R as well
#                        (scripts/adders/extract.sh ... wire), the longest
#                        carry at tt 1.8 V, ss 1.6 V and each corner's
#                        stated lowest supply (reports/adders_sweep.tsv)
#                        with R (BUILD/adders/sweep_rc), then
#                        reports/adders_rc.tsv beside the sweep's C-only
#                        figures at the same points (make adders-sweep runs
#                        it before its report)
#   make adders-report   reports/adders.md and reports/adders_waves.png
#                        from the last sweep
ADDERS_DESIGN := ils_adders
ADDERS_GDS := $(BUILD)/block/$(ADDERS_DESIGN)/orfs/results/sky130hd/$(ADDERS_DESIGN)/base/6_final.gds
ADDERS_NET := $(BUILD)/adders/net/adder_rca.spice
ADDERS_NET_RC := $(BUILD)/adders/net_wire/adder_rca.spice

$(ADDERS_GDS):
	@$(MAKE) block-$(ADDERS_DESIGN)

$(ADDERS_NET): $(ADDERS_GDS) scripts/adders/extract.sh scripts/adders/extract.tcl scripts/adders/split.tcl scripts/adders/netlists.tcl scripts/adders/lib.tcl
	@scripts/adders/extract.sh $(BUILD) $(ADDERS_DESIGN)
	@tclsh scripts/adders/netlists.tcl $(BUILD) --block $(BUILD)/adders/block

$(ADDERS_NET_RC): $(ADDERS_GDS) $(ADDERS_NET) scripts/adders/extract.sh scripts/adders/extract.tcl scripts/adders/split.tcl scripts/adders/netlists.tcl scripts/adders/lib.tcl
	@scripts/adders/extract.sh $(BUILD) $(ADDERS_DESIGN) wire
	@tclsh scripts/adders/netlists.tcl $(BUILD) --out $(BUILD)/adders/net_wire --block $(BUILD)/adders/block_wire

# one job a corner: the longest carry with R at its top supply (every
# adder), then at each adder's stated lowest one (the adders stated there
# together; an adder far below its own lowest supply is not run: the lp
# adders' operating point at tt 150 mV does not converge with R)
adders-rc: $(ADDERS_NET_RC)
	@rm -rf $(BUILD)/adders/sweep_rc; mkdir -p $(BUILD)/adders/sweep_rc
	@for c in tt ss; do \
	   top=$$( [ $$c = tt ] && echo 1800 || echo 1600 ); \
	   ( ( set -e; tclsh scripts/adders/bench.tcl $(BUILD) $$c $$top --net $(BUILD)/adders/net_wire --out $(BUILD)/adders/sweep_rc \
	       --adders rca,cla,rcalp,clalp --vectors longest; \
	     for a in rca cla rcalp clalp; do tclsh scripts/adders/report.tcl stated reports/adders_sweep.tsv $$c $$a > $(BUILD)/adders/sweep_rc/low_$${c}_$$a; done; \
	     for mv in $$(cat $(BUILD)/adders/sweep_rc/low_$${c}_* | sort -un); do \
	       list=$$(for a in rca cla rcalp clalp; do [ "$$(cat $(BUILD)/adders/sweep_rc/low_$${c}_$$a)" = $$mv ] && printf '%s,' $$a; done; true); \
	       tclsh scripts/adders/bench.tcl $(BUILD) $$c $$mv --net $(BUILD)/adders/net_wire --out $(BUILD)/adders/sweep_rc \
	         --adders $${list%,} --vectors longest; \
	     done ) > $(BUILD)/adders/sweep_rc_$$c.log 2>&1; echo $$? > $(BUILD)/adders/sweep_rc_$$c.rc ) & \
	 done; wait; grep -h -E '^(step|ADDERS|FAIL)' $(BUILD)/adders/sweep_rc_tt.log $(BUILD)/adders/sweep_rc_ss.log; \
	 [ "$$(cat $(BUILD)/adders/sweep_rc_tt.rc)" = 0 ] && [ "$$(cat $(BUILD)/adders/sweep_rc_ss.rc)" = 0 ]
	@tclsh scripts/adders/report.tcl rc $(BUILD)/adders/sweep_rc $(BUILD)/adders/sweep reports/adders_rc.tsv
	@scripts/report_stamp.sh "make adders-rc" reports/adders_rc.tsv

adders-sweep: $(ADDERS_NET)
	@rm -rf $(BUILD)/adders/sweep
	@( tclsh scripts/adders/sweep.tcl $(BUILD) tt > $(BUILD)/adders/sweep_tt.log 2>&1; echo $$? > $(BUILD)/adders/sweep_tt.rc ) & \
	 ( tclsh scripts/adders/sweep.tcl $(BUILD) ss > $(BUILD)/adders/sweep_ss.log 2>&1; echo $$? > $(BUILD)/adders/sweep_ss.rc ) & \
	 wait; grep -h -E '^(step|sweep|SWEEP|FAIL)' $(BUILD)/adders/sweep_tt.log $(BUILD)/adders/sweep_ss.log; \
	 [ "$$(cat $(BUILD)/adders/sweep_tt.rc)" = 0 ] && [ "$$(cat $(BUILD)/adders/sweep_ss.rc)" = 0 ]
	@tclsh scripts/adders/report.tcl table $(BUILD)/adders/sweep reports/adders_sweep.tsv
	@scripts/report_stamp.sh "make adders-sweep" reports/adders_sweep.tsv
	@$(MAKE) --no-print-directory adders-rc
	@tclsh scripts/adders/report.tcl md $(BUILD) reports
	@scripts/report_stamp.sh "make adders-sweep" reports/adders.md

adders-report:
	@tclsh scripts/adders/report.tcl md $(BUILD) reports
	@scripts/report_stamp.sh "make adders-report" reports/adders.md

.PHONY: adders-sweep adders-rc adders-report
