#!/usr/bin/env tclsh
# The block flows against their specification (flow/spec.tcl): every
# flow/DESIGN/config.mk (with flow/common/ils.mk, as make reads them),
# flow/DESIGN/constraint.sdc, the Liberty headers of lib/ and of the kit,
# the ORFS platform's Liberty, RC rules and derate, and the sign-off script,
# each setting compared with the table.  No tool is run: the files are read.
#
#   tclsh checks/flow_spec.tcl [--spec F] [--flow DIR] [--lib DIR]
#         [--kit-lib DIR] [--platform DIR] [--orfs-scripts DIR] [--sta F]
#
# Defaults: flow/spec.tcl, flow, lib, $PDK_ROOT/sky130A/libs.ref/
# sky130_fd_sc_hd/lib, $FLOW_HOME/platforms/sky130hd,
# $FLOW_HOME/scripts, checks/block_sta.tcl (PDK_ROOT /opt/pdk, FLOW_HOME
# /opt/orfs/flow unless set).  Prints one line per difference,
#   flow spec: DESIGN SETTING: declared D, found F (FILE)
# then "flow spec: N designs, M settings compared, K differences"; exit 0
# only with no difference.  A setting that cannot be read (a file missing, a
# line not understood, a value that is not a number) is a difference, as is
# a design under flow/ with no entry in the table, an entry with no design,
# and a Liberty of lib/ the table does not declare.

namespace eval fspec {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable diffs {}
    variable compared 0
    variable platform_vars {}
    variable platform_cfg ""

}
proc fspec::read_file {f} { set h [open $f]; set t [read $h]; close $h; return $t }

# a difference: what, declared, found, where
proc fspec::diff {what declared found where} {
    variable diffs
    lappend diffs "flow spec: $what: declared $declared, found $found ($where)"
}

# --- the table --------------------------------------------------------------
proc fspec::load_spec {file} {
    set ::fspec::S [dict create platform {} rc {} liberty {} design {} kit_corners {}]
    set i [interp create -safe]
    foreach cmd {platform rc_corner liberty design kit_corners} { interp alias $i $cmd {} fspec::spec_$cmd }
    set rc [catch {$i eval [read_file $file]} msg]
    interp delete $i
    if {$rc} { error "$file: $msg" }
    if {![dict size [dict get $::fspec::S design]]} { error "$file: no design declared" }
    return $::fspec::S
}
proc fspec::body_dict {what body keys} {
    if {[catch {dict size $body}]} { error "$what: body is not a list of keys and values" }
    foreach k [dict keys $body] { if {$k ni $keys} { error "$what: unknown key $k" } }
    foreach k $keys { if {![dict exists $body $k]} { error "$what: no $k" } }
    return $body
}
proc fspec::spec_platform {name body} {
    dict set ::fspec::S platform $name [body_dict "platform $name" $body \
        {kit_lib rcx_rules rcx_models rcx_model_index set_rc derate}]
}
proc fspec::spec_kit_corners {corners} { dict set ::fspec::S kit_corners [lsort $corners] }
proc fspec::spec_rc_corner {name body} {
    dict set ::fspec::S rc $name [body_dict "rc_corner $name" $body {platform rules model_index}]
}
proc fspec::spec_liberty {side corner body} {
    if {$side ni {ils kit}} { error "liberty $side $corner: side must be ils or kit" }
    if {[catch {dict size $body}]} { error "liberty $side $corner: body is not a list of keys and values" }
    if {[dict exists $::fspec::S liberty $side $corner]} { error "liberty $side $corner declared twice" }
    dict set ::fspec::S liberty $side $corner $body
}
proc fspec::spec_design {name body} {
    if {[dict exists $::fspec::S design $name]} { error "design $name declared twice" }
    set d [body_dict "design $name" $body {clock period input_delay output_delay load input_transition
        driving_cell derate setup_slack_margin hold_slack_margin corners limits pin_limits why}]
    foreach t [dict get $d corners] {
        if {[catch {dict size $t}] || [lsort [dict keys $t]] ne {ils kit rc}} {
            error "design $name: corner triple '$t' is not {ils C kit K rc R}"
        }
    }
    dict set ::fspec::S design $name $d
}

# the README's ORFS lines in a file of their own (made once a run)
proc fspec::readme_mk {} {
    variable root
    variable readme_mk
    if {[info exists readme_mk]} { return $readme_mk }
    source [file join $root scripts readme_lines.tcl]
    set lines [readme_orfs_lines [read_file [file join $root README.md]]]
    set readme_mk [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] flow_spec_readme_[pid].mk]
    set h [open $readme_mk w]; puts -nonewline $h $lines; close $h
    return $readme_mk
}

# --- make: the assignments of a config.mk, includes followed ----------------
# VARS is the dict of variables set so far; returns it updated.  A line
# that is not a comment, an assignment or an include is an error.
proc fspec::read_make {file vars resolve} {
    if {![file readable $file]} { error "cannot read $file" }
    set text [string map [list "\\\n" " "] [read_file $file]]
    set n 0
    foreach line [split $text \n] {
        incr n
        set l [string trim [regsub {\s#.*$} $line ""]]
        if {$l eq "" || [string index $l 0] eq "#"} continue
        if {[regexp {^-?include\s+(\S+)$} $l -> inc]} {
            set f [{*}$resolve $inc]
            if {$f eq ""} { error "$file line $n: include $inc not understood" }
            set vars [read_make $f $vars $resolve]
            continue
        }
        if {![regexp {^(?:override\s+)?(?:export\s+)?([A-Za-z_][A-Za-z0-9_]*)\s*(\?=|:=|\+=|=)\s*(.*)$} $l -> var op val]} {
            error "$file line $n: not understood: $l"
        }
        set val [string trim $val]
        switch -- $op {
            ?= { if {![dict exists $vars $var]} { dict set vars $var $val } }
            += { dict set vars $var [string trim "[expr {[dict exists $vars $var] ? [dict get $vars $var] : {}}] $val"] }
            default { dict set vars $var $val }
        }
    }
    return $vars
}

# --- SDC: evaluated with each command it may hold stubbed --------------------
# returns a dict: clock, period, input_delay, output_delay, load,
# input_transition, driving_cell (each an ordered dict PORTS -> value,
# later lines overriding), derate (list of set_timing_derate lines)
proc fspec::read_sdc {file} {
    if {![file readable $file]} { error "cannot read $file" }
    set ::fspec::sdc [dict create clock {} period {} input_delay {} output_delay {} load {} \
        input_transition {} driving_cell {} derate {}]
    set i [interp create -safe]
    foreach cmd [$i eval info commands] {
        if {$cmd ni {set expr if foreach list lindex llength string incr proc return rename unknown}} {
            catch {$i hide $cmd}
        }
    }
    interp alias $i current_design {} fspec::sdc_ignore
    interp alias $i all_inputs {} fspec::sdc_ports *
    interp alias $i all_outputs {} fspec::sdc_ports *
    interp alias $i get_ports {} fspec::sdc_get_ports
    interp alias $i create_clock {} fspec::sdc_clock
    interp alias $i set_input_delay {} fspec::sdc_delay input_delay
    interp alias $i set_output_delay {} fspec::sdc_delay output_delay
    interp alias $i set_load {} fspec::sdc_value load
    interp alias $i set_input_transition {} fspec::sdc_value input_transition
    interp alias $i set_driving_cell {} fspec::sdc_driving_cell
    interp alias $i set_timing_derate {} fspec::sdc_derate
    set rc [catch {$i eval [read_file $file]} msg]
    interp delete $i
    if {$rc} { error "$file: not understood: $msg" }
    return $::fspec::sdc
}
proc fspec::sdc_ignore {args} {}
proc fspec::sdc_ports {what} { return [list PORTS $what] }
proc fspec::sdc_get_ports {args} {
    if {[llength $args] != 1} { error "get_ports $args: one pattern expected" }
    return [list PORTS [lindex $args 0]]
}
proc fspec::sdc_target {t} {
    if {[llength $t] != 2 || [lindex $t 0] ne "PORTS"} { error "'$t' is not all_inputs, all_outputs or get_ports" }
    return [lindex $t 1]
}
proc fspec::sdc_number {cmd v} {
    if {![string is double -strict $v]} { error "$cmd: '$v' is not a number" }
    return $v
}
proc fspec::sdc_clock {args} {
    set name ""; set period ""; set rest {}
    for {set k 0} {$k < [llength $args]} {incr k} {
        set a [lindex $args $k]
        switch -- $a {
            -name { set name [lindex $args [incr k]] }
            -period { set period [sdc_number create_clock [lindex $args [incr k]]] }
            default { lappend rest $a }
        }
    }
    if {[llength $rest]} { error "create_clock: source or option '$rest' not understood (a virtual clock expected)" }
    if {[dict get $::fspec::sdc clock] ne ""} { error "create_clock: a second clock" }
    dict set ::fspec::sdc clock $name
    dict set ::fspec::sdc period $period
}
proc fspec::sdc_delay {which args} {
    if {[llength $args] != 4 || [lindex $args 1] ne "-clock"} { error "set_$which $args: want VALUE -clock CLK PORTS" }
    lassign $args v - clk t
    if {$clk ne [dict get $::fspec::sdc clock]} { error "set_$which: clock $clk is not the one created" }
    set ports [sdc_target $t]
    dict unset ::fspec::sdc $which $ports
    dict set ::fspec::sdc $which $ports [sdc_number set_$which $v]
}
proc fspec::sdc_value {which args} {
    if {[llength $args] != 2} { error "set_$which $args: want VALUE PORTS" }
    lassign $args v t
    set ports [sdc_target $t]
    dict unset ::fspec::sdc $which $ports
    dict set ::fspec::sdc $which $ports [sdc_number set_$which $v]
}
proc fspec::sdc_driving_cell {args} {
    set ports [sdc_target [lindex $args end]]
    dict unset ::fspec::sdc driving_cell $ports
    dict set ::fspec::sdc driving_cell $ports [lrange $args 0 end-1]
}
proc fspec::sdc_derate {args} { dict lappend ::fspec::sdc derate $args }

# --- Liberty: the attributes of the header (before the first cell) -----------
proc fspec::lib_header {file} {
    if {![file readable $file]} { error "cannot read $file" }
    set h [open $file]; set text ""
    while {[gets $h line] >= 0} {
        if {[regexp {^\s*cell\s*\(} $line]} break
        append text $line \n
    }
    close $h
    regsub -all {/\*.*?\*/} $text {} text
    set attrs [dict create]
    foreach {- k v} [regexp -all -inline {(?:^|\n)\s*([A-Za-z_]+)\s*:\s*"?([^";\n]*?)"?\s*;} $text] {
        if {![dict exists $attrs $k]} { dict set attrs $k $v }
    }
    if {[regexp {capacitive_load_unit\s*\(\s*([0-9.]+)\s*,\s*"?([A-Za-z]+)"?\s*\)} $text -> n u]} {
        dict set attrs capacitive_load_unit [list $n $u]
    }
    return $attrs
}
# the cells a Liberty defines
proc fspec::lib_cells {file} {
    regexp -all -inline {\n\s*cell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)} [read_file $file]
}

# equal: numbers numerically (relative 1e-9), lists element by element
proc fspec::same {a b} {
    if {[llength $a] != [llength $b]} { return 0 }
    if {[llength $a] > 1} {
        foreach x $a y $b { if {![same $x $y]} { return 0 } }
        return 1
    }
    if {[string is double -strict $a] && [string is double -strict $b]} {
        return [expr {abs($a - $b) <= 1e-9 * max(abs($a), abs($b), 1e-30)}]
    }
    return [expr {$a eq $b}]
}
proc fspec::compare {what declared found where} {
    variable compared
    incr compared
    if {![same $declared $found]} { diff $what $declared $found $where }
}
proc fspec::show {v} { expr {$v eq "" ? "(nothing)" : $v} }

# ORFS's default of a variable (its scripts/variables.yaml)
proc fspec::orfs_default {scripts var} {
    set f [file join $scripts variables.yaml]
    if {![file readable $f]} { error "cannot read $f" }
    set in 0
    foreach line [split [read_file $f] \n] {
        if {[regexp {^([A-Za-z_0-9]+):\s*$} $line -> v]} { set in [expr {$v eq $var}]; continue }
        if {$in && [regexp {^  default:\s*(.*?)\s*$} $line -> d]} { return $d }
    }
    error "$f: no default for $var"
}

# --- the check ---------------------------------------------------------------
proc fspec::run {o} {
    variable diffs
    set spec_file [dict get $o spec]
    if {[catch {load_spec $spec_file} spec]} {
        diff "table" "a readable table" "'$spec'" $spec_file
        return
    }
    set flow [dict get $o flow]; set lib [dict get $o lib]; set kitdir [dict get $o kit-lib]
    set plat [dict get $o platform]; set scripts [dict get $o orfs-scripts]

    # the platform: the kit Liberty ORFS reads, its RC corner, no derate
    set pname [file tail $plat]
    if {![dict exists $spec platform $pname]} {
        diff "platform $pname" "an entry" "none" $spec_file
    } else {
        set p [dict get $spec platform $pname]
        set pcfg [file join $plat config.mk]
        if {[catch {read_make $pcfg {} {apply {f {return ""}}}} pv]} {
            diff "platform $pname settings" "readable" "'$pv'" $pcfg
        } else {
            set ::fspec::platform_vars $pv
            set ::fspec::platform_cfg $pcfg
            set kit_lib "(not set)"
            if {[dict exists $pv LIB_FILES] &&
                ![regexp {sky130_fd_sc_hd__([A-Za-z0-9_]+)\.lib} [lindex [dict get $pv LIB_FILES] 0] -> kit_lib]} {
                set kit_lib "'[dict get $pv LIB_FILES]'"
            }
            compare "platform $pname kit_lib (LIB_FILES)" [dict get $p kit_lib] $kit_lib $pcfg
            set rules "(not set)"
            if {[dict exists $pv RCX_RULES]} { set rules [file tail [dict get $pv RCX_RULES]] }
            compare "platform $pname rcx_rules (RCX_RULES)" [dict get $p rcx_rules] $rules $pcfg
        }
        set rf [file join $plat [dict get $p rcx_rules]]
        if {![file readable $rf]} { diff "platform $pname rcx_models" [dict get $p rcx_models] "no file" $rf } else {
            set t [read_file $rf]
            set models "unreadable"
            if {[regexp {\nDensityRate\s+(\d+)} $t -> m]} { set models $m }
            set nmod [regexp -all {\nDensityModel\s+\d+} $t]
            compare "platform $pname rcx_models (DensityRate)" [dict get $p rcx_models] $models $rf
            compare "platform $pname rcx_models (DensityModel blocks)" [dict get $p rcx_models] $nmod $rf
        }
        set fr [file join $scripts final_report.tcl]
        set idx "unreadable"
        if {[file readable $fr] && [regexp -all -inline {define_process_corner\s+-ext_model_index\s+(\d+)} [read_file $fr]] ne ""} {
            set idx [lsort -unique [lmap {- i} [regexp -all -inline {define_process_corner\s+-ext_model_index\s+(\d+)} [read_file $fr]] {set i}]]
        }
        compare "platform $pname rcx_model_index (final report)" [dict get $p rcx_model_index] $idx $fr
        set sr [file join $plat [dict get $p set_rc]]
        compare "platform $pname set_rc" [dict get $p set_rc] [expr {[file readable $sr] ? [dict get $p set_rc] : "no file"}] $sr
        set der [expr {[file exists [file join $plat derate.tcl]] ? "derate.tcl" : "none"}]
        compare "platform $pname derate" [dict get $p derate] $der $plat
        dict for {rn r} [dict get $spec rc] {
            compare "rc_corner $rn platform" [dict get $r platform] $pname $spec_file
            compare "rc_corner $rn rules" [dict get $r rules] [dict get $p rcx_rules] $spec_file
            compare "rc_corner $rn model_index" [dict get $r model_index] [dict get $p rcx_model_index] $spec_file
        }
    }

    # the corners the kit ships a Liberty at
    set kitc [lsort [lmap f [glob -nocomplain -directory $kitdir sky130_fd_sc_hd__*.lib] {
        if {[string match *_ccsnoise.lib $f]} continue
        regsub {^sky130_fd_sc_hd__(.*)\.lib$} [file tail $f] {\1}
    }]]
    compare "kit_corners" [show [dict get $spec kit_corners]] [show $kitc] $kitdir

    # the Liberty headers: every one of lib/ declared, each declared attribute
    set ours [lsort [lmap f [glob -nocomplain -directory $lib ils_hd__*.lib] {
        regsub {^ils_hd__(.*)\.lib$} [file tail $f] {\1}
    }]]
    foreach c $ours {
        if {![dict exists $spec liberty ils $c]} { diff "Liberty ils_hd__$c" "an entry" "a file with none" $spec_file }
    }
    set headers [dict create]
    dict for {side corners} [dict get $spec liberty] {
        dict for {c attrs} $corners {
            set f [expr {$side eq "ils" ? [file join $lib ils_hd__$c.lib] : [file join $kitdir sky130_fd_sc_hd__$c.lib]}]
            if {[catch {lib_header $f} h]} { diff "Liberty $side $c" "a header" "'$h'" $f; continue }
            dict set headers $side $c $h
            dict for {k v} $attrs {
                compare "Liberty $side $c $k" $v [expr {[dict exists $h $k] ? [dict get $h $k] : "(none)"}] $f
            }
        }
    }

    # the sign-off script: no derate
    set sta [dict get $o sta]
    set sta_derate [expr {![file readable $sta] ? "unreadable" : [regexp {set_timing_derate} [read_file $sta]] ? "set_timing_derate" : "none"}]
    # the flow's hooks and shared Tcl: no derate
    set hook_derate {}
    foreach f [concat [glob -nocomplain -directory [file join $flow common] *.tcl] [glob -nocomplain -directory $flow */*.tcl]] {
        if {[regexp {set_timing_derate} [read_file $f]]} { lappend hook_derate [file tail [file dirname $f]]/[file tail $f] }
    }

    # every design under flow/ has an entry, every entry a design
    set designs [lsort [lmap f [glob -nocomplain -directory $flow */config.mk] {file tail [file dirname $f]}]]
    foreach d $designs {
        if {![dict exists $spec design $d]} { diff "$d" "an entry in the table" "a design with none" [file join $flow $d config.mk] }
    }
    dict for {d s} [dict get $spec design] {
        if {$d ni $designs} { diff "$d" "a design" "no [file join $flow $d config.mk]" $spec_file; continue }
        design_check $o $d $s $spec $headers $sta_derate $hook_derate
    }
}

proc fspec::design_check {o d s spec headers sta_derate hook_derate} {
    set flow [dict get $o flow]; set lib [dict get $o lib]; set kitdir [dict get $o kit-lib]
    set cfg [file join $flow $d config.mk]
    set common [file join $flow common ils.mk]
    # make's view: ILS_ROOT and ILS_DIR resolve to the flow's folders
    # and $(ILS_README_MK), the user's path, to the README's ORFS lines
    # (scripts/readme_lines.tcl, as checks/block_flow.sh writes them)
    set resolve [list apply {{flow f} {
        if {[regexp {^\$\(ILS_ROOT\)/flow/(.*)$} $f -> rest]} { return [file join $flow $rest] }
        if {$f eq {$(ILS_README_MK)}} { return [fspec::readme_mk] }
        return ""
    }} $flow]
    if {[catch {read_make $cfg {} $resolve} v]} { diff "$d settings" "readable" "'$v'" $cfg; return }
    foreach {k want} [list DESIGN_NAME $d PLATFORM [lindex [dict keys [dict get $spec platform]] 0]] {
        compare "$d $k" $want [expr {[dict exists $v $k] ? [dict get $v $k] : "(not set)"}] $cfg
    }
    # settings ORFS must take from the platform, never from a design
    foreach k {LIB_FILES RCX_RULES SET_RC_TCL} {
        if {[dict exists $v $k]} { diff "$d $k" "(the platform's)" [dict get $v $k] $cfg }
    }
    # slack margins: the config's, else the platform's, else ORFS's default
    foreach {key var} {setup_slack_margin SETUP_SLACK_MARGIN hold_slack_margin HOLD_SLACK_MARGIN} {
        if {[dict exists $v $var]} { set f [dict get $v $var]; set where $cfg } elseif {
            [dict exists $::fspec::platform_vars $var]} { set f [dict get $::fspec::platform_vars $var]; set where $::fspec::platform_cfg } else {
            catch {orfs_default [dict get $o orfs-scripts] $var} f
            set where "unset in $cfg: ORFS default"
        }
        if {![string is double -strict $f]} { diff "$d $key" [dict get $s $key] "'$f' (not a number)" $where; continue }
        compare "$d $key" [dict get $s $key] $f $where
    }

    # the SDC
    set sdcf [expr {[dict exists $v SDC_FILE] ? [string map [list {$(ILS_DIR)} [file join $flow $d]] [dict get $v SDC_FILE]] : ""}]
    if {$sdcf eq "" || [string match {*$(*} $sdcf]} { diff "$d SDC_FILE" "flow/$d/constraint.sdc" [show $sdcf] $cfg; return }
    set sdc_ok [expr {![catch {read_sdc $sdcf} sdc]}]
    if {!$sdc_ok} { diff "$d constraints" "readable" "'$sdc'" $sdcf } else {
        foreach k {clock period input_delay output_delay load} {
            compare "$d $k" [dict get $s $k] [show [dict get $sdc $k]] $sdcf
        }
        foreach k {input_transition driving_cell} {
            compare "$d $k" [dict get $s $k] [expr {[dict size [dict get $sdc $k]] ? [dict get $sdc $k] : "none"}] $sdcf
        }
        set der [concat [lmap x [dict get $sdc derate] {concat set_timing_derate $x}] $hook_derate \
            [expr {$sta_derate eq "none" ? {} : [list "block_sta.tcl: $sta_derate"]}]]
        compare "$d derate" [dict get $s derate] [expr {[llength $der] ? [join $der "; "] : "none"}] "$sdcf, the flow's hooks, the sign-off script"
    }

    # the corners: ours from ILS_CORNER, the kit's from ILS_KIT_CORNER
    set found {}
    foreach var {ILS_CORNER ILS_KIT_CORNER} {
        if {![dict exists $v $var]} { lappend found "(not set)"; continue }
        set c [dict get $v $var]
        if {![regexp {^[A-Za-z0-9_]+$} $c]} { set c "'$c' (not a corner name)" }
        lappend found $c
    }
    lassign $found ils_c kit_c
    set triples [dict get $s corners]
    if {[llength $triples] != 1} {
        diff "$d corners" $triples "one triple per block (the flow signs off one corner)" $cfg
    }
    set t [lindex $triples 0]
    compare "$d corner ils (ILS_CORNER)" [dict get $t ils] $ils_c $cfg
    compare "$d corner kit (ILS_KIT_CORNER)" [dict get $t kit] $kit_c $cfg
    set rcn [dict get $t rc]
    if {![dict exists $spec rc $rcn]} { diff "$d corner rc" $rcn "no rc_corner $rcn in the table" [dict get $o spec] }
    foreach t $triples {
        set c [dict get $t ils]; set k [dict get $t kit]
        set ourf [file join $lib ils_hd__$c.lib]
        if {![file readable $ourf]} { diff "$d corner ils $c" "a Liberty" "none" $ourf; continue }
        # a pair exists only as the same PVT corner on both sides; kit
        # none only where the kit ships no Liberty at that corner
        set kitf [file join $kitdir sky130_fd_sc_hd__$c.lib]
        if {$k eq "none"} {
            if {[file exists $kitf]} { diff "$d corner kit" "none" "the kit's $c Liberty exists" $kitf }
        } else {
            compare "$d corner pair" $c $k "ils and kit corners of one triple"
            if {![file readable [file join $kitdir sky130_fd_sc_hd__$k.lib]]} {
                diff "$d corner kit $k" "a kit Liberty" "none" [file join $kitdir sky130_fd_sc_hd__$k.lib]
            }
        }
        # every ils_hd cell the design instantiates is in our Liberty there
        # (at the corner declared and, if another, the one its config sets)
        set vf [file join $flow $d $d.v]
        if {![file readable $vf]} { diff "$d cells" "its Verilog" "none" $vf }
        set inst [expr {[file readable $vf] ? [lsort -unique [regexp -all -inline {\mils_hd__[a-z0-9_]+} [read_file $vf]]] : {}}]
        foreach cc [lsort -unique [list $c $ils_c]] {
            set lf [file join $lib ils_hd__$cc.lib]
            if {![file readable $lf]} continue
            set cells [lmap {- x} [lib_cells $lf] {set x}]
            foreach cell $inst {
                if {$cell ni $cells} { diff "$d corner ils $cc" "$cell in the Liberty" "not there" $lf }
            }
        }
        # the header limits the design relies on
        foreach {side attrs} [dict get $s limits] {
            set lc [expr {$side eq "ils" ? $c : $k}]
            if {$lc eq "none"} { diff "$d limits $side" "none declared (no kit Liberty)" $attrs [dict get $o spec]; continue }
            if {![dict exists $headers $side $lc]} { diff "$d limits $side $lc" "a declared Liberty header" "none in the table" [dict get $o spec]; continue }
            dict for {a val} $attrs {
                set h [dict get $headers $side $lc]
                compare "$d limit $side $lc $a" $val [expr {[dict exists $h $a] ? [dict get $h $a] : "(none)"}] \
                    [expr {$side eq "ils" ? $ourf : $kitf}]
            }
        }
        if {$k ne "none" && ![dict exists [dict get $s limits] kit]} { diff "$d limits kit" "the kit's header limits" "none declared" [dict get $o spec] }
        foreach pl [dict get $s pin_limits] {
            lassign $pl cell pin attr val
            set got [pin_attr $ourf $cell $pin $attr]
            compare "$d pin limit $cell $pin $attr at $c" $val $got $ourf
            # the loads the SDC sets must stay under a max_capacitance relied on
            if {$attr eq "max_capacitance" && $sdc_ok && [string is double -strict $got]} {
                dict for {ports l} [dict get $sdc load] {
                    if {$l > $got} { diff "$d load $ports" "at most $cell $pin max_capacitance $got" $l [file join $flow $d constraint.sdc] }
                }
            }
        }
    }
}

# a pin attribute of a cell in a Liberty ("(none)" when absent)
proc fspec::pin_attr {file cell pin attr} {
    set t [read_file $file]
    set i [string first "cell (\"$cell\")" $t]
    if {$i < 0} { return "(no cell $cell)" }
    set j [string first "\n    cell (" $t [expr {$i + 1}]]
    set body [string range $t $i [expr {$j < 0 ? "end" : $j}]]
    set p [string first "pin (\"$pin\")" $body]
    if {$p < 0} { return "(no pin $pin)" }
    set q [string first "\n        pin (" $body [expr {$p + 1}]]
    set pbody [string range $body $p [expr {$q < 0 ? "end" : $q}]]
    if {[regexp "\\n\\s*$attr\\s*:\\s*(\[^;\\s\]+)\\s*;" $pbody -> val]} { return $val }
    return "(none)"
}

proc fspec::main {argv} {
    variable root
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set fh [expr {[info exists ::env(FLOW_HOME)] ? $::env(FLOW_HOME) : "/opt/orfs/flow"}]
    set o [dict create spec [file join $root flow spec.tcl] flow [file join $root flow] lib [file join $root lib] \
        kit-lib [file join $pdk sky130A libs.ref sky130_fd_sc_hd lib] platform [file join $fh platforms sky130hd] \
        orfs-scripts [file join $fh scripts] sta [file join $root checks block_sta.tcl]]
    foreach {k v} $argv {
        set k [string range $k 2 end]
        if {![dict exists $o $k] || $v eq ""} { puts stderr "flow spec: unknown option --$k or no value"; exit 2 }
        dict set o $k $v
    }
    run $o
    variable readme_mk
    if {[info exists readme_mk]} { file delete $readme_mk }
    variable diffs; variable compared
    foreach l $diffs { puts $l }
    set nd [expr {[catch {dict size [dict get $::fspec::S design]} n] ? 0 : $n}]
    puts "flow spec: $nd designs, $compared settings compared, [llength $diffs] differences"
    exit [expr {[llength $diffs] > 0}]
}
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} { fspec::main $argv }
