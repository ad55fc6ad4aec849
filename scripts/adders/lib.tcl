# The 8-bit adder bench (specification S13: the adders at transistor
# level): procs shared by scripts/adders/*.tcl.  Plain tclsh; ngspice is
# run by bench.tcl only.
#
# An adder is a subckt with one interface, whatever it is built from:
#   .subckt adder_NAME a0 .. a7 b0 .. b7 s0 .. s7 cout vpwr vgnd
# (carry in, where the design has one, tied to vgnd inside; VPB with VPWR,
# VNB with VGND), written by scripts/adders/netlists.tcl into
# BUILD/adders/net/adder_NAME.spice.  Each adder has its own supply source,
# so its energy and standby leakage are its own.
source [file join [file dirname [file dirname [file normalize [info script]]]] sim common.tcl]

namespace eval adders {
    variable bits 8
    # corners: temperature, nominal supply (the supply of the 1.8 V
    # figures; ss is 100 C at 1.60 V, as scripts/sim/sim.tcl)
    variable corners {tt {temp 25 vnom 1.80} ss {temp 100 vnom 1.60}}
    # the adders of the bench, in report order, and what each is
    variable names {rca cla rcalp clalp kit kitx}
    variable what {
        rca   "ours, ripple-carry: eight ils_hd__fa_1"
        cla   "ours, carry-lookahead from threshold cells"
        rcalp "ours, ripple-carry from lp cells: eight ils_hd__falp_1"
        clalp "ours, carry-lookahead from lp cells (each cell of cla's lp twin)"
        kit   "kit RCA: eight sky130_fd_sc_hd__fa_1 from the kit SPICE netlist"
        kitx  "kit RCA, each fa_1 extracted from the kit's layout like ours (devices and C)"
    }
    # the adders of the routed block flow/ils_adders (its ports a_NAME,
    # b_NAME, s_NAME, cout_NAME): each one is split out of its extraction
    # (scripts/adders/split.tcl), and a block without one of them fails
    variable block {rca cla rcalp clalp}
    # the names the reports give them
    variable label {
        rca   "ripple-carry (ours)"
        cla   "carry-lookahead (ours)"
        rcalp "ripple-carry, lp cells (ours)"
        clalp "carry-lookahead, lp cells (ours)"
        kit   "kit RCA (kit SPICE)"
        kitx  "kit RCA (kit layout extracted)"
    }
    # The vector sequence: {A B role label}, applied in order, each held for
    # one window.  role: init (the state before the first), named (the
    # vectors stated for the adders, each from its own previous state and toggling every
    # sum bit), setup (a previous state, not judged for delay), candidate
    # (a worst-vector candidate: a rising or falling carry through every
    # bit).  Every state is judged for its levels at the end of its window.
    variable sequence {
        {0xFF 0x00 init      "11111111 + 00000000 (start)"}
        {0xFF 0x01 longest   "11111111 + 00000001 (longest carry)"}
        {0xAA 0x55 named     "10101010 + 01010101"}
        {0x00 0x00 named     "00000000 + 00000000"}
        {0x00 0x01 setup     "00000000 + 00000001"}
        {0xFF 0xFF named     "11111111 + 11111111"}
        {0xAA 0x55 candidate "10101010 + 01010101 after 11111111 + 11111111 (falling carry)"}
        {0xFF 0x01 candidate "11111111 + 00000001 after 10101010 + 01010101"}
        {0xFF 0x00 candidate "11111111 + 00000000 after 11111111 + 00000001 (falling carry)"}
        {0x00 0xFF setup     "00000000 + 11111111"}
        {0x01 0xFF candidate "00000001 + 11111111 (longest carry, operands swapped)"}
        {0x00 0xFF candidate "00000000 + 11111111 after 00000001 + 11111111 (falling carry)"}
    }
    # the short sequence (make test): up to and with this state
    variable short_end 6
    # the window at 1.8 V, and its fractions: input ramp
    # and the cap on the time step (ngspice's own step control put delays
    # 3-10 % off)
    variable t_nom 10e-9
    variable ramp_frac 0.005
    variable step_frac 0.002
}

# the outputs of an adder, in order
proc adders::outputs {} {
    variable bits
    set o {}
    for {set i 0} {$i < $bits} {incr i} { lappend o s$i }
    lappend o cout
}
proc adders::ports {} {
    variable bits
    set p {}
    foreach x {a b} { for {set i 0} {$i < $bits} {incr i} { lappend p $x$i } }
    concat $p [outputs] vpwr vgnd
}
# expected output levels of A + B: dict s0 .. cout -> 0/1
proc adders::sum_bits {a b} {
    variable bits
    set s [expr {$a + $b}]
    set d [dict create]
    for {set i 0} {$i < $bits} {incr i} { dict set d s$i [expr {($s >> $i) & 1}] }
    dict set d cout [expr {($s >> $bits) & 1}]
    return $d
}
proc adders::bin {x} { format %08b $x }

# Check the sequence: every named (and the longest-carry) vector comes from
# a previous state of its own and toggles every sum bit; returns the list
# of problems ({} when sound).
proc adders::check_sequence {seq} {
    set bad {}
    set prevs {}
    if {[lindex $seq 0 2] ne "init"} { lappend bad "the sequence does not start with an init state" }
    for {set k 1} {$k < [llength $seq]} {incr k} {
        lassign [lindex $seq $k] a b role label
        if {$role ni {longest named}} continue
        lassign [lindex $seq $k-1] pa pb
        set before [sum_bits $pa $pb]; set after [sum_bits $a $b]
        foreach o [outputs] {
            if {$o eq "cout"} continue
            if {[dict get $before $o] == [dict get $after $o]} { lappend bad "$label: $o does not toggle" }
        }
        set p [list $pa $pb]
        if {$p in $prevs} { lappend bad "$label: its previous state [bin $pa] + [bin $pb] is another vector's too" }
        lappend prevs $p
    }
    if {[llength [lsearch -all -index 2 $seq longest]] != 1} { lappend bad "want exactly one longest-carry vector" }
    return $bad
}

# The window (one vector's hold time) at supply V, per adder: T(V) =
# t_nom * (V / 1.8) * I(1.8) / I(V), i.e. a gate's C V / I, I the
# on-current of the slower of the 2-stacks of that adder's own devices
# (gates at the rail, the stack across the supply).  The rule: for each
# device type (model) in the adder's extracted netlist, counting only the
# devices of the subckts adder_NAME reaches, one stack of two devices of
# that type at the longest L and the narrowest W found among them (the
# two need not be one device's); I(V) is the smallest of those stacks'
# currents at V.  The standard adders and the kit RCA have nfet_01v8 and
# pfet_01v8_hvt at W 0.42 L 0.15 only (their longest L, narrowest W), so
# the rule gives them the one window every adder had before: the stacks
# nfet_01v8 and pfet_01v8_hvt W 0.42 L 0.15.  The lp adders (falp_1 etc.:
# pfets L up to 0.25, nfets L 0.18) get their own, slower stacks.  Adders
# with different windows at a supply never share an ngspice session
# (bench.tcl runs one a window).
# The current that sets the window at a supply: the slower (smaller) of
# the stacks' on-currents
proc adders::slower_current {args} { tcl::mathfunc::min {*}$args }
# a SPICE number with its scale suffix (420000u, 1e+06u, 0.42) -> number
proc adders::spice_num {s} {
    if {![regexp -nocase {^([-+0-9.eE]+?)(meg|[tgkmunpf])?$} $s -> x u]} { error "not a SPICE number: '$s'" }
    if {![string is double -strict $x]} { error "not a SPICE number: '$s'" }
    set m [dict get {"" 1 t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} [string tolower $u]]
    expr {$x * $m}
}
# An adder netlist's (scripts/adders/netlists.tcl) stacks: dict model ->
# {w W l L}, W the narrowest and L the longest of that model's devices in
# the subckts adder_NAME reaches; W, L in um (the kit netlist's 420000u
# with its scale 1e-6 and the extraction's 0.42 alike)
proc adders::stacks_of {text name} {
    set sub [dict create]; set cur ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> cur]} { dict set sub $cur {}; continue }
        if {[regexp -nocase {^\.ends} $line]} { set cur ""; continue }
        if {$cur eq "" || ![regexp -nocase {^x} $line]} continue
        dict lappend sub $cur $line
    }
    if {![dict exists $sub adder_$name]} { error "no subckt adder_$name" }
    set st [dict create]; set seen {}; set todo [list adder_$name]
    while {[llength $todo]} {
        set todo [lassign $todo s]
        if {$s in $seen} continue
        lappend seen $s
        foreach line [dict get $sub $s] {
            set f [regexp -all -inline {\S+} $line]
            set pos [lsearch -all -regexp $f {=}]
            set last [expr {[llength $pos] ? [lindex $pos 0] - 1 : [llength $f] - 1}]
            set model [lindex $f $last]
            if {[string match -nocase sky130_fd_pr__* $model]} {
                set p [dict create]
                foreach kv [lrange $f $last+1 end] { if {[regexp {^(\w+)=(\S+)$} $kv -> k v]} { dict set p [string tolower $k] $v } }
                if {![dict exists $p w] || ![dict exists $p l]} { error "adder_$name: device without w or l: $line" }
                set w [spice_num [dict get $p w]]; set l [spice_num [dict get $p l]]
                # the kit netlist's 420000u is 0.42 um (scale 1e-6): in um
                if {$w < 1e-3} { set w [expr {$w * 1e6}] }
                if {$l < 1e-3} { set l [expr {$l * 1e6}] }
                set m [string range $model 14 end]
                if {[dict exists $st $m]} {
                    set w [expr {min($w, [dict get $st $m w])}]; set l [expr {max($l, [dict get $st $m l])}]
                }
                dict set st $m [dict create w [format %.4g $w] l [format %.4g $l]]
            } elseif {[dict exists $sub $model]} {
                lappend todo $model
            } else { error "adder_$name: '$model' is neither a device nor a subckt of the netlist" }
        }
    }
    if {![dict size $st]} { error "adder_$name: no device" }
    return $st
}
# a stack's name in the stack table: MODEL_wW_lL
proc adders::stack_name {model g} { return "${model}_w[dict get $g w]_l[dict get $g l]" }
proc adders::stack_names {st} {
    set l {}
    dict for {m g} $st { lappend l [stack_name $m $g] }
    lsort $l
}
# The stack table's text (mv, then one column per stack, NAME_A; a header
# line) -> dict stack -> mv -> current
proc adders::stack_table {text} {
    set lines [split [string trim $text] \n]
    set head [split [lindex $lines 0] \t]
    if {[lindex $head 0] ne "mv"} { error "stack table: no mv column" }
    set t [dict create]
    foreach line [lrange $lines 1 end] {
        set r [split $line \t]
        if {[llength $r] != [llength $head]} { error "stack table: bad line '$line'" }
        foreach h [lrange $head 1 end] x [lrange $r 1 end] {
            if {![regexp {^(.*)_A$} $h -> s]} continue
            if {![string is double -strict $x]} { error "stack table: '$x' is not a number" }
            dict set t $s [lindex $r 0] $x
        }
    }
    return $t
}
# the currents of an adder's stacks (names) from the table -> mv -> the
# slower current
proc adders::stack_currents {table names} {
    set cur [dict create]
    foreach s $names { if {![dict exists $table $s]} { error "no stack $s in the stack table" } }
    dict for {mv -} [dict get $table [lindex $names 0]] {
        dict set cur $mv [slower_current {*}[lmap s $names {dict get $table $s $mv}]]
    }
    return $cur
}
# an adder's window in a result (its own, or the result's where every
# adder had one window: results written before windows were per adder)
proc adders::window_of {res name} {
    if {[dict exists $res adder $name window]} { return [dict get $res adder $name window] }
    dict get $res window
}
proc adders::ramp_of {res name} {
    if {[dict exists $res adder $name ramp]} { return [dict get $res adder $name ramp] }
    dict get $res ramp
}
proc adders::window {cur mv} {
    variable t_nom
    if {![dict exists $cur 1800] || ![dict exists $cur $mv]} { error "no stack current at 1800 mV or $mv mV" }
    set i0 [dict get $cur 1800]; set i [dict get $cur $mv]
    if {$i <= 0 || $i0 <= 0} { error "stack current not positive at $mv mV" }
    # round to 2 significant digits, so the window is a plain number
    set t [expr {$t_nom * ($mv / 1800.0) * $i0 / $i}]
    return [format %.2g $t]
}

# PWL text of an input bit over the sequence: bit `bit` of operand `which`
# (a|b), level v, window w, ramp r; the state k starts at k*w (k >= 1),
# the ramp starts there.
proc adders::pwl {seq which bit v w r} {
    set idx [expr {$which eq "a" ? 0 : 1}]
    set lvl [expr {(([lindex $seq 0 $idx]) >> $bit) & 1}]
    set pts [list 0 [expr {$lvl * $v}]]
    for {set k 1} {$k < [llength $seq]} {incr k} {
        set n [expr {(([lindex $seq $k $idx]) >> $bit) & 1}]
        if {$n == $lvl} continue
        set t [expr {$k * $w}]
        lappend pts [format %.6g $t] [expr {$lvl * $v}] [format %.6g [expr {$t + $r}]] [expr {$n * $v}]
        set lvl $n
    }
    # ngspice wants at least two points; the last one past the end of the
    # run (a breakpoint at the stop time stalls ngspice's step control)
    if {[llength $pts] == 2} { lappend pts [format %.6g [expr {([llength $seq] + 1) * $w}]] [lindex $pts 1] }
    return $pts
}

# Read wrdata output (set wr_singlescale, wr_vecnames): {names rows}
proc adders::read_data {path} {
    set f [open $path]; set head [gets $f]
    set names [regexp -all -inline {\S+} $head]
    set rows {}
    while {[gets $f line] >= 0} {
        set v [regexp -all -inline {\S+} $line]
        if {[llength $v] == [llength $names]} { lappend rows $v }
    }
    close $f
    return [list $names $rows]
}

# The figures of one adder over one transient: data rows (time, then the
# adder's columns at indexes idx: dict output -> column, and supply ->
# column of its supply current, positive into the source as ngspice
# gives: the adder draws -i), supply v, window w, ramp r.  Returns a dict
# per state k >= 1: {levels {o V ...} ok 0/1 wrong {o ...} delay {o S ...}
# settle S energy J}; delay: the last 50 % crossing after the inputs' 50 %
# point (outputs that toggle), settle: the last time any output is outside
# 10 % of the rail it ends at (0 if none left it), both from the inputs'
# 50 % point; energy: v * the charge drawn over the window.
proc adders::judge {seq rows idx v w r} {
    set outs [outputs]
    set res [dict create]
    set nrow [llength $rows]
    set i 0
    set ic [dict get $idx supply]
    for {set k 1} {$k < [llength $seq]} {incr k} {
        lassign [lindex $seq $k] a b
        lassign [lindex $seq $k-1] pa pb
        set want [sum_bits $a $b]; set before [sum_bits $pa $pb]
        set t0 [expr {$k * $w}]; set t1 [expr {($k + 1) * $w}]
        set tin [expr {$t0 + $r / 2.0}]
        # rows of this window: from the last row at or before t0
        while {$i + 1 < $nrow && [lindex $rows $i+1 0] <= $t0} { incr i }
        set j $i
        set q 0.0
        set last [dict create]; set out_t [dict create]; set prev [lindex $rows $j]
        foreach o $outs { dict set last $o ""; dict set out_t $o 0.0 }
        while {$j + 1 < $nrow && [lindex $rows $j+1 0] <= $t1 * (1 + 1e-12)} {
            incr j
            set row [lindex $rows $j]
            set tp [lindex $prev 0]; set tc [lindex $row 0]
            set q [expr {$q - 0.5 * ([lindex $prev $ic] + [lindex $row $ic]) * ($tc - $tp)}]
            foreach o $outs {
                set c [dict get $idx $o]
                set y0 [lindex $prev $c]; set y1 [lindex $row $c]
                # 50 % crossing
                if {($y0 - $v / 2.0) * ($y1 - $v / 2.0) < 0 || ($y1 == $v / 2.0 && $y0 != $y1)} {
                    dict set last $o [expr {$tp + ($v / 2.0 - $y0) / ($y1 - $y0) * ($tc - $tp)}]
                }
                # outside the 10 % band of the final rail
                set lv [expr {[dict get $want $o] ? 0.9 * $v : 0.1 * $v}]
                set outside [expr {[dict get $want $o] ? $y1 < $lv : $y1 > $lv}]
                if {$outside} { dict set out_t $o $tc }
            }
            set prev $row
        }
        set end $prev
        set levels {}; set wrong {}; set delay {}; set settle 0.0
        foreach o $outs {
            set y [lindex $end [dict get $idx $o]]
            lappend levels $o $y
            set ok [expr {[dict get $want $o] ? $y >= 0.9 * $v : $y <= 0.1 * $v}]
            if {!$ok} { lappend wrong $o }
            if {[dict get $want $o] != [dict get $before $o]} {
                set tc [dict get $last $o]
                lappend delay $o [expr {$tc eq "" ? "" : $tc - $tin}]
            }
            set so [dict get $out_t $o]
            if {$so > $tin} { set settle [expr {max($settle, $so - $tin)}] }
        }
        dict set res $k [dict create levels $levels ok [expr {![llength $wrong]}] wrong $wrong \
            delay $delay settle $settle energy [expr {$v * $q}] endtime [lindex $end 0]]
    }
    return $res
}
proc adders::mean {l} { expr {[llength $l] ? [tcl::mathop::+ {*}$l] / double([llength $l]) : ""} }

# run ngspice on DECK (LOG, LOG.err; in DECK.run, its own working folder); returns {seconds
# text fails}: fails when the deck did not reach "BENCH DONE" or a line
# says ngspice failed (a first point found by gmin stepping after Newton
# failed is not a failure: its levels are judged by the caller)
proc adders::run_ngspice {deck log} {
    set bad {timestep too small|singular matrix|no convergence|convergence problem|true gmin stepping failed|source stepping failed|failed to converge|Error|fatal|aborted}
    set t0 [clock milliseconds]
    # the deck's own working folder (.spiceinit, bsim4v5.out), one thread
    set rc [catch {exec {*}[ngspice_cmd [file rootname $deck].run] $deck > $log 2> $log.err}]
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    set text "[ils_read $log]\n[ils_read $log.err]"
    set fails {}
    if {![regexp -line {^BENCH DONE} $text]} { lappend fails "ngspice did not finish (rc $rc), see $log" }
    foreach line [split $text \n] {
        if {[regexp -nocase $bad $line]} { lappend fails "ngspice: [string trim $line] ($log)" }
    }
    return [list $secs $text $fails]
}
