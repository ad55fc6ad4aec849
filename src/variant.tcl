# Variants of a cell made from its schematic by an ilsynth option, not by
# editing layout: today the long-L option, which cuts standby leakage where
# no high-Vt nfet exists.  The variant's reference netlist for LVS is written
# from the transformed schematic data (write_spice), never from the layout.

# Lengthen L of the selected devices.  selector: all, nfet, pfet, or a list
# of schematic device names.
proc lengthen_l {cell L selector} {
    if {![string is double -strict $L] || $L < [tech::r poly.1a]} {
        error "[dict get $cell name]: long-L value '$L' is not a length of at least [tech::r poly.1a] um"
    }
    set L [tech::snap $L]
    set out {}
    set hit 0
    foreach dev [dict get $cell devices] {
        set pick [switch -- $selector {
            all  { expr 1 }
            nfet - pfet {
                # the build lengthens the schematic's devices before
                # check_cell types them: the type comes from the model
                set m [dict get $dev model]
                expr {[dict exists $::tech::models $m] && [dict get $::tech::models $m] eq $selector}
            }
            default { expr {[dict get $dev name] in $selector} }
        }]
        if {$pick} { dict set dev l $L; incr hit }
        lappend out $dev
    }
    if {!$hit} { error "[dict get $cell name]: long-L selector '$selector' matches no device" }
    return [dict replace $cell devices $out]
}

# LVS-style SPICE of a cell dict (before folding), as xschem writes it.
proc write_spice {cell} {
    set lines [list "** written by ilsynth from the schematic of [dict get $cell source]" \
        ".subckt [dict get $cell name] [join [dict get $cell ports]]"]
    foreach dev [dict get $cell devices] {
        lappend lines [format "%s %s %s %s %s %s L=%s W=%s nf=%d m=%d" [dict get $dev name] \
            [dict get $dev d] [dict get $dev g] [dict get $dev s] [dict get $dev b] \
            [dict get $dev model] [dict get $dev l] [dict get $dev w] [dict get $dev nf] [dict get $dev mult]]
    }
    lappend lines ".ends"
    return [join $lines \n]\n
}
