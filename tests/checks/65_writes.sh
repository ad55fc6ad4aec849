# Parallel workers write no common file; sourced by tests/run.sh (run/ok/
# bad, $BUILD $OUT $CELLS).  For each stage that runs workers at once, two
# of them run at once, each under tests/writes/trace.sh (strace: the files
# it and its children wrote), and tests/writes/disjoint.tcl fails where one
# path is in both lists.  Small inputs: two quick faults, two cells, two
# R+C extractions, two parts of a small abutment array, two block flows to
# ORFS synthesis and the quick sign-off checks of two routed blocks.  Each worker must also
# pass (a worker that failed did not do its work).
W=$BUILD/writes
rm -rf "$W"; mkdir -p "$W"
# writes_pair NAME [--shared GLOB]... -- CMD_A -- CMD_B: CMD_A and CMD_B (each
# one bash command line) at once, traced to W/NAME.a and W/NAME.b, each
# holding a job slot (scripts/slot.sh, outside the trace: run it with
# run_pool)
writes_pair() {
  local name=$1; shift
  local shared=() a b pa pb rca rcb
  while [ "$1" = --shared ]; do shared+=(--shared "$2"); shift 2; done
  [ "$1" = -- ] && [ "$3" = -- ] || { echo "FAIL writes_pair $name: usage"; return 2; }
  a=$2 b=$4
  scripts/slot.sh tests/writes/trace.sh "$W/$name.a" -- bash -c "$a" >"$W/$name.a.log" 2>&1 & pa=$!
  scripts/slot.sh tests/writes/trace.sh "$W/$name.b" -- bash -c "$b" >"$W/$name.b.log" 2>&1 & pb=$!
  wait $pa; rca=$?; wait $pb; rcb=$?
  [ $rca -eq 0 ] || { echo "FAIL $name: worker A failed (rc=$rca): $a"; tail -5 "$W/$name.a.log"; return 1; }
  [ $rcb -eq 0 ] || { echo "FAIL $name: worker B failed (rc=$rcb): $b"; tail -5 "$W/$name.b.log"; return 1; }
  tclsh tests/writes/disjoint.tcl "${shared[@]}" "$W/$name.a" "$W/$name.b"
}
writes_t0=$(date +%s)

# two faults (faults/run.sh: each in its own folder), one slot each, on a
# copy of their cells (the campaign's results stay as it left them)
WF=$W/faults; mkdir -p "$WF/mag" "$WF/netlist"
for c in ils_hd__inv_1 ils_hd__inv_4; do
  cp "$BUILD/mag/$c.mag" "$WF/mag/" && cp "$BUILD/netlist/$c.spice" "$WF/netlist/"
done
run_pool writes_faults writes_pair faults \
  -- "FAULT_JOBS=1 faults/run.sh '$WF' 2" \
  -- "FAULT_JOBS=1 faults/run.sh '$WF' 5"

# two per-cell DRC/LVS workers (checks/cell_drc_lvs.sh, as tests/run.sh
# deals them), on a copy of two cells
WC=$W/cells; mkdir -p "$WC/build/mag" "$WC/build/netlist" "$WC/out"
for c in ils_hd__inv_1 ils_hd__buf_1; do
  cp "$BUILD/mag/$c.mag" "$WC/build/mag/" && cp "$BUILD/netlist/$c.spice" "$WC/build/netlist/"
done
run_pool writes_cells writes_pair cells \
  -- "checks/cell_drc_lvs.sh '$WC/build' '$WC/out' ils_hd__inv_1 && [ \$(cat '$WC/out/drc_ils_hd__inv_1.rc')\$(cat '$WC/out/lvs_ils_hd__inv_1.rc') = 00 ]" \
  -- "checks/cell_drc_lvs.sh '$WC/build' '$WC/out' ils_hd__buf_1 && [ \$(cat '$WC/out/drc_ils_hd__buf_1.rc')\$(cat '$WC/out/lvs_ils_hd__buf_1.rc') = 00 ]"

# two corners of the independent bench of the Liberty (scripts/libcheck,
# as tests/checks/85_libcheck.sh deals them) into one work folder, one
# small cell each
run_pool writes_libcheck writes_pair libcheck \
  -- "tclsh scripts/libcheck/bench.tcl run --corner tt_025C_1v80 --lib lib/ils_hd__tt_025C_1v80.lib --netdir '$BUILD/rc' --work '$W/libcheck' --out '$W/libcheck/tt_025C_1v80.tsv' ils_hd__inv_1" \
  -- "tclsh scripts/libcheck/bench.tcl run --corner ss_100C_1v60 --lib lib/ils_hd__ss_100C_1v60.lib --netdir '$BUILD/rc' --work '$W/libcheck' --out '$W/libcheck/ss_100C_1v60.tsv' ils_hd__inv_1"

# two R+C extractions of different cells, ours and a kit cell each (as
# tests/checks/30_sim.sh runs them at once), into one build folder
WX=$W/extract; mkdir -p "$WX/mag" "$WX/netlist" "$WX/rc" "$WX/kit/mag" "$WX/kit/netlist" "$WX/kit/rc"
for c in ils_hd__inv_1 ils_hd__buf_1; do
  cp "$BUILD/mag/$c.mag" "$WX/mag/" && cp "$BUILD/netlist/$c.spice" "$WX/netlist/"
done
run_pool writes_extract_rc writes_pair extract_rc \
  -- "checks/extract_rc.sh '$WX' ils_hd__inv_1 && checks/extract_kit_rc.sh '$WX' sky130_fd_sc_hd__inv_1" \
  -- "checks/extract_rc.sh '$WX' ils_hd__buf_1 && checks/extract_kit_rc.sh '$WX' sky130_fd_sc_hd__buf_1"

# two bin/ilsynth builds of different cells into one build folder
run_pool writes_ilsynth writes_pair ilsynth \
  -- "bin/ilsynth build ils_hd__inv_1 --build '$W/ilsynth'" \
  -- "bin/ilsynth build ils_hd__buf_1 --build '$W/ilsynth'"

# the two KLayout parts of an abutment array (as tests/run.sh runs them),
# of a small array: two cells and a kit neighbour, dealt over two parts
WA=$W/array; mkdir -p "$WA/mag" "$WA/gds"
for c in ils_hd__inv_1 ils_hd__buf_1; do cp "$BUILD/mag/$c.mag" "$WA/mag/"; done
if ILS_SLOTS=$ILS_SLOTS ILS_SLOT_PRIO=$ILS_SLOT_PRIO ILS_ARRAY_PARTS=2 checks/array.sh "$WA" ils_hd__inv_1 ils_hd__buf_1 sky130_fd_sc_hd__inv_1 >"$W/array.log" 2>&1; then
  run_pool writes_klayout_array writes_pair klayout_array \
    -- "THREADS=1 checks/klayout_drc.sh '$WA/gds/ils_hd_array_p0.gds' ils_hd_array '$WA/gds/ils_hd_array_p0_klayout.lyrdb'" \
    -- "THREADS=1 checks/klayout_drc.sh '$WA/gds/ils_hd_array_p1.gds' ils_hd_array '$WA/gds/ils_hd_array_p1_klayout.lyrdb'"
else
  bad "writes_klayout_array: the small array could not be built: $(grep -m2 FAIL "$W/array.log" | tr '\n' ' ')"
fi

# two block flows (checks/block_flow.sh) at once, to ORFS synthesis (the
# CDL and the ORFS work folder written before it), into a scratch build
# with the library GDS; one core each
WB=$W/block; mkdir -p "$WB/gds"; cp "$BUILD/gds/ils_hd.gds" "$WB/gds/"
run_pool writes_block_flows writes_pair block_flows \
  -- "ILS_FLOW_TARGET=synth NUM_CORES=1 checks/block_flow.sh '$WB' ils_adder8" \
  -- "ILS_FLOW_TARGET=synth NUM_CORES=1 checks/block_flow.sh '$WB' ils_csth"

# the quick sign-off checks (checks/block_check.sh) of two blocks the
# block stage routed, at once
writes_checks="netlist lvs_cdl sta sim instances"
run_pool writes_block_checks writes_pair block_checks \
  -- "for k in $writes_checks; do checks/block_check.sh '$BUILD' \$k ils_adder8 || exit 1; done" \
  -- "for k in $writes_checks; do checks/block_check.sh '$BUILD' \$k ils_csth || exit 1; done"
echo "parallel writes: $(( $(date +%s) - writes_t0 )) s"
