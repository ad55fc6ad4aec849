# Variants of a cell made from its schematic by an ilsynth option, not by
# editing layout: the size option (and its older form, the long-L option),
# which cuts standby leakage where no high-Vt nfet exists.  The variant's
# reference netlist for LVS is written from the transformed schematic data
# (write_spice), never from the layout.

# The devices a selector picks: all, nfet, pfet, or a list of schematic
# device names.  The build resizes the schematic's devices before check_cell
# types them: the type comes from the model.
proc size_selects {dev selector} {
    switch -- $selector {
        all  { return 1 }
        nfet - pfet {
            set m [dict get $dev model]
            return [expr {[dict exists $::tech::models $m] && [dict get $::tech::models $m] eq $selector}]
        }
        default { return [expr {[dict get $dev name] in $selector}] }
    }
}

# The size option: SIZES is a list of SELECTOR SIZE pairs, applied in order
# (a later pair overrides an earlier one on the devices both pick), SIZE a
# dict of l (channel length), w (width), m (parallel devices) and stack
# (devices in series), any of them; what a pair leaves out stays the
# schematic's.  The models are binned in W and L, so the lp variants choose
# both per device type (specification S3.9, reports/leakage_study.md), e.g.
# {pfet {w 1.0 l 0.25} nfet {w 0.42 l 0.18}}.  stack N replaces each picked
# device by N in series between its drain and source, all on its gate, each
# of the pair's size (the stack effect: an off stack leaks less than one
# device, without a longer L's model bin); the first keeps the device's
# name and its drain, the others are NAME_2 .. NAME_N, and the nodes between
# them NAME_s1 .. (lower case).  A stack is applied after the pair's other
# keys, so a later pair that picks the devices by type resizes each one.
proc resize_devices {cell sizes} {
    set name [dict get $cell name]
    if {[llength $sizes] % 2} { error "$name: size option '$sizes' is not a list of SELECTOR SIZE pairs" }
    set devs [dict get $cell devices]
    foreach {selector size} $sizes {
        if {[llength $size] % 2 || ![llength $size]} { error "$name: size '$size' for '$selector' is not a dict of l, w, m" }
        dict for {k v} $size {
            switch -- $k {
                l { if {![string is double -strict $v] || $v < [tech::r poly.1a] - 1e-9} {
                        error "$name: long-L value '$v' is not a length of at least [tech::r poly.1a] um" } }
                w { if {![string is double -strict $v] || $v < $::tech::min_w - 1e-9} {
                        error "$name: width '$v' is not a width of at least $::tech::min_w um" } }
                m { if {![string is integer -strict $v] || $v < 1} {
                        error "$name: m '$v' is not a count of at least 1" } }
                stack { if {![string is integer -strict $v] || $v < 1} {
                        error "$name: stack '$v' is not a count of at least 1" } }
                default { error "$name: size key '$k' is none of l, w, m, stack" }
            }
        }
        set hit 0
        set out {}
        foreach dev $devs {
            if {[size_selects $dev $selector]} {
                incr hit
                dict for {k v} $size {
                    if {$k eq "stack"} continue
                    dict set dev [expr {$k eq "m" ? "mult" : $k}] [expr {$k eq "m" ? $v : [tech::snap $v]}]
                }
                if {[dict exists $size stack] && [dict get $size stack] > 1} {
                    lappend out {*}[stack_device $dev [dict get $size stack] $devs]
                    continue
                }
            }
            lappend out $dev
        }
        if {!$hit} { error "$name: size selector '$selector' matches no device" }
        set devs $out
    }
    return [dict replace $cell devices $devs]
}

# DEV as N devices in series from its drain to its source (the size
# option's stack key); DEVS: the cell's devices, whose nets the new nodes
# must not meet.
proc stack_device {dev n devs} {
    set name [dict get $dev name]
    set nets {}
    foreach x $devs { foreach t {d g s} { lappend nets [dict get $x $t] } }
    set out {}
    set top [dict get $dev d]
    for {set i 1} {$i <= $n} {incr i} {
        set bottom [expr {$i == $n ? [dict get $dev s] : [string tolower "${name}_s$i"]}]
        if {$i < $n && $bottom in $nets} { error "$name: stack node $bottom is already a net of the cell" }
        lappend out [dict replace $dev name [expr {$i == 1 ? $name : "${name}_$i"}] d $top s $bottom]
        set top $bottom
    }
    return $out
}

# The base cells of the declared variants (declare_cell ... base CELL), in
# manifest order, each once: the families the leakage study sweeps.
proc variant_bases {declared} {
    set out {}
    dict for {name f} $declared {
        if {[dict exists $f base] && [dict get $f base] ni $out} { lappend out [dict get $f base] }
    }
    return $out
}

# Lengthen L of the selected devices (the long-L option): the size option
# with L alone.  selector: all, nfet, pfet, or a list of device names.
proc lengthen_l {cell L selector} {
    if {![string is double -strict $L] || $L < [tech::r poly.1a]} {
        error "[dict get $cell name]: long-L value '$L' is not a length of at least [tech::r poly.1a] um"
    }
    if {[catch {resize_devices $cell [list $selector [list l $L]]} r]} {
        error [string map {"size selector" "long-L selector"} $r]
    }
    return $r
}

# LVS-style SPICE of a cell dict (before folding), as xschem writes it.
proc write_spice {cell} {
    set lines [list "** written by ilsynth from the schematic of [dict get $cell source]" \
        ".subckt [dict get $cell name] [join [dict get $cell ports]]"]
    foreach dev [dict get $cell devices] {
        lappend lines [format "%s %s %s %s %s %s L=%g W=%g nf=%d m=%d" [dict get $dev name] \
            [dict get $dev d] [dict get $dev g] [dict get $dev s] [dict get $dev b] \
            [dict get $dev model] [dict get $dev l] [dict get $dev w] [dict get $dev nf] [dict get $dev mult]]
    }
    lappend lines ".ends"
    return [join $lines \n]\n
}
