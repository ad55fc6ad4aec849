# decks.tcl BUILD: every ngspice deck the project's benches left in BUILD
# asks for one thread: each .control block of a deck sets num_threads=1
# (scripts/ngspice.tcl, ngspice_control) before its first analysis.
# Every deck writer make test runs is named here with the decks it leaves;
# fails (exit 1) on a deck without the line, on a writer that left no
# deck, and on no deck at all.
#   tclsh tests/ngspice/decks.tcl --decks DECK...: the same check on the
#   named decks alone (a planted copy)
set writers {
    sim_tt        {sim/tt.*.spice}
    sim_ss        {sim/ss.*.spice}
    vmin          {sim/vmin.spice}
    hysteresis    {sim/hyst_*_dc.spice sim/hyst_*_tran.spice}
    csth          {sim/csth_*.work/*.sp}
    characteriser {views/work/*/session.spice}
    validation    {views/kit/*/session.spice}
    adders_stack  {adders/sim/stack_tt.spice}
    adders_bench  {adders/sim/bench_*.spice adders/sim_wire/bench_*.spice}
    adders_dc     {adders/sim/dc_tt.spice}
    kitnet        {kitnet/tt.spice kitnet/ss.spice kitnet/tt_x.spice kitnet/ss_x.spice}
    kitnet_vmin   {kitnet/vmin/vmin.spice}
    libcheck      {libcheck/work/*/session.cir}
    models_cut    {models_cut/*.spice}
}
# the analyses a .control block may run
set analyses {op dc tran ac noise tf sens pz disto}

# problems of one deck: {} when every .control block sets num_threads=1
# before its first analysis
proc deck_problems {path} {
    set f [open $path]; set text [read $f]; close $f
    set blocks 0; set in 0; set set 0; set probs {}; set n 0
    foreach line [split $text \n] {
        incr n
        set l [string tolower [string trim $line]]
        if {$l eq ".control"} { incr blocks; set in 1; set set 0; continue }
        if {!$in} continue
        if {$l eq ".endc"} {
            if {!$set} { lappend probs "a .control block (ending line $n) without set num_threads=1" }
            set in 0; continue
        }
        if {[regexp {^set\s+num_threads\s*=\s*1$} $l]} { set set 1; continue }
        if {!$set && [regexp {^(\S+)} $l -> w] && $w in $::analyses} {
            lappend probs "line $n: $w before set num_threads=1"; set set 1
        }
    }
    if {$in} { lappend probs "a .control block without .endc" }
    if {!$blocks} { lappend probs "no .control block" }
    return $probs
}

set bad 0; set n 0
if {[lindex $argv 0] eq "--decks"} {
    set decks [lrange $argv 1 end]
    if {![llength $decks]} { puts "FAIL decks: no deck named"; exit 1 }
    foreach d $decks {
        incr n
        if {![file readable $d]} { puts "FAIL decks: $d unreadable"; incr bad; continue }
        foreach p [deck_problems $d] { puts "FAIL decks: $d: $p"; incr bad }
    }
} else {
    if {[llength $argv] != 1} { puts stderr "usage: tclsh tests/ngspice/decks.tcl BUILD | --decks DECK..."; exit 2 }
    set build [lindex $argv 0]
    set summary {}
    dict for {w globs} $writers {
        set decks {}
        foreach g $globs { lappend decks {*}[lsort [glob -nocomplain -types f [file join $build $g]]] }
        if {![llength $decks]} { puts "FAIL decks: $w left no deck in $build ($globs)"; incr bad; continue }
        foreach d $decks {
            incr n
            foreach p [deck_problems $d] { puts "FAIL decks: $w: $d: $p"; incr bad }
        }
        lappend summary "$w [llength $decks]"
    }
    if {!$n} { puts "FAIL decks: no deck at all in $build"; exit 1 }
    if {!$bad} { puts "decks per writer: [join $summary {, }]" }
}
if {$bad} { puts "FAIL decks: $bad problems in $n decks"; exit 1 }
puts "DECKS: $n ngspice decks, each .control block sets num_threads=1 before its first analysis"
