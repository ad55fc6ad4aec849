# Fault campaign (specification S11); sourced by tests/run.sh (run/ok/bad, $BUILD
# $OUT).  The faults run at once (faults/run.sh: each in its own folder,
# every tool run holding one of make test's job slots); one test line per
# fault, in fault order, from its folder: it passes only if the fault's
# check fails on the damaged copy with the expected rule and passes on the
# undamaged one.
fault_ids=$(faults/run.sh --list)
fault_t0=$(date +%s)
ILS_SLOTS=$ILS_SLOTS ILS_SLOT_PRIO=$ILS_SLOT_PRIO logged faults_campaign faults/run.sh "$BUILD" $fault_ids
for f in $fault_ids; do
  # a fault with no log or status (the campaign stopped) fails
  rm -f "$OUT/fault_$f.log" "$OUT/fault_$f.rc"
  cp "$BUILD/faults/f$f/log" "$OUT/fault_$f.log" 2>/dev/null || echo "FAIL fault $f: no log (faults/run.sh: $(tail -1 "$OUT/faults_campaign.log"))" >"$OUT/fault_$f.log"
  cp "$BUILD/faults/f$f/rc" "$OUT/fault_$f.rc" 2>/dev/null
  report_run "fault_$f"
done
run faults_report faults/report.sh "$BUILD" reports/faults.md $fault_ids
echo "fault campaign: $(( $(date +%s) - fault_t0 )) s"
