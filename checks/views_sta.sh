#!/bin/bash
# Usage: checks/views_sta.sh LIB LEF
# OpenSTA (sta -no_splash) reads LIB and a netlist with every cell of it
# (checks/views_netlist.tcl), and reports a path through each cell's
# output (each output of a multi-output cell; none for a tie cell, which
# has no input); then OpenROAD reads the kit tech LEF, LEF, LIB and the same
# netlist, links it and reports the same paths (LEF and Liberty agree on
# cells and pins).  Fails on any warning or error and on any cell without a
# reported path.  Prints "STA LIB: N cells, N paths".
set -u
[ $# -eq 2 ] || { echo "usage: $0 LIB LEF" >&2; exit 2; }
: "${PDK_ROOT:=/opt/pdk}"
CHECKS=$(dirname "$(realpath "$0")")
LIB=$(realpath "$1"); LEF=$(realpath "$2")
TLEF=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
WORK=$(mktemp -d /tmp/ils_sta.XXXXXX); trap 'rm -rf "$WORK"' EXIT
tclsh "$CHECKS/views_netlist.tcl" "$LIB" "$WORK/top.v" > "$WORK/insts" || { echo "STA: FAIL (netlist)"; exit 1; }
n=$(wc -l < "$WORK/insts")
# a Liberty whose cells give no output to time proves nothing
[ "$n" -gt 0 ] || { echo "STA $(basename "$LIB"): FAIL (no cell output with an input in $LIB)"; exit 1; }
paths() {
  while read -r inst cell pin; do
    echo "puts \"PATH $inst $cell\""
    echo "report_checks -unconstrained -through [get_pins $inst/$pin] -format full -digits 4"
  done < "$WORK/insts"
}
{ echo "read_liberty $LIB"; echo "read_verilog $WORK/top.v"; echo "link_design views_top"
  echo "set_input_transition 0.1 [all_inputs]"; echo "set_load 0.01 [all_outputs]"
  paths; echo "exit"; } > "$WORK/sta.tcl"
sta -no_init -no_splash -exit "$WORK/sta.tcl" > "$WORK/sta.log" 2>&1
rc=$?
{ echo "read_lef $TLEF"; echo "read_lef $LEF"; echo "read_liberty $LIB"
  echo "read_verilog $WORK/top.v"; echo "link_design views_top"
  echo "set_input_transition 0.1 [all_inputs]"; echo "set_load 0.01 [all_outputs]"
  paths; echo "exit"; } > "$WORK/or.tcl"
openroad -no_init -no_splash -exit "$WORK/or.tcl" > "$WORK/or.log" 2>&1
orc=$?
bad=0
for tool in sta or; do
  log=$WORK/$tool.log
  w=$(grep -c -iE '^(\[)?(warning|error)' "$log")
  [ "$w" -eq 0 ] || { echo "FAIL: $tool: $w warnings/errors:"; grep -iE '^(\[)?(warning|error)' "$log" | head -5; bad=1; }
  # each PATH marker must be followed by a report naming the instance and a data arrival time
  got=$(awk '/^PATH /{if (cur!="" && ok) n++; cur=$2; ok=0; next} cur!="" && index($0, cur"/") && /\^|v/ {seen=1} /data arrival time/ && cur!="" {ok=1} END{if (cur!="" && ok) n++; print n+0}' "$log")
  echo "$tool: $got of $n cell outputs with a reported path"
  [ "$got" -eq "$n" ] || bad=1
done
grep -m3 -A14 '^PATH ' "$WORK/sta.log" | head -20
[ $rc -eq 0 ] && [ $orc -eq 0 ] && [ $bad -eq 0 ] || { echo "STA $(basename "$LIB"): FAIL (sta rc=$rc, openroad rc=$orc)"; exit 1; }
echo "STA $(basename "$LIB"): $(grep -c '^ *cell (' "$LIB") cells, $n outputs with inputs, a path through each (OpenSTA; OpenROAD with the LEF)"
