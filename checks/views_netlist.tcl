# tclsh checks/views_netlist.tcl LIB OUT.v ?CELL...?
# A small netlist using every cell of LIB (or the CELLs given): module
# views_top, one instance u<k> per cell, each input from its own port
# in_<k>_<pin>, each output to out_<k>_<pin>.  Prints "u<k> CELL OUT" per
# output of an instance (for the path checks), except for a cell with no
# input (a tie cell: no arc, no path; it is still instantiated and linked).
source [file join [file dirname [file dirname [file normalize [info script]]]] scripts liberty parse.tcl]
set want [lassign $argv lib out]
set cells [lib_cells [lib_parse_file $lib]]
set ports {}; set body {}; set k 0
dict for {cell b} $cells {
    if {[llength $want] && $cell ni $want} continue
    set conns {}
    set outpins {}; set nin 0
    foreach p [lib_groups $b pin] {
        set pn [lindex $p 2 0]
        set dir [lib_attr [lib_body $p] direction]
        if {$dir eq "input"} {
            lappend ports "input in_${k}_$pn"; lappend conns ".${pn}(in_${k}_$pn)"; incr nin
        } elseif {$dir eq "output"} {
            lappend ports "output out_${k}_$pn"; lappend conns ".${pn}(out_${k}_$pn)"; lappend outpins $pn
        }
    }
    lappend body "  $cell u$k ([join $conns {, }]);"
    if {$nin} { foreach pn $outpins { puts "u$k $cell $pn" } }
    incr k
}
set f [open $out w]
puts $f "module views_top ([join [lmap p $ports {lindex $p 1}] {, }]);"
foreach p $ports { puts $f "  [lindex $p 0] [lindex $p 1];" }
puts $f [join $body \n]
puts $f "endmodule"
close $f
