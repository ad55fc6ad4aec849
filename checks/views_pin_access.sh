#!/bin/bash
# Usage: checks/views_pin_access.sh LEF OUT.tsv CELL...
# Can the block router reach every signal pin of each cell?  OpenROAD's
# pin_access on each cell alone (checks/views_pin_access.tcl), as ORFS's
# global route runs it; the kit's fa_1 (inputs on met1) and inv_1 first, as
# controls that must pass.  Writes OUT.tsv: cell, pins_without_access (0,
# or 1 for the first pin DRT-0073 names: pin_access stops there), detail;
# scripts/unmet.tcl reads it (target pin_access).  Exit 1 if a control
# fails or a cell could not be measured (OpenROAD failing otherwise); a
# cell without access is a figure not met, listed by unmet, not a failure
# here.  Prints one line per cell and "PIN ACCESS: N of M cells ...".
set -u
[ $# -ge 3 ] || { echo "usage: $0 LEF OUT.tsv CELL..." >&2; exit 2; }
: "${PDK_ROOT:=/opt/pdk}" "${FLOW_HOME:=/opt/orfs/flow}"
export PDK_ROOT FLOW_HOME
CHECKS=$(dirname "$(realpath "$0")")
LEF=$(realpath "$1"); OUT=$2; shift 2
WORK=$(mktemp -d /tmp/ils_pa.XXXXXX); trap 'rm -rf "$WORK"' EXIT
rm -f "$OUT"; mkdir -p "$(dirname "$OUT")"
printf 'cell\tpins_without_access\tdetail\n' >"$WORK/out.tsv"
bad=0; ok=0; n=0
# one OpenROAD per cell (each in its own directory), two at a time, each
# holding a job slot under make test (scripts/slot.sh)
CELLS="sky130_fd_sc_hd__fa_1 sky130_fd_sc_hd__inv_1 $*"
for c in $CELLS; do echo "$c"; done | xargs -P 2 -I{} "$(dirname "$CHECKS")/scripts/slot.sh" sh -c \
  'mkdir -p "$1/$2" && cd "$1/$2" && ILS_LEF="$3" ILS_CELL="$2" openroad -no_init -no_splash -exit "$4" >"$1/$2.log" 2>&1' \
  sh "$WORK" {} "$LEF" "$CHECKS/views_pin_access.tcl"
for c in $CELLS; do
  line=$(grep -m1 "^PINACCESS $c ok" "$WORK/$c.log")
  err=$(grep -m1 -o 'DRT-0073\] No access point for [^ ]*' "$WORK/$c.log")
  if [ -n "$line" ]; then
    echo "$line"
    case $c in sky130_fd_sc_hd__*) ;; *) printf '%s\t0\t%s\n' "$c" "${line#PINACCESS $c ok }" >>"$WORK/out.tsv"; ok=$((ok+1)); n=$((n+1)) ;; esac
  elif [ -n "$err" ]; then
    echo "PINACCESS $c: ${err#DRT-0073] }"
    case $c in
      sky130_fd_sc_hd__*) echo "FAIL: kit control $c has a pin without access"; bad=1 ;;
      *) printf '%s\t1\t%s\n' "$c" "${err#DRT-0073] }" >>"$WORK/out.tsv"; n=$((n+1)) ;;
    esac
  else
    echo "FAIL: $c not measured (OpenROAD):"; tail -5 "$WORK/$c.log"; bad=1
  fi
done
[ $bad -eq 0 ] || exit 1
cp "$WORK/out.tsv" "$OUT"
echo "PIN ACCESS: $ok of $n cells with an access point on every signal pin (kit fa_1, inv_1 controls pass) -> $OUT"
