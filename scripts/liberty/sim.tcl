# ngspice characterisation: ONE ngspice session per corner for the whole
# library.  The session loads one small circuit after another (`source`):
# first each cell's input states for leakage (`op`, gmin 1e-15), then one
# circuit per transient job (cell, arc, sense, load), runs its transient
# and writes its waveforms (binary raw, read here in Tcl).
#   Why many small circuits and not one big one: every instance of a
# circuit pays for every time step of the circuit, so a slow cell next to a
# fast one made both pay for both (9 cells in one circuit: 285 s; per
# cell: 54 s; per job: 42 s), and ngspice's subckt expansion grows faster
# than linearly with the instance count (54 leakage states in one circuit:
# 5.2 s to expand).  Loading a circuit is cheap because the circuits
# include a copy of the kit's FET models cut down to the devices used
# (sim_models_file: 0.03 s instead of 4.7 s for the whole
# libs.tech/combined/sky130.lib.spice; same text, bit-identical results).
#   A job's instance sees one rising and falling input pulse per slew, in
# sequence (pulse k: rise at ta, fall at tb, next at tc): one transient
# gives all 7 slews and both output edges.  Its own supply source gives
# the switching energy, its input source the pin charge.  Errors name the
# cell and arc and no partial result is returned.

set ::sim_kitlib [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib \
    sky130_fd_sc_hd__tt_025C_1v80.lib]
set ::sim_combined [file join $::env(PDK_ROOT) sky130A libs.tech combined]
# the kit's FET models cut to the size bins a deck uses (sim_models_file)
source [file join [file dirname [file dirname [file normalize [info script]]]] sim models.tcl]
# slew thresholds and delay thresholds as the kit's Liberty (20/80, 50)
set ::sim_lo 0.2
set ::sim_hi 0.8
set ::sim_t1 0.1e-9
# Transient step, also the largest time step (ngspice: tmax = min(tstep,
# tstop/50)), and options.  Measured against a 1 ps, trtol=1, reltol=1e-4
# reference (inv_1, inv_2, buf_1, tw211_1, tt): defaults with tstep 0.5n
# are fast but up to 8x off on fast output edges under slow inputs (the
# edge falls between two wide steps); chgtol=1e-16 with trtol=1 brings the
# mean delay/transition error to 0.19 % (max 5 %, on a -9 ps delay) for
# 1.7x the time; KLU saves 30 %.  Fixed: no environment changes them (a
# study sets ::sim_tstep or ::sim_options after sourcing this file, and
# says so in its own output).
set ::sim_tstep "0.5n"
set ::sim_options "klu trtol=1 chgtol=1e-16"

# Slew index (ns) of each low-supply corner, the kit's having none below
# 1.28 V: from our inv_1's fastest edge (fall at the smallest load) to its
# slowest (rise at the largest load) at that corner, 7 points geometric,
# as the kit's 0.01-1.5 ns index sits on the kit's inv_1 at 1.8 V
# (scripts/liberty/lv_index.tcl measures them; reports/characterisation.md).
# Loads stay the kit's: a net's capacitance does not change with the supply.
set ::sim_lv_slews {
    tt_025C_0v60 {6.4 20 64 200 630 2000 6200}
    ss_n40C_0v60 {120 670 3800 22000 120000 710000 4100000}
}

# Cells that cannot work at a corner: corner -> cell -> why (the reason
# the characteriser finds, "does not settle" or "over max_transition" at a
# low-supply corner, "does not start at its rail" where an output never
# reaches its rail: the current-summing gate at a nominal supply, whose
# pseudo-nMOS output low is 0.6 to 1.3 V there).  Each is still characterised on every run and left
# out of that corner's Liberty only when it fails for that reason (named
# in the Liberty's header); one that works there is an error (stale).
# reports/unmet.md (liberty_lv_cells) lists them.
set ::sim_unusable {
    tt_025C_1v80 {
        ils_hd__csth3_1    "does not start at its rail: X low at 0.610 V, a reduced swing (VGG 1.25 V; reports/csth_ils_hd__csth3_1.md)"
    }
    ss_100C_1v60 {
        ils_hd__csth3_1    "does not start at its rail: X low at 1.305 V (the unit-match VGG 1.3275 V)"
    }
    ff_n40C_1v95 {
        ils_hd__csth3_1    "does not start at its rail: X low at 0.994 V (the unit-match VGG 1.4195 V)"
    }
    tt_025C_0v60 {
    }
    ss_n40C_0v60 {
        ils_hd__fa_1       "does not settle: SUM high at 0.587 V"
        ils_hd__maji3_1    "does not settle: Y high at 0.580 V"
        ils_hd__maj3lp_1   "does not settle within 191 s (first estimate)"
        ils_hd__maji3lp_1  "does not settle within 138 s (first estimate)"
        ils_hd__tw211lp_1  "does not settle within 168 s (first estimate)"
        ils_hd__th3of4lp_1 "does not settle within 191 s (first estimate)"
        ils_hd__maj5lp_1   "does not settle (pfets L 0.22 since its sweep, as tw211lp_1)"
        ils_hd__invlp_1    "does not settle within 168 s (first estimate, A->Y at the smallest load); at DC Y is at its rail in both states"
        ils_hd__buflp_1    "does not settle within 168 s (first estimate, A->X at the smallest load); at DC X is at its rail in both states"
        ils_hd__halp_1     "does not settle within 191 s (first estimate, A->COUT at the smallest load); at DC both outputs are at their rails in every state"
        ils_hd__falp_1     "does not settle within 168 s (first estimate, A->COUT at the smallest load); at DC both outputs are at their rails in every state"
        ils_hd__tw2111lp_1 "does not settle within 191 s (first estimate, A->X at the smallest load); at DC X is at its rail in every state"
        ils_hd__tw22111lp_1 "does not settle within 191 s (first estimate, A->X at the smallest load); at DC X is at its rail in every state"
        ils_hd__maj5_1     "over max_transition: C->X fall_transition 4.15 ms at the smallest load and the largest slew (4.1 ms) in its worst side state"
        ils_hd__tw22111_1  "over max_transition: E->X fall_transition 4.12 ms at the smallest load and the largest slew (4.1 ms) in its worst side state"
    }
}

# Corner name tt_025C_1v80 -> dict name model temp vdd window (s per
# edge), slews (index_1 in ns, "" = the kit's), tstep (the largest time
# step), options (.option line), gmin (of the transients), perpoint.
#   A nominal corner (the kit's 0.01-1.5 ns index, two decades) runs a
# job's 7 slews as one transient of 7 pulses with one window and one time
# step (sim_pulses).  A low-supply corner (in ::sim_lv_slews) spans 3 to 5
# decades of edge speed over its index, so no one step fits: perpoint 1,
# every table point and edge is its own transient (sim_edges) with its own
# window and step, so each costs about the same number of time points at
# any supply.  Its window is the nominal corner's per slowest slew (window
# times its slowest slew over the kit's 1.5 ns: the window at the largest
# load, scaled per point by sim_edges); its currents are pA to nA, so
# abstol and gmin (1 pA, 1 pS by default: 5 % of an ss -40 C pull-up at
# 0.6 V) go to 1e-15 and the charge tolerance scales with the supply.
proc sim_corner {name} {
    if {![regexp {^(tt|ss|ff|sf|fs)_(n?)([0-9]+)C_([0-9])v([0-9]+)$} $name -> model neg t vi vf]} {
        error "corner '$name' is not like tt_025C_1v80"
    }
    set temp [expr {$neg eq "n" ? -[scan $t %d] : [scan $t %d]}]
    set vdd "$vi.$vf"
    set window [dict get {tt 8e-9 ff 6e-9 ss 14e-9 sf 10e-9 fs 10e-9} $model]
    set slews ""; set tstep $::sim_tstep; set options $::sim_options; set gmin 1e-12
    set perpoint 0
    if {[dict exists $::sim_lv_slews $name]} {
        set slews [dict get $::sim_lv_slews $name]
        set window [expr {$window * [lindex $slews end] / 1.5}]
        set perpoint 1
        set options "klu trtol=1 chgtol=[sim_g [expr {1e-16 * $vdd / 1.8}]] abstol=1e-15"
        set gmin 1e-15
    } elseif {$vdd < 1.2} {
        error "corner $name: no slew index for a supply of $vdd V (measure one with scripts/liberty/lv_index.tcl into ::sim_lv_slews)"
    }
    return [dict create name $name model $model temp $temp vdd $vdd window $window \
        slews $slews tstep $tstep options $options gmin $gmin perpoint $perpoint]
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

# Longest channel (um) in a netlist file: drive current goes as 1/L, so
# the characterisation window scales with it.
proc sim_lmax {file} {
    set f [open $file]; set text [read $f]; close $f
    set lmax 0.15
    foreach {- l} [regexp -all -inline -nocase {\sl\s*=\s*([0-9.eE+-]+)} $text] {
        if {[string is double -strict $l] && $l > $lmax && $l < 100} { set lmax $l }
    }
    return $lmax
}

# The characterisation netlist of a file, written to DIR (returned): the
# extraction's capacitances and the devices' junction areas, with every
# resistor shorted (its two nodes made one).  Why: the kit's FET models
# carry their own source and drain series resistance (rsh = swx_nrds with
# the default nrs = nrd = 0.14/w: about 125 ohm a side for an nfet of
# W 0.65, 259 for a pfet_01v8_hvt of W 1), calibrated on contacted
# devices, and Magic's R+C extraction adds the same diffusion and licon
# resistance again (licon on pdiff 585 ohm a cut, ndiff 185, plus the
# diffusion's sheet R): counted twice, it made every rise slow (the kit's
# own inv_1, maj3_1 and fa_1 through this characteriser: delay mean
# |error| 9.9 % against the kit Liberty with the R, 5.3 % without; the
# extraction's R in place of the models' (nrs = nrd = 0): 6.2 %).  The
# R left out with them is the cell's li1 and poly wiring, a few hundred
# ohm at most against a drive of several kilohm (reports/characterisation.md).
#   Canonical: Magic writes the same extraction with its elements in
# another order (and so other names) from run to run, and ngspice's
# results depend on the order in their last digits; sorted (R and C nodes
# in order too) and renamed, the same circuit gives the same Liberty, bit
# for bit.  A node merged by a resistor takes the name of the port in its
# group, else the group's first name in sort order.
proc sim_canonical {file dir} {
    set f [open $file]; set text [read $f]; close $f
    regsub -all {\n\+} $text { } text
    set out {}; set block {}; set in 0; set ports {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[regexp -nocase {^\.subckt\s+\S+\s+(.*)$} $line -> rest]} {
            lappend out $line; set in 1; set block {}
            set ports [lmap w $rest {if {[string first = $w] >= 0} break; set w}]
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            set block [sim_short_r $block $ports]
            set keys {}
            foreach e $block {
                set kind [string toupper [string index $e 0]]
                set rest [lrange $e 1 end]
                if {$kind in {R C} && [llength $rest] >= 3 && [string compare [lindex $rest 0] [lindex $rest 1]] > 0} {
                    set rest [lreplace $rest 0 1 [lindex $rest 1] [lindex $rest 0]]
                }
                lappend keys [list $kind $rest]
            }
            set n [dict create]
            foreach k [lsort -index 1 [lsort -index 0 $keys]] {
                lassign $k kind rest
                dict incr n $kind
                lappend out "$kind[dict get $n $kind] [join $rest { }]"
            }
            lappend out $line; set in 0; continue
        }
        if {$in && ![string match .* $line]} { lappend block $line } else { lappend out $line }
    }
    file mkdir $dir
    set path [file join $dir [file tail $file]]
    set f [open $path w]; puts $f "* characterisation netlist of $file: canonical order, resistors shorted (scripts/liberty/sim.tcl)"; puts $f [join $out \n]; close $f
    return [file normalize $path]
}

# Elements of one subckt (lines) with every resistor shorted: the nodes a
# resistor joins become one (a port's name, else the first in sort
# order); a capacitor left between two names of one node goes.  A
# resistor between two ports stays (a port cannot be renamed).
proc sim_short_r {block ports} {
    set rs {}
    foreach e $block {
        if {[string toupper [string index $e 0]] eq "R" && [llength $e] >= 4} { lappend rs $e }
    }
    if {![llength $rs]} { return $block }
    # groups of nodes joined by resistors (union-find)
    set parent [dict create]
    set root {{parent x} {
        while {[dict exists $parent $x] && [dict get $parent $x] ne $x} { set x [dict get $parent $x] }
        return $x
    }}
    foreach e $rs {
        set a [apply $root $parent [lindex $e 1]]; set b [apply $root $parent [lindex $e 2]]
        if {$a eq $b} continue
        if {$a in $ports && $b in $ports} continue
        # the port, else the name first in sort order, names the group
        if {$b in $ports || ($a ni $ports && [string compare $b $a] < 0)} { lassign [list $b $a] a b }
        dict set parent $b $a
    }
    set out {}
    foreach e $block {
        set kind [string toupper [string index $e 0]]
        switch -- $kind {
            R {
                set a [apply $root $parent [lindex $e 1]]; set b [apply $root $parent [lindex $e 2]]
                if {$a eq $b} continue
                lappend out [lreplace $e 1 2 $a $b]
            }
            C {
                set a [apply $root $parent [lindex $e 1]]; set b [apply $root $parent [lindex $e 2]]
                if {$a eq $b} continue
                lappend out [lreplace $e 1 2 $a $b]
            }
            X {
                # nodes: the words before the subckt name (the last word without =)
                set last 0
                for {set k 1} {$k < [llength $e]} {incr k} {
                    if {[string first = [lindex $e $k]] < 0} { set last $k }
                }
                set w $e
                for {set k 1} {$k < $last} {incr k} {
                    lset w $k [apply $root $parent [lindex $e $k]]
                }
                lappend out $w
            }
            default { lappend out $e }
        }
    }
    return $out
}

# The .subckt CELL ... .ends text of a (library) netlist file
proc sim_subckt_text {file cell} {
    set f [open $file]; set lines [split [read $f] \n]; close $f
    set out ""; set in 0
    foreach line $lines {
        if {!$in && [regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name] && [string equal -nocase $name $cell]} {
            set in 1
        }
        if {$in} {
            append out $line\n
            if {[regexp -nocase {^\s*\.ends} $line]} { return $out }
        }
    }
    error "$cell: no .subckt in $file"
}

# Nodes for one instance: port -> node.  inputs: dict pin -> node.  The
# output OUTPIN (default the first) on node OUT; any other output of a
# multi-output cell on its own unloaded node OUT_<pin>.
proc sim_nodes {ci inputs out vpwr vpb {outpin ""}} {
    set fn [dict get $ci fn]
    set outs [function_outputs $fn]
    if {$outpin eq ""} { set outpin [lindex $outs 0] }
    set nodes {}
    foreach p [dict get $ci ports] {
        if {[dict exists $inputs $p]} { lappend nodes [dict get $inputs $p]
        } elseif {$p eq $outpin} { lappend nodes $out
        } elseif {$p in $outs} { lappend nodes ${out}_[string tolower $p]
        } elseif {$p eq "VPWR"} { lappend nodes $vpwr
        } elseif {$p eq "VPB"} { lappend nodes $vpb
        } elseif {$p in {VGND VNB}} { lappend nodes 0
        } elseif {$p in [function_bias $fn]} { lappend nodes [sim_bias_node $ci $p]
        } else {
            error "[dict get $ci name]: netlist port $p is neither a pin of the declared function nor a supply"
        }
    }
    foreach p [concat [dict get $fn inputs] $outs {VPWR VGND VPB VNB}] {
        if {$p ni [dict get $ci ports]} {
            error "[dict get $ci name]: pin $p is missing from the netlist ports {[dict get $ci ports]}"
        }
    }
    return $nodes
}

proc sim_g {x} { format %.6g $x }

# Pulses of a job: one per slew, in sequence (window: the job's).
# Returns list of {ramp ta tb tc}; ramp = slew / (hi - lo) (full swing).
proc sim_pulses {job} {
    set t $::sim_t1
    set out {}
    foreach slew [dict get $job slews] {
        set ramp [expr {$slew * 1e-9 / ($::sim_hi - $::sim_lo)}]
        set w [expr {$ramp + [dict get $job window]}]
        lappend out [list $ramp $t [expr {$t + $w}] [expr {$t + 2 * $w}]]
        set t [expr {$t + 2 * $w}]
    }
    return $out
}

# Time points a point-by-point transient takes at least: ngspice's
# largest step is tstop/50 (tmax = min(tstep, tstop/50)), as a nominal
# job's 0.5 ns step is 1/16 to 1/21 of its pulse.
set ::sim_points 50

# The measured edges of a job: list of dicts k (slew index), w (1: the
# input rises, 2: it falls), ramp (s), key (the transient's waveforms:
# sim_group, or sim_group/k/w point by point), tw (the input ramp starts),
# te (the edge's window ends), and point by point tstop, tstep and pwl
# (the input source).
#   Nominal corners: the edges of sim_pulses, one transient.  Point by
# point (corner perpoint): each edge its own transient from its own
# operating point, window W = the job's window (the corner's at the
# largest load, longer for long channels and for retries) times
# (load + cmax/50) / (cmax + cmax/50), cmax the cell's largest index load:
# an edge takes time in proportion to the load plus the cell's own output
# capacitance (about a fiftieth of the largest load it is indexed for;
# kit inv_1: 2.3 fF of 0.18 pF).  The window is set by the slow edge (the
# pull-up at 0.6 V) for both edges, as a multi-stage cell's falling output
# waits for an inner rise.  The input ramp starts at W/20 and the
# transient ends at the ramp's end plus W, in sim_points steps or more.
proc sim_edges {corner job} {
    set g [sim_group $job]
    set out {}
    if {![dict get $corner perpoint]} {
        set k 0
        foreach pulse [sim_pulses $job] {
            lassign $pulse ramp ta tb tc
            lappend out [dict create k $k w 1 ramp $ramp key $g tw $ta te $tb] \
                        [dict create k $k w 2 ramp $ramp key $g tw $tb te $tc]
            incr k
        }
        return $out
    }
    set vdd [dict get $corner vdd]
    set load [dict get $job load]
    set cmax [expr {[dict exists $job cmax] ? [dict get $job cmax] : $load}]
    if {[dict exists $job fitted]} {
        # the window fitted to this arc's own edges (char_probe)
        set W [dict get $job window]
    } else {
        set W [expr {[dict get $job window] * ($load + $cmax / 50.0) / ($cmax * 1.02)}]
    }
    set points [expr {[dict exists $job points] ? [dict get $job points] : $::sim_points}]
    set t1 [expr {$W / 20}]
    set k 0
    foreach slew [dict get $job slews] {
        set ramp [expr {$slew * 1e-9 / ($::sim_hi - $::sim_lo)}]
        set te [expr {$t1 + $ramp + $W}]
        foreach w {1 2} v0 [list 0 $vdd] v1 [list $vdd 0] {
            lappend out [dict create k $k w $w ramp $ramp key $g/$k/$w tw $t1 te $te \
                tstop $te tstep [expr {$te / $points}] \
                pwl [list 0 $v0 [sim_g $t1] $v0 [sim_g [expr {$t1 + $ramp}]] $v1]]
        }
        incr k
    }
    return $out
}

# A bias pin (declare_cell ... bias {VGG}) is held at the DC level the
# manifest gives for the corner (bias_v {CORNER {VGG V} ...}); one source
# per cell and pin in a deck (sim_bias_sources).
proc sim_bias_node {ci p} { return "vb_[string tolower [dict get $ci name]]_[string tolower $p]" }
proc sim_bias_sources {corner ci} {
    set fn [dict get $ci fn]
    set d ""
    foreach p [function_bias $fn] {
        set cn [dict get $corner name]
        if {![dict exists $fn bias_v $cn $p]} {
            error "[dict get $ci name]: no $p declared for corner $cn (bias_v in cells/cells.tcl)"
        }
        append d "V[sim_bias_node $ci $p] [sim_bias_node $ci $p] 0 [dict get $fn bias_v $cn $p]\n"
    }
    return $d
}

proc sim_header {corner models title} {
    lassign $models path section
    set d "* $title\n"
    if {$section eq ""} { append d ".include $path\n" } else { append d ".lib $path $section\n" }
    append d ".temp [dict get $corner temp]\n"
    append d ".option [dict get $corner options]\n"
    append d "VDD vdd 0 [dict get $corner vdd]\n"
    return $d
}

# Circuit of transient jobs (of one cell); returns {text save tstop}
proc sim_cell_circuit {corner models ci jobs} {
    set vdd [dict get $corner vdd]
    set d [sim_header $corner $models "[dict get $ci name] transient, [dict get $corner name]"]
    append d ".include [dict get $ci netfile]\n"
    append d [sim_bias_sources $corner $ci]
    set tstop 0
    set save {}
    foreach job $jobs {
        set id [dict get $job id]
        set in [dict create [dict get $job pin] i$id]
        dict for {p v} [dict get $job side] { dict set in $p [expr {$v ? "vdd" : "0"}] }
        if {[dict get $corner perpoint]} {
            # the first edge's input; the session alters it for each edge
            set pwl [dict get [lindex [sim_edges $corner $job] 0] pwl]
        } else {
            set pwl [list 0 0]
            foreach pulse [sim_pulses $job] {
                lassign $pulse ramp ta tb tc
                lappend pwl [sim_g $ta] 0 [sim_g [expr {$ta + $ramp}]] $vdd \
                            [sim_g $tb] $vdd [sim_g [expr {$tb + $ramp}]] 0
                set tstop [expr {max($tstop, $tc)}]
            }
        }
        append d "X$id [sim_nodes $ci $in o$id p$id vdd [dict get $job out]] [dict get $ci name]\n"
        append d "Vp$id vdd p$id 0\n"
        append d "Vi$id i$id 0 PWL($pwl)\n"
        append d "Cl$id o$id 0 [sim_g [expr {[dict get $job load] * 1e-12}]]\n"
        lappend save v(o$id) i(vp$id) i(vi$id)
    }
    append d ".end\n"
    return [list $d $save $tstop]
}

# Circuit of every leakage state (each with its own VPWR and VPB sources)
proc sim_leak_circuit {corner models cis leaks} {
    set d [sim_header $corner $models "leakage states, [dict get $corner name]"]
    foreach f [lsort -unique [lmap lk $leaks {dict get $cis [dict get $lk cell] netfile}]] {
        append d ".include $f\n"
    }
    foreach c [lsort -unique [lmap lk $leaks {dict get $lk cell}]] {
        append d [sim_bias_sources $corner [dict get $cis $c]]
    }
    foreach lk $leaks {
        set id [dict get $lk id]
        set ci [dict get $cis [dict get $lk cell]]
        set in [dict create]
        dict for {p v} [dict get $lk state] { dict set in $p [expr {$v ? "vdd" : "0"}] }
        append d "XL$id [sim_nodes $ci $in ol$id lp$id lb$id] [dict get $ci name]\n"
        append d "VLP$id vdd lp$id 0\nVLB$id vdd lb$id 0\n"
    }
    append d ".end\n"
    return $d
}

# Circuit of a job: one per job (cell, pin, sense, load)
proc sim_group {job} { return "[dict get $job cell].[dict get $job pin].[dict get $job dir].[dict get $job id]" }

# Write the session: model file, circuits, and the control deck.  Returns
# dict deck raws(group -> raw file) dir.  Leakage runs first: a model the
# kit rejects (BSIM4 parameter check) stops the session before any
# transient.
proc sim_session {corner cis jobs leaks work name} {
    set dir [file normalize [file join $work $name]]
    file delete -force $dir
    file mkdir $dir
    # each cell's circuits read the models cut to that cell's own bins:
    # ngspice copies every kept bin into every FET instance, so the union
    # of the session's bins cost each circuit more to load and expand (tt,
    # 37 cells: 544 s of ngspice with the union, 518 s with a cut per cell,
    # the Liberty identical to the byte)
    set models [dict create]
    dict for {c ci} $cis {
        dict set models $c [sim_models_file $corner [sim_devices [list [dict get $ci netfile]]] $dir $c]
    }
    set ctl "* ilsynth characterisation session [dict get $corner name]\n.control\n[ngspice_control_text]set filetype=binary\n"
    # small circuits: ngspice's subckt expansion grows faster than linearly
    # (54 leakage states in one circuit: 5.2 s; per cell: 0.3 s in all)
    set lcells [lsort -unique [lmap lk $leaks {dict get $lk cell}]]
    foreach c $lcells {
        set cl [lmap lk $leaks {if {[dict get $lk cell] ne $c} continue; set lk}]
        set f [open $dir/$c.leak.cir w]; puts -nonewline $f [sim_leak_circuit $corner [dict get $models $c] $cis $cl]; close $f
        append ctl "source $dir/$c.leak.cir\noption gmin=1e-15\nop\n"
        foreach lk $cl {
            set id [dict get $lk id]
            append ctl "print vlp$id#branch vlb$id#branch\n"
        }
        append ctl "echo ILS_DONE $c.leak\nrusage everything\nremcirc\n"
    }
    # `option` outlives the circuit: the corner's for the transients
    append ctl "option gmin=[dict get $corner gmin]\n"
    set raws [dict create]
    set groups [dict create]
    foreach j $jobs { dict lappend groups [sim_group $j] $j }
    dict for {g gj} $groups {
        set ci [dict get $cis [dict get [lindex $gj 0] cell]]
        lassign [sim_cell_circuit $corner [dict get $models [dict get $ci name]] $ci $gj] text save tstop
        set f [open $dir/$g.cir w]; puts -nonewline $f $text; close $f
        if {[dict get $corner perpoint]} {
            # one circuit, one transient per edge: its input altered
            append ctl "source $dir/$g.cir\nsave $save\n"
            foreach j $gj {
                foreach e [sim_edges $corner $j] {
                    set raw $dir/[string map {/ .} [dict get $e key]].raw
                    dict set raws [dict get $e key] $raw
                    append ctl "alter @vi[dict get $j id]\[pwl\] = \[ [dict get $e pwl] \]\n"
                    append ctl "tran [sim_g [dict get $e tstep]] [sim_g [dict get $e tstop]]\n"
                    append ctl "write $raw $save\ndestroy all\n"
                }
            }
            append ctl "echo ILS_DONE $g\nrusage everything\nremcirc\n"
            continue
        }
        set raw $dir/$g.raw
        dict set raws $g $raw
        append ctl "source $dir/$g.cir\nsave $save\ntran [dict get $corner tstep] [sim_g $tstop]\n"
        append ctl "write $raw $save\necho ILS_DONE $g\nrusage everything\ndestroy all\nremcirc\n"
    }
    append ctl "quit\n.endc\n.end\n"
    set deck $dir/session.spice
    set f [open $deck w]; puts -nonewline $f $ctl; close $f
    return [dict create deck $deck raws $raws dir $dir]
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
                return "cell [dict get $j cell] (leakage state [fn_when [dict get $j state]])"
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

# scripts/slot.sh, which a session runs under when ILS_SLOTS is set (make
# test's job slots)
set ::sim_slot_sh [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] scripts slot.sh]

# Run the session; returns dict vals (op values) cols (cell -> transient
# columns).  A failed run is an error naming the cell and arc: from the
# first error line (or the line before it) that names an instance, else
# the circuit that had not finished.
# Run CIS (cell -> info) with their JOBS and LEAKS in SESSIONS ngspice
# sessions at once, the cells dealt round-robin (1: one session for all, as
# a corner's characterisation does by default).  Returns the merged
# results: vals, cols, times (circuit -> s), invalid (cell -> why).
proc sim_run {corner cis jobs leaks work name {sessions 1}} {
    set cells [dict keys $cis]
    set sessions [expr {max(1, min($sessions, [llength $cells]))}]
    set runs {}
    for {set i 0} {$i < $sessions} {incr i} {
        set mine {}
        for {set k $i} {$k < [llength $cells]} {incr k $sessions} { lappend mine [lindex $cells $k] }
        set sname [expr {$sessions == 1 ? $name : "$name.s$i"}]
        set scis [dict filter $cis script {c ci} {expr {$c in $mine}}]
        set sjobs [lmap j $jobs {if {[dict get $j cell] ni $mine} continue; set j}]
        set sleaks [lmap j $leaks {if {[dict get $j cell] ni $mine} continue; set j}]
        lappend runs [list [sim_session $corner $scis $sjobs $sleaks $work $sname] $scis $sjobs $sleaks]
    }
    # the sessions run side by side; each leaves its log and exit code
    # (under make test, each holding a job slot: scripts/slot.sh)
    set slot [expr {[info exists ::env(ILS_SLOTS)] && $::env(ILS_SLOTS) ne "" ? "'$::sim_slot_sh' " : ""}]
    set sh ""
    foreach r $runs {
        set dir [dict get [lindex $r 0] dir]
        # stderr apart: ngspice's model warnings interleaved with stdout
        # split its printed values ("lb68#branch" for "vlb68#branch")
        # in the session's own folder (its .spiceinit, bsim4v5.out), one thread
        append sh "($slot[ngspice_sh $dir $dir/session.spice] > '$dir/session.log' 2> '$dir/session.err'; echo \$? > '$dir/session.rc') &\n"
    }
    append sh "wait\n"
    # a session's outcome is in its rc file and log, read below
    catch {exec sh -c $sh}
    set out [dict create vals {} cols {} times {} invalid {}]
    foreach r $runs {
        lassign $r s scis sjobs sleaks
        set one [sim_collect $corner $scis $sjobs $sleaks $s]
        foreach k {vals cols times invalid} {
            dict set out $k [dict merge [dict get $out $k] [dict get $one $k]]
        }
    }
    return $out
}

# Results of one finished session S (from sim_session): parses its log
# and waveforms; a failure not explained by a rejected model is an error
# naming the cell and arc.
proc sim_collect {corner cis jobs leaks s} {
    set log [file join [dict get $s dir] session.log]
    set rcfile [file join [dict get $s dir] session.rc]
    set rc 1
    if {[file exists $rcfile]} {
        set f [open $rcfile]; set rc [string trim [read $f]]; close $f
    }
    if {![file exists $log]} { error "cells [dict keys $cis]: ngspice left no log in [dict get $s dir]" }
    set f [open $log]; set out [read $f]; close $f
    set lines [split $out \n]
    # the values from stdout; errors and model checks from both streams
    set errfile [file join [dict get $s dir] session.err]
    set alllines $lines
    if {[file exists $errfile]} {
        set f [open $errfile]; set errout [read $f]; close $f
        set alllines [concat $lines [split $errout \n]]
        append out \n $errout
    }
    set vals [dict create]
    foreach line $lines {
        if {[regexp {^([a-z][a-z0-9#]*)\s+=\s+([-+0-9.eE]+)} $line -> k v]} { dict set vals $k $v }
    }
    # ngspice goes on after a circuit fails: find the circuits whose
    # results are missing (leakage values, waveforms)
    set failed {}
    foreach lk $leaks {
        set id [dict get $lk id]
        if {![dict exists $vals vlp$id#branch] || ![dict exists $vals vlb$id#branch]} {
            lappend failed [dict get $lk cell].leak
        }
    }
    set cols [dict create]
    set groups [dict create]
    foreach j $jobs { dict lappend groups [sim_group $j] $j }
    dict for {key raw} [dict get $s raws] {
        # key: the group, or group/slew/edge point by point
        set g [lindex [split $key /] 0]
        if {![file exists $raw] || [catch {sim_read_raw $raw} c]} { lappend failed $g; continue }
        foreach j [dict get $groups $g] {
            if {![dict exists $c v(o[dict get $j id])]} { lappend failed $g; break }
        }
        dict set cols $key $c
    }
    set failed [lsort -unique $failed]
    # devices the kit's models reject (BSIM4 parameter check): cell -> why
    set invalid [dict create]
    set inst ""
    foreach line $alllines {
        if {[regexp {Checking parameters for BSIM \S+ model (\S+):(\S+)} $line -> inst model]} continue
        if {$inst ne "" && [regexp {^Fatal: (.*)$} $line -> why]} {
            set path [split $inst .]
            set who [sim_blame [lindex $path 0] $jobs $leaks]
            if {[regexp {^cell (\S+)} $who -> cell] && ![dict exists $invalid $cell]} {
                set dev [string toupper [lindex $path end]]
                set desc $dev
                set f [open [dict get $cis $cell netfile]]; set nt [read $f]; close $f
                foreach nl [split $nt \n] {
                    if {[string equal -nocase [lindex $nl 0] $dev]} {
                        set desc "$dev [lsearch -inline -glob -nocase $nl sky130_fd_pr__*]\
                                  [lsearch -inline -glob -nocase $nl w=*] [lsearch -inline -glob -nocase $nl l=*]"
                    }
                }
                dict set invalid $cell "the kit's [dict get $corner model] models reject device $desc\
                    ($model: $why)"
            }
        }
        if {![regexp {^(Fatal|Warning)} $line]} { set inst "" }
    }
    if {$rc || [llength $failed]} {
        foreach g $failed {
            lassign [split $g .] c pin dir
            if {[dict exists $invalid $c]} continue
            # a failure not explained by a rejected model: name cell and arc
            set first ""; set who ""
            set k 0
            foreach line $alllines {
                if {[regexp {[Ee]rror|[Ff]atal|aborted|singular|[Tt]imestep too small|[Uu]nable} $line]} {
                    if {$first eq ""} { set first [string trim $line] }
                    foreach l [lrange $alllines [expr {max(0, $k - 3)}] $k] {
                        set who [sim_blame $l $jobs $leaks]
                        if {$who ne "" && [string match "cell $c *" $who]} break
                        set who ""
                    }
                    if {$who ne ""} break
                }
                incr k
            }
            # name the cell and every arc of it that failed
            set arcs {}; set leak 0
            foreach g2 $failed {
                lassign [split $g2 .] c2 pin2 - id2
                if {$c2 ne $c} continue
                if {$pin2 eq "leak"} { set leak 1; continue }
                foreach j $jobs {
                    if {[dict get $j id] == $id2 && "$pin2->[dict get $j out]" ni $arcs} {
                        lappend arcs "$pin2->[dict get $j out]"
                    }
                }
            }
            set who "cell $c"
            if {[llength $arcs]} { append who " arc [join $arcs {, }]" }
            if {$leak} { append who [expr {[llength $arcs] ? " and its leakage states" : " leakage states"}] }
            if {$first eq ""} { set first [string trim [lindex [split [string trim $out] \n] end]] }
            error "$who: ngspice failed ($first); log $log"
        }
        if {$rc && ![dict size $invalid]} { error "cells [dict keys $cis]: ngspice exited with an error; log $log" }
    }
    # seconds per circuit, from the elapsed time printed after each one
    set times [dict create]
    set prev 0.0; set cur ""
    foreach line $lines {
        if {[regexp {^ILS_DONE (\S+)} $line -> cur]} continue
        if {$cur ne "" && [regexp {^Total elapsed time \(seconds\) = ([0-9.]+)} $line -> t]} {
            dict set times $cur [expr {$t - $prev}]
            set prev $t; set cur ""
        }
    }
    return [dict create vals $vals cols $cols times $times invalid $invalid]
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
            set lin [expr {$ta + ($level - $prev) / ($x - $prev) * ($t - $ta)}]
            # inverse cubic through the 4 samples around the crossing, when
            # they are monotonic: the solver's samples are sparse on fast
            # edges and linear interpolation biased the 20-80 % times
            if {$p >= 2 && $p + 1 < $n} {
                set ts [lrange $time [expr {$p - 2}] [expr {$p + 1}]]
                set vs [lrange $v [expr {$p - 2}] [expr {$p + 1}]]
                set mono 1
                for {set k 1} {$k < 4} {incr k} {
                    set dv [expr {[lindex $vs $k] - [lindex $vs [expr {$k - 1}]]}]
                    if {$up ? $dv <= 0 : $dv >= 0} { set mono 0 }
                }
                if {$mono} {
                    set tc 0.0
                    for {set i 0} {$i < 4} {incr i} {
                        set li 1.0
                        for {set j 0} {$j < 4} {incr j} {
                            if {$i == $j} continue
                            set li [expr {$li * ($level - [lindex $vs $j]) / ([lindex $vs $i] - [lindex $vs $j])}]
                        }
                        set tc [expr {$tc + $li * [lindex $ts $i]}]
                    }
                    if {$tc >= $ta && $tc <= $t} { return $tc }
                }
            }
            return $lin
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

# An output must end each edge's window within this fraction of VDD of
# its rail (else the next pulse starts off the rail)
set ::sim_settle 0.01

# Time after which column V stays within FRAC * VDD of its last value
# TARGET (the settling time); "" if its last value is not within that of
# TARGET.
proc sim_settled_at {time v target band} {
    if {abs([lindex $v end] - $target) > $band} { return "" }
    for {set p [expr {[llength $v] - 1}]} {$p > 0} {incr p -1} {
        if {abs([lindex $v [expr {$p - 1}]] - $target) > $band} { return [lindex $time $p] }
    }
    return [lindex $time 0]
}

# Results: {res problems}; problems: dict job id -> message; res: dict "id,k" (k = slew index) -> dict cell_rise/cell_fall,
# rise/fall_transition (ns), rise/fall_power (pJ: supply energy minus
# 1/2 C V^2, the kit's convention), rise/fall_capacitance (pF, input
# charge / V); "L<id>" -> leakage power (nW).  A missing or unsettled edge
# is an error naming cell, arc, edge, slew and load.
proc sim_results {corner jobs leaks run} {
    set vdd [dict get $corner vdd]
    set vals [dict get $run vals]
    set res [dict create]
    set problems [dict create]
    foreach job $jobs {
      if {[catch {
        set id [dict get $job id]
        set where "cell [dict get $job cell] arc [dict get $job pin]->[dict get $job out]"
        set slews [dict get $job slews]
        foreach e [sim_edges $corner $job] {
            dict with e {}
            set cols [dict get $run cols $key]
            set time [dict get $cols time]
            set vo [dict get $cols v(o$id)]
            set ip [dict get $cols i(vp$id)]
            set ii [dict get $cols i(vi$id)]
            set at "slew [lindex $slews $k] ns, load [dict get $job load] pF"
            set up [expr {($w == 1) == ([dict get $job dir] eq "pos")}]
            set edge [expr {$up ? "rise" : "fall"}]
            set ie [expr {$w == 1 ? "rise" : "fall"}]
            # the edge starts from its rail (the operating point, or the
            # previous edge settled)
            set s0 [sim_at $time $vo $tw]
            if {abs($s0 - ($up ? 0 : $vdd)) > $::sim_settle * $vdd} {
                error "$where: output does not start at its rail ($edge after input $ie starts at [sim_g $s0] V; $at)"
            }
            foreach x {l m h} frac [list $::sim_lo 0.5 $::sim_hi] {
                set $x [sim_cross $time $vo $tw $te [expr {$frac * $vdd}] $up]
                if {[set $x] eq ""} {
                    error "$where: output never switches ($edge after input $ie; $at)"
                }
            }
            set s [sim_at $time $vo $te]
            if {abs($s - ($up ? $vdd : 0)) > $::sim_settle * $vdd} {
                error "$where: output does not settle ($edge after input $ie ends at [sim_g $s] V; $at)"
            }
            set en [expr {$vdd * [sim_integ $time $ip $tw $te] * 1e12
                         - 0.5 * [dict get $job load] * $vdd * $vdd}]
            set q [sim_integ $time $ii $tw $te]
            dict set res $id,$k cell_$edge [expr {($m - ($tw + 0.5 * $ramp)) * 1e9}]
            dict set res $id,$k ${edge}_transition [expr {abs($h - $l) * 1e9}]
            dict set res $id,$k ${edge}_power $en
            dict set res $id,$k ${ie}_capacitance [expr {($w == 1 ? -$q : $q) / $vdd * 1e12}]
        }
      } msg]} {
        # the caller may retry the job with more time
        dict set problems $id $msg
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
    return [list $res $problems]
}
