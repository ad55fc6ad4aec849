#!/bin/bash
# Usage: checks/extract.sh BUILD CELL
# Magic extraction of BUILD/mag/CELL.mag -> BUILD/lvs/CELL.ext.spice
# (+ .ext files in BUILD/lvs).  Prints "EXT CELL: ok PATH"; exit 1 on failure.
set -u
[ $# -eq 2 ] || { echo "usage: $0 BUILD CELL" >&2; exit 2; }
source "$(dirname "$(realpath "$0")")/lib.sh"
BUILD=$(realpath "$1"); CELL=$2
[ -f "$BUILD/mag/$CELL.mag" ] || { echo "EXT $CELL: FAIL (no $BUILD/mag/$CELL.mag)"; exit 1; }
WORK=$(mktemp -d /tmp/ils_ext.XXXXXX); trap 'rm -rf "$WORK"' EXIT
rm -f "$BUILD/lvs/$CELL.ext.spice"
ILS_BUILD=$BUILD ILS_CELL=$CELL ils_magic "$CHECKS/extract.tcl" "$WORK/log"
ils_show "$WORK/log" "EXT $CELL" || exit 1
[ $MAGIC_RC -eq 0 ] && [ -s "$BUILD/lvs/$CELL.ext.spice" ] || exit 1
