#!/bin/bash
# Usage: checks/array.sh BUILD CELL1 [CELL2 ...]   (kit cells may be listed too)
# Builds top cell ils_hd_array (every cell between taps; every ordered pair
# abutted in N/X-flip, rows N and Y-mirrored), runs Magic drc(full) on it,
# writes BUILD/gds/ils_hd_array.gds.  Prints "DRC array: N errors" + rules.
# Exit 0 clean, 1 on DRC errors or failure.
set -u
[ $# -ge 2 ] || { echo "usage: $0 BUILD CELL1 [CELL2 ...]" >&2; exit 2; }
source "$(dirname "$(realpath "$0")")/lib.sh"
BUILD=$(realpath "$1"); shift
for c in "$@"; do
  # kit cells (neighbours in a real row) come from the kit's own libraries
  case $c in sky130_fd_sc_hd__*) continue ;; esac
  [ -f "$BUILD/mag/$c.mag" ] || { echo "DRC array: FAIL (no $BUILD/mag/$c.mag)"; exit 1; }
  # A GDS_FILE property makes "gds write" copy bytes from that file instead of
  # writing the .mag geometry (and corrupts the GDS if the cell was renamed).
  grep -q '^string GDS_FILE' "$BUILD/mag/$c.mag" && echo "[array] WARNING: $c has GDS_FILE: GDS is not from its .mag"
done
WORK=$(mktemp -d /tmp/ils_array.XXXXXX); trap 'rm -rf "$WORK"' EXIT
rm -f "$BUILD/gds/ils_hd_array.gds"
ILS_BUILD=$BUILD ILS_CELLS="$*" ils_magic "$CHECKS/array.tcl" "$WORK/log"
ils_show "$WORK/log" "DRC array" || exit 1
[ -s "$BUILD/gds/ils_hd_array.gds" ] || { echo "DRC array: FAIL (no GDS written)"; exit 1; }
[ $MAGIC_RC -eq 0 ] || exit 1
