# Views and simulation (specification S10.1); sourced by tests/run.sh (run/ok/bad,
# $BUILD $CELLS $OUT).  Each check's last line carries a number.

# behavioural Verilog: regenerate into $OUT, compare with the committed file
verilog_regen() {
  tclsh scripts/verilog.tcl "$BUILD" "$OUT/ils_hd.v" --liberty lib/ils_hd__tt_025C_1v80.lib --liberty lib/ils_hd__tt_025C_0v60.lib --tb "$OUT/ils_hd_tb.v" $CELLS || return 1
  if ! cmp -s lib/ils_hd.v "$OUT/ils_hd.v"; then
    diff lib/ils_hd.v "$OUT/ils_hd.v" | head -20
    echo "FAIL: lib/ils_hd.v differs from the regenerated one (make lib/ils_hd.v)"; return 1
  fi
  echo "lib/ils_hd.v equals the regenerated file: $(grep -c '^module' lib/ils_hd.v) modules"
}
# iverilog compiles it, with and without power pins, and the truth-table
# testbench (declared function, every state) passes
verilog_iverilog() {
  local d rc
  for d in "" "-DUSE_POWER_PINS"; do
    iverilog -g2012 -gspecify $d -o "$OUT/ils_hd_tb.vvp" lib/ils_hd.v "$OUT/ils_hd_tb.v" || return 1
    # (vvp's own status, not tee's)
    vvp -n "$OUT/ils_hd_tb.vvp" >"$OUT/ils_hd_tb.out" 2>&1
    rc=$?
    cat "$OUT/ils_hd_tb.out"
    [ $rc -eq 0 ] || { echo "FAIL: vvp rc $rc"; return 1; }
    grep -q ', 0 errors' "$OUT/ils_hd_tb.out" || return 1
  done
  grep 'truth table' "$OUT/ils_hd_tb.out"
}
verilog_yosys() {
  local n
  yosys -p "read_verilog lib/ils_hd.v; read_verilog -overwrite -specify -DUSE_POWER_PINS lib/ils_hd.v; hierarchy; stat" \
    >"$OUT/ils_hd_yosys.txt" 2>&1 || { tail -5 "$OUT/ils_hd_yosys.txt"; return 1; }
  if grep -qiE '^(ERROR|Warning)' "$OUT/ils_hd_yosys.txt"; then grep -iE '^(ERROR|Warning)' "$OUT/ils_hd_yosys.txt"; return 1; fi
  n=$(grep -c '^=== ' "$OUT/ils_hd_yosys.txt")
  echo "yosys read_verilog: $n modules, no warnings"
}
run verilog_regen verilog_regen
run verilog_iverilog verilog_iverilog
run verilog_yosys verilog_yosys

# Magic R+C extraction, ports in schematic order, one run a cell at once
# (each writes only its cell's files in BUILD/rc: tests/checks/65_writes.sh)
extract_t0=$(date +%s)
for c in $CELLS; do
  run_bg "extract_rc_$c" checks/extract_rc.sh "$BUILD" "$c"
done

# the nearest kit cells (and the kit's inv_1) extracted from their own
# layouts exactly as ours, into $BUILD/kit: the like-for-like reference
# (specification S1.2)
for k in $(printf '%s\n' $(tclsh scripts/cells_list.tcl kit) sky130_fd_sc_hd__inv_1 | sort -u); do
  run_bg "extract_kit_rc_$k" checks/extract_kit_rc.sh "$BUILD" "$k"
done
run_wait
echo "extraction (ours and the kit cells): $(( $(date +%s) - extract_t0 )) s"
# the stages that read BUILD/rc and BUILD/kit/rc alone may start
# (tests/run.sh, STAGE_NEEDS)
milestone rc

# ngspice, one session per corner: levels, arcs, delays, leakage (ours and
# the kit cells, extracted and from the kit netlist), the DC lowest supply
# (ours and the kit cells extracted, one session) and the Schmitt cells'
# hysteresis and noisy input, four corners: seven processes,
# each a check, one thread each, dealt over the cores (run_bg: at most
# CORES at once), the longest first; each runs ngspice in a working folder
# of its own (BUILD/sim/NAME.run, scripts/ngspice.tcl) and names its files
# in BUILD/sim by its corner (tests/checks/57_writes.sh: no file written
# by two)
# (the cells driven by logic levels alone; a cell with a bias pin, the
# current-summing gate, has its own bench at its stated supply and bias:
# 32_csth.sh)
SIM_CELLS=$(tclsh scripts/cells_list.tcl logic)
sim_t0=$(date +%s)
# (one thread each; with the whole .lib section in each deck, measured on
# 2 cores: sim tt and ss about 500 s each, the lowest supply 180 s, a
# hysteresis corner 25 s; the models cut to each deck's bins take a third
# of the time for sim tt and ss, 0.7x for the lowest supply)
for corner in tt ss; do
  run_bg "sim_$corner" tclsh scripts/sim/sim.tcl "$BUILD" "$corner" $SIM_CELLS
done
run_bg sim_vmin tclsh scripts/sim/vmin.tcl "$BUILD" $SIM_CELLS
SCHMITT=$(for c in $(tclsh scripts/cells_list.tcl schmitt); do case " $CELLS " in *" $c "*) echo "$c";; esac; done)
if [ -n "$SCHMITT" ]; then
  for corner in tt ss ff tt0v60; do
    run_bg "hysteresis_$corner" tclsh scripts/sim/hysteresis.tcl "$BUILD" "$corner" $SCHMITT
  done
fi
# the kit models cut to each deck's devices and bins (scripts/sim/models.tcl),
# which these benches and the characteriser read: the same numbers as the
# whole .lib section, at tt and ss
run_bg models_cut tclsh tests/ngspice/models_cut.tcl "$BUILD" "$BUILD/models_cut"
run_wait
echo "simulation, tt, ss, the lowest supply and the hysteresis corners, $CORES at a time: $(( $(date +%s) - sim_t0 )) s"
[ -n "$SCHMITT" ] && run hysteresis_report tclsh scripts/sim/hysteresis.tcl report "$BUILD" reports/hysteresis.md $SCHMITT
# the kit's inv_1 extracted and from its netlist agree at tt within 5 %
run sim_kit_inv1_agree tclsh scripts/sim/kit_agree.tcl "$BUILD/sim/tt.result" 5
run sim_report tclsh scripts/sim/report.tcl sim "$BUILD" reports $SIM_CELLS
