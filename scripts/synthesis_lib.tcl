# Tool-free procs of scripts/synthesis.tcl: corner
# names and the kit Liberty each ils_hd corner is paired with, a Liberty's
# cells (area, leakage, outputs), the cells of a mapped netlist, and the
# testbench that compares every mapping with its RTL in every input state.
# Plain tclsh; tests/checks/47_synthesis.sh runs synth_selftest.

# "tt_025C_1v80" -> dict process tt temp 25 vdd 1.80; an error for a name
# not in the kit's PROCESS_TEMPC_VvFF form (n for a negative temperature).
proc synth_corner_parse {name} {
    if {![regexp {^([a-z]+)_(n?)([0-9]+)C_([0-9]+)v([0-9]+)$} $name -> process neg t vi vf]} {
        error "corner '$name' is not PROCESS_TEMPC_VvFF (as tt_025C_1v80, ss_n40C_0v60)"
    }
    set temp [expr {($neg eq "n" ? -1 : 1) * [scan $t %d]}]
    return [dict create process $process temp $temp vdd [expr {double("[scan $vi %d].$vf")}]]
}

# The kit corner an ils_hd corner is mapped with: the same name where the
# kit has it ("exact"); else the kit corner of the nearest supply, then the
# same process, then the nearest temperature ("nearest").  -> {kitcorner how}
proc synth_pair_corner {corner kitcorners} {
    if {![llength $kitcorners]} { error "no kit corner to pair $corner with" }
    if {$corner in $kitcorners} { return [list $corner exact] }
    set c [synth_corner_parse $corner]
    set ranked {}
    foreach k $kitcorners {
        set d [synth_corner_parse $k]
        lappend ranked [list $k [expr {abs([dict get $d vdd] - [dict get $c vdd])}] \
            [expr {[dict get $d process] ne [dict get $c process]}] \
            [expr {abs([dict get $d temp] - [dict get $c temp])}]]
    }
    # lsort is stable: sort by the last key first
    set ranked [lsort -real -index 3 $ranked]
    set ranked [lsort -integer -index 2 $ranked]
    set ranked [lsort -real -index 1 $ranked]
    return [list [lindex $ranked 0 0] nearest]
}

# Cells of a Liberty text -> dict cell -> {area A leakage L outputs N
# sequential 0/1} (leakage: cell_leakage_power in the library's
# leakage_power_unit; N: pins of direction output; sequential: an ff,
# latch or statetable group).  An error for a cell without area.
proc synth_lib_cells {text} {
    set starts [regexp -all -indices -inline {\n\s*cell\s*\(\s*"?[A-Za-z0-9_]+"?\s*\)\s*\{} $text]
    set out [dict create]
    set n [llength $starts]
    for {set i 0} {$i < $n} {incr i} {
        set a [lindex $starts $i 0]
        set b [expr {$i + 1 < $n ? [lindex $starts [expr {$i + 1}] 0] : [string length $text]}]
        set chunk [string range $text $a $b]
        regexp {cell\s*\(\s*"?([A-Za-z0-9_]+)"?} $chunk -> name
        if {![regexp {\n\s*area\s*:\s*([0-9.eE+-]+)} $chunk -> area]} { error "Liberty cell $name has no area" }
        set leak [expr {[regexp {\n\s*cell_leakage_power\s*:\s*([0-9.eE+-]+)} $chunk -> l] ? $l : ""}]
        set outs [regexp -all {[^A-Za-z0-9_]direction\s*:\s*"?output"?} $chunk]
        set seq [regexp {\n\s*(ff|ff_bank|latch|latch_bank|statetable)\s*\(} $chunk]
        dict set out $name [dict create area $area leakage $leak outputs $outs sequential $seq]
    }
    return $out
}

# The leakage_power_unit of a Liberty text in nW ("1nW" -> 1, "1pW" -> 0.001).
proc synth_lib_leakage_unit_nw {text} {
    if {![regexp {leakage_power_unit\s*:\s*"?([0-9.]+)\s*([munpf]?)W"?} $text -> k u]} {
        error "Liberty has no leakage_power_unit"
    }
    return [expr {$k * [dict get {m 1e6 u 1e3 n 1.0 p 1e-3 f 1e-6 "" 1e9} $u]}]
}

# The cell instances of a netlist written by Yosys's write_verilog -> list
# of cell types, one per instance; an error for an instance of anything but
# a kit or ils_hd cell (an internal $_ cell left unmapped).
proc synth_netlist_cells {text} {
    set cells {}
    foreach {- type} [regexp -all -line -inline {^\s*(\\?\$?[A-Za-z0-9_$]+)\s+\\?[A-Za-z0-9_$.\[\]]+\s*\($} $text] {
        if {$type eq "module"} continue
        if {![regexp {^(sky130_fd_sc_hd|ils_hd)__[A-Za-z0-9_]+$} $type]} { error "unmapped cell $type in the netlist" }
        lappend cells $type
    }
    return $cells
}

# The ports of the first module of a Yosys-written netlist -> list of
# {name direction width}, in header order.
proc synth_netlist_ports {text} {
    if {![regexp {module\s+\\?[A-Za-z0-9_$]+\s*\(([^)]*)\);} $text -> header]} { error "no module header in the netlist" }
    set decl [dict create]
    foreach {- dir - msb lsb name} [regexp -all -line -inline {^\s*(input|output)\s+(\[(\d+):(\d+)\]\s*)?([A-Za-z0-9_]+)\s*;} $text] {
        set w [expr {$msb eq "" ? 1 : abs($msb - $lsb) + 1}]
        dict set decl $name [list $dir $w]
    }
    set ports {}
    foreach p [split [string map {" " "" "\n" ""} $header] ,] {
        if {![dict exists $decl $p]} { error "port $p has no input or output declaration" }
        lappend ports [concat [list $p] [dict get $decl $p]]
    }
    return $ports
}

# Count of each item of a list -> sorted list of {item count}.
proc synth_counts {items} {
    set c [dict create]
    foreach i $items { dict incr c $i }
    return [lsort -index 0 [lmap k [dict keys $c] {list $k [dict get $c $k]}]]
}

# A testbench module tb_DESIGN that drives every input state of DESIGN
# (ports: synth_netlist_ports) into the RTL module DESIGN and each mapped
# module of VARIANTS, and prints one line per variant:
#   SIM VARIANT N vectors E errors
# (a vector counts as an error when any output bit differs, x or z
# included: !==).  SETTLE: time per vector, longer than the deepest path
# of unit-delay kit models.
proc synth_testbench {design ports variants {settle 200}} {
    set ins {}; set outs {}; set nin 0
    foreach p $ports {
        lassign $p name dir w
        if {$dir eq "input"} { lappend ins [list $name $w]; incr nin $w } else { lappend outs [list $name $w] }
    }
    if {$nin < 1 || $nin > 20} { error "$design: $nin input bits (1 to 20 for an exhaustive simulation)" }
    proc decl {w} { expr {$w > 1 ? "\[[expr {$w - 1}]:0\] " : ""} }
    set v "module tb_$design;\n    reg \[[expr {$nin - 1}]:0\] state;\n"
    foreach i $ins { lassign $i n w; append v "    wire [decl $w]$n;\n" }
    append v "    assign {[join [lmap i $ins {lindex $i 0}] {, }]} = state;\n"
    set conn [lmap i $ins {set n [lindex $i 0]; string cat ".$n" "($n)"}]
    set tags [concat [list rtl] [lmap x $variants {string cat v [incr k]}]]
    set mods [concat [list $design] $variants]
    foreach t $tags m $mods {
        foreach o $outs { lassign $o n w; append v "    wire [decl $w]${t}_$n;\n" }
        append v "    $m u_$t ([join [concat $conn [lmap o $outs {set n [lindex $o 0]; string cat ".$n" "(${t}_$n)"}]] {, }]);\n"
    }
    set rtlbus "{[join [lmap o $outs {string cat rtl_ [lindex $o 0]}] {, }]}"
    append v "    integer i;\n"
    foreach t [lrange $tags 1 end] { append v "    integer err_$t = 0;\n" }
    append v "    initial begin\n        for (i = 0; i < [expr {1 << $nin}]; i = i + 1) begin\n            state = i;\n            #$settle;\n"
    foreach t [lrange $tags 1 end] {
        append v "            if ({[join [lmap o $outs {string cat ${t}_ [lindex $o 0]}] {, }]} !== $rtlbus) err_$t = err_$t + 1;\n"
    }
    append v "        end\n"
    foreach t [lrange $tags 1 end] m [lrange $mods 1 end] {
        append v "        \$display(\"SIM $m %0d vectors %0d errors\", i, err_$t);\n"
    }
    append v "    end\nendmodule\n"
    return $v
}

# Self-test of the procs above (no tools); returns the number of cases.
proc synth_selftest {} {
    set n 0
    proc expect {what got want} {
        if {$got ne $want} { error "synth_selftest: $what: got {$got}, want {$want}" }
    }
    set kit {ff_100C_1v65 ff_n40C_1v95 ss_100C_1v60 ss_n40C_1v28 ss_n40C_1v35 tt_025C_1v80 tt_100C_1v80}
    expect "exact corner" [synth_pair_corner tt_025C_1v80 $kit] {tt_025C_1v80 exact}; incr n
    expect "0.6 V tt" [synth_pair_corner tt_025C_0v60 $kit] {ss_n40C_1v28 nearest}; incr n
    expect "0.6 V ss cold" [synth_pair_corner ss_n40C_0v60 $kit] {ss_n40C_1v28 nearest}; incr n
    # same supply: the same process wins over a nearer temperature
    expect "process" [synth_pair_corner tt_n40C_1v80 $kit] {tt_025C_1v80 nearest}; incr n
    expect "parse" [synth_corner_parse ss_n40C_0v60] {process ss temp -40 vdd 0.6}; incr n
    if {![catch {synth_corner_parse typical}]} { error "synth_selftest: a bad corner name parsed" }; incr n
    set lib "library (x) {\n leakage_power_unit : \"1nW\";\n cell (\"a_1\") {\n  area : 3.75;\n  cell_leakage_power : 0.002;\n  pin (\"Y\") {\n   direction : \"output\";\n  }\n }\n cell (\"b_1\") {\n  area : 5;\n  ff (IQ, IQN) {\n  }\n  pin (\"X\") { direction : output; }\n  pin (\"Y\") { direction : output; }\n }\n}\n"
    expect "lib cells" [synth_lib_cells $lib] {a_1 {area 3.75 leakage 0.002 outputs 1 sequential 0} b_1 {area 5 leakage {} outputs 2 sequential 1}}; incr n
    expect "leakage unit" [synth_lib_leakage_unit_nw $lib] 1.0; incr n
    set net "module m(a, b, y);\n  input a;\n  wire a;\n  input \[1:0\] b;\n  output y;\n  ils_hd__maj3_1 _1_ (\n    .A(a),\n  );\n  sky130_fd_sc_hd__inv_1 _2_ (\n    .A(a)\n  );\nendmodule\n"
    expect "netlist cells" [synth_netlist_cells $net] {ils_hd__maj3_1 sky130_fd_sc_hd__inv_1}; incr n
    expect "netlist ports" [synth_netlist_ports $net] {{a input 1} {b input 2} {y output 1}}; incr n
    if {![catch {synth_netlist_cells "  \\\$_AND_ _3_ (\n"}]} { error "synth_selftest: an unmapped \$_AND_ passed" }; incr n
    expect "counts" [synth_counts {b a b}] {{a 1} {b 2}}; incr n
    return $n
}
