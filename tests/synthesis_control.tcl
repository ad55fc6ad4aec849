# DELIBERATE TEST BUG: this file makes a damaged copy of a netlist that
# scripts/synthesis.tcl mapped (one of our cells' outputs inverted) and
# shows that the equivalence simulation that synthesis.tcl runs sees it.
#   tclsh tests/synthesis_control.tcl SYNTHDIR OUTDIR
# SYNTHDIR: scripts/synthesis.tcl's output (BUILD/synthesis: CORNER/VARIANT.v,
# variants named DESIGN__CORNER__LIBSET__SCRIPT).  The first mapping (in
# sorted order) that holds an ils_hd cell is taken; the first instance of
# that cell is replaced by a wrapper that inverts its first output.  The
# undamaged mapping and the damaged copy are simulated against the design's
# RTL (tests/cases/synthesis/DESIGN.v) over every input state with the
# testbench synthesis.tcl writes (synth_testbench): the undamaged one must
# show 0 errors and the damaged one at least 1.  Prints one line; exit 1
# otherwise (also when no mapping holds an ils_hd cell, or a tool fails).
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts sim common.tcl]
source [file join $root scripts synthesis_lib.tcl]
proc fail {m} { puts "synthesis control: FAIL ($m)"; exit 1 }

# the damage: module renamed NEWNAME, the first instance of CELL replaced
# by a wrapper that inverts the cell's output OUT; the wrapper module is
# returned with it (PORTS: the cell's {inputs outputs}).  -> Verilog text
proc synth_damage {text newname cell inputs outputs out} {
    if {![regsub {module\s+\\?[A-Za-z0-9_$]+\s*\(} $text "module $newname\(" text]} { error "no module header to rename" }
    set wrap damaged__$cell
    if {![regsub -line "^(\\s*)${cell}(\\s)" $text "\\1$wrap\\2" text]} { error "no instance of $cell to damage" }
    set ports [concat $inputs $outputs]
    set w "module $wrap\([join $ports {, }]);\n"
    foreach p $inputs { append w "    input $p;\n" }
    foreach p $outputs { append w "    output $p;\n" }
    append w "    wire good_$out;\n"
    set conn [lmap p $ports {expr {$p eq $out ? ".$p\(good_$p\)" : ".$p\($p\)"}}]
    append w "    $cell u_good ([join $conn {, }]);\n    assign $out = !good_$out;\nendmodule\n"
    return "$text\n$w"
}

if {[llength $argv] != 2} { puts stderr "usage: tclsh tests/synthesis_control.tcl SYNTHDIR OUTDIR"; exit 2 }
lassign $argv synthdir outdir
# the damage's own check, without tools
set net "module m(a, b, y);\n  input a;\n  ils_hd__maj3_1 _1_ (\n    .A(a),\n  );\nendmodule\n"
set d [synth_damage $net m_bad ils_hd__maj3_1 {A B C} X X]
if {![string match "*module m_bad(*damaged__ils_hd__maj3_1 _1_ (*assign X = !good_X;*" $d]} { fail "the damage itself: $d" }

ils_load_manifest
set pick ""
foreach f [lsort [glob -nocomplain -directory $synthdir */*__ils__*.v]] {
    set cells [synth_netlist_cells [ils_read $f]]
    set ours [lsearch -all -inline -glob $cells ils_hd__*]
    if {[llength $ours]} { set pick [list $f [lindex $ours 0]]; break }
}
if {$pick eq ""} { fail "no mapping under $synthdir holds an ils_hd cell" }
lassign $pick f cell
set v [file rootname [file tail $f]]
set design [lindex [split [string map {__ \x01} $v] \x01] 0]
set rtl [file join $root tests cases synthesis $design.v]
if {![file readable $rtl]} { fail "no RTL $rtl for $v" }
set fn [cell_function $cell]
set o [lindex [function_outputs $fn] 0]
file mkdir $outdir
set text [ils_read $f]
ils_write [file join $outdir ${v}__damaged.v] [synth_damage $text ${v}__damaged $cell [dict get $fn inputs] [function_outputs $fn] $o]
if {[catch {synth_testbench $design [synth_netlist_ports $text] [list $v ${v}__damaged]} tb]} { fail $tb }
ils_write [file join $outdir tb.v] $tb
set pdk [ils_pdk]
set kitv [file join $pdk sky130A libs.ref sky130_fd_sc_hd verilog]
set files [list [file join $kitv primitives.v] [file join $kitv sky130_fd_sc_hd.v] [file join $root lib ils_hd.v] $rtl $f \
    [file join $outdir ${v}__damaged.v] [file join $outdir tb.v]]
if {[catch {exec iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o [file join $outdir sim.vvp] -s tb_$design {*}$files 2>@1} msg]} {
    fail "iverilog: [lindex [split $msg \n] 0]"
}
if {[catch {exec vvp -n [file join $outdir sim.vvp] 2>@1} log]} { fail "vvp: [lindex [split $log \n] 0]" }
set res [dict create]
foreach {- m n e} [regexp -all -line -inline {^SIM (\S+) ([0-9]+) vectors ([0-9]+) errors$} $log] { dict set res $m [list $n $e] }
foreach m [list $v ${v}__damaged] { if {![dict exists $res $m]} { fail "$m not simulated" } }
lassign [dict get $res $v] n0 e0
lassign [dict get $res ${v}__damaged] n1 e1
if {$e0 != 0} { fail "the undamaged $v differs from its RTL in $e0 of $n0 states" }
if {$e1 == 0} { fail "$v with its first $cell's $o inverted: 0 of $n1 states differ, the simulation cannot see a wrong cell" }
puts "synthesis control: $v with its first $cell's $o inverted: $e1 of $n1 input states differ from the RTL (the undamaged mapping: 0)"
