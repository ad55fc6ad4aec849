# ngspice decks for characterisation: every (cell, arc, slew, load) point
# of a corner is one instance of one transient in ONE ngspice session
# (model loading dominates a session; the instances share the time steps).
# Each instance sees the input rise at T1 and fall at T2 = T1 + window, so
# one transient gives rise and fall of the output; its own supply source
# gives the switching energy and the input source the pin charge.  Input
# states for leakage are further instances measured by one `op` first
# (gmin 1e-15, see shared notes: the default gmin swamps pA leakage).
# Errors name the cell and arc and no partial result is returned.

set ::sim_kitlib [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib \
    sky130_fd_sc_hd__tt_025C_1v80.lib]
set ::sim_models [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
# slew thresholds and delay thresholds as the kit's Liberty (20/80, 50)
set ::sim_lo 0.2
set ::sim_hi 0.8
set ::sim_t1 0.1e-9
# transient step: also the largest time step (ngspice tmax = min(tstep, tstop/50))
set ::sim_tstep [expr {[info exists ::env(ILS_TSTEP)] ? $::env(ILS_TSTEP) : "0.5n"}]

# Corner name tt_025C_1v80 -> dict model temp vdd window (s per edge)
proc sim_corner {name} {
    if {![regexp {^(tt|ss|ff|sf|fs)_(n?)([0-9]+)C_([0-9])v([0-9]+)$} $name -> model neg t vi vf]} {
        error "corner '$name' is not like tt_025C_1v80"
    }
    set temp [expr {$neg eq "n" ? -[scan $t %d] : [scan $t %d]}]
    set window [dict get {tt 8e-9 ff 6e-9 ss 14e-9 sf 10e-9 fs 10e-9} $model]
    return [dict create name $name model $model temp $temp vdd "$vi.$vf" window $window]
}

# index_1 (slew), index_2 (load) and max_capacitance of a kit cell's delay
# tables (e.g. kit "inv_1" -> sky130_fd_sc_hd__inv_1), from the kit tt Liberty.
proc sim_kit_indices {kit} {
    if {![info exists ::sim_kittext]} {
        set f [open $::sim_kitlib]; set ::sim_kittext [read $f]; close $f
    }
    set cell sky130_fd_sc_hd__$kit
    set body [lib_body [lindex [lib_parse_text [lib_cell_text $::sim_kittext $cell]] 0]]
    foreach a [lib_cell_arcs $body] {
        set t [dict get $a tables cell_rise]
        return [list [dict get $t index_1] [dict get $t index_2]]
    }
    error "kit cell $cell has no delay table"
}

# Ports of the .subckt CELL in FILE (continuation lines joined)
proc sim_subckt_ports {file cell} {
    if {![file readable $file]} { error "$cell: no netlist $file" }
    set f [open $file]; set text [read $f]; close $f
    regsub -all {\n\+} $text { } text
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name rest] &&
            [string equal -nocase $name $cell]} {
            return [lmap w $rest {if {[string first = $w] >= 0} break; set w}]
        }
    }
    error "$cell: no .subckt $cell in $file"
}

# The .subckt CELL ... .ends text of a (library) netlist file
proc sim_subckt_text {file cell} {
    set f [open $file]; set text [read $f]; close $f
    set re "(?ni)^\\s*\\.subckt\\s+[string map {. \\.} $cell]\\s.*?^\\s*\\.ends"
    if {![regexp $re $text sub]} { error "$cell: no .subckt in $file" }
    return $sub
}

# Nodes for one instance: port -> node.  inputs: dict pin -> node
proc sim_nodes {ci inputs out vpwr vpb} {
    set fn [dict get $ci fn]
    set nodes {}
    foreach p [dict get $ci ports] {
        if {[dict exists $inputs $p]} { lappend nodes [dict get $inputs $p]
        } elseif {$p eq [dict get $fn output]} { lappend nodes $out
        } elseif {$p eq "VPWR"} { lappend nodes $vpwr
        } elseif {$p eq "VPB"} { lappend nodes $vpb
        } elseif {$p in {VGND VNB}} { lappend nodes 0
        } else {
            error "[dict get $ci name]: netlist port $p is neither a pin of the declared function nor a supply"
        }
    }
    foreach p [concat [dict get $fn inputs] [list [dict get $fn output]] {VPWR VGND VPB VNB}] {
        if {$p ni [dict get $ci ports]} {
            error "[dict get $ci name]: pin $p is missing from the netlist ports {[dict get $ci ports]}"
        }
    }
    return $nodes
}

proc sim_g {x} { format %.6g $x }

# Pulse windows of a job: one pulse per slew, in sequence.  Pulse k: input
# rises at ta, falls at tb, next pulse at tc; ramp = slew/(hi-lo).
# Returns list of {ramp ta tb tc}.
proc sim_pulses {corner job} {
    set t $::sim_t1
    set out {}
    foreach slew [dict get $job slews] {
        set ramp [expr {$slew * 1e-9 / ($::sim_hi - $::sim_lo)}]
        set w [expr {$ramp + [dict get $corner window]}]
        lappend out [list $ramp $t [expr {$t + $w}] [expr {$t + 2 * $w}]]
        set t [expr {$t + 2 * $w}]
    }
    return $out
}

# Deck text.  cis: dict cell -> cell info (name fn ports netfile);
# jobs: list of dicts id cell pin out dir(pos|neg) side slews(ns) load(pF);
# leaks: list of dicts id cell state.  RAW: file the transient is written to.
proc sim_deck {corner cis jobs leaks raw} {
    set vdd [dict get $corner vdd]
    set d "* ilsynth characterisation [dict get $corner name]\n"
    append d ".lib $::sim_models [dict get $corner model]\n"
    foreach f [lsort -unique [lmap {c ci} $cis {dict get $ci netfile}]] {
        append d ".include $f\n"
    }
    append d ".temp [dict get $corner temp]\n"
    if {[info exists ::env(ILS_OPTIONS)]} { append d ".option $::env(ILS_OPTIONS)\n" }
    append d "VDD vdd 0 $vdd\n"
    set tstop 0
    set save {}
    foreach job $jobs {
        set id [dict get $job id]
        set ci [dict get $cis [dict get $job cell]]
        set in [dict create [dict get $job pin] i$id]
        dict for {p v} [dict get $job side] { dict set in $p [expr {$v ? "vdd" : "0"}] }
        set pwl [list 0 0]
        foreach pulse [sim_pulses $corner $job] {
            lassign $pulse ramp ta tb tc
            lappend pwl [sim_g $ta] 0 [sim_g [expr {$ta + $ramp}]] $vdd \
                        [sim_g $tb] $vdd [sim_g [expr {$tb + $ramp}]] 0
            set tstop [expr {max($tstop, $tc)}]
        }
        append d "X$id [sim_nodes $ci $in o$id p$id vdd] [dict get $ci name]\n"
        append d "Vp$id vdd p$id 0\n"
        append d "Vi$id i$id 0 PWL($pwl)\n"
        append d "Cl$id o$id 0 [sim_g [expr {[dict get $job load] * 1e-12}]]\n"
        lappend save v(o$id) i(vp$id) i(vi$id)
    }
    foreach lk $leaks {
        set id [dict get $lk id]
        set ci [dict get $cis [dict get $lk cell]]
        set in [dict create]
        dict for {p v} [dict get $lk state] { dict set in $p [expr {$v ? "vdd" : "0"}] }
        append d "XL$id [sim_nodes $ci $in ol$id lp$id lb$id] [dict get $ci name]\n"
        append d "VLP$id vdd lp$id 0\nVLB$id vdd lb$id 0\n"
    }
    append d ".control\nset noaskquit\n"
    if {[llength $leaks]} {
        append d "option gmin=1e-15\nop\n"
        foreach lk $leaks {
            set id [dict get $lk id]
            append d "print vlp$id#branch vlb$id#branch\n"
        }
        append d "option gmin=1e-12\n"
    }
    if {[llength $jobs]} {
        append d "save $save\n"
        append d "tran $::sim_tstep [sim_g $tstop]\n"
        append d "set filetype=binary\n"
        append d "write $raw $save\n"
        append d "echo ILS_TRAN_WRITTEN\n"
    }
    append d "quit\n.endc\n.end\n"
    return $d
}

# Cell and arc that an ngspice message refers to (instance names x<id>).
proc sim_blame {msg jobs leaks} {
    if {[regexp -nocase {\m(x|xl|i|o|p|vi|vp|cl|ol|lp|lb|vlp|vlb)([0-9]+)\M} $msg -> kind id]} {
        set kind [string tolower $kind]
        set list [expr {$kind in {xl ol lp lb vlp vlb} ? $leaks : $jobs}]
        foreach j $list {
            if {[dict get $j id] == $id} {
                if {[dict exists $j pin]} {
                    return "cell [dict get $j cell] arc [dict get $j pin]->[dict get $j out]"
                }
                return "cell [dict get $j cell] leakage state [fn_when [dict get $j state]]"
            }
        }
    }
    return ""
}

# ngspice binary raw file -> dict name -> list of values (names lowercase)
proc sim_read_raw {path} {
    set f [open $path rb]; set data [read $f]; close $f
    set b [string first "Binary:\n" $data]
    if {$b < 0} { error "no binary data in $path" }
    set head [string range $data 0 $b]
    regexp {No. Variables: (\d+)} $head -> nv
    regexp {No. Points: (\d+)} $head -> np
    set names {}
    set vars [string range $head [string first "Variables:\n" $head] end]
    foreach line [lrange [split $vars \n] 1 end] {
        if {[regexp {^\s*(\d+)\s+(\S+)\s+\S+} $line -> k name]} { lappend names [string tolower $name] }
    }
    if {[llength $names] != $nv} { error "$path: $nv variables but [llength $names] names" }
    binary scan $data @[expr {$b + 8}]q* all
    if {[llength $all] < $nv * $np} { error "$path: short data ([llength $all] of [expr {$nv*$np}])" }
    set cols [dict create]
    set k 0
    foreach name $names {
        set col {}
        for {set p $k} {$p < $nv * $np} {incr p $nv} { lappend col [lindex $all $p] }
        dict set cols $name $col
        incr k
    }
    return $cols
}

# Run ngspice on the deck (written to WORK/NAME.spice); returns dict
# vals (op values) cols (transient columns).  A failed run is an error
# naming the cell and arc (from the first error line that names an
# instance) or, if none does, every cell in the deck.
proc sim_run {corner cis jobs leaks work name} {
    file mkdir $work
    set deck [file join $work $name.spice]
    set log [file join $work $name.log]
    set raw [file normalize [file join $work $name.raw]]
    file delete -force $raw
    set f [open $deck w]; puts -nonewline $f [sim_deck $corner $cis $jobs $leaks $raw]; close $f
    set rc [catch {exec ngspice -b $deck >& $log} err]
    set f [open $log]; set out [read $f]; close $f
    set vals [dict create]
    foreach line [split $out \n] {
        if {[regexp {^([a-z][a-z0-9#]*)\s+=\s+([-+0-9.eE]+)} $line -> k v]} { dict set vals $k $v }
    }
    set errs [regexp -all -inline -line {^.*(?:[Ee]rror|[Ff]atal|aborted|singular|[Tt]imestep too small|[Uu]nable).*$} $out]
    set ok [expr {!$rc && (![llength $jobs] || ([string first ILS_TRAN_WRITTEN $out] >= 0 && [file exists $raw]))
                  && (![llength $leaks] || [dict size $vals] >= 2 * [llength $leaks])}]
    if {!$ok} {
        set who ""
        foreach e $errs { set who [sim_blame $e $jobs $leaks]; if {$who ne ""} break }
        if {$who eq ""} {
            set who "cells [lsort -unique [lmap j [concat $jobs $leaks] {dict get $j cell}]] (no arc named)"
        }
        set first [lindex [concat $errs [list [string trim [lindex [split [string trim $out] \n] end]]]] 0]
        error "$who: ngspice failed ([string trim $first]); log $log"
    }
    set cols [expr {[llength $jobs] ? [sim_read_raw $raw] : {}}]
    return [dict create vals $vals cols $cols]
}

# Time of the first crossing of LEVEL in direction UP (1) or down (0) of
# column V after time T0 (index from TIME); "" if none before T1.
proc sim_cross {time v t0 t1 level up} {
    set p [lsearch -sorted -real -bisect $time $t0]
    if {$p < 0} { set p 0 }
    set n [llength $time]
    set prev [lindex $v $p]
    for {incr p} {$p < $n} {incr p} {
        set t [lindex $time $p]
        if {$t > $t1} break
        set x [lindex $v $p]
        if {$up ? ($prev < $level && $x >= $level) : ($prev > $level && $x <= $level)} {
            set ta [lindex $time [expr {$p - 1}]]
            return [expr {$ta + ($level - $prev) / ($x - $prev) * ($t - $ta)}]
        }
        set prev $x
    }
    return ""
}
# Value of column V at time T (linear interpolation)
proc sim_at {time v t} {
    set p [lsearch -sorted -real -bisect $time $t]
    if {$p < 0} { return [lindex $v 0] }
    if {$p >= [llength $time] - 1} { return [lindex $v end] }
    set ta [lindex $time $p]; set tb [lindex $time [expr {$p + 1}]]
    set a [lindex $v $p]; set b [lindex $v [expr {$p + 1}]]
    return [expr {$a + ($b - $a) * ($t - $ta) / ($tb - $ta)}]
}
# Integral of column V from T0 to T1 (trapezoids, ends interpolated)
proc sim_integ {time v t0 t1} {
    set p [lsearch -sorted -real -bisect $time $t0]
    set q [lsearch -sorted -real -bisect $time $t1]
    set s 0.0
    set tp $t0; set vp [sim_at $time $v $t0]
    for {set k [expr {$p + 1}]} {$k <= $q} {incr k} {
        set t [lindex $time $k]; set x [lindex $v $k]
        set s [expr {$s + 0.5 * ($x + $vp) * ($t - $tp)}]
        set tp $t; set vp $x
    }
    set x [sim_at $time $v $t1]
    return [expr {$s + 0.5 * ($x + $vp) * ($t1 - $tp)}]
}

# Results: dict "id,k" (k = slew index) -> dict cell_rise/cell_fall,
# rise/fall_transition (ns), rise/fall_power (pJ: supply energy minus
# 1/2 C V^2, the kit's convention), rise/fall_capacitance (pF, input
# charge / V); "L<id>" -> leakage power (nW).  A missing or unsettled edge
# is an error naming cell, arc, edge, slew and load.
proc sim_results {corner jobs leaks run} {
    set vdd [dict get $corner vdd]
    set vals [dict get $run vals]
    set cols [dict get $run cols]
    set res [dict create]
    if {[llength $jobs]} { set time [dict get $cols time] }
    foreach job $jobs {
        set id [dict get $job id]
        set where "cell [dict get $job cell] arc [dict get $job pin]->[dict get $job out]"
        set vo [dict get $cols v(o$id)]
        set ip [dict get $cols i(vp$id)]
        set ii [dict get $cols i(vi$id)]
        set k 0
        foreach pulse [sim_pulses $corner $job] slew [dict get $job slews] {
            lassign $pulse ramp ta tb tc
            set at "slew $slew ns, load [dict get $job load] pF"
            set r [dict create]
            foreach w {1 2} tw [list $ta $tb] te [list $tb $tc] {
                set up [expr {($w == 1) == ([dict get $job dir] eq "pos")}]
                set edge [expr {$up ? "rise" : "fall"}]
                set ie [expr {$w == 1 ? "rise" : "fall"}]
                foreach x {l m h} frac [list $::sim_lo 0.5 $::sim_hi] {
                    set $x [sim_cross $time $vo $tw $te [expr {$frac * $vdd}] $up]
                    if {[set $x] eq ""} {
                        error "$where: output never switches ($edge after input $ie; $at)"
                    }
                }
                set s [sim_at $time $vo $te]
                if {abs($s - ($up ? $vdd : 0)) > 0.05 * $vdd} {
                    error "$where: output does not settle ($edge after input $ie ends at [sim_g $s] V; $at)"
                }
                set e [expr {$vdd * [sim_integ $time $ip $tw $te] * 1e12
                             - 0.5 * [dict get $job load] * $vdd * $vdd}]
                set q [sim_integ $time $ii $tw $te]
                dict set r cell_$edge [expr {($m - ($tw + 0.5 * $ramp)) * 1e9}]
                dict set r ${edge}_transition [expr {abs($h - $l) * 1e9}]
                dict set r ${edge}_power $e
                dict set r ${ie}_capacitance [expr {($w == 1 ? -$q : $q) / $vdd * 1e12}]
            }
            dict set res $id,$k $r
            incr k
        }
    }
    foreach lk $leaks {
        set id [dict get $lk id]
        foreach x {vlp vlb} {
            if {![dict exists $vals $x$id#branch]} {
                error "cell [dict get $lk cell] leakage state [fn_when [dict get $lk state]]: no operating point"
            }
        }
        dict set res L$id [expr {$vdd * ([dict get $vals vlp$id#branch] + [dict get $vals vlb$id#branch]) * 1e9}]
    }
    return $res
}
