# Split the extraction of the adders block (flow/ils_adders, about.md:
# ports a_NAME b_NAME s_NAME cout_NAME for each NAME of adders::block:
# rca, cla and their lp twins rcalp, clalp) into one subckt per adder, each
# on its own supply, for the bench:
#   OUTDIR/adder_NAME.spice (adder_rca.spice, adder_cla.spice, ...)
#   .subckt adder_NAME a0 .. a7 b0 .. b7 s0 .. s7 cout vpwr vgnd
#
# Usage: tclsh scripts/adders/split.tcl EXTRACTED.spice TOP OUTDIR ?--rmin OHM?
#   --rmin: resistors under OHM are shorted (default 1; Inf shorts every
#   one: the same extraction without its R, the control of a measurement)
#
# The extraction is hierarchical (devices and C: the top holds cell
# instances and wiring capacitances) or flat (R and C,
# scripts/adders/extract.tcl with ILS_R: the top holds the devices, the
# resistors that cut each net into pieces, and the capacitances).  A net
# is the set of nodes the top's resistors join (without resistors, one
# node).  The adders share only the power nets, so each is a connected
# part of the top's netlist once the power nets are left out: the
# instances, devices and nets reached from the adder's own ports.  Power
# nets are those on an instance pin named VPWR or VPB (the adder's vpwr)
# or VGND or VNB (its vgnd), or on the body of a pfet (vpwr) or an nfet
# (vgnd).  Their resistors (the power grid, the wells) are shorted and
# counted: each adder has an ideal supply of its own, as without R.  The
# top's wiring capacitances go with the adder of their nets; one to a
# power net or the substrate goes to that adder's vpwr or vgnd; one
# between two adders (coupling across them) is kept in each, its far
# side at that adder's vgnd, and counted.  Instances or devices in no
# adder (the flow's tap, fill and decap cells) are left out and counted;
# any one with a signal pin, an adder port not found (a block without one
# of the adders, the lp ones too) or an instance in two adders is an error
# (one line, exit 1).
source [file join [file dirname [file normalize [info script]]] lib.tcl]

set rmin 1.0
if {[llength $argv] == 5 && [lindex $argv 3] eq "--rmin" && [string is double -strict [lindex $argv 4]] && [lindex $argv 4] >= 0} {
    set rmin [lindex $argv 4]; set argv [lrange $argv 0 2]
}
if {[llength $argv] != 3} { puts stderr "usage: tclsh scripts/adders/split.tcl EXTRACTED.spice TOP OUTDIR ?--rmin OHM?"; exit 2 }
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

# elements of the top: insts {name nodes cell} (a cell instance, or a kit
# device whose cell is its model), params name -> its W, L ...; caps and
# res {name a b value}
set insts {}; set caps {}; set res {}; set other {}; set params [dict create]
foreach line $toplines {
    set w [regexp -all -inline {\S+} $line]
    if {![llength $w] || [string match {\**} [lindex $w 0]]} continue
    switch -glob -- [string toupper [string index [lindex $w 0] 0]] {
        X {
            set pos [lmap x $w {expr {[string first = $x] < 0 ? $x : [continue]}}]
            set cell [lindex $pos end]
            if {![dict exists $subs $cell] && ![string match sky130_fd_pr__* $cell]} { fail "instance [lindex $w 0] of $cell: neither a subckt nor a kit device" }
            lappend insts [list [lindex $pos 0] [lrange $pos 1 end-1] $cell]
            dict set params [lindex $pos 0] [lsearch -all -inline $w *=*]
        }
        C { lappend caps [lrange $w 0 3] }
        R { lappend res [lrange $w 0 3] }
        default { lappend other $line }
    }
}
if {[llength $other]} { fail "[llength $other] top-level element(s) neither a cell, a device, a resistor nor a capacitance, first: [lindex $other 0]" }

# nets: the nodes the resistors join (union-find), named by a root node
set parent [dict create]
proc net_of {x} {
    global parent
    set r $x
    while {[dict exists $parent $r]} { set r [dict get $parent $r] }
    # path compression: the power nets have thousands of pieces
    while {$x ne $r} { set up [dict get $parent $x]; dict set parent $x $r; set x $up }
    return $r
}
foreach r $res {
    set a [net_of [lindex $r 1]]; set b [net_of [lindex $r 2]]
    if {$a ne $b} { dict set parent $b $a }
}
# Resistors under rmin ohm are shorted: the nodes they join get one name (a
# port's if one is a port).  The wire extraction's diffusion and licon
# pieces are 1 milliohm (extract.tcl), and with them ngspice's operating
# point does not converge (gmin and source stepping fail next to gmin
# 1e-15); 1 ohm on the largest net's C is well under a femtosecond.
set sparent [dict create]
proc short_of {x} {
    global sparent
    while {[dict exists $sparent $x]} { set x [dict get $sparent $x] }
    return $x
}
foreach r $res {
    if {[lindex $r 3] >= $rmin} continue
    set a [short_of [lindex $r 1]]; set b [short_of [lindex $r 2]]
    if {$a eq $b} continue
    if {$b in $topports} { lassign [list $b $a] a b }
    if {$b in $topports} continue
    dict set sparent $b $a
}
# an instance's pin names: a cell's ports, a device's d g s and its body
# (VPB of a pfet, VNB of an nfet)
proc pin_names {cell n} {
    global subs
    if {[dict exists $subs $cell]} { return [lindex [dict get $subs $cell] 0] }
    if {$n != 4} { fail "device of $cell with $n nodes, want d g s b" }
    return [list D G S [expr {[string match *pfet* $cell] ? "VPB" : "VNB"}]]
}

# power nets: those on an instance pin named VPWR/VPB (vpwr) or VGND/VNB (vgnd)
set power [dict create]
foreach i $insts {
    lassign $i name nodes cell
    set ports [pin_names $cell [llength $nodes]]
    if {[llength $ports] != [llength $nodes]} { fail "instance $name: [llength $nodes] nets for [llength $ports] ports of $cell" }
    foreach p $ports n $nodes {
        set kind [expr {$p in {VPWR VPB} ? "vpwr" : ($p in {VGND VNB} ? "vgnd" : "")}]
        if {$kind eq ""} continue
        set n [net_of $n]
        if {[dict exists $power $n] && [dict get $power $n] ne $kind} { fail "net $n is on both a supply and a ground pin" }
        dict set power $n $kind
    }
}
# the substrate node of Magic's extraction, if any, is ground
foreach n {VSUBS 0 gnd GND} { if {![dict exists $power [net_of $n]]} { dict set power [net_of $n] vgnd } }
# a node's power kind, or ""
proc power_of {x} {
    global power
    set n [net_of $x]
    expr {[dict exists $power $n] ? [dict get $power $n] : ""}
}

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
    lassign $i name nodes cell
    foreach n $nodes {
        if {[power_of $n] ne ""} continue
        dict lappend on [net_of $n] $name
    }
}
set byname [dict create]
foreach i $insts { dict set byname [lindex $i 0] $i }
# flood from the ports of adder NAME -> {instances nets}
proc flood {name} {
    global on byname
    set nets {}
    foreach p [dict keys [port_map $name]] {
        if {![dict exists $on [net_of $p]]} { fail "port $p of the $name adder is on no instance" }
        lappend nets [net_of $p]
    }
    set seen [dict create]; set inst [dict create]
    while {[llength $nets]} {
        set nets [lassign $nets n]
        if {[dict exists $seen $n]} continue
        dict set seen $n 1
        foreach iname [dict get $on $n] {
            if {[dict exists $inst $iname]} continue
            dict set inst $iname 1
            foreach m [lindex [dict get $byname $iname] 1] {
                if {[power_of $m] eq "" && ![dict exists $seen [net_of $m]]} { lappend nets [net_of $m] }
            }
        }
    }
    return [list [dict keys $inst] [dict keys $seen]]
}
# instance -> its adder
set owner [dict create]
foreach name $adders::block {
    lassign [flood $name] ${name}_i ${name}_n
    foreach i [set ${name}_i] {
        if {[dict exists $owner $i]} { fail "instance $i is in both the [dict get $owner $i] and the $name adder" }
        dict set owner $i $name
    }
}
set rest {}
foreach i $insts {
    set n [lindex $i 0]
    if {[dict exists $owner $n]} continue
    foreach p [pin_names [lindex $i 2] [llength [lindex $i 1]]] node [lindex $i 1] {
        if {[power_of $node] eq ""} { fail "instance $n ([lindex $i 2]) is in no adder but has signal net $node (pin $p)" }
    }
    lappend rest [lindex $i 2]
}
# the nodes of each net
set members [dict create]
foreach i $insts { foreach n [lindex $i 1] { dict set members [net_of $n] $n 1 } }
foreach e [concat $res $caps] { foreach n [lrange $e 1 2] { dict set members [net_of $n] $n 1 } }
foreach p $topports { dict set members [net_of $p] $p 1 }

# the cell subckts (everything but the top), once
set lib {}
dict for {n v} $subs {
    if {$n eq $top} continue
    lassign $v ports body
    lappend lib ".subckt $n [join $ports]" {*}$body ".ends"
}
set shorted 0
foreach r $res { if {[power_of [lindex $r 1]] ne ""} { incr shorted } }
set what [expr {[llength $res] ? "devices, parasitic C and R (the power nets' R shorted)" : "devices and parasitic C"}]
foreach name $adders::block {
    set insts_n [set ${name}_i]; set nets_n [set ${name}_n]
    set pm [port_map $name]
    set l [list "* adder_$name: the $name adder of the routed block $top, split from" \
        "* $src (scripts/adders/split.tcl): $what from the merged GDS" {*}$lib]
    lappend l ".subckt adder_$name [join [adders::ports]]"
    # node -> its name here: the bench's port name, else n_NODE
    set rn [dict create]
    foreach n $nets_n {
        foreach m [dict keys [dict get $members $n]] {
            set m0 [short_of $m]
            dict set rn $m [expr {[dict exists $pm $m0] ? [dict get $pm $m0] : "n_[regsub -all {[^A-Za-z0-9_]} $m0 _]"}]
        }
    }
    foreach iname $insts_n {
        lassign [dict get $byname $iname] - inodes cell
        set ports [pin_names $cell [llength $inodes]]
        set nodes [lmap p $ports n $inodes {
            set k [power_of $n]
            expr {$k ne "" ? ($p in {VPWR VPB} ? "vpwr" : ($p in {VGND VNB} || ![dict exists $subs $cell] ? $k : [fail "instance $iname pin $p on power net $n"])) : [dict get $rn $n]}
        }]
        lappend l [string trim "$iname [join $nodes] $cell [join [dict get $params $iname]]"]
    }
    set nres 0; set nshort 0
    foreach r $res {
        lassign $r rname a b v
        if {![dict exists $rn $a]} continue
        if {[dict get $rn $a] eq [dict get $rn $b]} { incr nshort; continue }
        lappend l "$rname [dict get $rn $a] [dict get $rn $b] $v"
        incr nres
    }
    # an extraction with R whose adder keeps none: its nets were not cut
    if {[llength $res] && $nres == 0 && $rmin < Inf} { fail "the extraction has R, the $name adder none over $rmin ohm" }
    set kept 0; set cross 0
    foreach c $caps {
        lassign $c cn a b v
        set ends {}; set mine 0; set foreign 0
        foreach x [list $a $b] {
            if {[dict exists $rn $x]} { lappend ends [dict get $rn $x]; incr mine
            } elseif {[power_of $x] ne ""} { lappend ends [power_of $x]
            } else { lappend ends vgnd; incr foreign }
        }
        if {$mine == 0 || [lindex $ends 0] eq [lindex $ends 1]} continue
        if {$foreign} { incr cross }
        lappend l "$cn [join $ends] $v"
        incr kept
    }
    lappend l ".ends"
    set f [open [file join $outdir adder_$name.spice] w]; puts $f [join $l \n]; close $f
    set count [dict create]
    foreach i $insts_n { dict incr count [regsub {^(ils_hd__|sky130_fd_pr__)} [lindex [dict get $byname $i] 2] {}] }
    puts "split $name: [llength $insts_n] instances ([join [lmap {k v} $count {string cat $v x $k}] {, }]), [llength $nets_n] nets, [expr {[llength $res] ? "$nres wiring R ($nshort under $rmin ohm shorted), " : ""}]$kept wiring C ($cross across to other adders)"
}
set count [dict create]
foreach c $rest { dict incr count [regsub {^(sky130_fd_sc_hd__|sky130_fd_pr__)} $c {}] }
puts "split: [llength $rest] instances in no adder, power pins only ([join [lmap {k v} $count {string cat $v x $k}] {, }])[expr {[llength $res] ? ", $shorted power-net R shorted" : ""}]"
