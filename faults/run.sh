#!/bin/bash
# Fault campaign (specification S11).  Usage: faults/run.sh BUILD FAULT...
#                                   faults/run.sh --list
#   FAULT: a number of --list (1..24) or "all"; --list prints every fault
#   of the campaign (what `make faults`, tests/checks/60_faults.sh and
#   faults/report.sh take as the whole campaign).  Copies cells from BUILD
#   into BUILD/faults/fN/{good,bad}, damages the bad copy (faults/apply.tcl
#   in Magic, with the edit computed by faults/geom.tcl from the .mag), and
#   runs the check that should catch it on both.  A fault passes only if
#   every named check FAILS on the damaged copy with the expected rule or
#   message AND PASSES on the undamaged copy (written through the same Magic
#   load/save/GDS path).
# The faults asked for run at once, up to FAULT_JOBS (default nproc) of
# them, each in its own folder BUILD/faults/fN (nothing else is written
# under BUILD/faults), every tool run (Magic, KLayout, netgen, ngspice,
# ilsynth, Icarus) holding one of FAULT_JOBS slots: the good and bad copies
# of a check are two, so at most FAULT_JOBS tools run at a time.
# Each fault writes into its folder: results.tsv (a row per check: fault,
# cell, check, damaged said, undamaged said), time.tsv (fault, start, end,
# wall s), log (what this script prints for it) and rc (0: caught).
# Printed in fault order when all are done: one "fault N ...: caught" /
# "FAIL fault N ..." line per fault and the check outputs it matched.
# Exit 0 only if every fault asked for was caught.
set -u
ALL_FAULTS="1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24"
[ "${1:-}" = --list ] && { echo "$ALL_FAULTS"; exit 0; }
[ $# -ge 2 ] || { echo "usage: $0 BUILD FAULT... | $0 --list" >&2; exit 2; }
ROOT=$(cd "$(dirname "$(realpath "$0")")/.." && pwd)
cd "$ROOT"
: "${PDK_ROOT:=/opt/pdk}"; export PDK_ROOT
BUILD=$(realpath "$1"); shift
FB=$BUILD/faults
MAGICRC=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
ids=$*; [ "$ids" = all ] && ids=$ALL_FAULTS
for id in $ids; do
  [[ " $ALL_FAULTS " == *" $id "* ]] || { echo "FAIL: no fault $id (faults: $ALL_FAULTS)" >&2; exit 2; }
done
mkdir -p "$FB"
JOBS=${FAULT_JOBS:-$(env -u OMP_NUM_THREADS nproc)}
[[ $JOBS =~ ^[1-9][0-9]*$ ]] || { echo "FAIL: FAULT_JOBS=$JOBS is not a positive count" >&2; exit 2; }

# slots: JOBS tokens in a pipe; slot CMD... takes one, runs CMD, gives it
# back (a slot is never taken inside another: no holder waits for a second).
# Under make test (ILS_SLOTS set) the slots are make test's own, shared
# with the stages that run beside the campaign (scripts/slot.sh).
if [ -n "${ILS_SLOTS:-}" ]; then
  source "$ROOT/scripts/slot.sh"
  slot() { slot_run "$@"; }
else
  SLOTS=$(mktemp -u /tmp/ils_fault_slots.XXXXXX)
  mkfifo "$SLOTS" && exec 9<>"$SLOTS" && rm -f "$SLOTS" || { echo "FAIL: no slot pipe" >&2; exit 2; }
  for ((k = 0; k < JOBS; k++)); do printf x >&9; done
  slot() {
    local tok rc
    read -r -n1 -u9 tok || { echo "FAIL: slot pipe closed"; return 1; }
    "$@"; rc=$?
    printf x >&9
    return $rc
  }
fi

# --- helpers ---------------------------------------------------------------
# copy DIR CELL: fresh copy of CELL's .mag and schematic netlist in DIR
copy() {
  rm -rf "$1"; mkdir -p "$1/mag" "$1/netlist" "$1/gds"
  cp "$BUILD/mag/$2.mag" "$1/mag/" && cp "$BUILD/netlist/$2.spice" "$1/netlist/"
}
# apply DIR CELL OPS: Magic applies OPS (faults/apply.tcl) to DIR's copy
apply() {
  ( cd "$1" && FAULT_DIR=$1 FAULT_CELL=$2 FAULT_OPS=$3 slot magic -dnull -noconsole \
      -rcfile "$MAGICRC" "$ROOT/faults/apply.tcl" </dev/null >"$1/apply.log" 2>&1 )
  grep -q "^FAULT $2: " "$1/apply.log" || { grep -E '^FAIL' "$1/apply.log"; tail -5 "$1/apply.log"; return 1; }
}
# prepare F CELL KIND [ARG]: good and bad copies of CELL in FB/F, the bad
# one damaged by the geom.tcl edit KIND; sets WHAT
# A fifth argument CONTROL: the good copy gets the same edit with that
# argument (a change just inside the limit, which must pass) instead of
# none; CONTROL_WHAT says what it is
prepare() {
  local d=$FB/$1 g gops=""
  rm -rf "$d"; mkdir -p "$d"
  g=$(tclsh faults/geom.tcl "$3" "$BUILD/mag/$2.mag" "${4:-}") || { echo "$g"; return 1; }
  WHAT=$(tclsh <(echo 'puts [dict get [read stdin] what]') <<<"$g")
  OPS=$(tclsh <(echo 'puts [dict get [read stdin] ops]') <<<"$g")
  CONTROL_WHAT=""
  if [ -n "${5:-}" ]; then
    g=$(tclsh faults/geom.tcl "$3" "$BUILD/mag/$2.mag" "$5") || { echo "$g"; return 1; }
    CONTROL_WHAT=$(tclsh <(echo 'puts [dict get [read stdin] what]') <<<"$g")
    gops=$(tclsh <(echo 'puts [dict get [read stdin] ops]') <<<"$g")
  fi
  copy "$d/good" "$2" && copy "$d/bad" "$2" || return 1
  apply "$d/good" "$2" "$gops" && apply "$d/bad" "$2" "$OPS" || return 1
  # the damaged copy says what it is (Magic reads a "#" line of a .mag as
  # a comment; the GDS written from it is binary and carries none)
  sed -i "1a # DELIBERATE TEST BUG (fault $1): $WHAT" "$d/bad/mag/$2.mag"
}
# expect NAME CELL CHECK PATTERN -- CMD...: CMD is run on the good copy
# (placeholder @ = copy dir) and must pass, then on the bad copy and must
# fail with a line matching PATTERN (grep -E), each holding a slot.  Logs in
# FB/F/{good,bad}.CHECK.log, the row in FB/F/results.tsv
F=""; fails=0
expect() {
  local name=$1 cell=$2 check=$3 pat=$4; shift 5
  local d=$FB/$F said_g said_b ok=1
  # good and bad copies side by side, a slot each
  local gcmd=("${@//@/$d/good}") bcmd=("${@//@/$d/bad}") pid rc_good rc_bad
  slot "${gcmd[@]}" >"$d/good.$check.log" 2>&1 & pid=$!
  slot "${bcmd[@]}" >"$d/bad.$check.log" 2>&1; rc_bad=$?
  wait $pid; rc_good=$?
  said_g=$(tail -1 "$d/good.$check.log")
  said_b=$(grep -E -m3 -- "$pat" "$d/bad.$check.log" | sed 's/^ *//' | tr -s ' ' | awk '{printf "%s%s", (NR>1?"; ":""), $0}')
  if [ "$rc_good" -ne 0 ]; then ok=0; echo "  $check: undamaged copy FAILS: $(grep -m2 -E 'FAIL|[1-9][0-9]* (errors|items)' "$d/good.$check.log" | paste -sd' ')"; fi
  if [ "$rc_bad" -eq 0 ]; then ok=0; echo "  $check: damaged copy PASSES: $(tail -1 "$d/bad.$check.log")"
  elif [ -z "$said_b" ]; then ok=0; echo "  $check: damaged copy fails, but not with /$pat/: $(grep -m3 -E 'FAIL|error' "$d/bad.$check.log" | paste -sd' ')"; fi
  if [ $ok = 1 ]; then echo "  $check: damaged: $said_b | undamaged: $said_g"; fi
  printf '%s\t%s\t%s\t%s\t%s\t%s\n' "$name" "$cell" "$check" "$([ $ok = 1 ] && echo caught || echo NOT)" "${said_b:-$(tail -1 "$d/bad.$check.log")}" "$said_g" >>"$d/results.tsv"
  [ $ok = 1 ]
}
# check wrappers (each takes the copy dir first)
# lvs: lvs.sh also prints the report's Mismatch / no matching pin lines
lvs()   { checks/extract.sh "$1" "$2" || return 1
          checks/lvs.sh "$1/lvs/$2.ext.spice" "$1/netlist/$2.spice" "$2" "$1/lvs/$2.lvs"; }
# (the kit cells extracted like ours come from the build: mk/sim.mk's kit-rc)
sim()   { checks/extract_rc.sh "$1" "$2" && tclsh scripts/sim/sim.tcl "$1" tt --out "$1/sim" --kit-rc "$BUILD/kit/rc" "$2"; }
# (one slot: one KLayout thread)
kdrc()  { THREADS=1 checks/klayout_drc.sh "$1/gds/$2.gds" "$2" "$1/gds/$2.lyrdb"; }
mdrc()  { checks/drc_tapped.sh "$1" "$2"; }

# --- the faults ------------------------------------------------------------
f1() {  # li1 spacing cut to 0.165 um, one grid step under li.3's 0.17 (the control at 0.17 must pass): Magic drc(full) and the KLayout deck
  local c=ils_hd__inv_1
  prepare f1 $c li3 33 34 || return 1; echo "  edit: $WHAT"; echo "  control: $CONTROL_WHAT"
  expect "1 li1 spacing 0.165 um (control 0.17)" $c magic_drc '\(li\.3\)' -- mdrc @ $c || return 1
  expect "1 li1 spacing 0.165 um (control 0.17)" $c klayout_drc '^ +[0-9]+ +li\.3$' -- kdrc @ $c
}
f2() {  # the only licon of input A removed: LVS
  local c=ils_hd__inv_1
  prepare f2 $c contact A || return 1; echo "  edit: $WHAT"
  expect "2 input contact removed" $c lvs "LVS $c: FAIL|no matching pin|Number of devices" -- lvs @ $c
}
f3() {  # weight-2 input A swapped with weight-1 input B: LVS and simulation
  local c=ils_hd__tw211_1
  prepare f3 $c swap "A B" || return 1; echo "  edit: $WHAT"
  expect "3 tw211 A<->B swapped" $c lvs "LVS $c: FAIL|no matching pin|Number of devices" -- lvs @ $c || return 1
  expect "3 tw211 A<->B swapped" $c sim_tt "FAIL tt: $c .*(output|flip)" -- sim @ $c
}
f4() {  # inner series node of maj3 cut: LVS and simulation
  local c=ils_hd__maj3_1
  prepare f4 $c cut || return 1; echo "  edit: $WHAT"
  expect "4 maj3 series node cut" $c lvs "LVS $c: FAIL|no matching pin|Number of devices" -- lvs @ $c || return 1
  expect "4 maj3 series node cut" $c sim_tt "FAIL tt: $c .*(output|flip|delay)" -- sim @ $c
}
f10() {  # inner series node of maj5 cut (release 2): LVS and simulation
  local c=ils_hd__maj5_1
  prepare f10 $c cut || return 1; echo "  edit: $WHAT"
  expect "10 maj5 series node cut" $c lvs "LVS $c: FAIL|no matching pin|Number of devices" -- lvs @ $c || return 1
  expect "10 maj5 series node cut" $c sim_tt "FAIL tt: $c .*(output|flip|delay)" -- sim @ $c
}
f11() {  # inner series node of th3of4 cut (release 2): LVS and simulation
  local c=ils_hd__th3of4_1
  prepare f11 $c cut || return 1; echo "  edit: $WHAT"
  expect "11 th3of4 series node cut" $c lvs "LVS $c: FAIL|no matching pin|Number of devices" -- lvs @ $c || return 1
  expect "11 th3of4 series node cut" $c sim_tt "FAIL tt: $c .*(output|flip|delay)" -- sim @ $c
}
f12() {  # SUM and COUT of fa_1 swapped in the layout (release 2): LVS and simulation
  local c=ils_hd__fa_1
  prepare f12 $c swap "COUT SUM" || return 1; echo "  edit: $WHAT"
  expect "12 fa_1 SUM<->COUT swapped" $c lvs "LVS $c: FAIL|no matching pin|Number of devices" -- lvs @ $c || return 1
  expect "12 fa_1 SUM<->COUT swapped" $c sim_tt "FAIL tt: $c .*(output|flip)" -- sim @ $c
}
f5() {  # one fold finger of inv_4 left unconnected: LVS (device count / W)
  local c=ils_hd__inv_4
  prepare f5 $c finger || return 1; echo "  edit: $WHAT"
  expect "5 inv_4 finger unconnected" $c lvs "LVS $c: FAIL|no matching pin|Number of devices" -- lvs @ $c || return 1
  # what extraction shows: nfet width between Y and VGND (unconnected finger)
  echo "  extracted nfets Y-VGND: undamaged $(nwidth "$FB/f5/good/lvs/$c.ext.spice") um, damaged $(nwidth "$FB/f5/bad/lvs/$c.ext.spice") um"
}
# total W of nfets whose source/drain are Y and VGND, from an ext.spice
nwidth() { awk '/nfet/ && (($2=="Y"&&$4=="VGND")||($2=="VGND"&&$4=="Y")) {for(i=1;i<=NF;i++) if($i~/^w=/){sub("w=","",$i); s+=$i}} END{printf "%.2f", s}' "$1"; }
f6() {  # Euler order broken at a shared net boundary: break count vs exhaustive
  local c=ils_hd__maj3_1 d=$FB/f6
  rm -rf "$d"; mkdir -p "$d"
  ech() { tclsh faults/euler_check.tcl "$BUILD/netlist/$c.spice" $c $([ "$1" = "$d/bad" ] && echo --damage); }
  expect "6 Euler order break" $c euler_breaks "FAIL euler $c: .* breaks, exhaustive minimum" -- ech @
}
f7() {  # a LEF pin moved off its layout shape: LEF vs layout check
  source faults/views.sh; fault_lef
}
f8() {  # a Liberty delay halved: regenerated-equals-committed and re-simulation
  source faults/views.sh; fault_lib
}
f9() {  # one pfet of an lp variant built with the wrong L: LVS property error
  local c=ils_hd__tw211lp_1
  prepare f9 $c gate_l 0.18 || return 1; echo "  edit: $WHAT"
  expect "9 lp pfet L 0.22 -> 0.18 um" $c lvs "LVS $c: FAIL \(property errors|^ *l circuit1: " -- lvs @ $c
}

f13() {  # a lookahead carry gate's weight-2 input swapped with a weight-1 input in the routed netlist (the paper's adders, specification S13): gate-level simulation, longest carry
  local top=ils_adders d=$FB/f13 kitv=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
  local v=$BUILD/block/$top/orfs/results/sky130hd/$top/base/6_final.v
  [ -s "$v" ] || { echo "FAIL: no routed netlist $v (make block-$top first)"; return 1; }
  rm -rf "$d"; mkdir -p "$d/good" "$d/bad"
  cp "$v" "$d/good/$top.v"
  # u_cla_c6 = [2 G_2 + 2 P_2 + G_1 + P_1 + c2 >= 4] (flow/ils_adders/about.md):
  # B (P_2, weight 2) and C (G_1, weight 1) exchanged
  WHAT=$(tclsh faults/netlist_swap.tcl "$v" "$d/bad/$top.v" u_cla_c6 B C) || { echo "$WHAT"; return 1; }
  echo "  edit: routed $top netlist, $WHAT"
  # the block's gate-level simulation (checks/block_check.sh sim: the same
  # models), the named vectors only (+named_only), the longest carry first
  gsim() { iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o "$1/sim.vvp" "$kitv/primitives.v" "$kitv/sky130_fd_sc_hd.v" \
             lib/ils_hd.v "$1/$top.v" flow/$top/tb.v || return 1
           vvp -n "$1/sim.vvp" +named_only >"$1/sim.log" 2>&1
           grep -E "^(FAIL|SIM)" "$1/sim.log"; grep -q "^SIM $top: .*, 0 errors\$" "$1/sim.log"; }
  expect "13 cla gate weight-2<->weight-1 input" ils_adders/u_cla_c6 gate_sim "^FAIL cla 11111111 \+ 00000001" -- gsim @
}
f14() {  # the feedback devices of schmittinv_1 removed (release 3): the hysteresis bench
  local c=ils_hd__schmittinv_1 d=$FB/f14
  rm -rf "$d"; mkdir -p "$d/sch"
  copy "$d/good" $c || return 1
  # the damaged copy: the schematic without the feedback nfet (M5) and pfet
  # (M6), built by ilsynth like any cell (what is left is an inverter with
  # stacked devices)
  tclsh faults/sch_remove.tcl cells/$c.sch "M5 M6" >"$d/sch/$c.sch" || return 1
  slot bin/ilsynth build "$d/sch/$c.sch" --build "$d/bad" >"$d/bad.build.log" 2>&1 || { tail -3 "$d/bad.build.log"; return 1; }
  echo "  edit: M5 and M6 (the feedback devices) removed from a copy of cells/$c.sch, the copy built ($(grep -o 'place ok [0-9]* sites' "$d/bad.build.log"))"
  hyst() { checks/extract_rc.sh "$1" "$2" && tclsh scripts/sim/hysteresis.tcl "$1" tt --out "$1/sim" --kit-rc "$BUILD/kit/rc" "$2"; }
  expect "14 schmittinv_1 feedback removed" $c hysteresis "FAIL hysteresis tt: $c: hysteresis .* not above" -- hyst @ $c
}
f15() {  # the current-summing gate's threshold device at the unit width (k = 1, release 3): its eight-state bench
  local c=ils_hd__csth3_1 d=$FB/f15
  rm -rf "$d"; mkdir -p "$d/good" "$d/bad"
  # a copy of the schematic with M24's W (1.5 x the unit 0.42) set to 0.42,
  # built, extracted and benched exactly as the good copy
  cp cells/$c.sch "$d/good/$c.sch"
  { echo "* DELIBERATE TEST BUG (fault 15): M24's W 0.63 -> 0.42 um"
    awk '/name=M24/ {m=1} m && /^W=/ {print "W=0.42"; m=0; next} {print}' cells/$c.sch; } >"$d/bad/$c.sch"
  grep -A3 'name=M24' "$d/bad/$c.sch" | grep -q '^W=0.42$' || { echo "FAIL: no M24 W in $c.sch"; return 1; }
  WHAT="M24 (threshold device, gate VGG) W 0.63 -> 0.42 um in the schematic copy, built and extracted (k = 1)"
  echo "  edit: $WHAT"
  # the bench on the operating points alone: a copy of the manifest with
  # the cell's Liberty biases (bias_v, bias_rule) left out (those are the
  # library bench's check, run on the library's own cell)
  { cat cells/cells.tcl
    echo "# fault 15: the Liberty biases of $c left out of this copy (the bench then runs its operating points alone)"
    echo "dict set ::declared $c [dict remove [dict get \$::declared $c] bias_v bias_rule]"
  } >"$d/cells_no_bias_v.tcl"
  cbench() { bin/ilsynth build "$1/$c.sch" --build "$1" >"$1/build.log" 2>&1 || { tail -1 "$1/build.log"; return 1; }
             checks/extract_rc.sh "$1" $c >/dev/null || return 1
             tclsh scripts/sim/csth.tcl "$BUILD" "$1/csth.md" $c --manifest "$d/cells_no_bias_v.tcl" --rc "$1/rc/$c.spice" --result "$1/csth.result"; }
  expect "15 csth3 threshold device at k = 1" $c csth_states "^FAIL .*(summing line|X) " -- cbench @
}
f19() {  # an li1 sliver 0.165 um wide, one grid step under li.1's 0.17 (the control 0.17 wide must pass): Magic drc(full) and the KLayout deck
  local c=ils_hd__maj5_1
  prepare f19 $c li_width 33 34 || return 1; echo "  edit: $WHAT"; echo "  control: $CONTROL_WHAT"
  expect "19 li1 width 0.165 um (control 0.17)" $c magic_drc '\(li\.1\)' -- mdrc @ $c || return 1
  expect "19 li1 width 0.165 um (control 0.17)" $c klayout_drc '^ +[0-9]+ +li\.1$' -- kdrc @ $c
}
f20() {  # views_interp's 10 %: inv_1's cell_rise table scaled so the interpolation is 10.3 % off the re-simulation, above and below (controls at 9.7 %, which must pass; 0.3 % from the limit as the check prints its values to 0.1 ps)
  local c=ils_hd__inv_1 d=$FB/f20 lib=lib/ils_hd__tt_025C_1v80.lib line sim tab side k kc
  rm -rf "$d"; mkdir -p "$d"
  # the committed table against the re-simulation at the check's own point
  slot tclsh checks/views_interp.tcl "$lib" "$BUILD/rc" "$BUILD/mag" "$d/work0" $c >"$d/interp0.log" 2>&1 ||
    { echo "  the committed Liberty fails views_interp: $(tail -1 "$d/interp0.log")"; return 1; }
  line=$(grep "^$c " "$d/interp0.log")
  [[ $line =~ cell_rise\ ([0-9.]+)/([0-9.]+) ]] || { echo "  no cell_rise in: $line"; return 1; }
  sim=${BASH_REMATCH[1]}; tab=${BASH_REMATCH[2]}
  interp() { tclsh checks/views_interp.tcl "$1.lib" "$BUILD/rc" "$BUILD/mag" "$1.work" $c; }
  for side in above below; do
    if [ $side = above ]; then k=$(echo "1.103 * $sim / $tab" | bc -l); kc=$(echo "1.097 * $sim / $tab" | bc -l)
    else k=$(echo "0.897 * $sim / $tab" | bc -l); kc=$(echo "0.903 * $sim / $tab" | bc -l); fi
    tclsh faults/lib_halve.tcl "$lib" "$d/bad_$side.lib" $c A cell_rise "$k" >/dev/null &&
    tclsh faults/lib_halve.tcl "$lib" "$d/good_$side.lib" $c A cell_rise "$kc" >/dev/null || { echo "  the table could not be scaled"; return 1; }
    echo "  edit ($side): $c A->Y cell_rise table times $k (the interpolation $( [ $side = above ] && echo 10.3 % over || echo 10.3 % under ) the re-simulation $sim ns); control times $kc (9.7 %)"
    expect "20 views_interp 10.3 % $side (control 9.7 %)" $c "views_interp_$side" "worst 10\.[0-9] %" -- interp "@_$side" || return 1
  done
}
f21() {  # one routed block of several damaged: an li1 sliver 0.165 um wide (li.1) in ils_tally's merged GDS, caught by the block's Magic DRC and the kit deck; every other block signs off in make test
  local top=ils_tally d=$FB/f21 g k
  local gds=$BUILD/block/$top/orfs/results/sky130hd/$top/base/6_final.gds
  [ -s "$gds" ] || { echo "FAIL: no routed $gds (make block-$top first)"; return 1; }
  rm -rf "$d"; mkdir -p "$d"
  for k in good bad; do
    g=$d/$k/block/$top/orfs/results/sky130hd/$top/base
    mkdir -p "$g"
    klayout -b -r faults/gds_paint.py -rd src="$gds" -rd out="$g/6_final.gds" -rd top=$top \
      -rd box="$( [ $k = bad ] && echo '67 20 2.0 2.0 2.165 2.5' )" >"$d/$k.paint.log" 2>&1 ||
      { cat "$d/$k.paint.log"; return 1; }
  done
  echo "  edit: $(tail -1 "$d/bad.paint.log")"
  bdrc() { checks/block_check.sh "$1" drc $top; }
  bklayout() { THREADS=1 checks/block_check.sh "$1" klayout $top; }
  expect "21 block ils_tally: li1 width 0.165 um" $top block_magic_drc '\(li\.1\)' -- bdrc @ || return 1
  expect "21 block ils_tally: li1 width 0.165 um" $top block_klayout '^ +[0-9]+ +li\.1$' -- bklayout @
}
# Faults 22 and 24: inv_1's R+C netlist with a resistor from Y to VPWR.
# rcopy DIR R: a scratch BUILD in DIR, the netlist with Rfault R ohm (its
# first line says what it is, fault $F), the schematic netlists and the kit
# cells' extractions linked
rcopy() {
  local c=ils_hd__inv_1
  mkdir -p "$1/rc" && ln -s "$BUILD/netlist" "$1/netlist" && ln -s "$BUILD/kit" "$1/kit" &&
  { echo "* DELIBERATE TEST BUG (fault ${F#f}): Rfault $2 ohm from Y to VPWR"
    awk -v r="$2" '/^\.ends/ && !done { print "Rfault Y VPWR " r; done = 1 } { print }' "$BUILD/rc/$c.spice"; } >"$1/rc/$c.spice"
}
# lowlevel RESULT CELL: CELL's low output level (A = 1, its R+C netlist) in
# a result of scripts/sim/sim.tcl; exit 1 if there is none
lowlevel() { tclsh <(cat <<'TCL'
set f [open [lindex $argv 0]]; set r [read $f]; close $f
dict for {id p} [dict get $r static] {
    if {[dict get $p cell] eq [lindex $argv 1] && [dict get $p kind] eq "rc" && [dict get $p want] eq "0"} { puts [dict get $p y]; exit 0 }
}
exit 1
TCL
) "$@"; }
f22() {  # a logic level just outside 10 % of the rail, the control just inside: inv_1's low output pulled up by a resistor to 11 % and 9 % of VDD, the library bench at tt
  local c=ils_hd__inv_1 d=$FB/f22 r0=20000 v0 ron rb rg k
  rm -rf "$d"; mkdir -p "$d"
  # the low level (A = 1) through a known resistor gives the nfet's
  # resistance there; the resistors for 11 % and 9 % follow from it
  rcopy "$d/probe" $r0 || return 1
  slot tclsh scripts/sim/sim.tcl "$d/probe" tt --out "$d/probe/sim" $c >"$d/probe.log" 2>&1
  v0=$(lowlevel "$d/probe/sim/tt.result" $c) || { echo "  no low level read from the probe run"; return 1; }
  ron=$(echo "$r0 * $v0 / (1.8 - $v0)" | bc -l)
  rb=$(printf '%.0f' "$(echo "$ron * 0.89 / 0.11" | bc -l)"); rg=$(printf '%.0f' "$(echo "$ron * 0.91 / 0.09" | bc -l)")
  rcopy "$d/bad" $rb && rcopy "$d/good" $rg || return 1
  echo "  edit: Rfault $rb ohm from Y to VPWR (the low level near 11 % of 1.8 V; the nfet's ${ron%.*} ohm from the probe's $v0 V through $r0 ohm); control $rg ohm (near 9 %)"
  simtt() { tclsh scripts/sim/sim.tcl "$1" tt --out "$1/sim" $c; }
  expect "22 inv_1 low level 11 % of the rail (control 9 %)" $c sim_levels "output Y 0\.(19|20|21)[0-9]* V, want 0 \(<= 0\.18 V\)" -- simtt @ || return 1
  for k in good bad; do echo "  $k: low level $(lowlevel "$d/$k/sim/tt.result" $c) V"; done
}
f23() {  # one routed block of several damaged for LVS: the nets on COUT and SUM of ils_tally's first fa_1 exchanged in its power-aware routed netlist, caught by the block's LVS; every other block signs off in make test
  local top=ils_tally d=$FB/f23 k inst
  local res=$BUILD/block/$top/orfs/results/sky130hd/$top/base
  for k in 6_final.gds 6_final.odb 6_final.v; do [ -s "$res/$k" ] || { echo "FAIL: no routed $res/$k (make block-$top first)"; return 1; }; done
  rm -rf "$d"; mkdir -p "$d"
  # two scratch copies of the block (its results, the library's netlists
  # and GDS linked), each with the power-aware netlist the block's own
  # netlist check writes
  for k in good bad; do
    mkdir -p "$d/$k/block/$top/orfs/results/sky130hd/$top/base" "$d/$k/block/$top/signoff" &&
    cp "$res"/6_final.{gds,odb,v} "$d/$k/block/$top/orfs/results/sky130hd/$top/base/" &&
    ln -s "$BUILD/netlist" "$d/$k/netlist" && ln -s "$BUILD/gds" "$d/$k/gds" || return 1
    checks/block_check.sh "$d/$k" netlist $top >"$d/$k.netlist.log" 2>&1 || { tail -2 "$d/$k.netlist.log"; return 1; }
  done
  local pv=$d/bad/block/$top/signoff/$top.pwr.v
  inst=$(awk '$1 == "ils_hd__fa_1" { print $2; exit }' "$pv")
  [ -n "$inst" ] || { echo "FAIL: no fa_1 in $top's routed netlist"; return 1; }
  WHAT=$(tclsh faults/netlist_swap.tcl "$pv" "$pv.t" "$inst" COUT SUM) && mv "$pv.t" "$pv" || { echo "$WHAT"; return 1; }
  echo "  edit: $top's power-aware routed netlist, $WHAT"
  blvs() { checks/block_check.sh "$1" lvs $top; }
  expect "23 block ils_tally: fa_1 COUT<->SUM in the netlist" $top block_lvs "lvs: FAIL" -- blvs @
}
f24() {  # one corner of two failing: inv_1's low output pulled up by one resistor to about 8 % of VDD at tt (the library bench passes there) and over 10 % at ss 100 C (it must fail there)
  local c=ils_hd__inv_1 d=$FB/f24 r0=20000 vt vs rt rs r k
  rm -rf "$d"; mkdir -p "$d"
  # the nfet's resistance at each corner from a probe through r0
  rcopy "$d/probe" $r0 || return 1
  slot tclsh scripts/sim/sim.tcl "$d/probe" tt --out "$d/probe/tt" $c >"$d/probe_tt.log" 2>&1
  slot tclsh scripts/sim/sim.tcl "$d/probe" ss --out "$d/probe/ss" $c >"$d/probe_ss.log" 2>&1
  vt=$(lowlevel "$d/probe/tt/tt.result" $c) && vs=$(lowlevel "$d/probe/ss/ss.result" $c) || { echo "  no low level read from the probes"; return 1; }
  rt=$(echo "$r0 * $vt / (1.8 - $vt)" | bc -l); rs=$(echo "$r0 * $vs / (1.6 - $vs)" | bc -l)
  # the resistor that puts the tt level at 8 % of VDD
  r=$(printf '%.0f' "$(echo "$rt * 0.92 / 0.08" | bc -l)")
  for k in good bad; do rcopy "$d/$k" $r || return 1; done
  echo "  edit: Rfault $r ohm from Y to VPWR (the nfet ${rt%.*} ohm at tt, ${rs%.*} ohm at ss, from the probes): the same copy at tt (the undamaged run, which must pass) and at ss (which must fail)"
  # the "undamaged" run is the copy at tt, the damaged one the same copy at ss
  simc() { case $1 in */good) tclsh scripts/sim/sim.tcl "$1" tt --out "$1/sim" $c ;; *) tclsh scripts/sim/sim.tcl "$1" ss --out "$1/sim" $c ;; esac; }
  expect "24 inv_1 low level: tt passes, ss fails" $c sim_corners "FAIL ss: $c A=1 \(rc, 1\.60 V\): output Y" -- simc @ || return 1
  echo "  tt low level $(lowlevel "$d/good/sim/tt.result" $c) V of 1.8, ss $(lowlevel "$d/bad/sim/ss.result" $c) V of 1.6"
}
# Faults 16 to 18: LVS alone must fail them, each just past its limit, with
# the "undamaged" copy a change just inside it that must pass.  The
# schematic netlist copy of inv_1 is edited (its extraction is the
# build's); the layout is not touched.
# netedit DIR CELL AWK: the copy's schematic netlist rewritten by AWK, the
# copy's first line saying what it is
netedit() {
  local d=$1 c=$2 prog=$3 what=$4
  awk "$prog" "$BUILD/netlist/$c.spice" >"$d/netlist/$c.spice.t" || return 1
  { echo "* DELIBERATE TEST BUG (fault $F): $what"; cat "$d/netlist/$c.spice.t"; } >"$d/netlist/$c.spice"
  rm -f "$d/netlist/$c.spice.t"
  cmp -s "$BUILD/netlist/$c.spice" <(tail -n +2 "$d/netlist/$c.spice") && { echo "  the edit changed nothing: $what"; return 1; }
  return 0
}
# the W or L of inv_1's nfet (XM2, W 0.65 L 0.15) set to VALUE
fetparam() { echo '/^XM2 / { sub(/ '"$1"'=[0-9.]+/, " '"$1"'='"$2"'") } { print }'; }
# fet_fault ID PARAM GOOD BAD NAME WHY: inv_1's nfet XM2's PARAM (W 0.65,
# L 0.15 um) set to BAD in the damaged copy (past netgen's 1 %) and to GOOD
# in the control (inside it), the schematic netlists edited
fet_fault() {
  local id=$1 par=$2 good=$3 bad=$4 name=$5 why=$6 c=ils_hd__inv_1 d=$FB/f$1 lc was
  lc=$(tr 'WL' 'wl' <<<"$par"); was=$(sed -n "s/^XM2 .* $par=\([0-9.]*\).*/\1/p" "$BUILD/netlist/$c.spice")
  rm -rf "$d"; mkdir -p "$d"
  copy "$d/good" $c && copy "$d/bad" $c || return 1
  netedit "$d/good" $c "$(fetparam "$par" "$good")" "nfet XM2 $par $was -> $good um (inside netgen's 1 %)" &&
  netedit "$d/bad" $c "$(fetparam "$par" "$bad")" "nfet XM2 $par $was -> $bad um ($why)" || return 1
  echo "  edit: schematic nfet XM2 $par $was -> $bad um ($why); control $good um must pass"
  expect "$name" $c lvs "LVS $c: FAIL \\(property errors|^ *$lc circuit1: " -- lvs @ $c
}
f16() {  # one device's W just past netgen's 1 % tolerance: LVS property error
  # the grid is 5 nm: W 0.65 -> 0.655 um is +0.77 % (inside), 0.66 um +1.54 %
  # (the smallest grid step past 1 %)
  fet_fault 16 W 0.655 0.66 "16 inv_1 nfet W +1.54 % (control +0.77 %)" "+1.54 %, one grid step past netgen's 1 %"
}
f17() {  # one device's L just past netgen's 1 % tolerance: LVS property error
  # L 0.15 -> 0.155 um (+3.3 %) is the smallest grid step, past 1 %; the
  # control 0.1501 um (+0.07 %) is off the grid but inside the tolerance
  fet_fault 17 L 0.1501 0.155 "17 inv_1 nfet L +3.3 % (control +0.07 %)" "+3.3 %, one grid step, past netgen's 1 %"
}
f18() {  # two ports swapped in the schematic's .subckt line: netgen matches pins by name and passes; the project's LVS compares the order
  local c=ils_hd__fa_1 d=$FB/f18
  rm -rf "$d"; mkdir -p "$d"
  copy "$d/good" $c && copy "$d/bad" $c || return 1
  cp "$BUILD/netlist/$c.spice" "$d/good/netlist/$c.spice"
  netedit "$d/bad" $c '/^\.subckt ils_hd__fa_1 / { sub(/ COUT SUM /, " SUM COUT ") } { print }' "COUT and SUM swapped in the .subckt line" || return 1
  echo "  edit: schematic .subckt ils_hd__fa_1 ports COUT and SUM swapped (the devices unchanged)"
  expect "18 fa_1 .subckt COUT<->SUM" $c lvs "LVS $c: FAIL \(port order" -- lvs @ $c || return 1
  # netgen alone passed the swap: its own verdict on the damaged copy
  grep -A1 '^Final result:' "$d/bad/lvs/$c.lvs" | grep -q 'Circuits match uniquely' ||
    { echo "  netgen's own verdict on the swap is not a match: $(grep -A1 '^Final result:' "$d/bad/lvs/$c.lvs" | tail -1)"; return 1; }
  echo "  netgen alone on the damaged copy: Circuits match uniquely (pins matched by name); the port order check fails it"
}
# --- run -------------------------------------------------------------------
# run_fault ID: fault ID in its own folder FB/fID, the folder made afresh;
# its output, status and times in that folder
run_fault() {
  local id=$1 d=$FB/f$1 t0 t1 out rc checks desc t
  F=f$id; rm -rf "$d"
  t0=$(date +%s.%N)
  out=$(f$id 2>&1); rc=$?
  t1=$(date +%s.%N); t=$(printf '%.1f' "$(echo "$t1 - $t0" | bc)")
  mkdir -p "$d"; echo "$out" >"$d/summary.txt"
  checks=$(awk -F'\t' '{printf "%s%s", (n++?", ":""), $3}' "$d/results.tsv" 2>/dev/null)
  desc=$(awk -F'\t' -v id="$id" '{sub("^"id" ", "", $1); print $2 ": " $1; exit}' "$d/results.tsv" 2>/dev/null)
  if [ $rc -eq 0 ]; then
    { echo "$out"; echo "fault $id ($desc): caught by $checks ($t s)"; } >"$d/log"
  else
    { echo "FAIL fault $id ($desc): not caught ($t s)"; echo "$out" | grep -E '^  [a-z_]+: (undamaged|damaged copy)|^FAIL' | head -3; echo "$out"; } >"$d/log"
  fi
  printf '%s\t%s\t%s\t%s\n' "$id" "$t0" "$t1" "$t" >"$d/time.tsv"
  echo $rc >"$d/rc"
}
# at most JOBS faults at once, the longest first (by their times on 2 cores,
# reports/faults.md), so that no long one is left to run alone at the end
LONGEST_FIRST="12 14 10 15 11 4 3 1 8 2 9 5 7 13 6"
order=$(for id in $LONGEST_FIRST; do [[ " $ids " == *" $id "* ]] && echo "$id"; done
        for id in $ids; do [[ " $LONGEST_FIRST " == *" $id "* ]] || echo "$id"; done)
start=$(date +%s.%N)
for id in $order; do
  while [ "$(jobs -rp | wc -l)" -ge "$JOBS" ]; do wait -n; done
  run_fault "$id" &
done
wait
for id in $ids; do
  if [ "$(cat "$FB/f$id/rc" 2>/dev/null)" = 0 ]; then cat "$FB/f$id/log"
  else fails=$((fails+1)); cat "$FB/f$id/log" 2>/dev/null || echo "FAIL fault $id: no $FB/f$id/log"; fi
done
[ $(echo $ids | wc -w) -gt 1 ] && echo "faults: $(echo $ids | wc -w) run at once ($JOBS slots), $fails not caught, $(printf '%.1f' "$(echo "$(date +%s.%N) - $start" | bc)") s"
[ $fails -eq 0 ]
