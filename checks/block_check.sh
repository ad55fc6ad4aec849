#!/bin/bash
# Usage: checks/block_check.sh BUILD CHECK [DESIGN]
# Sign-off of the routed block flow/DESIGN (default ils_adder8; run
# checks/block_flow.sh BUILD DESIGN first).  Results in
# BUILD/block/DESIGN/signoff; each CHECK prints one result line
# last and exits 0 only when it passes:
#   netlist    openroad write_verilog -include_pwr_gnd of 6_final.odb
#   drc        Magic drc(full) of 6_final.gds: "DRC ils_adder8: N errors"
#   klayout    the kit KLayout deck (feol beol offgrid): "... N items"
#   lvs        Magic extraction (extract do local) vs the power-aware routed
#              Verilog, kit cell SPICE + our cells' schematic netlists
#   lvs_cdl    the same extraction vs the same Verilog with the CDL the
#              design gives ORFS (CDL_FILE: the kit's CDL with lib/ils_hd.cdl
#              appended, BUILD/block/DESIGN/sky130hd_ils_hd.cdl) as the only
#              reference, kit cells and ours
#   sta        OpenSTA at the design's corner (ILS_CORNER, ILS_KIT_CORNER:
#              flow/spec.tcl), our Liberty + the kit's of the same corner
#              (none where the kit ships none: then every instance must be
#              ours), routed SPEF: worst path
#   sim        Icarus gate-level simulation of the routed netlist, 2^17 vectors
#   bias       a design with a bias net (ILS_BIAS_NET): its wires, vias,
#              pins and port on met2 alone (checks/block_bias.tcl)
#   instances  every ils_hd instance of instances.txt in the routed netlist,
#              same cell (a line marked "sized": another drive of the same
#              family, as the resizer swapped it), no other ils_hd instance
#   report     reports/block_DESIGN.md from the results above and the
#              design's own description (flow/DESIGN/about.md)
#   all        every check above, in order
# Env: ILS_LIB (our Liberty, default lib/ils_hd__ILS_CORNER.lib),
#      ILS_VERILOG (default lib/ils_hd.v), PDK_ROOT, THREADS (KLayout's
#      threads, default nproc: checks run at once share nproc).
# Everything it writes is under BUILD/block/DESIGN, but reports/block_DESIGN.md.
set -u
[ $# -ge 2 ] || { echo "usage: $0 BUILD CHECK [DESIGN]" >&2; exit 2; }
ROOT=$(cd "$(dirname "$0")/.." && pwd)
BUILD=$(cd "$1" && pwd) || exit 2
CHECK=$2
: "${PDK_ROOT:=/opt/pdk}"; export PDK_ROOT
TOP=${3:-ils_adder8}
DESIGN=$ROOT/flow/$TOP
[ -d "$DESIGN" ] || { echo "$CHECK: FAIL (no flow/$TOP)"; exit 1; }
# the design's Liberty corner (ILS_CORNER in its config.mk, as block_flow.sh)
CORNER=$(sed -n 's/^ILS_CORNER *[:?]*= *\([A-Za-z0-9_]*\).*/\1/p' "$DESIGN/config.mk" "$ROOT/flow/common/ils.mk" | head -1)
: "${ILS_LIB:=$ROOT/lib/ils_hd__${CORNER:-tt_025C_1v80}.lib}" "${ILS_VERILOG:=$ROOT/lib/ils_hd.v}"
# the kit's Liberty corner paired with ours in the sign-off STA
# (ILS_KIT_CORNER: the design's config.mk, else flow/common/ils.mk's)
KIT_CORNER=$(sed -n 's/^ILS_KIT_CORNER *[:?]*= *\([A-Za-z0-9_]*\).*/\1/p' "$DESIGN/config.mk" "$ROOT/flow/common/ils.mk" | head -1)
BLK=$BUILD/block/$TOP
RES=$BLK/orfs/results/sky130hd/$TOP/base
S=$BLK/signoff
KITV=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
MAGICRC=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
mkdir -p "$S"

need() { for f in "$@"; do [ -s "$f" ] || { echo "$CHECK: FAIL (no $f)"; exit 1; }; done; }
# result NAME LINE: keep the result line for the report and print it
result() { echo "$2" >"$S/result_$1.txt"; echo "$2"; }

check_netlist() {
  need "$RES/6_final.odb"
  ILS_ODB=$RES/6_final.odb ILS_OUT=$S/$TOP.pwr.v \
    openroad -no_init -exit -no_splash "$ROOT/checks/block_netlist.tcl" >"$S/netlist.log" 2>&1
  local rc=$?
  if [ $rc -ne 0 ] || [ ! -s "$S/$TOP.pwr.v" ]; then echo "netlist: FAIL (openroad rc=$rc)"; tail -5 "$S/netlist.log"; return 1; fi
  # every cell's power pins must be connected (dont_touch cells skip global_connect)
  local nc; nc=$(grep -c '_noconnect_' "$S/$TOP.pwr.v")
  local n; n=$(grep -cE '^ *(sky130_fd_sc_hd|ils_hd)__' "$S/$TOP.pwr.v")
  [ "$nc" -eq 0 ] || { echo "netlist: FAIL ($nc unconnected pins in $S/$TOP.pwr.v)"; grep -m3 -B3 _noconnect_ "$S/$TOP.pwr.v"; return 1; }
  result netlist "netlist $TOP: $n instances with power pins, 0 unconnected"
}

check_drc() {
  need "$RES/6_final.gds"
  ( cd "$S" && ILS_GDS=$RES/6_final.gds ILS_TOP=$TOP ILS_MODE=drc \
      magic -dnull -noconsole -rcfile "$MAGICRC" "$ROOT/checks/block_magic.tcl" </dev/null >"$S/drc.log" 2>&1 )
  # a GDS Magic could not read whole is no layout to check
  grep -q '^Error while reading' "$S/drc.log" && { echo "drc: FAIL (Magic could not read $RES/6_final.gds: $(grep -m1 '^Error while reading' "$S/drc.log"))"; return 1; }
  local line; line=$(grep -E "^DRC $TOP: [0-9]+ errors" "$S/drc.log")
  [ -n "$line" ] || { echo "drc: FAIL (no result line)"; tail -10 "$S/drc.log"; return 1; }
  grep -E '^  +[0-9]+  ' "$S/drc.log" | head -20
  result drc "Magic drc(full) $line"
  [[ $line == *": 0 errors" ]]
}

check_klayout() {
  need "$RES/6_final.gds"
  "$ROOT/checks/klayout_drc.sh" "$RES/6_final.gds" "$TOP" "$S/klayout.lyrdb" >"$S/klayout.log" 2>&1
  local rc=$?
  cat "$S/klayout.log"
  result klayout "$(grep -m1 '^KLayout DRC' "$S/klayout.log") (kit deck sky130A_mr.drc, feol beol offgrid)"
  return $rc
}

# lvs_run NAME "CELL SPICE FILES" WHAT: netgen LVS of the extracted block
# (extracted once, by the first call) against the routed Verilog with the
# kit's cell SPICE and FILES for our cells; report NAME.rpt, log NAME.log
lvs_run() {
  local name=$1 files=$2 what=$3
  need "$RES/6_final.gds"
  [ -s "$S/$TOP.pwr.v" ] || check_netlist >/dev/null || { echo "$name: FAIL (no power-aware netlist)"; return 1; }
  if [ ! -s "$S/ext/$TOP.spice" ] || [ "$S/ext/$TOP.spice" -ot "$RES/6_final.gds" ]; then
    rm -rf "$S/ext"; mkdir -p "$S/ext"
    ( cd "$S/ext" && ILS_GDS=$RES/6_final.gds ILS_TOP=$TOP ILS_MODE=extract ILS_OUT=$S/ext/$TOP.spice \
        magic -dnull -noconsole -rcfile "$MAGICRC" "$ROOT/checks/block_magic.tcl" </dev/null >"$S/ext.log" 2>&1 )
  fi
  [ -s "$S/ext/$TOP.spice" ] || { echo "$name: FAIL (Magic extraction)"; tail -10 "$S/ext.log"; return 1; }
  local ncell; ncell=$(routed_ils_cells | wc -l)
  rm -f "$S/$name.rpt"
  ( cd "$S" && ILS_EXT=$S/ext/$TOP.spice ILS_VLOG=$S/$TOP.pwr.v ILS_TOP=$TOP ILS_CELL_SPICE="$files" ILS_REF_ONLY=${ILS_REF_ONLY:-0} \
      ILS_SETUP=${ILS_SETUP:-} ILS_PRELUDE=${ILS_PRELUDE:-} ILS_REPORT=$S/$name.rpt netgen -batch source "$ROOT/checks/block_lvs.tcl" ) >"$S/$name.log" 2>&1
  [ -s "$S/$name.rpt" ] || { echo "$name: FAIL (no netgen report)"; tail -10 "$S/$name.log"; return 1; }
  local final; final=$(grep '^Final result:' -A1 "$S/$name.log" | tr '\n' ' ' | sed 's/Final result: *//; s/\. *$//; s/ *$//')
  local ours; ours=$(grep -cE '^Device classes ils_hd__[a-z0-9_]+ and ils_hd__[a-z0-9_]+ are equivalent' "$S/$name.rpt")
  local pins; pins=$(grep -E '^Cell pin lists' "$S/$name.rpt" | tail -1)
  # property errors: "Property errors were found" (the top cell's) or
  # "... with property errors" / "cells had property errors" (a subcell's)
  if [[ $final != "Circuits match uniquely"* ]] || grep -qi 'property errors' "$S/$name.rpt"; then
    echo "$name: FAIL ($final)"; grep -iE 'Mismatch|no matching|property errors|circuit1:' "$S/$name.rpt" | head -8; return 1
  fi
  [ "$ours" -eq "$ncell" ] || { echo "$name: FAIL (only $ours of $ncell ils_hd cells compared against $what)"; return 1; }
  echo "$pins"
  result $name "LVS $TOP: Circuits match uniquely, 0 property errors; $ours ils_hd cells equivalent to $what ($(grep -E '^Circuit 1 contains .* devices' "$S/$name.log" | tail -1 | sed 's/, *Circuit 2.*//'))"
}

# the ils_hd cells of the routed netlist (a sized instance's final cell,
# which the instances check holds to its family)
routed_ils_cells() { awk '$1 ~ /^ils_hd__/ && $3 ~ /^\(/ {print $1}' "$RES/6_final.v" | sort -u; }

check_lvs() {
  local cells="" c
  need "$RES/6_final.v"
  for c in $(routed_ils_cells); do
    [ -s "$BUILD/netlist/$c.spice" ] || { echo "lvs: FAIL (no schematic netlist $BUILD/netlist/$c.spice)"; return 1; }
    cells="$cells $BUILD/netlist/$c.spice"
  done
  lvs_run lvs "$cells" "their schematic netlists"
}

# The CDL view, as a user's netgen reads it: the CDL the design gives ORFS
# (the kit's CDL with lib/ils_hd.cdl appended) read as it is, M devices
# named by model (nfet_01v8 ...), against the extraction read after
# lib/netgen_ils_hd_fets.spice (its FETs then transistors too), with
# lib/netgen_ils_hd.tcl, which makes the two names one class
check_lvs_cdl() {
  local cdl=$BLK/sky130hd_ils_hd.cdl
  need "$cdl" "$ROOT/lib/netgen_ils_hd.tcl" "$ROOT/lib/netgen_ils_hd_fets.spice"
  # it must hold the committed lib/ils_hd.cdl as written
  if ! tail -n "$(wc -l <"$ROOT/lib/ils_hd.cdl")" "$cdl" | cmp -s - "$ROOT/lib/ils_hd.cdl"; then
    echo "lvs_cdl: FAIL ($cdl does not end with lib/ils_hd.cdl: make block again)"; return 1
  fi
  # and every line of it read by netgen (which skips a line it cannot
  # read without a word): a comment, a dot command, a continuation or a
  # device of the kinds the CDL holds
  local badl; badl=$(awk 'NF && $0 !~ /^[*.+MXRrCcDd]/ { print FILENAME ":" FNR ": " substr($0, 1, 60); exit }' "$cdl")
  [ -z "$badl" ] || { echo "lvs_cdl: FAIL (a line of the CDL netgen would skip: $badl)"; return 1; }
  ILS_REF_ONLY=1 ILS_SETUP=$ROOT/lib/netgen_ils_hd.tcl ILS_PRELUDE=$ROOT/lib/netgen_ils_hd_fets.spice \
    lvs_run lvs_cdl "$cdl" "lib/ils_hd.cdl as written (in the kit's CDL + ours, the design's CDL_FILE; lib/netgen_ils_hd.tcl)"
}

check_sta() {
  need "$ILS_LIB" "$RES/6_final.v" "$RES/6_final.sdc" "$RES/6_final.spef"
  local kitlib="" pair
  case $KIT_CORNER in
    "") echo "sta: FAIL (no ILS_KIT_CORNER in flow/$TOP/config.mk or flow/common/ils.mk)"; return 1 ;;
    none)
      # the kit ships no Liberty at this corner: only ours is read, and
      # every instance of the routed netlist must be ours; the kit's cells
      # in the block are physical only (taps, fill: 6_final.v leaves them out)
      local kitphys; kitphys=$(awk '/^COMPONENTS/,/^END COMPONENTS/' "$RES/6_final.def" 2>/dev/null |
        grep -oE 'sky130_fd_sc_hd__[a-z0-9_]+' | sed 's/sky130_fd_sc_hd__//' | sort | uniq -c | awk '{printf "%s%s %s", s, $1, $2; s=", "}')
      pair="$(basename "$ILS_LIB") alone: the kit has no Liberty at ${CORNER}, so its cells are not timed (in the block: ${kitphys:-none}, physical only)" ;;
    *)
      kitlib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__$KIT_CORNER.lib
      need "$kitlib"
      pair="$(basename "$ILS_LIB") + $(basename "$kitlib")" ;;
  esac
  ILS_LIB=$ILS_LIB ILS_KIT_LIB=$kitlib ILS_VLOG=$RES/6_final.v ILS_SDC=$RES/6_final.sdc ILS_SPEF=$RES/6_final.spef ILS_TOP=$TOP \
    sta -no_init -no_splash -exit "$ROOT/checks/block_sta.tcl" >"$S/sta.log" 2>&1
  local rc=$?
  sed -n '/^Startpoint/,/slack/p' "$S/sta.log" | head -60
  grep -E '^(every instance|ils cells|SPEF)' "$S/sta.log"
  local line; line=$(grep -m1 "^STA $TOP" "$S/sta.log")
  [ -n "$line" ] || { echo "sta: FAIL (no result)"; grep -iE 'error|warning' "$S/sta.log" | head -5; return 1; }
  [[ $line == *": FAIL"* ]] && { echo "sta: $line"; return 1; }
  result sta "$line ($CORNER: $pair; routed SPEF, sky130hd's one RC corner)"
  return $rc
}

check_sim() {
  need "$ILS_VERILOG" "$RES/6_final.v"
  iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o "$S/sim.vvp" \
    "$KITV/primitives.v" "$KITV/sky130_fd_sc_hd.v" "$ILS_VERILOG" "$RES/6_final.v" "$DESIGN/tb.v" >"$S/sim.log" 2>&1 \
    || { echo "sim: FAIL (iverilog)"; head -10 "$S/sim.log"; return 1; }
  vvp -n "$S/sim.vvp" >>"$S/sim.log" 2>&1
  grep -E '^FAIL' "$S/sim.log" | head -10
  local line; line=$(grep -m1 "^SIM $TOP" "$S/sim.log")
  [ -n "$line" ] || { echo "sim: FAIL (no result)"; tail -5 "$S/sim.log"; return 1; }
  result sim "$line (routed netlist, lib/ils_hd.v + kit models; vectors: flow/$TOP/tb.v)"
  [[ $line == *", 0 errors" ]]
}

# every hand-written instance as written, or, marked "sized" in
# instances.txt, swapped by the resizer within its own family (the tt
# Liberty's cell_footprint): checks/block_instances.tcl
check_instances() {
  # a design on the user's path (its config.mk includes the README's lines,
  # no instance written by hand): what synthesis picked and the resizer did
  if grep -q '^include \$(ILS_README_MK)' "$DESIGN/config.mk"; then check_picked; return; fi
  need "$RES/6_final.v" "$DESIGN/instances.txt" "$ILS_LIB"
  tclsh "$ROOT/checks/block_instances.tcl" "$DESIGN/instances.txt" "$RES/6_final.v" "$ILS_LIB" "$TOP" >"$S/instances.log" 2>&1
  instances_result $? instances
}
# instances_result RC PREFIX: S/instances.log's lines, its result line (the
# first that starts with PREFIX) kept when RC is 0
instances_result() {
  local rc=$1 line
  grep -vE "^$2" "$S/instances.log"
  line=$(grep -m1 -E "^$2" "$S/instances.log")
  [ -n "$line" ] || { echo "instances: FAIL (no result)"; tail -5 "$S/instances.log"; return 1; }
  [ "$rc" -eq 0 ] || { echo "$line"; return 1; }
  result instances "$line"
}

# the user's path: the ils_hd cells Yosys and ABC picked (1_2_yosys.v) and
# what the resizer did to them by 6_final.v; with the README's adder map in
# its lines, at least one of our adders (checks/block_picked.tcl)
check_picked() {
  need "$RES/1_2_yosys.v" "$RES/6_final.v" "$ILS_LIB" "$BLK/readme.mk"
  local adders=""
  grep -qE '^ *(export +)?ADDER_MAP_FILE *[:?]?= *\$\(ILS_HD\)/lib/ils_hd_adders\.v' "$BLK/readme.mk" && adders=--adders
  tclsh "$ROOT/checks/block_picked.tcl" "$RES/1_2_yosys.v" "$RES/6_final.v" "$ILS_LIB" "$TOP" $adders >"$S/instances.log" 2>&1
  instances_result $? picked
}

# a design with a bias net (ILS_BIAS_NET in its config.mk, specification S10.3): the
# net's wires, vias, pins and port on met2 alone (checks/block_bias.tcl)
check_bias() {
  need "$RES/6_final.odb"
  local net; net=$(sed -n 's/^export ILS_BIAS_NET *= *\([A-Za-z0-9_]*\).*/\1/p' "$DESIGN/config.mk" | head -1)
  [ -n "$net" ] || { echo "bias: FAIL (flow/$TOP/config.mk sets no ILS_BIAS_NET)"; return 1; }
  ILS_ODB=$RES/6_final.odb ILS_NET=$net openroad -no_init -exit -no_splash "$ROOT/checks/block_bias.tcl" >"$S/bias.log" 2>&1
  grep -E '^  ' "$S/bias.log"
  local line; line=$(grep -m1 "^BIAS $net" "$S/bias.log")
  [ -n "$line" ] || { echo "bias: FAIL (no result)"; tail -5 "$S/bias.log"; return 1; }
  result bias "$line"
  [[ $line == *"met2 only"* ]]
}

check_report() {
  local md=$ROOT/reports/block_$TOP.md f notrun=""
  need "$DESIGN/about.md"
  {
    echo "# Block: $TOP (ORFS, sky130hd + ils_hd)"
    echo
    echo "Written by \`checks/block_check.sh BUILD report $TOP\` from the last"
    echo "\`make block\` (\`checks/block_flow.sh\`, then \`checks/block_check.sh BUILD all $TOP\`)."
    echo
    cat "$DESIGN/about.md"
    echo
    echo "## Flow (wall time per stage)"
    echo
    echo '```'
    [ -s "$BLK/flow.txt" ] && cat "$BLK/flow.txt"
    echo '```'
    echo
    echo "## Sign-off of 6_final.gds"
    echo
    for f in netlist drc klayout lvs lvs_cdl sta sim instances bias; do
      [ $f = bias ] && [ ! -s "$S/result_bias.txt" ] && continue
      if [ -s "$S/result_$f.txt" ]; then echo "- **$f**: $(cat "$S/result_$f.txt")"; else echo "- **$f**: not run (no result: the report fails)"; notrun="$notrun $f"; fi
    done
    echo
    echo "## Worst path (OpenSTA, the block's corner)"
    echo
    echo '```'
    [ -s "$S/sta.log" ] && sed -n '/^Startpoint/,/slack/p' "$S/sta.log" | sed -n '1,/slack/p'
    echo '```'
    echo
    if grep -q '^include \$(ILS_README_MK)' "$DESIGN/config.mk"; then
      echo "## The ils_hd cells synthesis picked, and what the resizer did"
      echo
      echo '```'
      [ -s "$S/instances.log" ] && cat "$S/instances.log"
      echo '```'
      echo
    fi
    echo "## Cells"
    echo
    echo '```'
    [ -s "$BLK/orfs/reports/sky130hd/$TOP/base/synth_stat.txt" ] && \
      grep -E 'Chip area|cells|__' "$BLK/orfs/reports/sky130hd/$TOP/base/synth_stat.txt" | head -30
    echo '```'
  } >"$md"
  echo "report: $md"
  # a check with no result did not pass
  [ -z "$notrun" ] || { echo "report: FAIL (no result from:$notrun)"; return 1; }
}

rc=0
case $CHECK in
  all) for c in netlist drc klayout lvs lvs_cdl sta sim instances $(grep -q '^export ILS_BIAS_NET' "$DESIGN/config.mk" && echo bias); do
         echo "== $c"; "check_$c" || rc=1
       done
       check_report ;;
  netlist|drc|klayout|lvs|lvs_cdl|sta|sim|instances|bias|report) "check_$CHECK" || rc=1 ;;
  *) echo "unknown check $CHECK" >&2; exit 2 ;;
esac
exit $rc
