#!/usr/bin/env tclsh
# Unit tests for src/order.tcl. Plain tclsh: ./test_order.tcl
# Exits non-zero on any failure; last line "order: N passed, M failed".

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. src order.tcl]

set passed 0
set failed 0

proc check {label cond {detail ""}} {
    global passed failed
    if {$cond} {
        incr passed
    } else {
        incr failed
        puts "FAIL: $label $detail"
    }
}

# device builders: fet NAME TYPE GATE S D
proc fet {name type g s d} {
    set b [expr {$type eq "pfet" ? "VPB" : "VNB"}]
    set model [expr {$type eq "pfet" ? "pfet_01v8" : "nfet_01v8"}]
    set w [expr {$type eq "pfet" ? 1.0 : 0.65}]
    return [dict create name $name type $type model $model w $w l 0.15 \
                d $d g $g s $s b $b]
}
proc inverter {prefix in out} {
    return [list [fet ${prefix}P pfet $in VPWR $out] [fet ${prefix}N nfet $in VGND $out]]
}

# Runs both orderers on one cell and checks them against the hand value.
proc check_cell {label devices expected} {
    set e [euler_order $devices]
    set t0 [clock microseconds]
    set x [exhaustive_order $devices]
    set ms [expr {([clock microseconds] - $t0) / 1000.0}]
    foreach {what o} [list euler $e exhaustive $x] {
        check "$label $what valid" [expr {![catch {validate_order $devices $o} msg]}] $msg
        check "$label $what count_breaks" \
            [expr {[count_breaks [dict get $o columns]] == [dict get $o breaks]}]
        check "$label $what breaks == $expected" \
            [expr {[dict get $o breaks] == $expected}] "got [dict get $o breaks]"
    }
    check "$label euler == exhaustive" [expr {[dict get $e breaks] == [dict get $x breaks]}]
    puts [format "%-28s devices %2d  breaks euler %d exhaustive %d  enumerated %d  %.1f ms" \
              $label [llength $devices] [dict get $e breaks] [dict get $x breaks] \
              [dict get $x enumerated] $ms]
}

# --- cells -----------------------------------------------------------------

check_cell inv [inverter X A Y] 0

check_cell nand2 [list \
    [fet MPA pfet A VPWR Y] [fet MPB pfet B VPWR Y] \
    [fet MNA nfet A Y n1]   [fet MNB nfet B n1 VGND]] 0

# fingers: P_f0/P_f1 share VPWR or Y whatever their orientation pattern
check_cell inv_2finger [list \
    [fet MP_f0 pfet A VPWR Y] [fet MP_f1 pfet A VPWR Y] \
    [fet MN_f0 nfet A VGND Y] [fet MN_f1 nfet A VGND Y]] 0

check_cell buf [concat [inverter I1 A Xb] [inverter I2 Xb X]] 0

# mirror majority: Xb = !maj(A,B,C), X = !Xb. Both graphs have exactly two
# odd nodes (n1/p1 and X), so a common Euler trail exists:
# Xb A B A B C  -> 0 breaks.
set maj [list \
    [fet MN1 nfet A VGND n1] [fet MN2 nfet B VGND n1] [fet MN3 nfet C n1 Xb] \
    [fet MN4 nfet A VGND n2] [fet MN5 nfet B n2 Xb]   [fet MN6 nfet Xb VGND X] \
    [fet MP1 pfet A VPWR p1] [fet MP2 pfet B VPWR p1] [fet MP3 pfet C p1 Xb] \
    [fet MP4 pfet A VPWR p2] [fet MP5 pfet B p2 Xb]   [fet MP6 pfet Xb VPWR X]]
check_cell maj3 $maj 0

# a21o-like: Xb = !(A | B&C), X = !Xb. Trail X A B C in both graphs.
check_cell a21o [list \
    [fet MNA nfet A Xb VGND] [fet MNB nfet B Xb n1] [fet MNC nfet C n1 VGND] \
    [fet MPA pfet A VPWR p1] [fet MPB pfet B p1 Xb] [fet MPC pfet C p1 Xb] \
    [fet MNX nfet Xb VGND X] [fet MPX pfet Xb VPWR X]] 0

# unavoidable: three independent inverters. Each row's graph is a star on the
# supply with 3 leaves -> 4 odd nodes -> 2 strips -> 1 break per row.
check_cell inv_x3 [concat [inverter I1 A Y1] [inverter I2 B Y2] [inverter I3 C Y3]] 2

# unpaired gates: G1 paired, G2 p only, G3/G4 n only. The n row is a VGND
# star with 3 leaves (1 break); the p row fits in one strip with the n-only
# columns at the far end -> 1 break.
check_cell unpaired [list \
    [fet P1 pfet G1 VPWR X] [fet P2 pfet G2 VPWR Y] \
    [fet N1 nfet G1 VGND X] [fet N3 nfet G3 VGND Z] [fet N4 nfet G4 VGND W]] 1

# --- count_breaks details --------------------------------------------------

proc col {gate p n} {
    return [dict create gate $gate p $p n $n]
}
set pA [dict create dev PA left VPWR right Y]
set pB [dict create dev PB left Y right VPWR]
set pC [dict create dev PC left VPWR right Y]
check "abutting strip" [expr {[count_breaks [list [col A $pA ""] [col B $pB ""]]] == 0}]
check "empty entry between devices breaks" \
    [expr {[count_breaks [list [col A $pA ""] [col G "" {}] [col B $pB ""]]] == 1}]
check "leading/trailing empty free" \
    [expr {[count_breaks [list [col G "" {}] [col A $pA ""] [col B $pB ""] [col H "" {}]]] == 0}]
check "net mismatch breaks" [expr {[count_breaks [list [col A $pA ""] [col C $pC ""]]] == 1}]

# --- validation and limit errors -------------------------------------------

set inv [inverter X A Y]
set good [euler_order $inv]
set bad [dict create columns [lrange [dict get $good columns] 0 0] breaks 0]
dict set bad columns [list [dict create gate A p [dict get [lindex [dict get $good columns] 0] p] n ""]]
check "validate missing device" [catch {validate_order $inv $bad}]
set c0 [lindex [dict get $good columns] 0]
set dup [dict create columns [list $c0 $c0] breaks 0]
check "validate duplicate device" [catch {validate_order $inv $dup}]
set wrongGate [dict create columns [list [dict replace $c0 gate B]] breaks 0]
check "validate gate mismatch" [catch {validate_order $inv $wrongGate}]
set wrongNets [dict create columns [list [dict replace $c0 p [dict create dev XP left VPWR right Q]]] breaks 0]
check "validate s/d mismatch" [catch {validate_order $inv $wrongNets}]

set big {}
for {set i 0} {$i < 7} {incr i} {
    lappend big {*}[inverter I$i A$i Y$i]
}
check "limit error" [expr {[catch {exhaustive_order $big} msg] &&
                           $msg eq "exhaustive_order: 14 devices exceed limit 12"}] $msg
check "limit raised" [expr {![catch {exhaustive_order [lrange $big 0 3] 4}]}]

puts "order: $passed passed, $failed failed"
exit [expr {$failed > 0}]
