# tclsh checks/views_states.tcl LIB REF OUT.tsv CELL...
# The Liberty's groups without `when` (LIB: every side state at the probe
# points, one state in full, scaled to the worst) against a reference
# characterised with every sensitising side state in full (REF:
# characterise.tcl --states full, the largest over the states at every
# point), entry by entry: cell_rise, cell_fall, rise_transition and
# fall_transition of every arc of CELL.  Writes OUT.tsv (cell entry arc
# worst_under worst_over at_under at_over: the largest relative shortfall
# of LIB under REF and excess over it, in %, and where) and prints one
# line per cell and entry type.  Judged by the list of figures not yet
# met (cells/targets.tcl, liberty_states): a shortfall past its bound is a
# row there, not a failure here.  Exit 1, with a line "FAIL views_states:
# ...", when it cannot judge: a file missing or unreadable, a cell absent
# from either, an arc of REF without its group in LIB, tables of other
# shapes, no entry at all.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts liberty parse.tcl]
proc die {msg} { puts "FAIL views_states: $msg"; exit 1 }
if {[llength $argv] < 4} { die "usage: views_states.tcl LIB REF OUT.tsv CELL..." }
set cells [lassign $argv libf reff outf]
foreach f [list $libf $reff] { if {![file readable $f]} { die "no Liberty $f" } }
if {[catch {set L [lib_cells [lib_parse_file $libf]]; set R [lib_cells [lib_parse_file $reff]]} msg]} { die "unreadable Liberty: $msg" }
# the groups without `when` of a cell body: dict "related->pin" -> tables
proc plain {body} {
    set out [dict create]
    foreach a [lib_cell_arcs $body] {
        if {[dict get $a when] ne ""} continue
        set k "[dict get $a related]->[dict get $a pin]"
        if {[dict exists $out $k]} { die "two groups without `when` for $k" }
        dict set out $k [dict get $a tables]
    }
    return $out
}
set rows {}; set n 0
foreach c $cells {
    foreach {x f} [list $L $libf $R $reff] { if {![dict exists $x $c]} { die "$c: not in $f" } }
    set la [plain [dict get $L $c]]; set ra [plain [dict get $R $c]]
    if {![dict size $ra]} { die "$c: no arc in $reff" }
    foreach k {cell_rise cell_fall rise_transition fall_transition} {
        set under 0.0; set over 0.0; set atu -; set ato -
        dict for {arc rt} $ra {
            if {![dict exists $la $arc]} { die "$c: arc $arc of $reff has no group without `when` in $libf" }
            set lt [dict get $la $arc]
            foreach t [list $lt $rt] { if {![dict exists $t $k]} { die "$c: arc $arc has no $k" } }
            set lv [dict get $lt $k values]; set rv [dict get $rt $k values]
            if {[llength $lv] != [llength $rv] || [llength [lindex $lv 0]] != [llength [lindex $rv 0]]} {
                die "$c: arc $arc $k: tables of other shapes"
            }
            set i 0
            foreach lr $lv rr $rv {
                set j 0
                foreach a $lr b $rr {
                    if {![string is double -strict $a] || ![string is double -strict $b]} { die "$c: arc $arc $k: not a number ($a, $b)" }
                    incr n
                    # relative to the reference, at least 5 ps (a delay near zero)
                    set e [expr {100.0 * ($a - $b) / max(abs($b), 0.005)}]
                    if {-$e > $under} { set under [expr {-$e}]; set atu "$arc slew $i load $j: [format %.4g $a] vs [format %.4g $b] ns" }
                    if {$e > $over} { set over $e; set ato "$arc slew $i load $j: [format %.4g $a] vs [format %.4g $b] ns" }
                    incr j
                }
                incr i
            }
        }
        lappend rows [list $c $k [dict size $ra] [format %.2f $under] [format %.2f $over] $atu $ato]
        puts [format "STATES %-20s %-16s %d arcs: under the reference by at most %.1f %% (%s), over by at most %.1f %% (%s)" \
            $c $k [dict size $ra] $under $atu $over $ato]
    }
}
if {!$n} { die "no entry compared" }
set f [open $outf.tmp w]
puts $f [join {cell entry arcs worst_under_pct worst_over_pct at_under at_over} \t]
foreach r $rows { puts $f [join $r \t] }
close $f
file rename -force $outf.tmp $outf
puts "STATES: [llength $cells] cells, $n entries against every state in full ($outf)"
