#!/bin/bash
# DELIBERATE TEST BUGS: every input this harness writes is damaged on
# purpose, a copy in BUILD/garble/GATE/DAMAGE (never the build's own
# files); the copies carry no line saying so (a missing or empty file
# cannot, and a line added would itself be a damage the gate sees), their
# folders and names do.
# Usage: tests/garble/run.sh BUILD
# The harness of gates that must fail closed: for each gate of its table
# (the check, the input it reads, a command run on a scratch copy), each
# damage of that input -- missing (deleted), empty (0 bytes), truncated
# (its first half of lines) and garbled (its middle line replaced by a line
# no tool reads) -- must make the gate fail (non-zero exit).  One row per
# gate and damage in BUILD/garble/results.tsv (gate input damage verdict
# rc said), "caught" or "PASSED" (the gate passed the damaged input: a row
# of the list of figures not yet met, target garble); one line each here.
# Exit 1 if the harness itself cannot run (a gate's undamaged copy does not
# pass, or its input is not in BUILD); a gate that passes a damaged input
# is a listed miss, not an exit status.
set -u
[ $# -eq 1 ] || { echo "usage: $0 BUILD" >&2; exit 2; }
ROOT=$(cd "$(dirname "$(realpath "$0")")/../.." && pwd)
cd "$ROOT" || exit 2
BUILD=$(realpath "$1")
G=$BUILD/garble
rm -rf "$G"; mkdir -p "$G"
RES=$G/results.tsv
printf 'gate\tinput\tdamage\tverdict\trc\tsaid\n' >"$RES"
CELL=ils_hd__inv_1
CELLS_ALL=$(tclsh scripts/cells_list.tcl)
harness_fail=0

# damage KIND FILE: the damage, in place on a copy
damage() {
  local kind=$1 f=$2 n
  case $kind in
    missing) rm -f "$f" ;;
    empty) : >"$f" ;;
    truncated) n=$(wc -l <"$f"); head -n $(( n / 2 )) "$f" >"$f.t" && mv "$f.t" "$f" ;;
    garbled) n=$(wc -l <"$f"); awk -v m=$(( n / 2 + 1 )) 'NR == m { print "@@ deliberately garbled line @@ ((( ;"; next } { print }' "$f" >"$f.t" && mv "$f.t" "$f" ;;
  esac
}

# gate NAME INPUT SETUP CMD: SETUP (a function) makes a fresh scratch copy
# in $W and sets $IN, the copy's input file; CMD (a function) runs the
# gate on $W.  The undamaged copy must pass; then each damage.
gate() {
  local name=$1 input=$2 setup=$3 cmd=$4 kind rc
  W=$G/$name/good; rm -rf "$W"; mkdir -p "$W"
  if ! "$setup" >"$W/setup.log" 2>&1; then
    echo "FAIL $name: the scratch copy could not be made: $(tail -1 "$W/setup.log")"; harness_fail=1; return
  fi
  "$cmd" >"$W/gate.log" 2>&1; rc=$?
  if [ $rc -ne 0 ]; then
    echo "FAIL $name: the undamaged copy fails (rc $rc): $(tail -1 "$W/gate.log")"; harness_fail=1; return
  fi
  for kind in missing empty truncated garbled; do
    W=$G/$name/$kind; rm -rf "$W"; mkdir -p "$W"
    "$setup" >"$W/setup.log" 2>&1 || { echo "FAIL $name $kind: setup"; harness_fail=1; continue; }
    damage "$kind" "$IN"
    "$cmd" >"$W/gate.log" 2>&1
    record "$name" "$input" "$kind" $?
  done
}
# record NAME INPUT DAMAGE RC: the row of a damaged run (its output in
# $W/gate.log): "caught" when the gate failed, else "PASSED"
record() {
  local said v
  said=$(grep -E -m1 'FAIL|[Ee]rror|MISMATCH' "$W/gate.log" | tr '\t' ' ' | cut -c1-160)
  [ -n "$said" ] || said=$(tail -1 "$W/gate.log" | tr '\t' ' ' | cut -c1-160)
  if [ "$4" -ne 0 ]; then v=caught; else v=PASSED; fi
  printf '%s\t%s\t%s\t%s\t%s\t%s\n' "$1" "$2" "$3" "$v" "$4" "$said" >>"$RES"
  printf '  %-18s %-10s %-7s rc %-3s %s\n' "$1" "$3" "$v" "$4" "$said"
}

# --- the table -------------------------------------------------------------
# per-cell Magic DRC between taps: the cell's .mag
s_mag() { mkdir -p "$W/mag" && cp "$BUILD/mag/$CELL.mag" "$W/mag/" && IN=$W/mag/$CELL.mag; }
c_drc() { checks/drc_tapped.sh "$W" "$CELL"; }
gate cell_drc "mag/$CELL.mag" s_mag c_drc
# Magic extraction for LVS: the cell's .mag
c_ext() { checks/extract.sh "$W" "$CELL"; }
gate extract "mag/$CELL.mag" s_mag c_ext
# the kit's KLayout deck: the cell's GDS
s_gds() { cp "$BUILD/gds/$CELL.gds" "$W/" && IN=$W/$CELL.gds; }
c_klayout() { THREADS=1 checks/klayout_drc.sh "$W/$CELL.gds" "$CELL" "$W/k.lyrdb"; }
gate klayout "gds/$CELL.gds" s_gds c_klayout
# LVS: the extracted layout netlist, and the schematic netlist
s_lay() { cp "$BUILD/lvs/$CELL.ext.spice" "$W/lay.spice" && cp "$BUILD/netlist/$CELL.spice" "$W/sch.spice" && IN=$W/lay.spice; }
s_sch() { s_lay && IN=$W/sch.spice; }
c_lvs() { checks/lvs.sh "$W/lay.spice" "$W/sch.spice" "$CELL" "$W/lvs.rpt"; }
gate lvs_layout "lvs/$CELL.ext.spice" s_lay c_lvs
gate lvs_schematic "netlist/$CELL.spice" s_sch c_lvs
# the LEF against Magic's: our LEF
s_lef() { mkdir -p "$W/mag" && cp "$BUILD/mag/$CELL.mag" "$W/mag/" && cp lib/ils_hd.lef "$W/ils_hd.lef" && IN=$W/ils_hd.lef; }
c_lef() { checks/views_lef.sh "$W" "$W/ils_hd.lef" "$CELL"; }
gate views_lef lib/ils_hd.lef s_lef c_lef
# OpenSTA and OpenROAD read the Liberty: the tt Liberty
s_lib() { cp lib/ils_hd__tt_025C_1v80.lib "$W/l.lib" && cp lib/ils_hd.lef "$W/ils_hd.lef" && IN=$W/l.lib; }
c_sta() { checks/views_sta.sh "$W/l.lib" "$W/ils_hd.lef"; }
gate views_sta lib/ils_hd__tt_025C_1v80.lib s_lib c_sta
# the committed Liberty equals the regenerated one: the regenerated copy
s_same() { cp lib/ils_hd__tt_025C_1v80.lib "$W/regen.lib" && IN=$W/regen.lib; }
c_same() { checks/views_same.sh lib/ils_hd__tt_025C_1v80.lib "$W/regen.lib"; }
gate views_same lib/ils_hd__tt_025C_1v80.lib s_same c_same
# the Liberty functions and the Verilog models against the declared
# functions: the tt Liberty
c_functions() { tclsh checks/views_functions.tcl lib/ils_hd.v "$W/l.lib"; }
gate views_functions lib/ils_hd__tt_025C_1v80.lib s_lib c_functions
# the resizer's swap classes (OpenROAD): the tt Liberty
c_equiv() { checks/views_equiv.sh "$W/ils_hd.lef" "$W/l.lib" $CELLS_ALL; }
gate views_equiv lib/ils_hd__tt_025C_1v80.lib s_lib c_equiv
# OpenROAD reads the LEF: our LEF
s_lef2() { cp lib/ils_hd.lef "$W/ils_hd.lef" && IN=$W/ils_hd.lef; }
c_openroad() { checks/views_openroad.sh "$W/ils_hd.lef" $CELLS_ALL; }
gate views_openroad lib/ils_hd.lef s_lef2 c_openroad
# the Euler report: a cell's schematic
s_sch2() { cp "cells/$CELL.sch" "$W/$CELL.sch" && IN=$W/$CELL.sch; }
c_euler() { tclsh scripts/euler_report.tcl "$W/euler.csv" "$W/$CELL.sch"; }
gate euler "cells/$CELL.sch" s_sch2 c_euler
# the fault report: one fault's results
s_faults() { mkdir -p "$W/faults/f1" && printf '1 li1 spacing\tils_hd__inv_1\tmagic_drc\tcaught\tsaid\tok\n' >"$W/faults/f1/results.tsv" &&
             printf '1\t0\t1\t1.0\n' >"$W/faults/f1/time.tsv" && IN=$W/faults/f1/results.tsv; }
c_faults() { faults/report.sh "$W" "$W/faults.md" 1; }
gate faults_report faults/fN/results.tsv s_faults c_faults
# a block's instances picked by synthesis (the user's path): its synthesised netlist
s_picked() { cp tests/cases/user_path/synth.v tests/cases/user_path/routed.v "$W/" && IN=$W/synth.v; }
c_picked() { tclsh checks/block_picked.tcl "$W/synth.v" "$W/routed.v" lib/ils_hd__tt_025C_1v80.lib blk; }
gate block_picked tests/cases/user_path/synth.v s_picked c_picked
# the README's ORFS lines: a README of that section alone (the damage then
# falls on what the gate reads)
s_readme() { cp tests/cases/user_path/readme_good.md "$W/README.md" && IN=$W/README.md; }
c_readme() { tclsh scripts/readme_lines.tcl "$W/README.md" "$W/o.mk"; }
gate readme_lines tests/cases/user_path/readme_good.md s_readme c_readme

# the abutment array (checks/array.sh, Magic drc(full)): a cell's .mag
c_array() { checks/array.sh "$W" "$CELL"; }
s_mag_gds() { s_mag && mkdir -p "$W/gds"; }
gate array "mag/$CELL.mag" s_mag_gds c_array
# the re-simulation between grid points (checks/views_interp.tcl): the tt
# Liberty (the cell's R+C extraction as the build's)
c_interp() { tclsh checks/views_interp.tcl "$W/l.lib" "$BUILD/rc" "$BUILD/mag" "$W/work" "$CELL"; }
gate views_interp lib/ils_hd__tt_025C_1v80.lib s_lib c_interp
# the router's pin access on the cell alone (checks/views_pin_access.sh): our LEF
c_pin() { checks/views_pin_access.sh "$W/ils_hd.lef" "$W/pin_access.tsv" "$CELL"; }
gate views_pin_access lib/ils_hd.lef s_lef2 c_pin
# the benches read the cell's R+C extraction: a scratch BUILD with it
# copied, the schematic netlists and the kit cells' extractions linked
s_rc() { mkdir -p "$W/rc" && cp "$BUILD/rc/$1.spice" "$W/rc/" && ln -s "$BUILD/netlist" "$W/netlist" &&
         ln -s "$BUILD/kit" "$W/kit" && ln -s "$BUILD/mag" "$W/mag" && IN=$W/rc/$1.spice; }
s_rc_inv() { s_rc "$CELL"; }
# the characteriser (scripts/liberty/characterise.tcl), one cell at tt
c_char() { tclsh scripts/liberty/characterise.tcl --corner tt_025C_1v80 --netdir "$W/rc" --magdir "$W/mag" --work "$W/work" --out "$W/o.lib" "$CELL"; }
gate characterise "rc/$CELL.spice" s_rc_inv c_char
# the characteriser's validation against the kit's cells
# (scripts/liberty/validate.tcl): the corners' characterisation logs, the
# tt one damaged (the report and work in the scratch folder)
s_val() { local c; for c in tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95 tt_025C_0v60 ss_n40C_0v60; do cp "$BUILD/views/$c.log" "$W/$c.log" || return 1; done; IN=$W/tt_025C_1v80.log; }
c_val() { tclsh scripts/liberty/validate.tcl "$W/work" "$W/characterisation.md" "$W"/tt_025C_1v80.log "$W"/ss_100C_1v60.log "$W"/ff_n40C_1v95.log "$W"/tt_025C_0v60.log "$W"/ss_n40C_0v60.log; }
gate validate views/tt_025C_1v80.log s_val c_val
# the library bench (scripts/sim/sim.tcl) at tt, and the lowest supply
c_sim() { tclsh scripts/sim/sim.tcl "$W" tt --out "$W/sim" "$CELL"; }
gate sim "rc/$CELL.spice" s_rc_inv c_sim
c_vmin() { tclsh scripts/sim/vmin.tcl "$W" --out "$W/sim" "$CELL"; }
gate vmin "rc/$CELL.spice" s_rc_inv c_vmin
# the hysteresis bench (scripts/sim/hysteresis.tcl) at tt: a Schmitt cell's
s_rc_st() { s_rc ils_hd__schmittinv_1; }
c_hyst() { tclsh scripts/sim/hysteresis.tcl "$W" tt --out "$W/sim" ils_hd__schmittinv_1; }
gate hysteresis "rc/ils_hd__schmittinv_1.spice" s_rc_st c_hyst
# the current-summing gate's bench (scripts/sim/csth.tcl)
s_rc_cs() { s_rc ils_hd__csth3_1 && cp "$BUILD/rc/ils_hd__maj3_1.spice" "$W/rc/" && IN=$W/rc/ils_hd__csth3_1.spice; }
c_csth() { tclsh scripts/sim/csth.tcl "$W" "$W/csth.md" ils_hd__csth3_1 --rc "$W/rc/ils_hd__csth3_1.spice" --result "$W/csth.result"; }
gate csth "rc/ils_hd__csth3_1.spice" s_rc_cs c_csth

# the unmet list's consistency (checks/unmet_consistent.sh): the list's
# Markdown against a row file of as many rows as its table holds
s_unmet() { cp reports/unmet.md "$W/unmet.md" &&
  awk '/^\| target \| cell or design \|/{t=1; next} t && /^$/{t=0} t && /^\| [a-z]/ {print "row"}' "$W/unmet.md" >"$W/rows.tsv" && IN=$W/unmet.md; }
c_unmet() { checks/unmet_consistent.sh "$W/rows.tsv" "$W/unmet.md"; }
gate unmet_consistent reports/unmet.md s_unmet c_unmet

# --- the block checks (checks/block_check.sh) on a routed block -----------
# ils_csth (the smallest block, and the one with a bias net): each check on
# a scratch copy of the files it reads, one of them damaged.  The
# undamaged inputs are the ones the block's own sign-off passed in make
# test (tests/checks/50_block.sh), so each gate's undamaged run is not
# repeated here (gate_b: the damaged runs only).
BT=ils_csth
BRES=block/$BT/orfs/results/sky130hd/$BT/base
# a scratch BUILD: the block's results copied, the library's netlists and
# GDS linked
s_block() {
  mkdir -p "$W/$BRES" "$W/block/$BT/signoff" &&
  cp "$BUILD/$BRES"/6_final.{gds,odb,v,sdc,spef,def} "$W/$BRES/" &&
  cp "$BUILD/block/$BT/sky130hd_ils_hd.cdl" "$W/block/$BT/" &&
  ln -s "$BUILD/netlist" "$W/netlist" && ln -s "$BUILD/gds" "$W/gds"
}
gate_b() {
  local name=$1 input=$2 chk=$3 kind
  [ -s "$BUILD/block/$BT/signoff/result_$chk.txt" ] || { echo "FAIL $name: the block's own $chk check has no result in $BUILD/block/$BT/signoff"; harness_fail=1; return; }
  for kind in missing empty truncated garbled; do
    W=$G/$name/$kind; rm -rf "$W"; mkdir -p "$W"
    s_block >"$W/setup.log" 2>&1 || { echo "FAIL $name $kind: setup"; harness_fail=1; continue; }
    IN=$W/$input
    # the netlist check's output, read by the LVS checks: made from the
    # undamaged database first
    if [ "$chk" = lvs ] || [ "$chk" = lvs_cdl ]; then THREADS=1 checks/block_check.sh "$W" netlist $BT >"$W/netlist.log" 2>&1; fi
    damage "$kind" "$IN"
    THREADS=1 checks/block_check.sh "$W" "$chk" $BT >"$W/gate.log" 2>&1
    record "$name" "$input" "$kind" $?
  done
}
gate_b block_netlist "$BRES/6_final.odb" netlist
gate_b block_drc "$BRES/6_final.gds" drc
gate_b block_klayout "$BRES/6_final.gds" klayout
gate_b block_lvs "$BRES/6_final.gds" lvs
gate_b block_lvs_cdl "block/$BT/sky130hd_ils_hd.cdl" lvs_cdl
gate_b block_sta "$BRES/6_final.spef" sta
gate_b block_sim "$BRES/6_final.v" sim
gate_b block_bias "$BRES/6_final.odb" bias

# --- one bad item among good ones ------------------------------------------
# A check over the five Liberty corners with one corner damaged and four
# as committed: the damaged one must fail and the other four pass (verdict
# "caught"); anything else is "PASSED" (the check missed it or blamed a
# good corner).
CORNERS="tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95 tt_025C_0v60 ss_n40C_0v60"
# one_bad NAME BADCORNER DAMAGE_AWK CHECKFN: CHECKFN CORNER LIBCOPY runs the
# check on one corner's copy
one_bad() {
  local name=$1 badc=$2 prog=$3 fn=$4 c rc fails="" passes="" v said
  W=$G/$name; rm -rf "$W"; mkdir -p "$W"
  for c in $CORNERS; do
    # (the damaged copy's name says what it is: a comment line in it would
    # itself be a difference views_same sees)
    local f=$W/$c.lib
    if [ "$c" = "$badc" ]; then
      f=$W/$c.DELIBERATE_TEST_BUG.lib
      awk "$prog" "lib/ils_hd__$c.lib" >"$f"
      cmp -s "$f" "lib/ils_hd__$c.lib" && { echo "FAIL $name: the damage changed nothing"; harness_fail=1; return; }
    else cp "lib/ils_hd__$c.lib" "$f"; fi
    "$fn" "$c" "$f" >"$W/$c.log" 2>&1; rc=$?
    if [ $rc -ne 0 ]; then fails="$fails $c"; else passes="$passes $c"; fi
  done
  if [ "$fails" = " $badc" ]; then v=caught; said="only $badc failed: $(grep -E -m1 'FAIL|MISMATCH' "$W/$badc.log" | cut -c1-120)"
  else v=PASSED; said="failed:${fails:- none}; passed:$passes"; fi
  printf '%s\t%s\t%s\t%s\t%s\t%s\n' "$name" "lib/ils_hd__CORNER.lib x5" "one of five ($badc)" "$v" "-" "$said" >>"$RES"
  printf '  %-18s %-10s %-7s %s\n' "$name" "$badc" "$v" "$said"
}
# the committed corner against a regenerated one with one table value changed
f_same() { checks/views_same.sh "lib/ils_hd__$1.lib" "$2"; }
one_bad views_same_5 ss_100C_1v60 '/^ *values\(/ && !done { sub(/[0-9]\.[0-9]/, "9.9"); done = 1 } { print }' f_same
# every corner's functions: one corner's inv_1 made a buffer
f_func() { tclsh checks/views_functions.tcl lib/ils_hd.v "$2"; }
one_bad views_functions_5 ff_n40C_1v95 '/function : "\(!A\)";/ && !done { sub(/\(!A\)/, "(A)"); done = 1 } { print }' f_func
# OpenSTA and OpenROAD read every corner: one corner's one line garbled
f_sta() { checks/views_sta.sh "$2" lib/ils_hd.lef; }
one_bad views_sta_5 tt_025C_0v60 'NR == 400 { print "@@ deliberately garbled line @@ ((( ;"; next } { print }' f_sta

n=$(($(wc -l <"$RES") - 1)); passed=$(awk -F'\t' 'NR > 1 && $4 == "PASSED"' "$RES" | wc -l)
[ $harness_fail -eq 0 ] || { echo "garble: FAIL (the harness could not run every gate)"; exit 1; }
[ "$n" -gt 0 ] || { echo "garble: FAIL (no row)"; exit 1; }
echo "garble: $n damaged inputs over $(awk -F'\t' 'NR > 1 {print $1}' "$RES" | sort -u | wc -l) gates, $((n - passed)) caught, $passed passed (rows of the list of figures not yet met) -> $RES"
