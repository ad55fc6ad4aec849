# The independent bench of the Liberty (scripts/libcheck/bench.tcl): every
# cell at every corner of lib/, one ngspice session a corner, the corners
# dealt over the cores; sourced by tests/run.sh before the list of figures
# not yet met (run/run_bg/ok/bad, $BUILD $CELLS $OUT).  One line a corner:
# cells, entries checked, misses, cells skipped (absent at the corner, with
# the reason).  A miss is a row of the list (cells/targets.tcl,
# liberty_vs_bench), not a failure; a bench that cannot judge (a missing
# Liberty or netlist, an ngspice measurement missing or not a number, no
# entry) fails.  The figures of the reports with a second simulation
# (figures-sim, one session per model, beside the corners; figures-judge:
# LC/reports.tsv, a miss a row of the list, target reports_vs_bench).  Then
# the planted copies the bench must reject, and the bench's own inputs
# removed or garbled, which must fail.
LC=$BUILD/libcheck
rm -rf "$LC"; mkdir -p "$LC"
LC_CORNERS="tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95 tt_025C_0v60 ss_n40C_0v60"
# the reports whose figures it simulates again, and their models
LC_SIM_MD=reports/sim.md
LC_HYST_MD=reports/hysteresis.md
LC_CSTH_MD=reports/csth_ils_hd__csth3_1.md
LC_ADD_MD=reports/adders.md
LC_MODELS="tt ss ff"
lc_reports() { echo --sim-report "$1" --hysteresis-report "$2" --csth-report "$3" --adders-report "$4"; }
# the adders' netlists: written by 55_adders.sh (the routed block, split)
for m in $LC_MODELS; do
  run_bg "libcheck_figures_$m" tclsh scripts/libcheck/bench.tcl figures-sim --model "$m" --netdir "$BUILD/rc" --work "$LC/work" \
    --adders-netdir "$BUILD/adders/net" $(lc_reports "$LC_SIM_MD" "$LC_HYST_MD" "$LC_CSTH_MD" "$LC_ADD_MD")
done
# reports/leakage.csv's corners tt and ss (tt_025C_1v80, ss_100C_1v60) are
# checked against the same runs (report_leakage rows)
for corner in $LC_CORNERS; do
  case $corner in
    tt_025C_1v80) rep="--leakage-csv reports/leakage.csv --leakage-corner tt" ;;
    ss_100C_1v60) rep="--leakage-csv reports/leakage.csv --leakage-corner ss" ;;
    *) rep="" ;;
  esac
  run_bg "libcheck_$corner" tclsh scripts/libcheck/bench.tcl run --corner "$corner" --lib "lib/ils_hd__$corner.lib" \
    --netdir "$BUILD/rc" --work "$LC/work" --out "$LC/$corner.tsv" $rep $CELLS
done
run_wait
run libcheck_figures tclsh scripts/libcheck/bench.tcl figures-judge --work "$LC/work" --out "$LC/reports.tsv" \
  $(lc_reports "$LC_SIM_MD" "$LC_HYST_MD" "$LC_CSTH_MD" "$LC_ADD_MD")

# planted copies of the tt Liberty (patches applied here, on copies), judged
# against the tt run's measurements; the list reads planted.tsv (a copy not
# rejected is a row)
libcheck_planted() {
  tclsh tests/libcheck/planted.tcl tt_025C_1v80 lib/ils_hd__tt_025C_1v80.lib "$LC/work" "$LC/tt_025C_1v80.tsv" "$LC/planted" || return 1
  cp "$LC/planted/planted.tsv" "$LC/planted.tsv"
}
run libcheck_planted libcheck_planted
# planted copies of the reports, judged against the figures run's
# measurements; the list reads planted_figures.tsv
libcheck_planted_figures() {
  tclsh tests/libcheck/planted_figures.tcl "$LC/work" "$LC/reports.tsv" "$LC/planted_figures" \
    "$LC_SIM_MD" "$LC_HYST_MD" "$LC_CSTH_MD" "$LC_ADD_MD" || return 1
  cp "$LC/planted_figures/planted.tsv" "$LC/planted_figures.tsv"
}
run libcheck_planted_figures libcheck_planted_figures

# a check that cannot run fails with one line: each case must exit non-zero
# with exactly one line, "FAIL libcheck: ..." naming the cause
libcheck_bad_input() {
  local d=$LC/bad n=0 rc out
  rm -rf "$d"; mkdir -p "$d/rc" "$d/work/tt_025C_1v80"
  # the tt run's measurements, garbled or cut, in a work folder of its own
  cp "$LC/work/tt_025C_1v80/plan.tcl" "$d/work/tt_025C_1v80/"
  expect_fail() {
    local name=$1 pattern=$2; shift 2
    out=$("$@" 2>&1); rc=$?
    if [ $rc -ne 0 ] && [ "$(printf '%s\n' "$out" | grep -c .)" -eq 1 ] && printf '%s' "$out" | grep -q "^FAIL libcheck: .*$pattern"; then
      n=$((n+1)); echo "fails as it must ($name): $out"
    else
      echo "FAIL: $name: rc=$rc, want one line '$pattern': $(printf '%s' "$out" | head -3)"; return 1
    fi
  }
  expect_fail "no Liberty" "no Liberty" \
    tclsh scripts/libcheck/bench.tcl judge --corner tt_025C_1v80 --lib "$d/absent.lib" --work "$LC/work" --out "$d/x.tsv" || return 1
  head -c 20000 lib/ils_hd__tt_025C_1v80.lib > "$d/cut.lib"
  expect_fail "Liberty cut short" "not closed" \
    tclsh scripts/libcheck/bench.tcl judge --corner tt_025C_1v80 --lib "$d/cut.lib" --work "$LC/work" --out "$d/x.tsv" || return 1
  # the states' own groups (3x3, on their own indices) on indices that lack
  # the point measured: the first slew of every such table moved off it
  awk '/"ils_delay_3x3"/ && !/lu_table_template/ { w=1 } w && /index_1\("0.01, / { sub(/index_1\("0.01, /, "index_1(\"0.011, "); w=0 } { print }' \
    lib/ils_hd__tt_025C_1v80.lib > "$d/offgrid.lib"
  grep -q 'index_1("0.011, ' "$d/offgrid.lib" || { echo "FAIL: no state group to move off the grid"; return 1; }
  expect_fail "a state's group off the points measured" "holds no point" \
    tclsh scripts/libcheck/bench.tcl judge --corner tt_025C_1v80 --lib "$d/offgrid.lib" --work "$LC/work" --out "$d/x.tsv" || return 1
  expect_fail "netlist removed" "no netlist" \
    tclsh scripts/libcheck/bench.tcl sim --corner tt_025C_1v80 --lib lib/ils_hd__tt_025C_1v80.lib --netdir "$d/rc" --work "$d/simwork" ils_hd__inv_1 || return 1
  # one measurement garbled, one removed, the session cut before its end
  sed '0,/^z[0-9]*t1d1 *=/s/^\(z[0-9]*t1d1 *= *\)[-+0-9.e]*/\1garbage/' "$LC/work/tt_025C_1v80/ngspice.log" > "$d/work/tt_025C_1v80/ngspice.log"
  expect_fail "measurement garbled" "not a number" \
    tclsh scripts/libcheck/bench.tcl judge --corner tt_025C_1v80 --lib lib/ils_hd__tt_025C_1v80.lib --work "$d/work" --out "$d/x.tsv" || return 1
  sed '0,/^z[0-9]*t1s1 *=/{/^z[0-9]*t1s1 *=/d}' "$LC/work/tt_025C_1v80/ngspice.log" > "$d/work/tt_025C_1v80/ngspice.log"
  expect_fail "measurement removed" "missing from the ngspice log" \
    tclsh scripts/libcheck/bench.tcl judge --corner tt_025C_1v80 --lib lib/ils_hd__tt_025C_1v80.lib --work "$d/work" --out "$d/x.tsv" || return 1
  grep -v '^ZDONE' "$LC/work/tt_025C_1v80/ngspice.log" > "$d/work/tt_025C_1v80/ngspice.log"
  expect_fail "session cut short" "did not reach its end" \
    tclsh scripts/libcheck/bench.tcl judge --corner tt_025C_1v80 --lib lib/ils_hd__tt_025C_1v80.lib --work "$d/work" --out "$d/x.tsv" || return 1
  # the reports whose figures it judges: each removed, and one line of
  # each garbled (a figure that is no number)
  local fj="tclsh scripts/libcheck/bench.tcl figures-judge --work $LC/work --out $d/f.tsv"
  local S=$LC_SIM_MD H=$LC_HYST_MD C=$LC_CSTH_MD A=$LC_ADD_MD
  expect_fail "lowest-supply report removed" "no lowest-supply report" $fj $(lc_reports "$d/absent.md" "$H" "$C" "$A") || return 1
  expect_fail "hysteresis report removed" "no hysteresis report" $fj $(lc_reports "$S" "$d/absent.md" "$C" "$A") || return 1
  expect_fail "current-summing report removed" "no current-summing report" $fj $(lc_reports "$S" "$H" "$d/absent.md" "$A") || return 1
  expect_fail "adders report removed" "no adders report" $fj $(lc_reports "$S" "$H" "$C" "$d/absent.md") || return 1
  sed '/^## DC lowest supply/,/^## /s/^\(| ils_hd__inv_1 | \)[0-9]*/\1garbled/' "$S" > "$d/sim.md"
  expect_fail "lowest-supply line garbled" "not a number of mV" $fj $(lc_reports "$d/sim.md" "$H" "$C" "$A") || return 1
  sed '0,/(ours) | [0-9.]* |/s/(ours) | [0-9.]* |/(ours) | garbled |/' "$H" > "$d/hyst.md"
  expect_fail "hysteresis line garbled" "VT+ 'garbled' is not a number" $fj $(lc_reports "$S" "$d/hyst.md" "$C" "$A") || return 1
  sed '0,/^| A=0 B=0 C=0 |/s/^\(| A=0 B=0 C=0 |[^|]*|[^|]*|[^|]*| \)[^ |]*/\1garbled/' "$C" > "$d/csth.md"
  expect_fail "current-summing line garbled" "static current of A=0 B=0 C=0 'garbled' is not a number" $fj $(lc_reports "$S" "$H" "$d/csth.md" "$A") || return 1
  sed '0,/^| tt [0-9.]* V | ripple-carry (ours) | [a-z]* | /s/^\(| tt [0-9.]* V | ripple-carry (ours) | [a-z]* | \)[^|]*/\1garbled /' "$A" > "$d/adders.md"
  expect_fail "adders line garbled" "S7 delay 'garbled' is not a time" $fj $(lc_reports "$S" "$H" "$C" "$d/adders.md") || return 1
  expect_fail "adder netlist removed" "no netlist" tclsh scripts/libcheck/bench.tcl figures-sim --model ss --netdir "$BUILD/rc" \
    --work "$d/simwork" --adders-netdir "$d/rc" $(lc_reports "$S" "$H" "$C" "$A") || return 1
  echo "libcheck bad input: $n of 15 cases fail with one line"
}
run libcheck_bad_input libcheck_bad_input
