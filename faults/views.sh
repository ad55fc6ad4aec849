# Faults 7 and 8 (views), sourced by faults/run.sh inside f7/f8: use its
# helpers expect, copy, slot (a tool run holds one), $BUILD, $FB, $F.

# 7: a LEF pin moved off its layout shape by one grid step (0.005 um), caught by checks/views_lef.sh
# (our LEF against Magic's lef write of the same .mag).  The LEF copied is
# the committed lib/ils_hd.lef.
fault_lef() {
  local c=ils_hd__tw211_1 d=$FB/f7 src
  rm -rf "$d"; mkdir -p "$d"
  grep -q "MACRO $c\$" lib/ils_hd.lef || { echo "  no MACRO $c in lib/ils_hd.lef"; return 1; }
  src="lib/ils_hd.lef (committed)"; cp lib/ils_hd.lef "$d/good.lef"
  echo "  LEF: $src"
  echo "  edit: $(tclsh faults/lef_move.tcl "$d/good.lef" "$d/bad.lef" $c A 0.005)" || return 1
  lefchk() { checks/views_lef.sh "$BUILD" "$1.lef" $c; }
  expect "7 LEF pin A moved 0.005 um (one grid step)" $c views_lef "MISMATCH $c/A " -- lefchk @
}

# 8: a Liberty delay halved (cell_rise of A->Y of inv_1).  Checks: the
# committed cell equals the regenerated one (scripts/liberty/characterise.tcl
# run again on the cell's R+C extraction), and every delay agrees with that
# re-simulation within 5 %.  Committed = lib/ils_hd__tt_025C_1v80.lib.
fault_lib() {
  local c=ils_hd__inv_1 d=$FB/f8 lib=lib/ils_hd__tt_025C_1v80.lib src
  rm -rf "$d"; mkdir -p "$d"
  copy "$d/src" $c || return 1
  slot checks/extract_rc.sh "$d/src" $c >"$d/extract_rc.log" 2>&1 || { tail -3 "$d/extract_rc.log"; return 1; }
  char() { slot tclsh scripts/liberty/characterise.tcl --corner tt_025C_1v80 --out "$1" \
             --netdir "$d/src/rc" --magdir "$d/src/mag" --work "$d/work" $c >"$1.log" 2>&1 || { tail -3 "$1.log"; return 1; }; }
  char "$d/regen.lib" || return 1
  grep -q "cell (\"$c\")" "$lib" || { echo "  no cell $c in $lib"; return 1; }
  src="$lib (committed)"; cp "$lib" "$d/good.lib"
  echo "  Liberty: $src; regenerated: characterise.tcl on $c's R+C extraction"
  echo "  edit: $(tclsh faults/lib_halve.tcl "$d/good.lib" "$d/bad.lib" $c A cell_rise)" || return 1
  regen() { tclsh faults/lib_check.tcl regen "$1.lib" "$d/regen.lib" $c; }
  resim() { tclsh faults/lib_check.tcl resim "$1.lib" "$d/regen.lib" $c; }
  expect "8 Liberty cell_rise halved" $c lib_regen "FAIL LIB regen" -- regen @ || return 1
  expect "8 Liberty cell_rise halved" $c lib_resim "FAIL LIB resim" -- resim @
}
