# Stage 1: schematic -> cell dict.
# A cell is a dict: name, ports (list, schematic order), devices (list of
# device dicts: name type model w l nf d g s b).

# Run xschem in batch on one schematic; return the SPICE text.
# Every line of an xschem schematic outside a braced attribute must open
# one of xschem's records (v G K V S E F L B A P T N C [ ]) or be a "*"
# comment: xschem skips a line it cannot read without a word, so a garbled
# schematic would netlist as far as it goes.  Errors name the line.
proc sch_check_lines {sch} {
    set h [open $sch]; set t [read $h]; close $h
    if {[string trim $t] eq ""} { error "$sch is empty" }
    set depth 0; set n 0; set rec ""; set inquote 0
    foreach line [split $t \n] {
        incr n
        if {$depth == 0 && [string trim $line] ne "" && ![string match {\**} $line]
            && ![regexp {^[vGKVSEFLBAPTNC\[\]]( |\{|$)} $line]} {
            error "[file tail $sch] line $n: not an xschem record: [string range $line 0 60]"
        }
        if {$depth == 0} { set rec [string index $line 0] }
        # inside a component's attributes (C {sym} x y r f {name=... }), a
        # line not inside a quoted value starts with key=value or closes
        set clean [regsub -all {\\.} $line {}]
        if {$depth > 0 && $rec eq "C" && !$inquote} {
            set tr [string trim $clean]
            if {$tr ne "" && ![string match "\}*" $tr] && ![regexp {^[A-Za-z_][A-Za-z0-9_:]*=} $tr]} {
                error "[file tail $sch] line $n: not a key=value attribute: [string range $line 0 60]"
            }
        }
        if {$depth > 0 || [regexp {\{} $clean]} {
            if {[regexp -all {"} $clean] % 2} { set inquote [expr {!$inquote}] }
        }
        # braces not escaped by a backslash
        incr depth [expr {[regexp -all {\{} $clean] - [regexp -all {\}} $clean]}]
        if {$depth < 0} { error "[file tail $sch] line $n: a '\}' that closes nothing" }
        if {$depth == 0} { set inquote 0 }
    }
    if {$depth != 0} { error "[file tail $sch]: a '\{' not closed: the file ends first (cut short?)" }
    if {![regexp -line {^v \{xschem} $t]} {
        error "[file tail $sch]: no xschem version line"
    }
}

proc netlist_xschem {sch outdir} {
    if {![file exists $sch]} { error "no such schematic: $sch" }
    sch_check_lines $sch
    file mkdir $outdir
    set name [file rootname [file tail $sch]]
    set out [file join $outdir $name.spice]
    file delete -force $out
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech xschem xschemrc]
    # xschem creates ~/.xschem on its first run; several first runs at once
    # (make -j on a fresh machine) race there and some write no netlist, so
    # each run gets its own HOME
    set home [file join $outdir home]
    file mkdir $home
    # and its own folder for the undo and web folders xschem makes at start:
    # their names come from the clock, so two runs started in the same
    # second made the same /tmp/xschem_undo_* (its TMPDIR is not read; the
    # variable is set before xschemrc with --preinit)
    set tmp [file normalize [file join $outdir tmp]]
    file mkdir $tmp
    set oldhome [expr {[info exists ::env(HOME)] ? $::env(HOME) : ""}]
    set ::env(HOME) [file normalize $home]
    if {[catch {exec xschem -n -s -q -x --preinit "set XSCHEM_TMP_DIR {$tmp}" --rcfile $rc -o $outdir \
            --tcl "set lvs_netlist 1; set top_subckt 1" $sch 2>@1} msg]} {
        # xschem prints warnings on stderr; only a missing netlist is fatal
    }
    if {$oldhome eq ""} { unset ::env(HOME) } else { set ::env(HOME) $oldhome }
    if {![file exists $out]} { error "xschem produced no netlist for $sch" }
    set f [open $out]; set text [read $f]; close $f
    return $text
}

# Parse one .subckt of an LVS-style SPICE netlist into a cell dict.
proc parse_spice {text cellname} {
    # join continuation lines, drop comments
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set ports {}; set devices {}; set inside 0; set found 0
    foreach line $lines {
        set w [regexp -all -inline {\S+} $line]
        set key [string tolower [lindex $w 0]]
        if {$key eq ".subckt" && [lindex $w 1] eq $cellname} {
            set inside 1; set found 1
            foreach p [lrange $w 2 end] {
                if {[string match *=* $p]} break
                lappend ports $p
            }
            continue
        }
        if {!$inside} continue
        if {$key eq ".ends"} { set inside 0; continue }
        set first [string toupper [string index $key 0]]
        if {$first ni {X M}} {
            error "$cellname: unsupported element [lindex $w 0] (only transistors allowed)"
        }
        # terminals are the words before the model; the model is the last
        # word that is not a key=value parameter
        set params {}; set words {}
        foreach t [lrange $w 1 end] {
            if {[regexp {^([^=]+)=(.*)$} $t -> k v]} {
                dict set params [string tolower $k] $v
            } else { lappend words $t }
        }
        set model [lindex $words end]
        set terms [lrange $words 0 end-1]
        if {[llength $terms] != 4} {
            error "$cellname: [lindex $w 0] ($model) is not a 4-terminal transistor"
        }
        lassign $terms d g s b
        foreach {k def} {w {} l {} nf 1 mult 1 m 1} {
            if {![dict exists $params $k]} {
                if {$def eq ""} { error "$cellname: [lindex $w 0] has no $k" }
                dict set params $k $def
            }
        }
        lappend devices [dict create name [lindex $w 0] model $model \
            w [spice_number [dict get $params w]] \
            l [spice_number [dict get $params l]] \
            nf [expr {int([dict get $params nf])}] \
            mult [expr {int([dict get $params mult]) * int([dict get $params m])}] \
            d $d g $g s $s b $b]
    }
    if {!$found} { error "no .subckt $cellname in the netlist" }
    return [dict create name $cellname ports $ports devices $devices]
}

# SPICE numbers as xschem writes them (plain, or with a scale suffix).
proc spice_number {v} {
    set v [string tolower $v]
    if {[regexp {^([-+0-9.eE]+)(meg|[fpnumk]?)[a-z]*$} $v -> n s]} {
        set scale [dict get {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 {} 1} $s]
        # device sizes are written in um by xschem (W=0.42)
        if {$s eq "u"} { return [expr {$n}] }
        return [expr {$n * $scale}]
    }
    error "bad number: $v"
}

# Check the cell against the template and its declared function; return the
# cell with device types filled in.  Every failure is one clear message.
proc check_cell {cell function} {
    set name [dict get $cell name]
    set ports [dict get $cell ports]
    foreach p $::tech::ports_power {
        if {$p ni $ports} { error "$name: power port $p missing" }
    }
    set typed {}
    foreach dev [dict get $cell devices] {
        set model [dict get $dev model]
        if {![dict exists $::tech::models $model]} {
            error "$name: device [dict get $dev name] is $model, outside the template (allowed: [dict keys $::tech::models])"
        }
        set type [dict get $::tech::models $model]
        set body [expr {$type eq "nfet" ? "VNB" : "VPB"}]
        if {[dict get $dev b] ne $body} {
            error "$name: [dict get $dev name] body is [dict get $dev b], not $body"
        }
        if {abs([dict get $dev l] - 0.15) > 1e-9 && [dict get $dev l] < 0.15} {
            error "$name: [dict get $dev name] L=[dict get $dev l] below 0.15"
        }
        lappend typed [dict replace $dev type $type]
    }
    if {![llength $typed]} { error "$name: no transistors" }
    # a tie cell (a constant function, no inputs) drives its output through
    # a device from the rail it ties to, never by a wire: a wire to the rail
    # merges the two nets in xschem's netlist (the rail then reaches no device)
    if {![llength [dict get $function inputs]]} {
        foreach out [function_outputs $function] {
            set v [dict get $function outputs $out]
            lassign [expr {$v ? {VPWR pfet} : {VGND nfet}}] rail type
            set reached 0; set through 0
            foreach dev $typed {
                if {$rail in [list [dict get $dev d] [dict get $dev s]]} { set reached 1 }
                if {[dict get $dev type] eq $type && [lsort [list [dict get $dev d] [dict get $dev s]]] eq [lsort [list $out $rail]] &&
                    [dict get $dev g] ni $::tech::ports_power} { set through 1 }
            }
            if {!$reached} {
                error "$name: tie output $out is wired to the rail $rail (the netlist merges them: $rail reaches no device); drive it through a $type from $rail"
            }
            if {!$through} {
                error "$name: tie output $out is not driven through a $type from $rail (gate off the rails)"
            }
        }
    }
    # a device with source and drain on one net does nothing but leak
    foreach dev $typed {
        if {[dict get $dev d] eq [dict get $dev s]} {
            error "$name: [dict get $dev name] has drain and source both on net [dict get $dev d] (shorted)"
        }
    }
    # every signal net must touch a gate and a diffusion, or be a port
    set use {}
    foreach dev $typed {
        foreach t {d s} { dict lappend use [dict get $dev $t] diff }
        dict lappend use [dict get $dev g] gate
    }
    dict for {net how} $use {
        if {$net in $::tech::ports_power} continue
        set ndiff [llength [lsearch -all $how diff]]
        set ngate [llength [lsearch -all $how gate]]
        if {$net in $ports} {
            if {$ndiff + $ngate == 0} { error "$name: port $net is unconnected" }
            continue
        }
        if {$ngate == 0 && $ndiff < 2} {
            error "$name: net $net is floating (one diffusion terminal, no gate, not a port)"
        }
        if {$ndiff == 0} {
            error "$name: net $net drives only gates (undriven)"
        }
    }
    foreach p $ports {
        if {$p in $::tech::ports_power} continue
        if {![dict exists $use $p]} { error "$name: port $p is unconnected" }
    }
    # ports against the declared function; a bias input (declare_cell ...
    # bias {VGG}: a DC level such as the current-summing gate's VGG) is a
    # port outside the logic function
    set declared [concat [dict get $function inputs] [function_outputs $function] [function_bias $function]]
    set outs [function_outputs $function]
    set drawn [lmap o $outs {if {$o ni $ports} continue; set o}]
    if {[llength $outs] > 1 && [llength $drawn] < [llength $outs]} {
        error "$name: the declared function has [llength $outs] outputs {$outs}, the schematic draws [llength $drawn] ([expr {[llength $drawn] ? [join $drawn {, }] : "none"}])"
    }
    foreach p $ports {
        if {$p in $::tech::ports_power} continue
        if {$p ni $declared} {
            error "$name: port $p is missing from the declared function ([dict get $function expr])"
        }
    }
    foreach p $declared {
        if {$p ni $ports} { error "$name: declared pin $p is not a port of the schematic" }
    }
    if {[dict exists $function pin_layer]} {
        foreach p [dict keys [dict get $function pin_layer]] {
            if {$p ni $ports || $p in $::tech::ports_power} { error "$name: pin_layer names $p, not a signal port of the schematic" }
        }
    }
    return [dict replace $cell devices $typed]
}
