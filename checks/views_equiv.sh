#!/bin/bash
# Usage: checks/views_equiv.sh LEF LIB CELL...
# The resizer's swap classes (specification S3.10): OpenROAD reads the kit tech LEF,
# LEF and the Liberty LIB, links a design with one instance of every CELL
# and prints report_equiv_cells for each (ORFS's default,
# MATCH_CELL_FOOTPRINT=0: function and user_function_class, no footprint).
# Fails unless every lp cell (name with "lp_") is equivalent only to lp
# cells of its own family and every other cell to no lp cell.  Control: the
# same Liberty without its user_function_class lines must show each lp
# cell swappable with its standard twin, or the check could not fail.
# Prints "EQUIV: ..." with the counts; exit 1 on failure.
set -u
[ $# -ge 3 ] || { echo "usage: $0 LEF LIB CELL..." >&2; exit 2; }
: "${PDK_ROOT:=/opt/pdk}"
LEF=$(realpath "$1"); LIB=$(realpath "$2"); shift 2
TLEF=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
# a cell the Liberty leaves out (declared unusable at its corner, named in
# its header: the current-summing gate at a nominal supply) has no class
# there
kept=()
for c in "$@"; do
  if grep -q "cell (\"$c\")" "$LIB"; then kept+=("$c")
  elif grep -q "^     $c: " "$LIB"; then echo "  $c: not in $(basename "$LIB") (its header: $(grep -m1 "^     $c: " "$LIB" | cut -c6-90)...)"
  else echo "EQUIV: FAIL ($c is neither in $(basename "$LIB") nor named in its header)"; exit 1; fi
done
set -- "${kept[@]}"
WORK=$(mktemp -d /tmp/ils_equiv.XXXXXX); trap 'rm -rf "$WORK"' EXIT
# one instance of each cell, pins left unconnected (only the masters matter)
{ echo "module ils_equiv ();"; i=0; for c in "$@"; do echo "  $c u$i ();"; i=$((i+1)); done; echo "endmodule"; } >"$WORK/top.v"
# equiv LIB OUT CELL...: OUT holds one line "CLASS CELL: EQUIV..." per cell
equiv() {
  local lib=$1 out=$2; shift 2
  cat >"$WORK/run.tcl" <<TCL
read_lef $TLEF
read_lef $LEF
read_liberty $lib
read_verilog $WORK/top.v
link_design ils_equiv
foreach c {$*} {
  puts "BEGIN \$c"
  report_equiv_cells [get_lib_cells */\$c]
  puts "END \$c"
}
exit
TCL
  openroad -no_init -no_splash -exit "$WORK/run.tcl" >"$out.raw" 2>&1
  # the cells listed between BEGIN and END (report_equiv_cells prints them)
  awk '/^BEGIN /{c=$2; l=""; next} /^END /{print "CLASS " c ": " l; c=""; next}
       c!="" && /^ils_hd__/{l=l (l==""?"":" ") $1}' "$out.raw" >"$out"
}
family() { sed 's/^ils_hd__//; s/_[0-9]*$//' <<<"$1"; }
# mixed OUT: classes holding an lp and a non-lp cell, or two families
mixed() {
  local n=0 c cls x
  while read -r _ c cls; do
    c=${c%:}
    for x in $cls; do
      if [ "$(family "$x")" != "$(family "$c")" ]; then echo "  $c swaps with $x"; n=$((n+1)); fi
    done
  done < <(grep '^CLASS ' "$OUT")
  return $n
}
OUT=$WORK/with.log; equiv "$LIB" "$OUT" "$@"
nc=$(grep -c '^CLASS ' "$OUT")
[ "$nc" -eq $# ] || { echo "EQUIV: FAIL ($nc of $# cells reported)"; tail -5 "$OUT.raw"; exit 1; }
# each cell is in its own class
while read -r _ c cls; do
  [[ " $cls " == *" ${c%:} "* ]] || { echo "EQUIV: FAIL (${c%:} is not in its own class: $cls)"; exit 1; }
done < <(grep '^CLASS ' "$OUT")
grep -E '^CLASS ' "$OUT"
mixed; bad=$?
sed '/user_function_class/d' "$LIB" >"$WORK/plain.lib"
OUT=$WORK/plain.log; equiv "$WORK/plain.lib" "$OUT" "$@"
mixed >/dev/null; ctl=$?
nlp=$(printf '%s\n' "$@" | grep -c 'lp_')
if [ $bad -ne 0 ] || [ $ctl -eq 0 ]; then
  echo "EQUIV: FAIL ($bad swaps across families in $LIB; $ctl without its user_function_class lines, the control, want > 0)"; exit 1
fi
echo "EQUIV: $# cells, $nlp lp: 0 swaps across families (OpenROAD report_equiv_cells, MATCH_CELL_FOOTPRINT off); without user_function_class $ctl (control)"
