# Synthesis with ils_hd, sourced by tests/run.sh (run/ok/bad,
# $BUILD $OUT).  scripts/synthesis.tcl maps tests/cases/synthesis/*.v with
# Yosys and ABC to the kit alone and to the kit plus ils_hd at every corner
# of lib/, and writes reports/synthesis.md.  It fails on any tool error, on
# a mapping that differs from its RTL in any input state (Icarus, every
# state), on a Liberty area that is not ABC's, and when its control (a copy
# of a mapping with one of our cells' outputs inverted) is not caught.
# Its tool-free procs (corner pairing, Liberty and netlist parsing, the
# testbench and the damaged copy) are checked first.
synthesis_procs() {
  tclsh <<'TCL'
source scripts/synthesis_lib.tcl
puts "synthesis procs: [synth_selftest] cases pass"
TCL
}
run synthesis_procs synthesis_procs
# (its Yosys and Icarus runs each hold a job slot)
run_pool synthesis tclsh scripts/synthesis.tcl --out "$BUILD/synthesis"
# its control, on a copy: a mapping with one of our cells' outputs inverted
# must differ from its RTL (tests/synthesis_control.tcl)
run synthesis_control tclsh tests/synthesis_control.tcl "$BUILD/synthesis" "$BUILD/synthesis_control"
