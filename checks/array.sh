#!/bin/bash
# Usage: checks/array.sh BUILD CELL1 [CELL2 ...]   (kit cells may be listed too)
# Builds top cell ils_hd_array (every cell between taps; every ordered pair
# abutted in N/X-flip, each placement once up to mirror images (array.tcl),
# rows N and Y-mirrored), runs Magic drc(full) on it,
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
  # A GDS not made from the checked .mag is not what was checked: a failure
  grep -q '^string GDS_FILE' "$BUILD/mag/$c.mag" && { echo "DRC array: FAIL ($c has GDS_FILE: its GDS would not be written from its .mag)"; exit 1; }
done
WORK=$(mktemp -d /tmp/ils_array.XXXXXX); trap 'rm -rf "$WORK"' EXIT
# ILS_ARRAY_PARTS=N (default 1): the ordered pairs dealt over N Magic runs
# at once (the array grows as the square of the cells), written to
# BUILD/gds/ils_hd_array_pK.gds; one part: BUILD/gds/ils_hd_array.gds.
# Under make test each run holds a job slot (scripts/slot.sh).
PARTS=${ILS_ARRAY_PARTS:-1}
source "$(dirname "$CHECKS")/scripts/slot.sh"
rm -f "$BUILD"/gds/ils_hd_array.gds "$BUILD"/gds/ils_hd_array_p*.gds
rc=0
for ((k = 0; k < PARTS; k++)); do
  if [ "$PARTS" -eq 1 ]; then g=$BUILD/gds/ils_hd_array.gds; else g=$BUILD/gds/ils_hd_array_p$k.gds; fi
  mkdir -p "$WORK/$k"
  ( slot_take 1 || { echo 1 >"$WORK/$k/rc"; exit; }
    ( unset ILS_SLOTS ILS_SLOT_PRIO
      ILS_BUILD=$BUILD ILS_CELLS="$*" ILS_PART=$k ILS_PARTS=$PARTS ILS_ARRAY_GDS=$g \
        ils_magic "$CHECKS/array.tcl" "$WORK/$k/log"; echo $MAGIC_RC >"$WORK/$k/rc" )
    slot_give 1 ) &
done
wait
for ((k = 0; k < PARTS; k++)); do
  if [ "$PARTS" -eq 1 ]; then g=$BUILD/gds/ils_hd_array.gds; else g=$BUILD/gds/ils_hd_array_p$k.gds; fi
  MAGIC_RC=$(cat "$WORK/$k/rc")
  ils_show "$WORK/$k/log" "DRC array part $k" || rc=1
  [ -s "$g" ] || { echo "DRC array: FAIL (no $g written)"; rc=1; }
  [ "$MAGIC_RC" -eq 0 ] || rc=1
done
exit $rc
