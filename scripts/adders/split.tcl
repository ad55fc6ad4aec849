# Split the hierarchical extraction of the adders block (flow/ils_adders,
# about.md: ports a_rca b_rca s_rca cout_rca, a_cla b_cla s_cla cout_cla)
# into one subckt per adder, each on its own supply, for the bench:
#   OUTDIR/adder_rca.spice, OUTDIR/adder_cla.spice
#   .subckt adder_NAME a0 .. a7 b0 .. b7 s0 .. s7 cout vpwr vgnd
#
# Usage: tclsh scripts/adders/split.tcl EXTRACTED.spice TOP OUTDIR
#
# The two adders share only the power nets, so each is a connected part of
# the top's netlist once the power nets are left out: the instances and
# nets reached from the adder's own ports.  Every instance pin named VPWR or
# VPB goes to the adder's vpwr, VGND or VNB to its vgnd.  The top's wiring
# capacitances go with the adder of their nets; one to a power net or the
# substrate goes to that adder's vpwr or vgnd; one between the two adders
# (coupling across them) is kept in each, its far side at that adder's
# vgnd, and counted.  Instances in neither adder (the flow's tap, fill and
# decap cells) are left out and counted; any one with a signal pin, or an
# adder port not found, is an error (one line, exit 1).
source [file join [file dirname [file normalize [info script]]] lib.tcl]

if {[llength $argv] != 3} { puts stderr "usage: tclsh scripts/adders/split.tcl EXTRACTED.spice TOP OUTDIR"; exit 2 }
lassign $argv src top outdir
proc fail {msg} { puts "FAIL split: $msg"; exit 1 }
if {![file exists $src]} { fail "no $src" }
set text [ils_read $src]
regsub -all {\n\+} $text { } text

# subckts: name -> {ports body-lines}
set subs [dict create]; set cur ""
foreach line [split $text \n] {
    if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s*(.*)$} $line -> n rest]} {
        set cur $n
        dict set subs $n [list [lmap w $rest {expr {[string first = $w] < 0 ? $w : [continue]}}] {}]
        continue
    }
    if {[regexp -nocase {^\s*\.ends} $line]} { set cur ""; continue }
    if {$cur ne ""} { dict set subs $cur [list [lindex [dict get $subs $cur] 0] [concat [lindex [dict get $subs $cur] 1] [list $line]]] }
}
if {![dict exists $subs $top]} { fail "no subckt $top in $src" }
lassign [dict get $subs $top] topports toplines

# instances of the top: {name nets cell}; caps {name a b value}
set insts {}; set caps {}; set other {}
foreach line $toplines {
    set w [regexp -all -inline {\S+} $line]
    if {![llength $w] || [string match {\**} [lindex $w 0]]} continue
    switch -glob -- [string toupper [string index [lindex $w 0] 0]] {
        X {
            set params [lsearch -all -inline $w *=*]
            set pos [lmap x $w {expr {[string first = $x] < 0 ? $x : [continue]}}]
            set cell [lindex $pos end]
            if {![dict exists $subs $cell]} { fail "instance [lindex $w 0] of $cell: no such subckt (a device at the top level?)" }
            lappend insts [list [lindex $pos 0] [lrange $pos 1 end-1] $cell]
        }
        C { lappend caps [lrange $w 0 3] }
        default { lappend other $line }
    }
}
if {[llength $other]} { fail "[llength $other] top-level element(s) neither a cell nor a capacitance, first: [lindex $other 0]" }

# power nets: those on an instance pin named VPWR/VPB (vpwr) or VGND/VNB (vgnd)
set power [dict create]
foreach i $insts {
    lassign $i name nets cell
    set ports [lindex [dict get $subs $cell] 0]
    if {[llength $ports] != [llength $nets]} { fail "instance $name: [llength $nets] nets for [llength $ports] ports of $cell" }
    foreach p $ports n $nets {
        set kind [expr {$p in {VPWR VPB} ? "vpwr" : ($p in {VGND VNB} ? "vgnd" : "")}]
        if {$kind eq ""} continue
        if {[dict exists $power $n] && [dict get $power $n] ne $kind} { fail "net $n is on both a supply and a ground pin" }
        dict set power $n $kind
    }
}
# the substrate node of Magic's extraction, if any, is ground
foreach n {VSUBS 0 gnd GND} { if {![dict exists $power $n]} { dict set power $n vgnd } }

# adder ports: about.md's names -> the bench's
proc port_map {name} {
    set m [dict create]
    for {set i 0} {$i < $adders::bits} {incr i} {
        foreach x {a b s} { dict set m "${x}_${name}\[$i\]" $x$i }
    }
    dict set m cout_$name cout
    return $m
}
# net -> instances (signal pins only)
set on [dict create]
foreach i $insts {
    lassign $i name nets cell
    foreach p [lindex [dict get $subs $cell] 0] n $nets {
        if {[dict exists $power $n]} continue
        dict lappend on $n $name
    }
}
set byname [dict create]
foreach i $insts { dict set byname [lindex $i 0] $i }
# flood from the ports of adder NAME -> {instances nets}
proc flood {name} {
    global on byname subs power
    set nets [dict keys [port_map $name]]
    foreach n $nets { if {![dict exists $on $n]} { fail "port $n of the $name adder is on no instance" } }
    set seen [dict create]; set inst [dict create]
    while {[llength $nets]} {
        set nets [lassign $nets n]
        if {[dict exists $seen $n]} continue
        dict set seen $n 1
        foreach iname [dict get $on $n] {
            if {[dict exists $inst $iname]} continue
            dict set inst $iname 1
            lassign [dict get $byname $iname] - inets cell
            foreach m $inets { if {![dict exists $power $m] && ![dict exists $seen $m]} { lappend nets $m } }
        }
    }
    return [list [dict keys $inst] [dict keys $seen]]
}
lassign [flood rca] rca_i rca_n
lassign [flood cla] cla_i cla_n
foreach i $rca_i { if {$i in $cla_i} { fail "instance $i is in both adders" } }
set rest {}
foreach i $insts {
    set n [lindex $i 0]
    if {$n in $rca_i || $n in $cla_i} continue
    foreach p [lindex [dict get $subs [lindex $i 2]] 0] net [lindex $i 1] {
        if {![dict exists $power $net]} { fail "instance $n ([lindex $i 2]) is in neither adder but has signal net $net (pin $p)" }
    }
    lappend rest [lindex $i 2]
}

# the cell subckts (everything but the top), once
set lib {}
dict for {n v} $subs {
    if {$n eq $top} continue
    lassign $v ports body
    lappend lib ".subckt $n [join $ports]" {*}$body ".ends"
}
foreach name {rca cla} {
    set insts_n [set ${name}_i]; set nets_n [set ${name}_n]
    set pm [port_map $name]
    set l [list "* adder_$name: the $name adder of the routed block $top, split from" \
        "* $src (scripts/adders/split.tcl): devices and parasitic C from the merged GDS" {*}$lib]
    lappend l ".subckt adder_$name [join [adders::ports]]"
    set rn [dict create]
    foreach n $nets_n {
        dict set rn $n [expr {[dict exists $pm $n] ? [dict get $pm $n] : "n_[regsub -all {[^A-Za-z0-9_]} $n _]"}]
    }
    foreach iname $insts_n {
        lassign [dict get $byname $iname] - inets cell
        set ports [lindex [dict get $subs $cell] 0]
        set nodes [lmap p $ports n $inets {expr {[dict exists $power $n] ? ($p in {VPWR VPB} ? "vpwr" : ($p in {VGND VNB} ? "vgnd" : [fail "instance $iname pin $p on power net $n"])) : [dict get $rn $n]}}]
        lappend l "$iname [join $nodes] $cell"
    }
    set kept 0; set cross 0; set ctot 0.0
    foreach c $caps {
        lassign $c cn a b v
        set ends {}; set mine 0; set foreign 0
        foreach x [list $a $b] {
            if {[dict exists $rn $x]} { lappend ends [dict get $rn $x]; incr mine
            } elseif {[dict exists $power $x]} { lappend ends [dict get $power $x]
            } else { lappend ends vgnd; incr foreign }
        }
        if {$mine == 0} continue
        if {$foreign} { incr cross }
        lappend l "$cn [join $ends] $v"
        incr kept
    }
    lappend l ".ends"
    set f [open [file join $outdir adder_$name.spice] w]; puts $f [join $l \n]; close $f
    set cells [lmap i $insts_n {lindex [dict get $byname $i] 2}]
    set count [dict create]
    foreach c $cells { dict incr count [regsub {^ils_hd__} $c {}] }
    puts "split $name: [llength $insts_n] instances ([join [lmap {k v} $count {string cat $v x $k}] {, }]), [llength $nets_n] nets, $kept wiring C ($cross across to the other adder)"
}
set count [dict create]
foreach c $rest { dict incr count [regsub {^sky130_fd_sc_hd__} $c {}] }
puts "split: [llength $rest] instances in neither adder, power pins only ([join [lmap {k v} $count {string cat $v x $k}] {, }])"
