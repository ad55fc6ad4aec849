# The current-summing threshold gate's own bench (specification S12.2; the paper,
# sections 4 and 5, Fig. 7 and 8): every input state of a cell with a bias
# pin (declare_cell ... bias {VGG}), post-extraction (BUILD/rc, R+C), at the
# operating points the manifest states (`operating`), each check a number
# that can fail.
#
#   tclsh scripts/sim/csth.tcl BUILD REPORT.md CELL ?--manifest F? ?--rc FILE? ?--result FILE?
# (--rc: another extraction of the cell, e.g. a damaged copy's; --result:
# where its results go, default BUILD/sim/csth_CELL.result)
#
# An operating point (cells/cells.tcl, `operating {NAME {corner C temp T
# vdd V vgg G xlow L xhigh H slow S} ...}`):
#   vgg   the bias, or "unit": the paper's rule (section 4: the supply
#         circuit of Fig. 5 gives VGG such that the unit nfet carries the
#         unit source's current I0): the bench finds it by a DC sweep of a
#         unit nfet (the cell's driver nfet, W and L of the device whose
#         gate is the summing line) against a unit source (a pfet of the
#         input devices, gate at 0), both drains at VDD/2.
#   i0    optional {LO HI}: the unit current must lie in it (the paper's
#         I0 = 10 nA, section 5)
#   xlow, xhigh  the output swing stated for this point (fractions of VDD):
#         X at most xlow*VDD where the function is 0, at least xhigh*VDD
#         where it is 1 (a reduced swing is tested against what is stated)
#   slow  the summing line's low level at most this (V) where the function
#         is 1 (the paper, section 5: about 200 mV at 600 mV), and its high
#         level at least VGG (the output inverter's inversion voltage)
#         where it is 0
#   imax  the static current of a state at most imax * I0
# The summing line is the drain of the device gated by the bias pin (its
# other terminal VGND).  The static current of a state is what VPWR and VPB
# deliver.  Beside it: the standby leakage of ils_hd__maj3_1 and of the
# kit's maj3_1 (both extracted from their layouts, BUILD/rc and
# BUILD/kit/rc) in the same session, at the same supply, every state.
# Writes BUILD/sim/csth_CELL.result (a Tcl dict; --result) and REPORT.md; exits 1 if
# any check fails.
set here [file dirname [file normalize [info script]]]
source [file join $here common.tcl]

set argv [lassign $argv build report cell]
set manifest ""; set rcfile ""; set resfile ""
while {[llength $argv]} {
    set argv [lassign $argv a v]
    switch -- $a {
        --manifest { set manifest $v }
        --rc { set rcfile $v }
        --result { set resfile $v }
        default { puts stderr "usage: tclsh scripts/sim/csth.tcl BUILD REPORT.md CELL ?--manifest F? ?--rc FILE? ?--result FILE?"; exit 2 }
    }
}
if {$cell eq ""} { puts stderr "usage: tclsh scripts/sim/csth.tcl BUILD REPORT.md CELL"; exit 2 }
# absolute paths: ngspice runs in a working folder of its own
set build [file normalize $build]
ils_load_manifest $manifest
set fn [cell_function $cell]
set bias [function_bias $fn]
if {[llength $bias] != 1} { puts stderr "csth: $cell: needs exactly one bias pin (has {$bias})"; exit 1 }
if {![dict exists $fn operating]} { puts stderr "csth: $cell: no operating points declared"; exit 1 }
if {$rcfile eq ""} { set rcfile [file join $build rc $cell.spice] }
set rcfile [file normalize $rcfile]
foreach f [list $rcfile [file join $build rc ils_hd__maj3_1.spice] [file join $build kit rc sky130_fd_sc_hd__maj3_1.spice]] {
    if {![file readable $f]} { puts stderr "csth: no netlist $f"; exit 1 }
}
set models [file join [ils_pdk] sky130A libs.tech combined sky130.lib.spice]

# The subckt's devices: {name d g s b model w l}
proc rc_devices {path cell} {
    set out {}
    foreach line [split [ils_subckt_text $path $cell] \n] {
        if {![regexp -nocase {^X\S+\s} $line]} continue
        set w [regexp -all -inline {\S+} $line]
        set p {}
        foreach t [lrange $w 6 end] { if {[regexp {^(\w+)=(.*)$} $t -> k v]} { dict set p $k $v } }
        # ext2spice names a terminal NET.tN (a resistor's end): the net is NET
        set t [lmap n [lrange $w 1 4] {regsub {\.(t|n)[0-9]+$} $n {}}]
        lappend out [list [lindex $w 0] {*}$t [lindex $w 5] [dict get $p w] [dict get $p l] [lrange $w 1 4]]
    }
    return $out
}
set devs [rc_devices $rcfile $cell]
set vb [lindex $bias 0]
set sline ""; set unit_n ""; set unit_p ""
foreach d $devs {
    lassign $d name dd g s b model w l raw
    if {$g eq $vb} {
        # the summing line's node: this terminal as the extraction names it
        foreach {x y xr} [list $dd $s [lindex $raw 0] $s $dd [lindex $raw 2]] { if {$y eq "VGND"} { set sline $x; set sline_node $xr } }
    }
}
if {$sline eq ""} { puts stderr "csth: $cell: no device gated by $vb with a terminal on VGND (the threshold device)"; exit 1 }
foreach d $devs {
    lassign $d name dd g s b model w l
    if {$g eq $sline && [string match *nfet* $model]} { set unit_n [list $w $l] }
    if {[string match *pfet* $model] && $g in [dict get $fn inputs] && $unit_p eq ""} { set unit_p [list $w $l] }
}
if {$unit_n eq "" || $unit_p eq ""} { puts stderr "csth: $cell: no unit nfet (gate on the summing line) or unit source (pfet gated by an input)"; exit 1 }
set ports [ils_subckt_ports $rcfile $cell]

proc run_deck {work name deck} {
    set f [file join $work $name.sp]
    ils_write $f $deck
    # its own working folder (.spiceinit, bsim4v5.out), one thread
    if {[catch {exec {*}[ngspice_cmd [file join $work run]] $f 2>@1} out]} {}
    ils_write [file join $work $name.log] $out
    return $out
}
# "name = value" lines of ngspice's print
proc printed {out} {
    set r [dict create]
    foreach line [split $out \n] {
        if {[regexp {^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$} $line -> k v]} { dict set r [string tolower $k] $v }
    }
    return $r
}
proc nodes_of {ports map} { lmap p $ports {dict get $map $p} }

# the decks and logs beside the result file (two runs at once, a fault's
# good and damaged copies, each have their own)
if {$resfile eq ""} { set resfile [file join $build sim csth_$cell.result] }
set work [file normalize [file rootname $resfile].work]
file delete -force $work; file mkdir $work
set g {%.4g}

# The unit-match VGG at each point that asks for it (vgg unit) and at each
# Liberty corner the manifest gives a bias for (bias_v), one deck per
# corner: per supply a unit source (gate at 0) and a unit nfet on a swept
# gate, both drains at VDD/2.
set points [dict get $fn operating]
set want {}
dict for {pn pt} $points { dict lappend want "[dict get $pt corner] [dict get $pt temp]" [format %g [dict get $pt vdd]] }
set biasv [expr {[dict exists $fn bias_v] ? [dict get $fn bias_v] : {}}]
dict for {lc v} $biasv {
    regexp {^(tt|ss|ff)_(n?)([0-9]+)C_([0-9])v([0-9]+)$} $lc -> c neg t vi vf
    dict lappend want "$c [expr {$neg eq "n" ? -[scan $t %d] : [scan $t %d]}]" [format %g $vi.$vf]
}
set unitvgg [dict create]; set unitcur [dict create]
dict for {ct vdds} $want {
    lassign $ct corner temp
    set vdds [lsort -unique -real $vdds]
    set d "* $cell unit devices, $corner $temp C\n.lib $models $corner\n.temp $temp\n.option [ils_spice_options]\nVG vg 0 0\n"
    set i 0
    foreach v $vdds {
        incr i
        append d "VS$i s$i 0 $v\nVPD$i pd$i 0 [expr {$v / 2}]\nVND$i nd$i 0 [expr {$v / 2}]\n"
        append d "XP$i pd$i 0 s$i s$i sky130_fd_pr__pfet_01v8_hvt w=[lindex $unit_p 0] l=[lindex $unit_p 1]\n"
        append d "XN$i nd$i vg 0 0 sky130_fd_pr__nfet_01v8 w=[lindex $unit_n 0] l=[lindex $unit_n 1]\n"
    }
    append d ".control\n[ngspice_control_text]dc VG 0 [lindex $vdds end] 0.0005\nwrdata [file join $work unit_${corner}_$temp.txt]"
    for {set k 1} {$k <= $i} {incr k} { append d " i(VND$k) i(VPD$k)" }
    append d "\n.endc\n.end\n"
    run_deck $work unit_${corner}_$temp $d
    set rows {}
    set f [open [file join $work unit_${corner}_$temp.txt]]
    while {[gets $f line] >= 0} { if {[llength $line]} { lappend rows $line } }
    close $f
    set k 0
    foreach v $vdds {
        set ip [expr {abs([lindex $rows 0 [expr {4 * $k + 3}]])}]
        set found ""
        set prev ""
        foreach r $rows {
            set vg [lindex $r 0]; set in [expr {abs([lindex $r [expr {4 * $k + 1}]])}]
            if {$in >= $ip} {
                # interpolate on log current between the two sweep points
                if {$prev ne "" && $in > 0 && [lindex $prev 1] > 0} {
                    lassign $prev v0 i0
                    set found [expr {$v0 + ($vg - $v0) * (log($ip) - log($i0)) / (log($in) - log($i0))}]
                } else { set found $vg }
                break
            }
            set prev [list $vg $in]
        }
        if {$found eq ""} { puts stderr "csth: $corner $temp C $v V: no VGG up to VDD gives the unit current"; exit 1 }
        dict set unitvgg "$corner $temp $v" $found
        dict set unitcur "$corner $temp $v" $ip
        incr k
    }
}

# Every state at every operating point, beside maj3_1 and the kit's maj3_1
set results [dict create]; set fails {}
set maj_ports [ils_subckt_ports [file join $build rc ils_hd__maj3_1.spice] ils_hd__maj3_1]
set kit_ports [ils_subckt_ports [file join $build kit rc sky130_fd_sc_hd__maj3_1.spice] sky130_fd_sc_hd__maj3_1]
set bycorner {}
dict for {pn pt} $points { dict lappend bycorner "[dict get $pt corner] [dict get $pt temp]" $pn }
dict for {ct pns} $bycorner {
    lassign $ct corner temp
    set d "* $cell states, $corner $temp C\n.lib $models $corner\n.temp $temp\n.option [ils_spice_options]\n"
    append d ".include $rcfile\n.include [file join $build rc ils_hd__maj3_1.spice]\n.include [file join $build kit rc sky130_fd_sc_hd__maj3_1.spice]\n"
    set prints {}
    foreach pn $pns {
        set pt [dict get $points $pn]
        set v [dict get $pt vdd]
        set vgg [dict get $pt vgg]
        if {$vgg eq "unit"} { set vgg [dict get $unitvgg "$corner $temp [format %g $v]"] }
        dict set results $pn vgg $vgg
        dict set results $pn i0 [dict get $unitcur "$corner $temp [format %g $v]"]
        append d "V${pn}_in ${pn}_hi 0 $v\nV${pn}_b ${pn}_b 0 $vgg\n"
        set si 0
        foreach st [ils_states $fn] {
            incr si
            set map [dict create VGND 0 VNB 0]
            dict for {p b} $st { dict set map $p [expr {$b ? "${pn}_hi" : "0"}] }
            foreach {kind sub pl} [list c $cell $ports m ils_hd__maj3_1 $maj_ports k sky130_fd_sc_hd__maj3_1 $kit_ports] {
                set id ${pn}_${kind}$si
                dict set map VPWR ${id}_p; dict set map VPB ${id}_w; dict set map $vb ${pn}_b
                dict set map X ${id}_x
                append d "X$id [nodes_of $pl $map] $sub\nVP$id ${pn}_hi ${id}_p 0\nVW$id ${pn}_hi ${id}_w 0\n"
                lappend prints i(vp$id) i(vw$id) v(${id}_x)
                if {$kind eq "c"} { lappend prints v(x$id.$sline_node) }
            }
        }
    }
    append d ".control\n[ngspice_control_text]op\n"
    foreach chunk [lsort -unique $prints] { append d "print $chunk\n" }
    append d ".endc\n.end\n"
    set out [run_deck $work states_${corner}_$temp $d]
    set pr [printed $out]
    foreach pn $pns {
        set pt [dict get $points $pn]
        set v [dict get $pt vdd]; set vgg [dict get $results $pn vgg]; set i0 [dict get $results $pn i0]
        set si 0; set rows {}
        foreach st [ils_states $fn] {
            incr si
            set row [dict create state [ils_state_label $st] f [eval_function $fn $st]]
            foreach kind {c m k} {
                set id [string tolower ${pn}_${kind}$si]
                foreach key [list i(vp$id) i(vw$id) v(${id}_x)] {
                    if {![dict exists $pr $key]} { puts stderr "csth: $pn: ngspice printed no $key (see [file join $work states_${corner}_$temp.log])"; exit 1 }
                }
                dict set row $kind [expr {[dict get $pr i(vp$id)] + [dict get $pr i(vw$id)]}]
                if {$kind eq "c"} {
                    dict set row x [dict get $pr v(${id}_x)]
                    dict set row s [dict get $pr v(x$id.[string tolower $sline_node])]
                }
            }
            lappend rows $row
        }
        dict set results $pn rows $rows
        # the checks
        set xl [expr {[dict get $pt xlow] * $v}]; set xh [expr {[dict get $pt xhigh] * $v}]
        set slo [dict get $pt slow]
        set imax [expr {[dict get $pt imax] * $i0}]
        foreach row $rows {
            set x [dict get $row x]; set s [dict get $row s]; set lab [dict get $row state]
            if {[dict get $row f]} {
                if {$x < $xh} { lappend fails "$pn $lab: X [format $g $x] V below the stated high [format $g $xh] V" }
                if {$s > $slo} { lappend fails "$pn $lab: summing line [format $g $s] V above the stated low [format $g $slo] V" }
            } else {
                if {$x > $xl} { lappend fails "$pn $lab: X [format $g $x] V above the stated low [format $g $xl] V" }
                if {$s < $vgg} { lappend fails "$pn $lab: summing line [format $g $s] V below VGG [format $g $vgg] V (the inversion voltage)" }
            }
            if {[dict get $row c] > $imax} { lappend fails "$pn $lab: static current [format $g [dict get $row c]] A over [dict get $pt imax] I0 = [format $g $imax] A" }
        }
        if {[dict exists $pt i0]} {
            lassign [dict get $pt i0] lo hi
            if {$i0 < $lo || $i0 > $hi} { lappend fails "$pn: unit current [format $g $i0] A outside the stated $lo..$hi A" }
        }
    }
}
# the manifest's Liberty biases follow the same rule (unit match) within 5 mV
dict for {lc v} $biasv {
    regexp {^(tt|ss|ff)_(n?)([0-9]+)C_([0-9])v([0-9]+)$} $lc -> c neg t vi vf
    set key "$c [expr {$neg eq "n" ? -[scan $t %d] : [scan $t %d]}] [format %g $vi.$vf]"
    set u [dict get $unitvgg $key]
    dict set results liberty $lc [list [dict get $v $vb] $u]
    if {[dict exists $fn bias_rule] && [dict exists [dict get $fn bias_rule] $lc] && [dict get $fn bias_rule $lc] eq "stated"} continue
    if {abs([dict get $v $vb] - $u) > 0.005} {
        lappend fails "$lc: the declared $vb [dict get $v $vb] V is not the unit-match [format %.4f $u] V"
    }
}
# the report
proc nA {a} { format %.3g [expr {$a * 1e9}] }
proc pA {a} { format %.3g [expr {$a * 1e12}] }
set md "# $cell: the current-summing gate at its operating points\n\n"
append md "Written by `scripts/sim/csth.tcl` (make test, `tests/checks/32_csth.sh`) from\
the R+C extraction `[ils_rel $rcfile]`; kit models `sky130.lib.spice` (combined).\
The summing line is `$sline` of the extraction (the drain of the device gated by $vb).\
Static current: what VPWR and VPB deliver in the state (an operating point per state,\
gmin 1e-15). Beside it, the standby leakage of ils_hd__maj3_1 and of the kit's\
maj3_1, both extracted from their layouts, same session, same supply.\n\n"
append md "Unit devices: source pfet W [lindex $unit_p 0] L [lindex $unit_p 1], nfet W [lindex $unit_n 0] L [lindex $unit_n 1]; drains at VDD/2.\n\n"
dict for {pn pt} $points {
    set r [dict get $results $pn]
    set v [dict get $pt vdd]
    append md "## $pn: [dict get $pt corner] [dict get $pt temp] C, VDD $v V, $vb [format %.4f [dict get $r vgg]] V"
    append md [expr {[dict get $pt vgg] eq "unit" ? " (unit match)" : " (stated)"}]
    append md "\n\nUnit current I0 [nA [dict get $r i0]] nA[expr {[dict exists $pt i0] ? " (stated [nA [lindex [dict get $pt i0] 0]] to [nA [lindex [dict get $pt i0] 1]] nA)" : ""}].\
Stated swing: X at most [format %.3g [expr {[dict get $pt xlow] * $v}]] V for 0, at least [format %.3g [expr {[dict get $pt xhigh] * $v}]] V for 1;\
summing line at most [dict get $pt slow] V for 1, at least $vb for 0; static current at most [dict get $pt imax] I0.\n\n"
    append md "| state | X want | X V | summing line V | static nA | ils_hd__maj3_1 pA | kit maj3_1 pA |\n|---|---|---|---|---|---|---|\n"
    set sm 0; set sk 0; set sc 0; set n 0; set cmax 0
    foreach row [dict get $r rows] {
        append md "| [dict get $row state] | [dict get $row f] | [format %.4f [dict get $row x]] | [format %.4f [dict get $row s]] | [nA [dict get $row c]] | [pA [dict get $row m]] | [pA [dict get $row k]] |\n"
        set sc [expr {$sc + [dict get $row c]}]; set sm [expr {$sm + [dict get $row m]}]; set sk [expr {$sk + [dict get $row k]}]; incr n
        set cmax [expr {max($cmax, [dict get $row c])}]
    }
    append md "| mean | | | | [nA [expr {$sc / $n}]] | [pA [expr {$sm / $n}]] | [pA [expr {$sk / $n}]] |\n\n"
    append md "Mean static current [format %.3g [expr {$sc / $sk}]]x the kit maj3_1's standby leakage (largest state [nA $cmax] nA).\n\n"
    dict set results $pn mean [list $sc $sm $sk $n]
}
if {[dict size $biasv]} {
    append md "## $vb at the Liberty corners\n\n| corner | declared V | unit match V |\n|---|---|---|\n"
    dict for {lc p} [dict get $results liberty] { append md "| $lc | [lindex $p 0] | [format %.4f [lindex $p 1]] |\n" }
    append md "\n"
}
# the results (a Tcl dict: per point vgg i0 rows mean; liberty), read by
# the datasheet and scripts/unmet.tcl (kind csth)
ils_write $resfile $results
append md "## Checks\n\n"
if {[llength $fails]} { foreach f $fails { append md "- FAIL $f\n" } } else { append md "Every check passes.\n" }
ils_write $report $md
foreach pn [dict keys $points] {
    set r [dict get $results $pn]
    lassign [dict get $r mean] sc sm sk n
    puts "csth $cell $pn: VDD [dict get $points $pn vdd] V VGG [format %.4f [dict get $r vgg]] V I0 [nA [dict get $r i0]] nA; X [join [lmap row [dict get $r rows] {format %.3f [dict get $row x]}] /] V; summing line [join [lmap row [dict get $r rows] {format %.3f [dict get $row s]}] /] V; static mean [nA [expr {$sc / $n}]] nA, maj3_1 [pA [expr {$sm / $n}]] pA, kit maj3_1 [pA [expr {$sk / $n}]] pA"
}
foreach f $fails { puts "FAIL $f" }
if {[llength $fails]} { puts "csth $cell: [llength $fails] checks failed"; exit 1 }
puts "csth $cell: [expr {[dict size $points] * [llength [ils_states $fn]]}] states at [dict size $points] operating points pass"
