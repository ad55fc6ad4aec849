# Parallel workers write no common file (sourced by tests/run.sh: run/ok/bad,
# $BUILD $OUT).  Each simulation stage's parallel workers on small inputs,
# each under strace, as make test runs them (tests/writes/stages.sh): the
# sim, lowest-supply and hysteresis corners sharing one output folder
# (30_sim.sh), two corners of the characteriser sharing one work folder
# (mk/views.mk), two adders sessions sharing one output folder (55_adders.sh;
# after its extraction).  A path two workers wrote fails the check.
writes_t0=$(date +%s)
for stage in sim views adders; do
  # (its workers each hold a job slot: tests/writes/stages.sh)
  run_pool "writes_$stage" tests/writes/stages.sh "$stage" "$BUILD" "$BUILD/writes/$stage"
done
echo "parallel workers' writes: $(( $(date +%s) - writes_t0 )) s"
