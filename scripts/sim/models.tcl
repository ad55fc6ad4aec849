# The kit's FET models cut to what a deck uses, shared by the
# characteriser (scripts/liberty/sim.tcl) and the benches of scripts/sim
# (sim.tcl, vmin.tcl): a deck that reads the whole
# libs.tech/combined/sky130.lib.spice spends seconds loading it and
# expanding every bin of every FET into every instance (the library
# bench's deck of 40 arcs at tt: 7.8 s loading and 35 s expansion for
# 16 s of analysis; with the cut 0.07 s and 3.1 s, the same numbers to
# the last digit).  Plain Tcl; the PDK from PDK_ROOT.

proc models_combined {} {
    if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set: no kit models" }
    file join $::env(PDK_ROOT) sky130A libs.tech combined
}

# Model file for CORNER: the .lib section's parameters and global models of
# libs.tech/combined, and the .subckt of each device in DEVICES copied from
# continuous/models_fet.spice (an error if a device is not there), with
# only the size bins (.model NAME.k, lmin <= l < lmax, wmin <= w < wmax)
# that a device of that kind in the netlists falls in.  DEVICES: dict
# device -> list of {l w} (um; an empty list keeps every bin).  Why the
# bins: ngspice copies a subckt's .model cards into every instance, so
# each FET of a cell carried the device's ~48 bins: expanding them took as
# long as the transient itself (tt, 25 cells: 52 s of expansion and 24 s
# of loading for 93 s of analysis); ngspice picks the same bin either way.
proc sim_models_file {corner devices dir {tag ""}} {
    set model [dict get $corner model]
    set lib [file join [models_combined] sky130.lib.spice]
    set f [open $lib]; set lines [split [read $f] \n]; close $f
    set a [lsearch -exact $lines ".lib $model"]
    set b [lsearch -exact $lines ".endl $model"]
    if {$a < 0 || $b < $a} { error "no .lib $model in $lib" }
    if {![info exists ::sim_fetlines]} {
        set f [open [file join [models_combined] continuous models_fet.spice]]
        set ::sim_fetlines [split [read $f] \n]; close $f
    }
    set out "* kit models ($lib, .lib $model), cut to: [dict keys $devices], the FETs' size bins used\n"
    foreach line [lrange $lines $a $b] {
        if {[regexp {^\.param } $line]} { append out $line\n }
        if {[regexp {^\.include (continuous/(parameters_\S+|models_global\.spice))} $line -> inc]} {
            append out ".include [file join [models_combined] $inc]\n"
        }
    }
    # a device that is not a FET (the kit tie cell's poly resistor): the
    # section's whole file that defines it, and its rescap parameters
    set others {}
    dict for {dev sizes} $devices {
        if {[lsearch -regexp $::sim_fetlines "(?i)^\\.subckt\\s+$dev\\s"] >= 0} continue
        set where ""
        foreach line [lrange $lines $a $b] {
            if {![regexp {^\.include (continuous/models_\S+\.spice)} $line -> inc] || $inc eq "continuous/models_fet.spice"} continue
            set f [open [file join [models_combined] $inc]]; set t [read $f]; close $f
            if {[regexp -nocase -line "^\\.(subckt|model)\\s+$dev\\s" $t]} { set where $inc; break }
        }
        if {$where eq ""} { error "device $dev is in none of the kit's model files of .lib $model" }
        if {$where ni $others} { lappend others $where }
        dict unset devices $dev
    }
    if {[llength $others]} {
        foreach line [lrange $lines $a $b] {
            if {[regexp {^\.include (rescap/\S+)} $line -> inc]} { lappend others $inc }
        }
        foreach inc $others { append out ".include [file join [models_combined] $inc]\n" }
    }
    dict for {dev sizes} $devices {
        set in 0; set found 0; set card {}; set nbins 0
        foreach line $::sim_fetlines {
            if {!$in && [regexp -nocase "^\\.subckt\\s+$dev\\s" $line]} { set in 1; set found 1 }
            if {!$in} continue
            # a .model card runs to the next line that is not a continuation
            if {[llength $card]} {
                if {[string index $line 0] eq "+"} { lappend card $line; continue }
                if {[sim_bin_used [join $card \n] $sizes]} { append out [join $card \n]\n; incr nbins }
                set card {}
            }
            if {[regexp -nocase {^\.model\s} $line]} { set card [list $line]; continue }
            append out $line\n
            if {[regexp -nocase {^\.ends} $line]} { set in 0 }
        }
        if {!$found} {
            error "device $dev is not a FET of the kit's models (continuous/models_fet.spice)"
        }
        if {!$nbins} { error "device $dev: no size bin of the kit's models holds l/w [join $sizes {, }]" }
    }
    file mkdir $dir
    set path [file join $dir models_$model[expr {$tag eq "" ? "" : ".$tag"}].spice]
    set f [open $path w]; puts -nonewline $f $out; close $f
    return [list $path ""]
}

# Does the .model CARD (text) hold one of SIZES ({l w} in um; the kit's
# models take them with `.option scale=1.0u`)?  A card without bin limits,
# or no sizes known, keeps it.  Limits taken inclusive at both ends with a
# margin of 1e-6: a size on a bin boundary keeps both bins, in their order,
# so ngspice still picks the one it picks from the whole file.
proc sim_bin_used {card sizes} {
    if {![llength $sizes]} { return 1 }
    set lim [dict create]
    foreach k {lmin lmax wmin wmax} {
        if {![regexp -nocase "\\m$k\\s*=\\s*(\[-+0-9.eE\]+)" $card -> v]} { return 1 }
        dict set lim $k $v
    }
    foreach lw $sizes {
        lassign $lw l w
        set l [expr {$l * 1e-6}]; set w [expr {$w * 1e-6}]
        if {$l >= [dict get $lim lmin] * (1 - 1e-6) && $l <= [dict get $lim lmax] * (1 + 1e-6) &&
            $w >= [dict get $lim wmin] * (1 - 1e-6) && $w <= [dict get $lim wmax] * (1 + 1e-6)} { return 1 }
    }
    return 0
}

# A SPICE number (suffixes f p n u m k meg) as a double; "" if not one
proc sim_number {s} {
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?} $s -> v suf]} { return "" }
    set mul [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6} [string tolower $suf]]
    return [expr {$v * $mul}]
}

# Devices (kit subckt names) used by netlist files: dict device -> list of
# {l w} in um (the netlists' own numbers, `.option scale=1.0u`); a device
# whose l or w cannot be read gets an empty list (every bin kept).
proc sim_devices {files} {
    set text ""
    foreach file $files {
        set f [open $file]; append text [read $f] \n; close $f
    }
    sim_devices_text $text
}
# ... the same for a deck's own text (its inline subckts)
proc sim_devices_text {t} {
    set devs [dict create]
    set unknown {}
    regsub -all {\n\+} $t { } t
    foreach line [split $t \n] {
        if {![regexp -nocase {(sky130_fd_pr__[a-z0-9_]+)} $line -> d]} continue
        set d [string tolower $d]
        if {![dict exists $devs $d]} { dict set devs $d {} }
        set l ""; set w ""
        regexp -nocase {\sl\s*=\s*(\S+)} $line -> l
        regexp -nocase {\sw\s*=\s*(\S+)} $line -> w
        set l [sim_number $l]; set w [sim_number $w]
        if {$l eq "" || $w eq "" || [regexp -nocase {\snf\s*=} $line]} { lappend unknown $d; continue }
        set lw [list [format %.6g $l] [format %.6g $w]]
        if {$lw ni [dict get $devs $d]} { dict lappend devs $d $lw }
    }
    foreach d [lsort -unique $unknown] { dict set devs $d {} }
    set out [dict create]
    foreach d [lsort [dict keys $devs]] { dict set out $d [lsort [dict get $devs $d]] }
    return $out
}
