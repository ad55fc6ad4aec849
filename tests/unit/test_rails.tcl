# Unit tests of a rail net in the other row's diffusion (release 3: the
# Schmitt trigger's feedback nfet to VPWR in the n row, feedback pfet to
# VGND in the p row).  Such a slot gets a contact like a signal slot and its
# net is routed on li1 to its rail, greedily and by negotiation; no met1,
# no poly jumper.  Without that, place_geometry refused the cell
# ("VPWR in the n row (static CMOS only)").
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] src ilsynth.tcl]
source [file join [file dirname [file normalize [info script]]] harness.tcl]
set f [open [file join $::ilsynth_root tests cases rail_other_row.spice]]; set spice [read $f]; close $f

# Are the li1 nodes of NET's contacts in ROW joined to its rail row through
# nodes of the net (side-by-side neighbours: li1 squares that merge)?
proc joined_to_rail {place grid net row} {
    set rail [expr {$net eq "VPWR" ? $::tech::rows : 0}]
    set seen {}; set todo {}
    dict for {key n} $grid {
        if {$n eq $net && [lindex [split $key ,] 1] == $rail} { dict set seen $key 1; lappend todo $key }
    }
    while {[llength $todo]} {
        set todo [lassign $todo key]
        lassign [split $key ,] k j
        foreach {dk dj} {1 0 -1 0 0 1 0 -1} {
            set k2 [expr {$k+$dk}],[expr {$j+$dj}]
            if {[dict exists $grid $k2] && [dict get $grid $k2] eq $net && ![dict exists $seen $k2]} {
                dict set seen $k2 1; lappend todo $k2
            }
        }
    }
    set n 0
    foreach c [dict get $place contacts] {
        if {[dict get $c net] ne $net || [dict get $c row] ne $row} continue
        incr n
        if {![dict exists $seen [dict get $c k],[dict get $c rowlo]]} { return 0 }
    }
    return [expr {$n > 0}]
}
# The rail nets' nodes in met1 or poly (jumpers): none, they stay on li1
proc rail_off_li1 {routed} {
    set n 0
    foreach part {m1 m1vias} { dict for {k net} [dict get $routed jump $part] { if {$net in {VPWR VGND}} { incr n } } }
    dict for {k net} [dict get $routed jump poly] { if {$net in {VPWR VGND}} { incr n } }
    return $n
}

# t_nup: X = A through an nfet pull-up from VPWR (a VPWR slot in the n row)
# t_pdn: X = A through a pfet pull-down to VGND (a VGND slot in the p row)
foreach {name net row} {t_nup VPWR n t_pdn VGND p} {
    declare_cell $name X {$A} buf_1
    set cell [fold_devices [check_cell [parse_spice $spice $name] [cell_function $name]]]
    set order [cell_order [dict get $cell devices]]
    set rc [catch {place_cell $cell $order} place]
    check "$name: placed (no 'static CMOS only' refusal)" {$rc == 0}
    if {$rc} { puts "  $place"; continue }
    check "$name: $net is the rail net to route" {[route_rail_nets $place] eq $net}
    set strips [lmap c [dict get $place contacts] {expr {[dict get $c net] eq $net && [dict get $c row] eq $row ? $c : [continue]}}]
    check "$name: one $net strip in the $row row" {[llength $strips] == 1}
    set c [lindex $strips 0]
    # a signal strip stops two rows short of the other row's rail (li.3)
    check "$name: the $net strip is contacted like a signal (not touching the other rail)" \
        {[dict get $c rowlo] >= 2 && [dict get $c rowhi] <= $::tech::rows - 2 && ![dict get $c flat]}
    check "$name: $net routed with the signals" {$net in [route_nets [lindex [route_fixed_grid $place] 1] [route_rail_nets $place]]}
    lassign [place_and_route $cell $order 0] pplace routed
    check "$name: place_and_route routes it" {[dict exists $routed grid]}
    check "$name: $net strip joined to its rail on li1" {[joined_to_rail $pplace [dict get $routed grid] $net $row]}
    check "$name: no two nets on neighbouring li1 nodes" {[grid_clashes [dict get $routed grid]] == 0}
    check "$name: the rail net has no met1 or poly" {[rail_off_li1 $routed] == 0}
    check "$name: every signal port has a pin" {[lsort [dict keys [cell_pins $cell $routed]]] eq {A X}}
    # negotiation alone (no greedy tries) routes it too
    set rn [catch {route_cell $cell $pplace 0 1} neg]
    check "$name: negotiation routes it" {$rn == 0 && [dict exists $neg negotiated]}
    if {!$rn} {
        check "$name negotiated: $net joined to its rail" {[joined_to_rail $pplace [dict get $neg grid] $net $row]}
        check "$name negotiated: no clashes" {[grid_clashes [dict get $neg grid]] == 0}
    }
    set routes($name) [list $pplace $routed]
}
# the greedy router alone routes t_nup (t_pdn needs negotiation at its width)
check "t_nup: routed above" {[info exists routes(t_nup)]}
lassign [expr {[info exists routes(t_nup)] ? $routes(t_nup) : {{} {}}}] p
declare_cell t_nup X {$A} buf_1
set ncell [fold_devices [check_cell [parse_spice $spice t_nup] [cell_function t_nup]]]
set rg [expr {$p eq "" ? 1 : [catch {route_cell $ncell $p 8 0} greedy]}]
check "t_nup: the greedy router routes it" {$rg == 0 && ![dict exists $greedy negotiated]}
if {!$rg} { check "t_nup greedy: VPWR joined to its rail" {[joined_to_rail $p [dict get $greedy grid] VPWR n]} }

# an ordinary static CMOS cell: no rail net to route, rails left out
declare_cell t_inv Y {!$A} inv_1
set icell [fold_devices [check_cell [parse_spice $spice t_inv] [cell_function t_inv]]]
set iplace [place_cell $icell [cell_order [dict get $icell devices]]]
check "inverter: no rail net to route" {[route_rail_nets $iplace] eq ""}
check "inverter: route_nets leaves the rails out" {[lsearch -regexp [route_nets [lindex [route_fixed_grid $iplace] 1]] {^VPWR$|^VGND$}] < 0}
check "inverter: power strips are flat or touch their rail" {[llength [lmap c [dict get $iplace contacts] {expr {[dict get $c net] in {VPWR VGND} && [dict get $c rowlo] > 0 && [dict get $c rowhi] < $::tech::rows ? $c : [continue]}}]] == 0}
unit_done "unit rails"
