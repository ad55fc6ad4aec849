# The nearest kit reference of the cells with no kit counterpart (specification S1.2;
# its tool-free procs, scripts/kitnet_lib.tcl, in tests/unit/test_kitnet.tcl),
# sourced by tests/run.sh (run/ok/bad, $BUILD $OUT).  One Yosys run (every
# area-oriented ABC script of scripts/kitnet.tcl on a copy of the design),
# one ngspice session per corner, one OpenSTA session for every network and
# the networks' DC lowest supply beside ours (scripts/sim/vmin.tcl --kitnet);
# writes reports/kitnet.md and reports/kitnet.tsv, which scripts/unmet.tcl
# reads (targets kitnet_* of cells/targets.tcl).  Fails on a network whose
# output is not the declared function in some state at tt or ss, on any
# tool error, and on a table that does not hold every cell, corner and state.
kitnet_report() {
  local cells rows want c n
  tclsh scripts/kitnet.tcl "$BUILD" || return 1
  # every cell the report names has a row per corner and input state
  cells=$(sed -n 's/^KITNET [0-9]* networks for [0-9]* cells (\(.*\)):.*/\1/p' "$OUT/kitnet.log" | tr -d ,)
  [ -n "$cells" ] || { echo "FAIL: scripts/kitnet.tcl names no cell"; return 1; }
  for c in $cells; do
    n=$(tclsh <<TCL
source scripts/sim/common.tcl
ils_load_manifest
puts [llength [function_states [cell_function $c]]]
TCL
)
    rows=$(awk -F'\t' -v c="$c" '$1 == c' reports/kitnet.tsv | wc -l)
    want=$((2 * n))
    if [ "$rows" -ne "$want" ]; then echo "FAIL: reports/kitnet.tsv has $rows rows for $c, want $want (2 corners x $n states)"; return 1; fi
  done
  tail -1 "$OUT/kitnet.log"
}
run kitnet kitnet_report
# a copy of scripts/kitnet.tcl with a deliberate test bug, th2of4's and
# th3of4's networks (same ports) swapped (tests/patches/kitnet_swap.tcl),
# must fail the level check: a wrong mapping cannot pass
kitnet_wrong_network() {
  local log=$OUT/kitnet_swapped.out copy=$BUILD/kitnet_swapped/kitnet_swap.tcl
  tclsh tests/patches/patch.tcl tests/patches/kitnet_swap.tcl "$copy" || return 1
  if tclsh "$copy" "$BUILD" --out "$BUILD/kitnet_swapped/out" --reports "$BUILD/kitnet_swapped/reports" \
      --cells "ils_hd__th2of4_1 ils_hd__th3of4_1" >"$log" 2>&1; then
    echo "FAIL: th2of4's and th3of4's kit networks swapped, and scripts/kitnet.tcl passed"; cat "$log"; return 1
  fi
  if ! grep -q 'wrong mapping$' "$log"; then echo "FAIL: the swapped run failed for another reason:"; cat "$log"; return 1; fi
  echo "swapped networks caught: $(grep -c 'wrong mapping' "$log") failure ($(grep -m1 -o 'tt ils_hd__[^:]*' "$log"))"
}
run kitnet_wrong_network kitnet_wrong_network
