# The adders' static levels over the supply (specification S13): every adder of
# BUILD/adders/net at one corner, every state of the vector sequence, the
# supply swept from the corner's top down to 25 mV in 25 mV steps, in one
# ngspice session (as scripts/sim/vmin.tcl does for the cells).
#
# Usage: tclsh scripts/adders/dcsweep.tcl BUILD CORNER ?--net DIR? ?--out DIR? ?--adders A,...? ?--top MV? ?--vectors short|full?
#   Writes OUT/dc_CORNER.result (a Tcl dict: top, adder NAME {MV {pass 0|1
#   wrong {...}}}, lowest NAME MV) and prints one line per adder; OUT
#   defaults to BUILD/adders/sim, --top to the corner's nominal supply;
#   --vectors short: the states of the sequence's short part (make test),
#   full (default): every state.
#
# Each adder and its output loads (one kit inv_1 an output) sit on one
# swept supply node; each input is a VCVS from that node whose gain (0 or
# 1) `alter` sets per state, so an input at 1 follows the supply.  A supply
# passes for an adder when, in every state, every output is within 10 % of
# the rail A + B wants: the DC part of correctness (no window can make up
# for a wrong static level); the transient bench (bench.tcl) judges the
# rest at chosen supplies.  Fails (exit 1) on ngspice errors or missing data.
source [file join [file dirname [file normalize [info script]]] lib.tcl]

proc usage {} { puts stderr "usage: tclsh scripts/adders/dcsweep.tcl BUILD CORNER ?--net DIR? ?--out DIR? ?--adders A,...? ?--top MV? ?--vectors short|full?"; exit 2 }
if {[llength $argv] < 2} usage
set argv [lassign $argv build corner]
if {![dict exists $adders::corners $corner]} usage
set build [file normalize $build]
set net [file join $build adders net]; set out [file join $build adders sim]; set only {}; set vectors full
set top [expr {round([dict get $adders::corners $corner vnom] * 1000)}]
foreach {k v} $argv {
    switch -- $k {
        --net { set net [file normalize $v] }
        --out { set out [file normalize $v] }
        --adders { set only [split $v ,] }
        --top { if {![string is integer -strict $v] || $v % 25 || $v < 50 || $v > 1800} usage; set top $v }
        --vectors { if {$v ni {short full}} usage; set vectors $v }
        default usage
    }
}
file mkdir $out
set temp [dict get $adders::corners $corner temp]
set names {}
foreach n $adders::names {
    if {[llength $only] && $n ni $only} continue
    if {[file exists [file join $net adder_$n.spice]]} { lappend names $n } elseif {$n in $only} { puts "FAIL dcsweep: no adder_$n in $net"; exit 1 }
}
if {![llength $names]} { puts "FAIL dcsweep: no adder in $net"; exit 1 }
set composed [file exists [file join $net composed]]
set states {}
set seq [expr {$vectors eq "short" ? [lrange $adders::sequence 0 $adders::short_end] : $adders::sequence}]
foreach s $seq { set st [lrange $s 0 1]; if {$st ni $states} { lappend states $st } }

set pdk [ils_pdk]
set d [list "* adders DC levels over the supply, $corner $temp C (scripts/adders/dcsweep.tcl)" \
    ".lib $pdk/sky130A/libs.tech/combined/sky130.lib.spice $corner" \
    ".option gmin=1e-15 abstol=1e-15 noinit" ".temp $temp" \
    [ils_subckt_text [ils_kit_spice] sky130_fd_sc_hd__inv_1] "vsup sup 0 [expr {$top / 1000.0}]"]
foreach n $names { lappend d ".include [file join $net adder_$n.spice]" }
foreach x {a b} { for {set i 0} {$i < $adders::bits} {incr i} { lappend d "e$x$i $x$i 0 sup 0 0" } }
set vecs {}
foreach n $names {
    set nodes {}
    foreach p [adders::ports] {
        switch -- $p { vpwr { lappend nodes sup } vgnd { lappend nodes 0 } default { lappend nodes [expr {[string match {[ab]*} $p] ? $p : "${n}_$p"}] } }
    }
    lappend d "x$n [join $nodes] adder_$n"
    foreach o [adders::outputs] {
        lappend d "xl_${n}_$o ${n}_$o 0 0 sup sup ${n}_l$o sky130_fd_sc_hd__inv_1"
        lappend vecs "v(${n}_$o)"
    }
}
set ctl [list {*}[ngspice_control] "set wr_singlescale" "set wr_vecnames"]
set k 0
foreach st $states {
    lassign $st a b
    foreach x {a b} val [list $a $b] {
        for {set i 0} {$i < $adders::bits} {incr i} { lappend ctl "alter e$x$i gain = [expr {($val >> $i) & 1}]" }
    }
    set data [file join $out dc_${corner}_$k.data]
    file delete -force $data
    lappend ctl "dc vsup [expr {$top / 1000.0}] 0.025 -0.025" "wrdata $data [join $vecs]"
    incr k
}
lappend d ".control" {*}$ctl "echo BENCH DONE" ".endc" ".end"
set deck [file join $out dc_$corner.spice]
set f [open $deck w]; puts $f [join $d \n]; close $f
set log [file join $out dc_$corner.log]
lassign [adders::run_ngspice $deck $log] secs text fails
if {[llength $fails]} { foreach m [lrange $fails 0 5] { puts "FAIL dcsweep: $m" }; exit 1 }

set grid {}
for {set mv $top} {$mv >= 25} {incr mv -25} { lappend grid $mv }
set res [dict create corner $corner temp $temp top $top composed $composed states $states seconds $secs vectors $vectors]
set pass [dict create]
set k 0
foreach st $states {
    lassign $st a b
    set want [adders::sum_bits $a $b]
    set data [file join $out dc_${corner}_$k.data]
    if {![file exists $data]} { puts "FAIL dcsweep: no $data"; exit 1 }
    lassign [adders::read_data $data] cols rows
    set byv [dict create]
    foreach r $rows { dict set byv [expr {round([lindex $r 0] * 1000)}] $r }
    foreach mv $grid {
        if {![dict exists $byv $mv]} { puts "FAIL dcsweep: no point at $mv mV in $data"; exit 1 }
        set r [dict get $byv $mv]
        set v [expr {$mv / 1000.0}]
        foreach n $names {
            if {![dict exists $pass $n $mv]} { dict set pass $n $mv [dict create pass 1 wrong {}] }
            foreach o [adders::outputs] {
                set y [lindex $r [lsearch $cols "v(${n}_$o)"]]
                if {!([dict get $want $o] ? $y >= 0.9 * $v : $y <= 0.1 * $v)} {
                    dict set pass $n $mv pass 0
                    dict set pass $n $mv wrong [concat [dict get $pass $n $mv wrong] [list "[adders::bin $a] + [adders::bin $b]: $o [format %.3f $y] V"]]
                }
            }
        }
    }
    incr k
}
set summary {}
foreach n $names {
    set low ""
    foreach mv $grid { if {[dict get $pass $n $mv pass]} { set low $mv } else break }
    dict set res adder $n [dict get $pass $n]
    dict set res lowest $n $low
    set below [expr {$low eq "" ? $top : $low - 25}]
    set why [expr {$below >= 25 && [dict exists $pass $n $below] ? [lindex [dict get $pass $n $below wrong] 0] : ""}]
    puts "dc $corner $n: levels right from $top mV down to [expr {$low eq "" ? "none" : "$low mV"}]; at $below mV: $why"
    lappend summary "$n [expr {$low eq "" ? "-" : $low}]"
}
set f [open [file join $out dc_$corner.result] w]; puts $f $res; close $f
set bad 0
foreach n $names { if {![dict get $pass $n $top pass]} { puts "FAIL dcsweep: $n has a wrong level at the top supply $top mV: [join [dict get $pass $n $top wrong] {; }]"; set bad 1 } }
puts [format "ADDERS DC %s: %d states, %d supplies, lowest with right levels (mV): %s; %d points by gmin stepping; ngspice %.1f s" $corner [llength $states] [llength $grid] [join $summary {, }] [regexp -all -nocase {dynamic gmin stepping failed} $text] $secs]
exit $bad
