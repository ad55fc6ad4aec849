# Procs of scripts/kitnet.tcl (the kit network of a cell with no kit
# counterpart, specification S1.2) that need no tool: which cells have no kit
# counterpart, the Verilog of their functions, the flow's dont_use list.
# Plain data in, plain data out; errors are one line.  Unit tests:
# tests/unit/test_kitnet.tcl.  Needs src/function.tcl (declare_cell ...).

# The Liberty function of each output pin of cell KITSUB in Liberty text
# LIBTEXT -> dict PIN -> Tcl expression over $PIN ("" if the cell is absent).
# Liberty's & * | + ! ^ become Tcl's && && || || ! ^; power_down_function
# and the like are not the pin's function.
proc kitnet_kit_functions {libtext kitsub} {
    set i [string first "cell (\"$kitsub\")" $libtext]
    if {$i < 0} { return "" }
    set j [regexp -start [expr {$i + 1}] -indices {\n\s*cell \(} $libtext m]
    set end [expr {$j ? [lindex $m 0] : [string length $libtext]}]
    set body [string range $libtext $i $end]
    set fns [dict create]
    # one chunk per pin group (a pin's nested groups hold no function)
    set starts [regexp -all -indices -inline {\n\s*pin \("[A-Za-z0-9_]+"\)} $body]
    lappend starts [list [string length $body] 0]
    foreach a [lrange $starts 0 end-1] b [lrange $starts 1 end] {
        set chunk [string range $body [lindex $a 0] [lindex $b 0]]
        if {![regexp {pin \("([A-Za-z0-9_]+)"\)} $chunk -> pin]} continue
        if {![regexp {\n\s*function : "([^"]*)"} $chunk -> f]} continue
        set e [string map {& && * && | || + ||} $f]
        regsub -all {([A-Za-z_][A-Za-z0-9_]*)} $e {$\1} e
        dict set fns $pin $e
    }
    return $fns
}

# our pin -> the kit cell's pin (a map of scripts/sim/kitmap.tcl's form)
proc kitnet_kp {map p} { expr {[dict exists $map $p] ? [dict get $map $p] : $p} }

# the function dict of one output (function_sum_of_products reads `expr`)
proc kitnet_output_function {fn o} { dict replace $fn output $o expr [dict get $fn outputs $o] }

# Does CELL's declared function FN equal its nearest kit cell's (FN's kit)?
# PINMAP: scripts/sim/kitmap.tcl's ::kit_pinmap (pins our -> kit, inverted
# 1 when the kit cell gives the complement).  A variant (base) uses its base
# cell's map.  -> 1 or 0; an error when the kit cell is not in the Liberty.
proc kitnet_has_counterpart {libtext pinmap cell fn} {
    set kitsub sky130_fd_sc_hd__[dict get $fn kit]
    set kfns [kitnet_kit_functions $libtext $kitsub]
    if {$kfns eq ""} { error "$cell: nearest kit cell $kitsub is not in the kit Liberty" }
    set map [dict create]; set inv 0
    set key [expr {[dict exists $pinmap $cell] || ![dict exists $fn base] ? $cell : [dict get $fn base]}]
    if {[dict exists $pinmap $key pins]} { set map [dict get $pinmap $key pins] }
    if {[dict exists $pinmap $key inverted]} { set inv [dict get $pinmap $key inverted] }
    set kins {}
    foreach e [dict values $kfns] {
        foreach {- v} [regexp -all -inline {\$([A-Za-z_][A-Za-z0-9_]*)} $e] { if {$v ni $kins} { lappend kins $v } }
    }
    set ours [lmap p [dict get $fn inputs] {kitnet_kp $map $p}]
    if {[lsort $ours] ne [lsort $kins]} { return 0 }
    dict for {o e} [dict get $fn outputs] {
        set ko [kitnet_kp $map $o]
        if {![dict exists $kfns $ko]} { return 0 }
        set kexpr [dict get $kfns $ko]
        foreach s [function_states $fn] {
            set ks [dict create]
            dict for {p v} $s { dict set ks [kitnet_kp $map $p] $v }
            set y [eval_function [kitnet_output_function $fn $o] $s]
            set k [expr {[apply [list ks [list dict with ks [list expr $kexpr]]] $ks] ? 1 : 0}]
            if {$y != ($k ^ $inv)} { return 0 }
        }
    }
    return 1
}

# The cells of DECLARED (declare_cell's dict) with no kit counterpart ->
# {cells all netof}: cells, the base cells needing a network; all, those
# and their variants (declared with base), in manifest order; netof, each
# cell of all -> the base cell whose network it shares.
proc kitnet_cells {libtext pinmap declared} {
    set cells {}
    dict for {cell fn} $declared {
        if {[dict exists $fn base]} continue
        if {![kitnet_has_counterpart $libtext $pinmap $cell $fn]} { lappend cells $cell }
    }
    set all {}; set netof [dict create]
    dict for {cell fn} $declared {
        set b [expr {[dict exists $fn base] ? [dict get $fn base] : $cell}]
        if {$b in $cells} { lappend all $cell; dict set netof $cell $b }
    }
    return [list $cells $all $netof]
}

# module name of a network: the base cell's name without the library prefix
proc kitnet_modname {cell} { return "kitnet_[regsub {^ils_hd__} $cell {}]" }

# One Verilog module of function FN (each output an assign of its sum of
# products, function_sum_of_products) named MODULE -> text.  ORDER forward
# writes the terms in function_sum_of_products' order, reverse backwards
# (the same function; ABC's result depends on the structure it starts from).
proc kitnet_function_verilog {module fn {order forward}} {
    if {$order ni {forward reverse}} { error "term order must be forward or reverse, not $order" }
    set outs [function_outputs $fn]
    set ports [concat [lmap p [dict get $fn inputs] {string cat "input " $p}] [lmap o $outs {string cat "output " $o}]]
    set v "module $module\([join $ports {, }]);\n"
    foreach o $outs {
        set sop [function_sum_of_products [kitnet_output_function $fn $o]]
        if {$order eq "reverse"} { set sop [lreverse $sop] }
        if {$sop eq {}} { set rhs "1'b0"
        } elseif {$sop eq {{}}} { set rhs "1'b1"
        } else { set rhs [join [lmap t $sop {string cat "(" [join $t " & "] ")"}] " | "] }
        append v "  assign $o = $rhs;\n"
    }
    append v "endmodule\n"
}

# DONT_USE_CELLS of an ORFS platform config.mk (text): every assignment
# (=, +=, ?=, :=, with or without export), with its continuation lines ->
# the kit cell names; an error when there is none.
proc kitnet_dont_use {mktext} {
    set out {}
    set mk [split $mktext \n]
    for {set i 0} {$i < [llength $mk]} {incr i} {
        set line [lindex $mk $i]
        if {![regexp {^\s*(export\s+)?DONT_USE_CELLS\s*[\+\?:]?=(.*)$} $line -> - rest]} continue
        while {1} {
            set cont [regexp {\\\s*$} $rest]
            foreach w [string map {\\ " "} [regsub {#.*$} $rest {}]] {
                if {[string match sky130_fd_sc_hd__* $w]} { lappend out $w }
            }
            if {!$cont || $i + 1 >= [llength $mk]} break
            incr i; set rest [lindex $mk $i]
        }
    }
    if {![llength $out]} { error "no DONT_USE_CELLS of sky130_fd_sc_hd cells" }
    return $out
}
