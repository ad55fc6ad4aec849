# Stage 2: fold devices wider than the template allows into fingers.
# Also expands nf and mult into separate devices, so later stages see one
# device per gate stripe.  Fingers keep the parent name: M1_f0, M1_f1 ...

proc fold_devices {cell} {
    set out {}
    foreach dev [dict get $cell devices] {
        set type [dict get $dev type]
        set maxw [dict get $::tech::max_w $type]
        set total [expr {[dict get $dev w] * [dict get $dev mult]}]
        set per_nf [expr {[dict get $dev w] / [dict get $dev nf]}]
        # fewest fingers that respect both the schematic's nf and the limit
        set n [expr {max([dict get $dev nf] * [dict get $dev mult], int(ceil($total / $maxw - 1e-9)))}]
        set w [tech::snap [expr {$total / $n}]]
        if {$w < [tech::r difftap.1]} {
            error "[dict get $cell name]: [dict get $dev name] finger width $w below difftap.1"
        }
        if {abs($w * $n - $total) > 1e-6} {
            error "[dict get $cell name]: [dict get $dev name] W=$total cannot be split into $n equal fingers on the 5 nm grid"
        }
        for {set i 0} {$i < $n} {incr i} {
            set name [expr {$n == 1 ? [dict get $dev name] : "[dict get $dev name]_f$i"}]
            lappend out [dict replace $dev name $name w $w nf 1 mult 1 parent [dict get $dev name]]
        }
    }
    return [dict replace $cell devices $out]
}
