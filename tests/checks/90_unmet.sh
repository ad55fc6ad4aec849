# The list of figures not yet met (specification S1.3), sourced by tests/run.sh last
# (run/ok/bad, $BUILD $OUT $start).  Measures every target of
# cells/targets.tcl from the figures this make test wrote (leakage and
# characterisation older than the test's start are "not measured") and
# writes reports/unmet.md and $BUILD/unmet/rows.tsv, which .ci/run prints.
# The check passes when the list is written and consistent; rows in it are
# reported (here, by .ci/run and by make release), not a test failure.
unmet_list() {
  local n m
  tclsh scripts/unmet.tcl write --build "$BUILD" --since "$start" || return 1
  checks/unmet_consistent.sh "$BUILD/unmet/rows.tsv" reports/unmet.md || return 1
  n=$(grep -c . "$BUILD/unmet/rows.tsv")
  tclsh scripts/unmet.tcl print --rows "$BUILD/unmet/rows.tsv" || return 1
  echo "unmet: $n figures not yet met -> reports/unmet.md"
}
run unmet_list unmet_list
# every report and table this make test wrote names its run (commit, date,
# command): a Markdown report after its title, a table in a last column
# (scripts/report_stamp.sh)
report_stamps() {
  local files
  files=$(find reports \( -name '*.md' -o -name '*.csv' -o -name '*.tsv' \) -newermt "@$start" | sort)
  [ -n "$files" ] || { echo "FAIL: no report under reports/ written by this make test"; return 1; }
  scripts/report_stamp.sh "make test" $files
}
run report_stamps report_stamps
