#!/bin/bash
# stages.sh STAGE BUILD WORK: the parallel workers of a simulation stage,
# on small inputs, each run under tests/writes/trace.sh as make test runs
# them (the same scripts, the same shared --out), then
# tests/writes/disjoint.tcl: fails where two workers wrote one file.
#   sim     scripts/sim/sim.tcl tt and ss (inv_1), scripts/sim/vmin.tcl
#           (inv_1) and scripts/sim/hysteresis.tcl ss and ff (schmittinv_1:
#           a device of it draws BSIM4's parameter warnings there),
#           one output folder as tests/checks/30_sim.sh gives them
#   views   scripts/liberty/characterise.tcl at ss_100C_1v60 and
#           ff_n40C_1v95 (schmittinv_1), one work folder as mk/views.mk
#           gives them
#   adders  scripts/adders/bench.tcl tt 1800 and tt 1600 (rca, the longest
#           carry), one output folder as tests/checks/55_adders.sh gives
#           them, after the stack-current table it computes first
# Every worker must pass too (a worker that failed proves nothing).  WORK
# is emptied first.  Needs BUILD/rc and BUILD/kit/rc (30_sim.sh) and, for
# adders, BUILD/adders/net (55_adders.sh).
set -u
[ $# -eq 3 ] || { echo "usage: $0 sim|views|adders BUILD WORK" >&2; exit 2; }
stage=$1; BUILD=$(cd "$2" && pwd) || exit 1; WORK=$3
HERE=$(cd "$(dirname "$0")" && pwd); ROOT=$(dirname "$(dirname "$HERE")")
cd "$ROOT"
rm -rf "$WORK"; mkdir -p "$WORK/lists"; WORK=$(cd "$WORK" && pwd)
case "$BUILD $WORK" in *" "*" "*) echo "FAIL writes: a path with a space ($BUILD, $WORK)"; exit 1;; esac
LISTS=()
# worker NAME: its command (CMDS, one string, split back into words: no
# path here holds a space) under trace.sh, the paths it wrote in
# lists/NAME; under make test it holds a job slot (scripts/slot.sh, outside
# the trace)
worker() {
  local name=$1
  # shellcheck disable=SC2086
  "$ROOT/scripts/slot.sh" "$HERE/trace.sh" "$WORK/lists/$name" -- ${CMDS[$name]} >"$WORK/$name.log" 2>&1; echo $? >"$WORK/$name.rc"
}
# two workers at a time (CI's cores); every one must pass
pool() {
  local name
  for name in "${LISTS[@]}"; do
    while [ "$(jobs -rp | wc -l)" -ge 2 ]; do wait -n; done
    worker "$name" &
  done
  wait
  for name in "${LISTS[@]}"; do
    if [ "$(cat "$WORK/$name.rc")" != 0 ]; then
      echo "FAIL writes $stage: worker $name failed"; tail -5 "$WORK/$name.log"; return 1
    fi
  done
}
declare -A CMDS
add() { local name=$1; shift; LISTS+=("$name"); CMDS[$name]="$*"; }
case $stage in
  sim)
    out=$WORK/sim
    add sim_tt     tclsh scripts/sim/sim.tcl "$BUILD" tt --out "$out" ils_hd__inv_1
    add sim_ss     tclsh scripts/sim/sim.tcl "$BUILD" ss --out "$out" ils_hd__inv_1
    add vmin       tclsh scripts/sim/vmin.tcl "$BUILD" --out "$out" ils_hd__inv_1
    add hyst_ss    tclsh scripts/sim/hysteresis.tcl "$BUILD" ss --out "$out" ils_hd__schmittinv_1
    add hyst_ff    tclsh scripts/sim/hysteresis.tcl "$BUILD" ff --out "$out" ils_hd__schmittinv_1
    ;;
  views)
    # (schmittinv_1: a device of it draws BSIM4's parameter warnings at
    # these corners, which ngspice writes to bsim4v5.out in its working folder)
    for c in ss_100C_1v60 ff_n40C_1v95; do
      add "char_$c" tclsh scripts/liberty/characterise.tcl --corner $c --netdir "$BUILD/rc" --magdir "$BUILD/mag" \
        --work "$WORK/views/work" --out "$WORK/views/ils_hd__$c.lib" ils_hd__schmittinv_1
    done
    ;;
  adders)
    out=$WORK/adders
    [ -s "$BUILD/adders/net/adder_rca.spice" ] || { echo "FAIL writes adders: no $BUILD/adders/net (55_adders.sh)"; exit 1; }
    # the table the sessions share, first (tests/checks/55_adders.sh)
    scripts/slot.sh tclsh scripts/adders/bench.tcl "$BUILD" tt stack --out "$out" >"$WORK/stack.log" 2>&1 ||
      { echo "FAIL writes adders: the stack table"; tail -5 "$WORK/stack.log"; exit 1; }
    for mv in 1800 1600; do
      add "adders_tt_$mv" tclsh scripts/adders/bench.tcl "$BUILD" tt $mv --out "$out" --adders rca --vectors longest --step-frac 0.004
    done
    ;;
  *) echo "usage: $0 sim|views|adders BUILD WORK" >&2; exit 2 ;;
esac
pool || exit 1
tclsh "$HERE/disjoint.tcl" $(for n in "${LISTS[@]}"; do echo "$WORK/lists/$n"; done) || { echo "FAIL writes $stage"; exit 1; }
echo "writes $stage: ${#LISTS[@]} workers (${LISTS[*]}), no file written by two"
