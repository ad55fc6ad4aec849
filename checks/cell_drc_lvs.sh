#!/bin/bash
# Usage: checks/cell_drc_lvs.sh BUILD OUT CELL
# One cell's three tool runs for `make test` (tests/run.sh deals the cells
# over the cores): Magic drc(full) between taps (checks/drc_tapped.sh), then
# extraction and netgen LVS (checks/extract.sh, checks/lvs.sh).  Output in
# OUT/drc_CELL.log and OUT/lvs_CELL.log, exit status in OUT/drc_CELL.rc and
# OUT/lvs_CELL.rc, wall seconds in OUT/drc_CELL.sec and OUT/lvs_CELL.sec;
# each tool run has its own work folder and writes only
# the cell's files (two cells at once write no common file:
# tests/checks/65_writes.sh).
set -u
[ $# -eq 3 ] || { echo "usage: $0 BUILD OUT CELL" >&2; exit 2; }
BUILD=$1 OUT=$2 c=$3
CHECKS=$(dirname "$(realpath "$0")")
t0=$(date +%s)
"$CHECKS/drc_tapped.sh" "$BUILD" "$c" >"$OUT/drc_$c.log" 2>&1; echo $? >"$OUT/drc_$c.rc"
t1=$(date +%s); echo $((t1 - t0)) >"$OUT/drc_$c.sec"
{ "$CHECKS/extract.sh" "$BUILD" "$c" &&
  "$CHECKS/lvs.sh" "$BUILD/lvs/$c.ext.spice" "$BUILD/netlist/$c.spice" "$c" "$BUILD/lvs/$c.lvs"; } >"$OUT/lvs_$c.log" 2>&1
echo $? >"$OUT/lvs_$c.rc"
echo $(( $(date +%s) - t1 )) >"$OUT/lvs_$c.sec"
