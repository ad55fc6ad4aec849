#!/bin/bash
# Every check of `make test`.  Usage: tests/run.sh BUILD CELL...
# Prints one line per check and ends with "N passed, N failed".
#
# The checks come in stages: the sections below and one file per area,
# tests/checks/NN_*.sh.  The stages run side by side, each once the stages
# whose files it reads have ended (STAGE_NEEDS), and every tool run holds
# one of CORES job slots (scripts/slot.sh) while it runs: every core has
# work as long as a stage has some, and no more tool runs than cores run
# at once.  A stage's output is kept apart and printed whole, the stages in
# their order, as soon as it and every stage before it have ended: the
# report reads as when the stages ran one after another.
set -u
BUILD=$1; shift
CELLS="$*"
ROOT=$(cd "$(dirname "$0")/.." && pwd)
cd "$ROOT"
# the cores (CORES: GNU nproc takes OMP_NUM_THREADS as a limit, so every
# script asks `env -u OMP_NUM_THREADS nproc`), then one OpenMP thread per
# process (the ngspice here is built with OpenMP; every deck also sets
# num_threads=1: scripts/ngspice.tcl): a tool run holding one slot runs
# one thread
CORES=$(env -u OMP_NUM_THREADS nproc)
export OMP_NUM_THREADS=1
OUT=$BUILD/test; rm -rf "$OUT"; mkdir -p "$OUT/stages"
RESULTS=$OUT/results.tsv; : > "$RESULTS"
pass=0; fail=0; n=0
start=$(date +%s)
ok()  { pass=$((pass+1)); echo "ok   $*"; }
bad() { fail=$((fail+1)); echo "FAIL $*"; }

# --- job slots ----------------------------------------------------------------
# CORES slots, dealt by scripts/slot.sh's broker (a background process
# reading requests from the pipe ILS_SLOTS): a freed slot goes to the
# waiting request of the stage that comes first (RANK, below).  ILS_SLOTS
# is a variable of this shell, never exported to a check but by run_pool,
# and unset where a check runs holding a slot: that check starts no run
# that asks for another, and the tools see the environment they always
# saw (scripts/slot.sh: their output can depend on it).
source scripts/slot.sh
unset ILS_SLOTS ILS_SLOT_PRIO
SLOTDIR=$(mktemp -d /tmp/ils_slots.XXXXXX) || { echo "FAIL: no folder for the job slots"; echo "0 passed, 1 failed"; exit 1; }
ILS_SLOTS=$SLOTDIR/requests ILS_SLOT_PRIO=50
EVENTS=$SLOTDIR/events
mkfifo "$ILS_SLOTS" "$EVENTS" || { echo "FAIL: no job slot pipes in $SLOTDIR"; echo "0 passed, 1 failed"; exit 1; }
slot_broker "$CORES" <>"$ILS_SLOTS" >"$OUT/slot_broker.log" 2>&1 &
BROKER=$!
trap 'kill "$BROKER" 2>/dev/null; rm -rf "$SLOTDIR"' EXIT

# run [-k K] NAME CMD...: passes when CMD exits 0; its output goes to
# OUT/NAME.log; CMD holds K slots (default 1) while it runs
run() {
  local k=1; [ "$1" = -k ] && { k=$2; shift 2; }
  slot_take "$k" || { bad "$1: no job slot"; return; }
  ( unset ILS_SLOTS ILS_SLOT_PRIO; logged "$@" )
  slot_give "$k"
  report_run "$1"
}
# run_bg [-k K] NAME CMD...: as run, started in the background once its K
# slots are free (this stage waits for them); run_wait waits for every one
# started and reports them in the order they were started
BG_RUNS=()
run_bg() {
  local k=1 name; [ "$1" = -k ] && { k=$2; shift 2; }
  name=$1; shift
  BG_RUNS+=("$name")
  if ! slot_take "$k"; then echo "FAIL: no job slot" >"$OUT/$name.log"; echo 1 >"$OUT/$name.rc"; return; fi
  { ( unset ILS_SLOTS ILS_SLOT_PRIO; logged "$name" "$@" ); slot_give "$k"; } &
}
run_wait() {
  wait
  local name
  for name in "${BG_RUNS[@]}"; do report_run "$name"; done
  BG_RUNS=()
}
# run_pool NAME CMD...: as run, for a command whose tool runs each take a
# slot of their own (scripts/slot.sh): it holds none itself and gets
# ILS_SLOTS in its environment
run_pool() {
  ILS_SLOTS=$ILS_SLOTS ILS_SLOT_PRIO=$ILS_SLOT_PRIO logged "$@"
  report_run "$1"
}
# report_run NAME: a check run apart, from OUT/NAME.log and OUT/NAME.rc (its
# exit status), reported as run would
report_run() {
  local name=$1
  if [ "$(cat "$OUT/$name.rc" 2>/dev/null)" = 0 ]; then ok "$name: $(tail -1 "$OUT/$name.log")"
  else bad "$name: $(grep -m3 -E 'FAIL|error|[1-9][0-9]* (errors|items)' "$OUT/$name.log" | tr '\n' ' ')"; tail -20 "$OUT/$name.log"; fi
}
# logged NAME CMD...: CMD's output to OUT/NAME.log, its status to OUT/NAME.rc,
# its wall seconds to OUT/NAME.sec (a figure printed, never a verdict)
logged() {
  local name=$1 t0=$(date +%s); shift
  "$@" >"$OUT/$name.log" 2>&1; echo $? >"$OUT/$name.rc"
  echo $(( $(date +%s) - t0 )) >"$OUT/$name.sec"
}
# milestone NAME: tells the scheduler that this stage has reached NAME
# (STAGE_NEEDS: a stage needing STAGE:NAME starts from there)
milestone() { echo "milestone $STAGE:$1" >"$EVENTS"; }

# --- the sections of this file, each a stage ------------------------------------
stage_unit() {
  run_bg unit_order tclsh tests/unit/test_order.tcl
  run_bg unit_core  tclsh tests/unit/test_core.tcl
  run_bg unit_views tclsh tests/unit/test_views.tcl
  run_bg unit_liberty_figures tclsh tests/unit/test_liberty_figures.tcl
  run_bg unit_unmet tclsh tests/unit/test_unmet.tcl
  run_bg unit_kitnet tclsh tests/unit/test_kitnet.tcl
  run_bg unit_datasheets tclsh tests/unit/test_datasheets.tcl
  run_bg unit_study_report tclsh tests/unit/test_study_report.tcl
  run_bg unit_stages tclsh tests/unit/test_stages.tcl
  run_bg unit_budget tclsh tests/unit/test_budget.tcl
  run_bg unit_met1 tclsh tests/unit/test_met1.tcl
  run_bg unit_widen tclsh tests/unit/test_widen.tcl
  run_bg unit_rails tclsh tests/unit/test_rails.tcl
  run_bg unit_block_instances tclsh tests/unit/test_block_instances.tcl
  run_bg unit_user_path tclsh tests/unit/test_user_path.tcl
  run_bg unit_fail_closed tclsh tests/unit/test_fail_closed.tcl
  run_bg unit_docs tclsh tests/unit/test_docs.tcl
  run_bg unit_flow_spec tclsh tests/unit/test_flow_spec.tcl
  run_bg unit_tool_flags tclsh tests/unit/test_tool_flags.tcl
  run_bg unit_ci_tools bash tests/unit/test_ci_tools.sh
  run_bg unit_writes bash tests/unit/test_writes.sh
  run_bg unit_writes_paths tclsh tests/unit/test_writes.tcl
  run_bg unit_worst tclsh tests/unit/test_worst.tcl
  run_bg unit_char_states tclsh tests/unit/test_char_states.tcl
  run_wait
}

stage_cells() {
  # every cell's three tool runs (checks/cell_drc_lvs.sh), one slot a cell
  # (each run has its own work folder and writes only its cell's files);
  # reported in order after
  printf '%s\n' $CELLS | ILS_SLOTS=$ILS_SLOTS ILS_SLOT_PRIO=$ILS_SLOT_PRIO \
    xargs -P "$CORES" -I{} scripts/slot.sh checks/cell_drc_lvs.sh "$BUILD" "$OUT" {}
  local total i=0 c
  total=$(echo $CELLS | wc -w)
  for c in $CELLS; do
    i=$((i+1))
    if [ "$(cat "$OUT/drc_$c.rc" 2>/dev/null)" = 0 ]; then
      ok "[$i/$total] $c drc $(grep -m1 '^DRC' "$OUT/drc_$c.log")"; printf '%s\tdrc\t0 errors\n' "$c" >>"$RESULTS"
    else
      bad "[$i/$total] $c drc $(grep -m1 '^DRC' "$OUT/drc_$c.log")"; cat "$OUT/drc_$c.log"
      printf '%s\tdrc\tFAIL\n' "$c" >>"$RESULTS"
    fi
    if [ "$(cat "$OUT/lvs_$c.rc" 2>/dev/null)" = 0 ]; then
      ok "[$i/$total] $c lvs $(grep -m1 '^LVS' "$OUT/lvs_$c.log")"; printf '%s\tlvs\tmatch uniquely\n' "$c" >>"$RESULTS"
    else
      bad "[$i/$total] $c lvs $(grep -m1 -E '^LVS|FAIL' "$OUT/lvs_$c.log")"; tail -20 "$OUT/lvs_$c.log"
      printf '%s\tlvs\tFAIL\n' "$c" >>"$RESULTS"
    fi
  done
}

stage_array() {
  # two kit cells join the array, so our cells are also checked against kit
  # neighbours (npc, implants and wells at a shared edge); o2bb2a_1 and conb_1
  # run their npc to the edge in other y bands than inv_1
  local KIT_NEIGHBOURS="sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__xnor3_1 sky130_fd_sc_hd__o2bb2a_1 sky130_fd_sc_hd__conb_1"
  # the ordered pairs dealt over sixteen Magic runs (checks/array.sh: a slot
  # each; Magic's DRC time grows faster than the array, so sixteen small
  # arrays take a quarter of the time of two large ones, the same
  # placements checked), then the parts joined into two GDS files
  # (checks/array_merge.py, every part once, apart) for the KLayout deck,
  # the two in threads that share the cores (as many slots each)
  local array_parts=16 array_threads part k parts
  run_pool array_magic_drc env ILS_ARRAY_PARTS=$array_parts checks/array.sh "$BUILD" $CELLS $KIT_NEIGHBOURS
  array_threads=$(( CORES / 2 )); [ "$array_threads" -ge 1 ] || array_threads=1
  for part in 0 1; do
    parts=""; for ((k = part; k < array_parts; k += 2)); do parts="$parts $BUILD/gds/ils_hd_array_p$k.gds"; done
    run "array_merge_h$part" klayout -b -r checks/array_merge.py -rd out="$BUILD/gds/ils_hd_array_h$part.gds" -rd top=ils_hd_array -rd parts="$parts"
    run_bg -k "$array_threads" "array_klayout_drc_h$part" env THREADS=$array_threads checks/klayout_drc.sh "$BUILD/gds/ils_hd_array_h$part.gds" ils_hd_array \
      "$BUILD/gds/ils_hd_array_h${part}_klayout.lyrdb"
  done
  run_wait
  run library_gds test -s "$BUILD/gds/ils_hd.gds"
}

stage_euler() {
  # every schematic in cells/, including those not yet routed
  run euler tclsh scripts/euler_report.tcl reports/euler.csv cells/*.sch
}

CASES=$BUILD/cases
# expect_error NAME PATTERN SCH [ARGS...]
expect_error() {
  local name=$1 pattern=$2 sch=$3; shift 3
  local cell; cell=$(basename "$sch" .sch)
  slot_run bin/ilsynth build "$sch" --build "$CASES" --manifest tests/cases/cases.tcl "$@" >"$OUT/case_$name.out" 2>"$OUT/case_$name.err"
  local rc=$? lines; lines=$(wc -l <"$OUT/case_$name.err")
  if [ $rc -ne 0 ] && [ "$lines" -eq 1 ] && grep -q -- "$pattern" "$OUT/case_$name.err" &&
     [ ! -e "$CASES/mag/$cell.mag" ] && [ ! -e "$CASES/gds/$cell.gds" ]; then
    ok "case $name: $(cat "$OUT/case_$name.err")"
  else
    bad "case $name: rc=$rc, $lines stderr lines, want '$pattern': $(head -3 "$OUT/case_$name.err")"
  fi
}
stage_cases() {
expect_error missing_schematic "no such schematic" tests/cases/does_not_exist.sch
expect_error lvt_device  "outside the template" tests/cases/bad_lvt.sch
expect_error resistor    "res_generic_po" tests/cases/bad_res.sch
expect_error floating    "net nfloat is floating" tests/cases/bad_float.sch
expect_error port_not_in_function "port B is missing from the declared function" tests/cases/bad_port.sch
expect_error cannot_fit  "over the limit of 6" tests/cases/too_wide.sch --max-sites 6
# release 2: two declared outputs but one drawn; a multi-stage cell with an
# undriven internal node; a tie cell whose output is wired to its rail
expect_error one_of_two_outputs "declared function has 2 outputs {COUT SUM}, the schematic draws 1 (COUT)" tests/cases/bad_one_output.sch
expect_error undriven_internal "net Cb drives only gates (undriven)" tests/cases/bad_undriven.sch
expect_error tie_wired_to_rail "tie output HI is wired to the rail VPWR" tests/cases/bad_tie_rail.sch
# pin layers: a pin layer for a port the schematic lacks, and a pin layer the
# generator does not draw (its own manifest: the error is the manifest's)
expect_error pin_layer_port "pin_layer names VGG, not a signal port of the schematic" tests/cases/bad_pin_port.sch
expect_error pin_layer_met3 "pin layer of A is met3 (li1 or met2)" tests/cases/bad_pin_layer.sch --manifest tests/cases/bad_pin_layer.tcl
# the budget, a count of tries (placements laid out, routing passes), the
# same on every machine: a 62-device cell cannot be placed and routed in
# 50 tries (its placements alone are more), nor nand2 in the placements it
# lays out (36) and one routing pass; the error names the stage and the
# narrowest width laid out
expect_error over_budget "^ilsynth: error: atleast_3of5: place: over the budget of 50 tries, 50 placements laid out.*narrowest [0-9][0-9]* sites" tests/cases/scaling/atleast_3of5.sch --budget 50
expect_error over_budget_route "^ilsynth: error: nand2: route: over the budget of 37 tries, no placement routed.*narrowest [0-9][0-9]* sites" tests/cases/nand2.sch --budget 37
expect_error bad_budget "budget must be a positive whole number of tries, not \"soon\"" tests/cases/too_wide.sch --budget soon
expect_error bad_budget_seconds "budget must be a positive whole number of tries, not \"2.5\"" tests/cases/too_wide.sch --budget 2.5
expect_error bad_budget_zero "budget must be a positive whole number of tries, not \"0\"" tests/cases/too_wide.sch --budget 0
# the same harness accepts a good cell (so the cases above fail for their reason)
if slot_run bin/ilsynth build tests/cases/nand2.sch --build "$CASES" --manifest tests/cases/cases.tcl >"$OUT/case_nand2.log" 2>&1 &&
   [ -s "$CASES/gds/nand2.gds" ]; then ok "case good nand2: builds"; else bad "case good nand2"; cat "$OUT/case_nand2.log"; fi
}

stage_reports() {
  run cells_report tclsh scripts/cells_report.tcl "$BUILD" reports/cells.md $CELLS
}

# --- the stages ------------------------------------------------------------------
# In report order: the sections above (their titles), then every
# tests/checks/*.sh in name order (titled by name).
STAGES=(unit cells array euler cases reports)
declare -A TITLE=(
  [unit]="unit tests (no tools)"
  [cells]="per cell: Magic drc(full) between taps, extraction, netgen LVS"
  [array]="abutment array (with kit neighbours): Magic drc(full) and the kit KLayout deck (feol beol offgrid)"
  [euler]="diffusion breaks: ilsynth against the exhaustive minimum"
  [cases]="bad input: one-line error, non-zero exit, no partial cell"
  [reports]="reports"
)
for part in tests/checks/*.sh; do
  [ -e "$part" ] || continue
  name=$(basename "$part" .sh); STAGES+=("$name"); TITLE[$name]=$name
done
# STAGE_NEEDS: what each stage reads that another stage writes; it starts
# once those have ended (STAGE:MILESTONE: once that stage has passed the
# point it names with `milestone`; ALL: every other stage).  A stage not
# named here runs after every stage before it and before every stage after
# it, as if the stages ran one after another.  Every stage starts after
# the library build (make test's prerequisite `all`).
declare -A STAGE_NEEDS=(
  [unit]="" [cells]="" [array]="" [euler]="" [cases]="" [reports]=""
  [20_determinism]="" [22_cell]="" [25_met1]="" [30_sim]=""
  [32_csth]="30_sim:rc"               # BUILD/rc, BUILD/kit/rc
  [35_longl]="30_sim"                 # reports/leakage.csv, reports/sim.md
  [40_views]="30_sim:rc"              # BUILD/rc
  [45_originality]="" [47_synthesis]="" [50_block]=""
  [55_adders]="50_block"              # the routed ils_adders
  [57_writes]="30_sim:rc 55_adders"   # BUILD/rc, BUILD/kit/rc, BUILD/adders/net
  [60_faults]="30_sim:rc 50_block"    # BUILD/kit/rc, BUILD/rc, the routed ils_adders netlist
  # (and 65 empties BUILD/writes, where 57 works)
  [65_writes]="30_sim:rc 50_block 57_writes"  # BUILD/rc, the routed ils_adder8 and ils_csth
  [70_kitnet]="30_sim"                # BUILD/kit/rc, reports/leakage.csv
  [85_libcheck]="30_sim 55_adders"    # BUILD/rc, reports/leakage.csv, BUILD/adders/net
  [87_garble]="cells 30_sim:rc 40_views 50_block"  # BUILD/lvs, BUILD/rc, BUILD/kit, the corners' logs (BUILD/views), the routed ils_csth
  # (the decks every bench leaves in BUILD)
  [88_decks]="30_sim 32_csth 40_views 55_adders 70_kitnet 85_libcheck"
  [90_unmet]="ALL"                    # every stage's figures
)
# STAGE_ALONE: run first, one after another, before any other stage
# starts: 25_met1 holds every slot at once (KLayout's deck in as many
# threads as cores), so it takes them while they are all free rather than
# keep one idle until the runs on the others end.  STAGE_FIRST: served
# first when slots are scarce, in this order; then every other stage in
# report order.  30_sim starts the longest runs of the suite (a simulation
# corner of the whole library) and the extraction the views and faults
# wait for.
STAGE_ALONE="25_met1"
STAGE_FIRST="30_sim"
declare -A RANK
rank=0
for name in $STAGE_ALONE $STAGE_FIRST "${STAGES[@]}"; do
  [ -n "${RANK[$name]:-}" ] || { RANK[$name]=$rank; rank=$((rank + 1)); }
done
# a stage not in STAGE_NEEDS: after every stage before it, and every stage
# after it after it
prev=""
for name in "${STAGES[@]}"; do
  if [ -z "${STAGE_NEEDS[$name]+set}" ]; then
    STAGE_NEEDS[$name]=$prev
    for later in "${STAGES[@]}"; do
      [[ " $prev $name " == *" $later "* ]] && continue
      [ "${STAGE_NEEDS[$later]:-}" = ALL ] || STAGE_NEEDS[$later]="${STAGE_NEEDS[$later]:-} $name"
    done
  fi
  prev="$prev $name"
done
# a STAGE_ALONE stage: after the one before it, and every other stage
# after it
prev=""
for name in $STAGE_ALONE; do
  [ -n "${TITLE[$name]+set}" ] || continue
  for other in "${STAGES[@]}"; do
    [[ " $STAGE_ALONE " == *" $other "* ]] || STAGE_NEEDS[$other]="${STAGE_NEEDS[$other]} $name"
  done
  [ -z "$prev" ] || STAGE_NEEDS[$name]="${STAGE_NEEDS[$name]} $prev"
  prev=$name
done

# stage_start NAME: the stage in a shell of its own, in the background; its
# output to OUT/stages/NAME.out, its counts to OUT/stages/NAME.count, then
# "done NAME" to the scheduler
stage_start() {
  local name=$1
  STATE[$name]=run; T_START[$name]=$(( $(date +%s) - start ))
  {
    (
      STAGE=$name ILS_SLOT_PRIO=${RANK[$name]}
      pass=0; fail=0; BG_RUNS=()
      echo "== ${TITLE[$name]}"
      if declare -F "stage_$name" >/dev/null; then "stage_$name"; else source "tests/checks/$name.sh"; fi
      echo "$pass $fail" >"$OUT/stages/$name.count"
    ) </dev/null >"$OUT/stages/$name.out" 2>&1
    echo "done $name" >"$EVENTS"
  } &
}
# stage_ready NAME: every stage (or milestone) it needs is there
stage_ready() {
  local x other
  for x in ${STAGE_NEEDS[$1]}; do
    if [ "$x" = ALL ]; then
      for other in "${STAGES[@]}"; do
        [ "$other" = "$1" ] || [ "${STATE[$other]}" = done ] || return 1
      done
    elif [ "${STATE[${x%%:*}]}" != done ] && [ -z "${REACHED[$x]:-}" ]; then
      return 1
    fi
  done
}
declare -A STATE T_START T_END REACHED
for name in "${STAGES[@]}"; do
  STATE[$name]=wait
  for x in ${STAGE_NEEDS[$name]}; do
    [ "$x" = ALL ] || [ -n "${STATE[${x%%:*}]+set}" ] || [ -n "${TITLE[${x%%:*}]+set}" ] ||
      { echo "FAIL: stage $name needs $x, which is no stage"; echo "0 passed, 1 failed"; exit 1; }
  done
done
BY_RANK=($(for name in "${STAGES[@]}"; do echo "${RANK[$name]} $name"; done | sort -n | cut -d' ' -f2))
exec {EV}<>"$EVENTS"
printed=0 running=0 ended=0
while [ "$ended" -lt "${#STAGES[@]}" ]; do
  for name in "${BY_RANK[@]}"; do
    if [ "${STATE[$name]}" = wait ] && stage_ready "$name"; then stage_start "$name"; running=$((running + 1)); fi
  done
  if [ "$running" -eq 0 ]; then
    # nothing runs and nothing can start: a need that never comes
    for name in "${STAGES[@]}"; do
      [ "${STATE[$name]}" = wait ] || continue
      { echo "== ${TITLE[$name]}"; echo "FAIL stage $name: never started (needs ${STAGE_NEEDS[$name]})"; } >"$OUT/stages/$name.out"
      echo "0 1" >"$OUT/stages/$name.count"; STATE[$name]=done; T_START[$name]=-; T_END[$name]=-; ended=$((ended + 1))
    done
  else
    read -r ev what <&"$EV"
    case $ev in
      done) STATE[$what]=done; T_END[$what]=$(( $(date +%s) - start )); running=$((running - 1)); ended=$((ended + 1)) ;;
      milestone) REACHED[$what]=1 ;;
    esac
  fi
  # print every ended stage not yet printed, in report order, up to the
  # first one still running
  while [ "$printed" -lt "${#STAGES[@]}" ] && [ "${STATE[${STAGES[$printed]}]}" = done ]; do
    name=${STAGES[$printed]}
    cat "$OUT/stages/$name.out"
    if read -r p f <"$OUT/stages/$name.count" 2>/dev/null; then
      pass=$((pass + p)); fail=$((fail + f))
    else
      bad "stage $name: its shell ended before its last check"
    fi
    printed=$((printed + 1))
  done
done
echo "quit $OUT/slots.tsv" >"$ILS_SLOTS"; wait "$BROKER"

# where the time went: each stage's start and end (seconds after the
# checks' start) and wall seconds; the slots' use
echo "stage wall times (s; start and end after the start of the checks):"
for name in "${STAGES[@]}"; do
  if [ "${T_START[$name]}" = - ]; then printf '  %6s %6s %6s  %s\n' - - - "$name"
  else printf '  %6d %6d %6d  %s\n' "${T_START[$name]}" "${T_END[$name]}" $(( T_END[$name] - T_START[$name] )) "$name"; fi
done
if read -r busy span <"$OUT/slots.tsv" 2>/dev/null && [ "$span" -gt 0 ]; then
  echo "job slots: $CORES, busy $(( busy / 1000000 )) of $(( CORES * span / 1000000 )) slot-seconds ($(( 100 * busy / (CORES * span) )) %)"
fi
echo "test time: $(( $(date +%s) - start )) s"
echo "$pass passed, $fail failed"
[ $fail -eq 0 ]
