# The current-summing threshold gate (specification S12.2; sourced by tests/run.sh:
# run/ok/bad, $BUILD $OUT).  Every cell with a bias pin gets its own bench
# (scripts/sim/csth.tcl): every input state, post-extraction (R+C), at the
# operating points its declaration states (VDD, VGG, the output swing, the
# summing line's levels, the static current), beside the standby leakage of
# ils_hd__maj3_1 and the kit's maj3_1 extracted, at the same supply.  The
# extractions come from 30_sim.sh (BUILD/rc, BUILD/kit/rc).
csth_t0=$(date +%s)
for c in $(tclsh scripts/cells_list.tcl bias); do
  run "csth_$c" tclsh scripts/sim/csth.tcl "$BUILD" "reports/csth_$c.md" "$c"
done
echo "current-summing bench: $(( $(date +%s) - csth_t0 )) s"
