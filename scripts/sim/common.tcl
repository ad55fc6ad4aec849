# Shared procs for scripts/verilog.tcl and scripts/sim/*: the declared cell
# functions (cells/cells.tcl), truth tables, schematic port order, the kit
# netlist and the pin map to the nearest kit cell.  Plain tclsh.

set ::ils_root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $::ils_root src function.tcl]
source [file join $::ils_root scripts sim kitmap.tcl]
source [file join $::ils_root scripts ngspice.tcl]
source [file join $::ils_root scripts sim models.tcl]

# The kit's models for a deck: the .include line of a file holding the
# .lib section CORNER (tt, ss, ff) of libs.tech/combined cut to the FETs
# and size bins that TEXT (the deck's own lines) and the files it
# .includes use (scripts/sim/models.tcl), written in DIR (the run's own
# folder).  Any other device (not a FET of the kit's models) is an error.
proc ils_models_line {corner text dir} {
    # the deck's text and every file it includes, at any depth
    set todo [list $text ""]; set seen {}
    while {[llength $todo]} {
        set todo [lassign $todo t from]
        foreach {- f} [regexp -all -inline -line {^\.include\s+"?([^"\s]+)"?} $t] {
            if {$from ne ""} { set f [file join [file dirname $from] $f] }
            set f [file normalize $f]
            if {$f in $seen} continue
            lappend seen $f
            if {![file readable $f]} { error "the deck includes $f, which cannot be read" }
            lappend todo [ils_read $f] $f
            append text \n [ils_read $f]
        }
    }
    set devs [sim_devices_text $text]
    if {![dict size $devs]} { error "no kit device in the deck: no models to cut" }
    lassign [sim_models_file [dict create model $corner] $devs $dir] path
    return ".include $path"
}

# the ngspice options every bench of ours uses: gmin and abstol at leakage
# scale
proc ils_spice_options {} { return "gmin=1e-15 abstol=1e-15 noinit" }

proc ils_pdk {} {
    expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}
}

# Source a manifest of declare_cell lines (default cells/cells.tcl).
proc ils_load_manifest {{manifest ""}} {
    if {$manifest eq ""} { set manifest [file join $::ils_root cells cells.tcl] }
    source $manifest
}

proc ils_read {path} { set f [open $path]; set t [read $f]; close $f; return $t }
proc ils_write {path text} { set f [open $path w]; puts -nonewline $f $text; close $f }
# PATH relative to the repository when it lies inside it (for reports)
proc ils_rel {path} {
    set p [file normalize $path]
    expr {[string first $::ils_root/ $p] == 0 ? [string range $p [string length $::ils_root/] end] : $p}
}

# Every input state of a function, in binary order (first input = MSB):
# a list of dicts pin -> 0/1.
proc ils_states {fn} { function_states $fn }
# "A=0 B=1"
proc ils_state_label {s} { join [lmap {p v} $s {string cat $p = $v}] " " }

# Arcs: every single-input change that flips an output, for every output
# (a multi-output cell has arcs to each).  A list of dicts pin, out, side
# (state of the other inputs, dict), state0, y0 and y1 (the output before
# and after the input rises).
proc ils_arcs {fn} {
    set arcs {}
    foreach out [function_outputs $fn] {
        set fo [function_output $fn $out]
        foreach s [ils_states $fn] {
            foreach p [dict get $fn inputs] {
                if {[dict get $s $p]} continue
                set s1 [dict replace $s $p 1]
                set y0 [eval_function $fo $s]; set y1 [eval_function $fo $s1]
                if {$y0 != $y1} {
                    lappend arcs [dict create pin $p out $out side [dict remove $s $p] \
                        state0 $s y0 $y0 y1 $y1]
                }
            }
        }
    }
    return $arcs
}

# Unateness of output OUT (default the first) in PIN: positive, negative,
# binate or none.
proc ils_unate {fn pin {out ""}} {
    if {$out eq ""} { set out [dict get $fn output] }
    set up 0; set down 0
    foreach a [ils_arcs $fn] {
        if {[dict get $a pin] ne $pin || [dict get $a out] ne $out} continue
        if {[dict get $a y1] > [dict get $a y0]} { set up 1 } else { set down 1 }
    }
    return [lindex {none positive negative binate} [expr {$up + 2*$down}]]
}

# Ports of subckt NAME (or the first subckt if NAME is "") in a SPICE file.
proc ils_subckt_ports {path {name ""}} {
    set text [ils_read $path]
    regsub -all {\n\+} $text { } text
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> n rest]} {
            if {$name ne "" && $n ne $name} continue
            set ports {}
            foreach w $rest { if {[string first = $w] < 0} { lappend ports $w } }
            return $ports
        }
    }
    error "no .subckt $name in $path"
}

# The text of subckt NAME (.subckt ... .ends) from a SPICE file.
proc ils_subckt_text {path name} {
    set out {}; set in 0
    foreach line [split [ils_read $path] \n] {
        if {!$in && [regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> n] && $n eq $name} {
            set in 1
        }
        if {$in} {
            lappend out $line
            if {[regexp -nocase {^\s*\.ends} $line]} { return [join $out \n] }
        }
    }
    error "no .subckt $name in $path"
}

proc ils_power_pins {} { return {VGND VNB VPB VPWR} }

# Check that the schematic ports are the declared inputs, outputs and power.
proc ils_check_ports {cell fn ports} {
    set want [lsort [concat [dict get $fn inputs] [function_outputs $fn] [function_bias $fn] [ils_power_pins]]]
    if {[lsort $ports] ne $want} {
        error "$cell: schematic ports {$ports} are not the declared {$want}"
    }
}

# Kit cell for a cell: {name full_subckt pinmap(our->kit) inverted unused}
# (unused: kit output pins with no pin of ours, e.g. conb_1's LO for a
# tiehi cell; left unconnected in a bench)
proc ils_kit {cell fn} {
    set kit [dict get $fn kit]
    # a cell whose function no kit cell has (th2of4, maj5, ...): no kit
    # bench; its reference is the kit network (scripts/kitnet.tcl)
    if {![ils_kit_counterpart $cell $fn]} { return [list $kit "" {} 0 {}] }
    set map [dict create]
    foreach p [concat [dict get $fn inputs] [function_outputs $fn] [ils_power_pins]] {
        dict set map $p $p
    }
    set inv 0; set unused {}
    # a variant (declare_cell ... base CELL) uses its base cell's map
    set key $cell
    if {![dict exists $::kit_pinmap $key] && [dict exists $fn base]} { set key [dict get $fn base] }
    if {[dict exists $::kit_pinmap $key]} {
        set e [dict get $::kit_pinmap $key]
        set map [dict merge $map [dict get $e pins]]
        if {[dict exists $e inverted]} { set inv [dict get $e inverted] }
        if {[dict exists $e unused]} { set unused [dict get $e unused] }
    }
    set kitsub sky130_fd_sc_hd__$kit
    set kp [lsort [ils_subckt_ports [ils_kit_spice] $kitsub]]
    if {[lsort [concat [dict values $map] $unused]] ne $kp} {
        error "$cell: pins map to {[lsort [concat [dict values $map] $unused]]}, kit cell $kitsub has {$kp}: add a map to scripts/sim/kitmap.tcl"
    }
    return [list $kit $kitsub $map $inv $unused]
}

# Does the cell's declared function equal its nearest kit cell's (the kit
# tt Liberty's functions, through the pin map)?  kitnet_has_counterpart
# decides, as for the kit networks; the Liberty is read once.
proc ils_kit_counterpart {cell fn} {
    if {![info exists ::ils_kit_libtext]} {
        source [file join $::ils_root scripts kitnet_lib.tcl]
        set ::ils_kit_libtext [ils_read [file join [ils_pdk] sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]]
    }
    return [kitnet_has_counterpart $::ils_kit_libtext $::kit_pinmap $cell $fn]
}

proc ils_kit_spice {} {
    file join [ils_pdk] sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice
}

# the options the benches share after their positional arguments:
# ?--manifest F? ?--out DIR? ?--kit-rc DIR? CELL...; returns {manifest out
# kitrc cells} with OUT and KITRC normalised and OUT made; a wrong option or
# no cell calls the bench's own usage
proc ils_bench_args {build argv} {
    set manifest ""; set out [file join $build sim]; set kitrc [file join $build kit rc]; set cells {}
    while {[llength $argv]} {
        set argv [lassign $argv a]
        switch -- $a {
            --manifest { set argv [lassign $argv manifest] }
            --out      { set argv [lassign $argv out] }
            --kit-rc   { set argv [lassign $argv kitrc] }
            default    { if {[string match -* $a]} usage; lappend cells $a }
        }
    }
    if {![llength $cells]} usage
    set out [file normalize $out]
    file mkdir $out
    list $manifest $out [file normalize $kitrc] $cells
}
