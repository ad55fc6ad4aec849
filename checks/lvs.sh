#!/bin/bash
# Usage: checks/lvs.sh LAYOUT_SPICE SCHEM_SPICE CELL OUT [SCHEM_CELL]
# netgen LVS of subckt CELL in LAYOUT_SPICE (e.g. BUILD/lvs/CELL.ext.spice)
# against SCHEM_CELL (default CELL) in SCHEM_SPICE, kit sky130A_setup.tcl.
# Writes the report to OUT, netgen's JSON to OUT with suffix .json, log OUT.log.  Pass only if "Final result:
# Circuits match uniquely.", no property errors, top-level pins equivalent
# and the two .subckt lines' ports in the same order.
# Prints "LVS CELL: match uniquely, 0 property errors, the same port order" or
#        "LVS CELL: FAIL (reason)" + up to 5 detail lines; exit 1 on failure.
set -u
[ $# -ge 4 ] || { echo "usage: $0 LAYOUT_SPICE SCHEM_SPICE CELL OUT [SCHEM_CELL]" >&2; exit 2; }
: "${PDK_ROOT:=/opt/pdk}"
LAY=$(realpath "$1"); SCH=$(realpath "$2"); CELL=$3; OUT=$4; SCELL=${5:-$3}
SETUP=$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl
rm -f "$OUT"
fail() { echo "LVS $CELL: FAIL ($1)"; [ -f "$OUT" ] && grep -E '\*\*Mismatch|circuit1:|no matching' "$OUT" | head -5; exit 1; }
for f in "$LAY" "$SCH"; do [ -f "$f" ] || fail "no $f"; done
grep -qiE "^\.subckt +$CELL( |$)" "$LAY" || fail "no subckt $CELL in $LAY"
grep -qiE "^\.subckt +$SCELL( |$)" "$SCH" || fail "no subckt $SCELL in $SCH"
mkdir -p "$(dirname "$OUT")"
echo "[lvs] $CELL ..."
# netgen exits 0 even on mismatch: the report is the only verdict.
( cd "$(dirname "$OUT")" && netgen -batch lvs "$LAY $CELL" "$SCH $SCELL" \
    "$SETUP" "$(basename "$OUT")" -json ) >"$OUT.log" 2>&1 || fail "netgen rc=$?"
[ -s "$OUT" ] || fail "no report"
final=$(grep '^Final result:' "$OUT" | tail -1 | sed 's/^Final result: *//; s/\.$//')
[ -n "$final" ] || fail "no final result in report"
[ "$final" = "Circuits match uniquely" ] || fail "$final"
# ("Property errors were found" for the top cell's, "with property errors"
# and "cells had property errors" for a subcell's)
grep -qi 'property errors' "$OUT" && fail "property errors: $(grep -c 'circuit1:' "$OUT") mismatched values"
# Top-level pins (last "Cell pin lists" line) must be equivalent, not altered.
pins=$(grep -E '^Cell pin lists' "$OUT" | tail -1)
[[ $pins == *"are equivalent"* ]] || fail "pins: $pins"
# netgen matches pins by name, so a .subckt whose ports are in another
# order matches too; a user who instantiates the cell by position would get
# another circuit: the ordered port lists must be the same
ports() { awk -v c="$2" 'BEGIN{IGNORECASE=1} tolower($1) == ".subckt" && $2 == c {
  line = $0; while ((getline nxt) > 0 && nxt ~ /^\+/) line = line " " substr(nxt, 2); n = split(line, w, /[ \t]+/)
  for (i = 3; i <= n; i++) if (w[i] != "" && w[i] !~ /=/) printf "%s ", w[i]; exit }' "$1"; }
lp=$(ports "$LAY" "$CELL"); sp=$(ports "$SCH" "$SCELL")
[ -n "$lp" ] && [ -n "$sp" ] || fail "no port list read (layout '$lp', schematic '$sp')"
[ "$lp" = "$sp" ] || fail "port order: layout ($lp) vs schematic ($sp)"
echo "LVS $CELL: match uniquely, 0 property errors, the same port order"
