#!/bin/bash
# Usage: checks/drc_tapped.sh BUILD CELL
# Magic drc(full) of tap|CELL|tap, CELL read from BUILD/mag/CELL.mag.
# Prints "DRC CELL tapped: N errors" + one "  count  rule" line per rule.
# Exit 0 clean, 1 on DRC errors or failure.
set -u
[ $# -eq 2 ] || { echo "usage: $0 BUILD CELL" >&2; exit 2; }
source "$(dirname "$(realpath "$0")")/lib.sh"
BUILD=$(realpath "$1"); CELL=$2
[ -f "$BUILD/mag/$CELL.mag" ] || { echo "DRC $CELL tapped: FAIL (no $BUILD/mag/$CELL.mag)"; exit 1; }
WORK=$(mktemp -d /tmp/ils_drc.XXXXXX); trap 'rm -rf "$WORK"' EXIT
ILS_BUILD=$BUILD ILS_CELL=$CELL ils_magic "$CHECKS/drc_tapped.tcl" "$WORK/log"
ils_show "$WORK/log" "DRC $CELL tapped" || exit 1
[ $MAGIC_RC -eq 0 ] || exit 1
