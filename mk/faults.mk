# Fault campaign (issue 6): each fault applied to a copy in build/faults/,
# caught only if its check fails on the copy and passes undamaged.
#   make faults   every fault, then reports/faults.md
FAULTS := 1 2 3 4 5 6 7 8 9 10 11 12 13

# (order-only kit-rc, mk/sim.mk: the kit cells extracted like ours, which
# the simulation faults' bench needs)
faults: $(BUILD)/gds/ils_hd.gds | kit-rc
	@rm -f $(BUILD)/faults/results.tsv $(BUILD)/faults/times.tsv
	@faults/run.sh $(BUILD) $(FAULTS); rc=$$?; \
	 faults/report.sh $(BUILD) reports/faults.md && exit $$rc

.PHONY: faults
