# One cell signed off alone (make cell, scripts/cell.sh), sourced by
# tests/run.sh: inv_1 through every gate of its own, each line "ok"; a
# name the manifest does not declare is refused with one line.
cell_lines() {
  local out=$BUILD/cell_alone n
  scripts/cell.sh ils_hd__inv_1 "$out" >"$OUT/cell_alone.txt" 2>&1 || { cat "$OUT/cell_alone.txt"; return 1; }
  cat "$OUT/cell_alone.txt"
  n=$(grep -cE '^cell ils_hd__inv_1: (build|drc|klayout|lvs|extract_rc|sim_tt|sim_ss|lowest|leakage|liberty) +ok ' "$OUT/cell_alone.txt")
  [ "$n" -eq 10 ] || { echo "FAIL: $n of the 10 gates of make cell passed"; return 1; }
}
run -k 1 cell_alone_inv_1 cell_lines
cell_unknown() {
  if scripts/cell.sh ils_hd__nokit_1 "$BUILD/cell_unknown" >"$OUT/cell_unknown.txt" 2>&1; then echo "FAIL: an undeclared cell passed"; return 1; fi
  grep -q '^cell ils_hd__nokit_1: FAIL (not declared in cells/cells.tcl)$' "$OUT/cell_unknown.txt" || { cat "$OUT/cell_unknown.txt"; return 1; }
  echo "an undeclared cell is refused: $(cat "$OUT/cell_unknown.txt")"
}
run cell_unknown cell_unknown
