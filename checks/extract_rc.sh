#!/bin/bash
# Usage: checks/extract_rc.sh BUILD CELL
# Magic extraction with parasitic R and C of BUILD/mag/CELL.mag ->
# BUILD/rc/CELL.spice, subckt ports in the schematic's order
# (BUILD/netlist/CELL.spice).  Prints "EXT CELL: ok PATH (...)"; exit 1 on
# failure.
set -u
[ $# -eq 2 ] || { echo "usage: $0 BUILD CELL" >&2; exit 2; }
source "$(dirname "$(realpath "$0")")/lib.sh"
BUILD=$(realpath "$1"); CELL=$2
for f in "$BUILD/mag/$CELL.mag" "$BUILD/netlist/$CELL.spice"; do
  [ -f "$f" ] || { echo "EXT $CELL: FAIL (no $f)"; exit 1; }
done
WORK=$(mktemp -d /tmp/ils_rc.XXXXXX); trap 'rm -rf "$WORK"' EXIT
ILS_BUILD=$BUILD ILS_CELL=$CELL ils_magic "$CHECKS/extract_rc.tcl" "$WORK/log"
ils_show "$WORK/log" "EXT $CELL" || exit 1
[ $MAGIC_RC -eq 0 ] && [ -s "$BUILD/rc/$CELL.spice" ] || exit 1
