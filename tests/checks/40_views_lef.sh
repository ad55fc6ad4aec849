# LEF view (issue 4), sourced by tests/run.sh: the committed lib/ils_hd.lef
# equals the one regenerated from the layouts, agrees with Magic's own
# `lef write` on every pin, and reads in OpenROAD after the kit techlef
# without a warning.
run lef_regen bash -c "tclsh scripts/lef.tcl '$OUT/ils_hd.lef' '$BUILD/mag' $CELLS >/dev/null &&
  if diff -q lib/ils_hd.lef '$OUT/ils_hd.lef' >/dev/null; then echo 'LEF: lib/ils_hd.lef equals the regenerated file'; else
  diff lib/ils_hd.lef '$OUT/ils_hd.lef' | head -5; echo 'LEF: FAIL lib/ils_hd.lef differs from the regenerated file'; exit 1; fi"
run lef_vs_magic checks/views_lef.sh "$BUILD" lib/ils_hd.lef $CELLS
run lef_openroad checks/views_openroad.sh lib/ils_hd.lef $CELLS
