# The adders of the bench as subckts of one interface (scripts/adders/lib.tcl):
#   .subckt adder_NAME a0 .. a7 b0 .. b7 s0 .. s7 cout vpwr vgnd
# written into OUT/adder_NAME.spice (OUT defaults to BUILD/adders/net).
#
# Usage: tclsh scripts/adders/netlists.tcl BUILD ?--out DIR? ?--block DIR?
#   kit   eight sky130_fd_sc_hd__fa_1 from the kit's SPICE netlist in a
#         chain, CIN of bit 0 at VGND (the reference of specification S13.1)
#   kitx  the same chain, each fa_1 extracted from the kit's own layout
#         (devices and C) exactly as ours are (BUILD/adders/cells,
#         scripts/adders/extract.sh)
#   rca, cla, rcalp, clalp  with --block DIR: the routed adders (adders::block:
#         the two adders and their lp twins) split out of the block's
#         extraction (DIR/adder_NAME.spice written by
#         scripts/adders/split.tcl), each one needed: a block dir without
#         one of them fails; without --block, rca only, composed from
#         eight ils_hd__fa_1 extracted (devices and C, BUILD/adders/cells,
#         scripts/adders/extract.sh): the development stand-in, said so in
#         its header and in every result.
# Prints one line per adder; exit 1 on a missing input.
source [file join [file dirname [file normalize [info script]]] lib.tcl]

proc usage {} { puts stderr "usage: tclsh scripts/adders/netlists.tcl BUILD ?--out DIR? ?--block DIR?"; exit 2 }
if {[llength $argv] < 1} usage
set argv [lassign $argv build]
set build [file normalize $build]
set out [file join $build adders net]; set block ""
foreach {k v} $argv {
    switch -- $k { --out { set out [file normalize $v] } --block { set block [file normalize $v] } default usage }
}
file mkdir $out

proc need {f} { if {![file exists $f]} { puts "FAIL netlists: no $f"; exit 1 } }
proc header {name what} {
    return "* adder_$name: $what\n* (written by scripts/adders/netlists.tcl)"
}
proc iface {} { join [adders::ports] " " }

# a ripple chain of eight full adders: SUBCKT with pin order ORDER (names
# A B CIN COUT SUM VGND VNB VPB VPWR)
proc chain {sub order} {
    set l {}
    for {set i 0} {$i < $adders::bits} {incr i} {
        set ci [expr {$i == 0 ? "vgnd" : "c$i"}]
        set co [expr {$i == $adders::bits - 1 ? "cout" : "c[expr {$i + 1}]"}]
        set m [dict create A a$i B b$i CIN $ci COUT $co SUM s$i VGND vgnd VNB vgnd VPB vpwr VPWR vpwr]
        lappend l "xfa$i [join [lmap p $order {dict get $m $p}]] $sub"
    }
    return [join $l \n]
}
proc write {name text} {
    global out
    set f [open [file join $out adder_$name.spice] w]; puts $f $text; close $f
    puts "adder_$name: [file join $out adder_$name.spice]"
}

# kit: the kit netlist's fa_1
set kitsub sky130_fd_sc_hd__fa_1
set kitports [ils_subckt_ports [ils_kit_spice] $kitsub]
write kit "[header kit [dict get $adders::what kit]]
[ils_subckt_text [ils_kit_spice] $kitsub]
.subckt adder_kit [iface]
[chain $kitsub $kitports]
.ends"

# kitx: the kit layout extracted like ours, its subckts renamed __x so the
# kit netlist's fa_1 can sit in the same deck
set f [file join $build adders cells $kitsub.spice]
need $f
if {[lsort [ils_subckt_ports $f $kitsub]] ne [lsort $kitports]} { puts "FAIL netlists: $f ports differ from the kit netlist's"; exit 1 }
set t [ils_read $f]
regsub -all -nocase -line {^(\s*\.subckt\s+)(\S+)} $t {\1\2__x} t
regsub -all -line {^(Xrc\s.*\s)(\S+__rc)\s*$} $t {\1\2__x} t
write kitx "[header kitx [dict get $adders::what kitx]]
$t
.subckt adder_kitx [iface]
[chain ${kitsub}__x [ils_subckt_ports $f $kitsub]]
.ends"

if {$block ne ""} {
    # every adder of the block there before one is copied
    foreach n $adders::block { need [file join $block adder_$n.spice] }
    foreach n $adders::block {
        set f [file join $block adder_$n.spice]
        file copy -force $f [file join $out adder_$n.spice]
        puts "adder_$n: [file join $out adder_$n.spice] (from the routed block, $block)"
    }
    file delete -force [file join $out composed]
} else {
    set sub ils_hd__fa_1
    set f [file join $build adders cells $sub.spice]
    need $f
    set ports [ils_subckt_ports $f $sub]
    write rca "[header rca "eight $sub extracted (devices and C, BUILD/adders/cells), composed in a chain: a stand-in until the routed block is extracted"]
[ils_read $f]
.subckt adder_rca [iface]
[chain $sub $ports]
.ends"
    foreach n $adders::block { if {$n ne "rca"} { file delete -force [file join $out adder_$n.spice] } }
    set h [open [file join $out composed] w]; puts $h "rca composed from BUILD/adders/cells; no [join [lrange $adders::block 1 end] {, }]"; close $h
}
exit 0
