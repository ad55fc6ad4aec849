#!/bin/bash
# Usage: scripts/cell.sh CELL [DIR]     (make cell CELL=NAME)
# One cell signed off alone, in a few minutes, in a folder of its own (DIR,
# default build/cell/CELL, made afresh): built from its schematic (an lp
# variant from its base cell's, as the manifest declares), then its own
# gates, one line each:
#   build      bin/ilsynth build (DRC-free placement and routing, its GDS)
#   drc        Magic drc(full) between two taps (checks/drc_tapped.sh)
#   klayout    the kit's KLayout deck on its GDS (checks/klayout_drc.sh)
#   lvs        Magic extraction and netgen LVS against its schematic, with
#              the port order (checks/extract.sh, checks/lvs.sh)
#   sim_tt, sim_ss  the extracted cell (R and C) at tt 25 C 1.8 V and ss
#              100 C 1.6 V: its function in every input state and its arcs
#              (scripts/sim/sim.tcl, beside its nearest kit cell extracted
#              the same way)
#   leakage    its mean standby leakage at tt and ss beside the kit cell's
#              (scripts/sim/report.tcl; a cell whose function no kit cell
#              has is judged against its kit network by make test)
#   lowest     its DC lowest supply beside the kit cell's (scripts/sim/vmin.tcl)
#   liberty    its Liberty at tt_025C_1v80 (scripts/liberty/characterise.tcl)
# The figures are the cell's alone; the library's targets are judged by
# make test.  Exit 1 if any gate fails (every gate runs that can).
set -u
[ $# -ge 1 ] || { echo "usage: $0 CELL [DIR]" >&2; exit 2; }
ROOT=$(cd "$(dirname "$(realpath "$0")")/.." && pwd)
cd "$ROOT" || exit 2
: "${PDK_ROOT:=/opt/pdk}"; export PDK_ROOT
CELL=$1; D=$(realpath -m "${2:-build/cell/$CELL}")
export OMP_NUM_THREADS=1
kit=$(tclsh <<EOF
source src/function.tcl
source cells/cells.tcl
if {![dict exists \$::declared $CELL]} { puts "" } else { puts sky130_fd_sc_hd__[dict get \$::declared $CELL kit] }
EOF
)
[ -n "$kit" ] || { echo "cell $CELL: FAIL (not declared in cells/cells.tcl)"; exit 1; }
rm -rf "$D"; mkdir -p "$D/log"
rc=0
# gate NAME CMD...: runs CMD, its output to D/log/NAME.log; prints one line
gate() {
  local name=$1; shift
  if "$@" >"$D/log/$name.log" 2>&1; then
    printf 'cell %s: %-8s ok    %s\n' "$CELL" "$name" "$(grep -v '^\s*$' "$D/log/$name.log" | tail -1 | cut -c1-150)"
  else
    printf 'cell %s: %-8s FAIL  %s (%s)\n' "$CELL" "$name" "$(grep -E -m1 'FAIL|[Ee]rror' "$D/log/$name.log" | cut -c1-150)" "$D/log/$name.log"
    rc=1; return 1
  fi
}
gate build bin/ilsynth build "$CELL" --build "$D" || { echo "cell $CELL: FAIL (it did not build: no other gate can run)"; exit 1; }
gate drc checks/drc_tapped.sh "$D" "$CELL"
gate klayout env THREADS=1 checks/klayout_drc.sh "$D/gds/$CELL.gds" "$CELL" "$D/klayout.lyrdb"
lvs() { checks/extract.sh "$D" "$CELL" && checks/lvs.sh "$D/lvs/$CELL.ext.spice" "$D/netlist/$CELL.spice" "$CELL" "$D/lvs/$CELL.lvs"; }
gate lvs lvs
# the benches read the cell extracted with R and C and the kit cells
# extracted the same way (its nearest one, and inv_1, the benches' own
# soundness reference)
rcx() { checks/extract_rc.sh "$D" "$CELL" && for k in $(printf '%s\n' "$kit" sky130_fd_sc_hd__inv_1 | sort -u); do checks/extract_kit_rc.sh "$D" "$k" || return 1; done; }
if gate extract_rc rcx; then
  if [ -n "$(tclsh scripts/cells_list.tcl bias | tr ' ' '\n' | grep -x "$CELL")" ]; then
    echo "cell $CELL: a cell with a bias pin: its own bench is scripts/sim/csth.tcl (make csth), not the logic benches"
  else
    gate sim_tt tclsh scripts/sim/sim.tcl "$D" tt "$CELL"
    gate sim_ss tclsh scripts/sim/sim.tcl "$D" ss "$CELL"
    gate lowest tclsh scripts/sim/vmin.tcl "$D" "$CELL"
    leak() {
      tclsh scripts/sim/report.tcl sim "$D" "$D/report" "$CELL" || return 1
      awk -F, -v c="$CELL" 'NR > 1 && $1 == c { n[$3]++; o[$3] += $4; if ($8 != "") { x[$3] += $8; nx[$3]++ } }
        END { for (k in n) { printf "%s %.3g pA", k, o[k] / n[k] * 1e12
                             if (nx[k]) printf " (kit cell extracted like ours %.3g pA, %.2fx)", x[k] / nx[k] * 1e12, o[k] / x[k]
                             printf "; " }
              if (!length(n)) { print "no leakage row"; exit 1 } ; print "" }' "$D/report/leakage.csv"
    }
    gate leakage leak
  fi
  gate liberty tclsh scripts/liberty/characterise.tcl --corner tt_025C_1v80 --netdir "$D/rc" --magdir "$D/mag" \
    --work "$D/char" --out "$D/$CELL.tt_025C_1v80.lib" "$CELL"
fi
[ $rc -eq 0 ] && echo "cell $CELL: every gate passed ($D)" || echo "cell $CELL: FAIL (a gate failed; logs in $D/log)"
exit $rc
