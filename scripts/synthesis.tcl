#!/usr/bin/env tclsh
# Synthesis with ils_hd: Yosys and ABC map small threshold-logic
# designs (tests/cases/synthesis/*.v) to the kit's sky130_fd_sc_hd Liberty
# alone and to the kit plus ils_hd, at every corner lib/ holds a Liberty
# for; nothing steers ABC towards our cells.  Writes which cells ABC picks,
# area, leakage and ABC's delay against the kit-only mapping, and checks by
# exhaustive simulation that every mapped netlist equals its RTL.
#
# Usage: tclsh scripts/synthesis.tcl ?--out DIR? ?--report FILE? ?--jobs N?
#                                    ?--designs DIR? ?--lib DIR?
#   OUT (default build/synthesis): per corner the Yosys script and log, the
#   ABC scripts and every mapped netlist; the testbenches and Icarus log.
#   REPORT (default reports/synthesis.md).  JOBS: Yosys runs at once (one
#   per corner; default 2).
#
# Corners: one per lib/ils_hd__CORNER.lib, so a corner added to lib/ is
# taken up as it lands.  Each is mapped with the kit Liberty of the same
# name, or where the kit has none (it has no Liberty below 1.28 V, so none
# at 0.60 V) the kit Liberty of the nearest supply, then the same process,
# then the nearest temperature (synth_pair_corner); the report says which.
#
# Per corner, one Yosys run: per design `synth -flatten`, then for each
# library set (kit only; kit + ils_hd) and each ABC script of abc_scripts
# one `abc -liberty ... -script`, both without the cells of ORFS
# sky130hd's DONT_USE_CELLS (as scripts/kitnet.tcl).  ABC's own timer
# (stime -p) gives the delay with an inv_2 driving every input and 5 fF on
# every output.  Area and leakage are summed from the Liberty files
# (cell area, cell_leakage_power), and must agree with ABC's area.
#
# Equivalence: one Icarus run; per design a testbench drives every input
# state into the RTL and into every mapped netlist (kit cells: the kit's
# functional Verilog models with unit delays; ils_hd cells: lib/ils_hd.v)
# and counts the states where an output differs (x included).  A mapping
# with one error fails the run.  Its control (a copy of a mapping with one
# of our cells' outputs inverted must show errors) is a test's:
# tests/synthesis_control.tcl, run after this by make test.
#
# Exit 1 with FAIL lines on any failure; the last line carries the figures.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts sim common.tcl]
source [file join $root scripts kitnet_lib.tcl]
source [file join $root scripts synthesis_lib.tcl]

# ABC scripts, each ended by `stime -p` (ABC's delay and area with the
# Liberty tables).  nf is what `abc -liberty` runs when given no script.
set abc_scripts {
    nf        {Yosys's default for -liberty: &nf, delay-driven cut mapping with area recovery}
              {strash; &get -n; &fraig -x; &put; scorr; dc2; dretime; strash; &get -n; &dch -f; &nf; &put}
    map       {ABC's delay-oriented mapper (supergates of up to 5 inputs)}
              {strash; dch -f; map; topo}
    map_a     {the same mapper, area-oriented}
              {strash; dch -f; map -a; topo}
    deep_nf_a {&deepsyn (fixed iterations and seed, no timeout: the same result every run) restructures the logic towards fewer nodes, then &nf -a (as scripts/kitnet.tcl, with fewer steps: -J 4 finds the same networks here as -J 50, in half the time)}
              {strash; &get -n; &deepsyn -I 1 -J 4 -S 1; &dch -f; &nf -a -R 1000; &put}
}
set libsets {kit "kit only" ils "kit + ils_hd"}
# the multi-output probe: a full adder mapped with these single-output
# cells (kit and ours) dont_use, so that only nand2, inverters, buffers and
# the multi-output cells (fa, ha) are left.  (With nand2 gone too, ABC's
# &nf aborts: a node it cannot match.)
set probe_dont_use {*xor* *xnor* *maj* *th* *tw* *__a2* *__a3* *__a4* *__o2* *__o3* *__o4* *__and* *__or* *__nor* *mux* *nand3* *nand4* *nand2b* *lpflow*}
set site_um2 [expr {0.46 * 2.72}]
set driving_cell sky130_fd_sc_hd__inv_2
set load_ff 5

proc usage {} {
    puts stderr "usage: tclsh scripts/synthesis.tcl ?--out DIR? ?--report FILE? ?--jobs N? ?--designs DIR? ?--lib DIR?"
    exit 2
}
proc fail {msg} { puts "FAIL synthesis: $msg"; exit 1 }
proc fmt {x {d 2}} { format "%.${d}f" $x }

set out [file join $root build synthesis]
set report [file join $root reports synthesis.md]
set jobs 2
set designdir [file join $root tests cases synthesis]
set libdir [file join $root lib]
if {[llength $argv] % 2} usage
foreach {k v} $argv {
    switch -- $k {
        --out     { set out $v }
        --report  { set report $v }
        --jobs    { set jobs $v }
        --designs { set designdir $v }
        --lib     { set libdir $v }
        default   { usage }
    }
}
if {![string is integer -strict $jobs] || $jobs < 1} { fail "--jobs must be a positive integer, not '$jobs'" }
set t_start [clock milliseconds]
set out [file normalize $out]
file delete -force $out
file mkdir $out [file dirname $report]
if {[catch {ils_load_manifest} msg]} { fail "manifest: $msg" }

# --- corners, libraries, designs ---------------------------------------
set pdk [ils_pdk]
set kitref [file join $pdk sky130A libs.ref sky130_fd_sc_hd]
set kitlibdir [file join $kitref lib]
set kitv [file join $kitref verilog]
set flow [expr {[info exists ::env(FLOW_HOME)] ? $::env(FLOW_HOME) : "/opt/orfs/flow"}]
set platform_mk [file join $flow platforms sky130hd config.mk]
set ils_verilog [file join $libdir ils_hd.v]
foreach f [list $platform_mk $ils_verilog [file join $kitv primitives.v] [file join $kitv sky130_fd_sc_hd.v]] {
    if {![file readable $f]} { fail "cannot read $f" }
}
set kitcorners {}
foreach f [glob -nocomplain -directory $kitlibdir sky130_fd_sc_hd__*.lib] {
    set c [regsub {^sky130_fd_sc_hd__(.*)\.lib$} [file tail $f] {\1}]
    if {![catch {synth_corner_parse $c}]} { lappend kitcorners $c }
}
set corners {}
foreach f [lsort [glob -nocomplain -directory $libdir ils_hd__*.lib]] {
    set c [regsub {^ils_hd__(.*)\.lib$} [file tail $f] {\1}]
    if {[catch {synth_corner_parse $c} msg]} { fail "[ils_rel $f]: $msg" }
    lappend corners $c
}
if {![llength $corners]} { fail "no ils_hd Liberty in [ils_rel $libdir]" }
# tt first, then by supply (highest first)
set corners [lsort -command {apply {{a b} {
    set da [synth_corner_parse $a]; set db [synth_corner_parse $b]
    set ka [expr {[dict get $da process] ne "tt"}]; set kb [expr {[dict get $db process] ne "tt"}]
    if {$ka != $kb} { return [expr {$ka - $kb}] }
    if {[dict get $da vdd] != [dict get $db vdd]} { return [expr {[dict get $da vdd] < [dict get $db vdd] ? 1 : -1}] }
    string compare $a $b
}}} $corners]
set pair [dict create]
foreach c $corners {
    if {[catch {synth_pair_corner $c $kitcorners} p]} { fail $p }
    dict set pair $c $p
}
set designs {}
foreach f [lsort [glob -nocomplain -directory $designdir *.v]] {
    lappend designs [file rootname [file tail $f]]
}
if {![llength $designs]} { fail "no design (*.v) in [ils_rel $designdir]" }

if {[catch {kitnet_dont_use [ils_read $platform_mk]} dont_use]} { fail "$platform_mk: $dont_use" }
set du [join [lmap c $dont_use {string cat "-dont_use " $c}]]

# --- 1. Yosys and ABC, one run per corner ------------------------------
foreach {name - script} $abc_scripts {
    ils_write [file join $out $name.abc] "$script; stime -p\n"
}
ils_write [file join $out drive.constr] "set_driving_cell $driving_cell\nset_load $load_ff\n"
proc variant {design corner libset script} { return "${design}__${corner}__${libset}__$script" }
foreach c $corners {
    set kitlib($c) [file join $kitlibdir sky130_fd_sc_hd__[lindex [dict get $pair $c] 0].lib]
    set ilslib($c) [file join $libdir ils_hd__$c.lib]
    file mkdir [file join $out $c]
    set ys "# written by scripts/synthesis.tcl: corner $c\n"
    foreach d $designs {
        append ys "design -reset\nread_verilog [file join $designdir $d.v]\nsynth -flatten -top $d\ndesign -save rtl\n"
        foreach {ls -} $libsets {
            set libs "-liberty $kitlib($c)"
            if {$ls eq "ils"} { append libs " -liberty $ilslib($c)" }
            foreach {s - -} $abc_scripts {
                set v [variant $d $c $ls $s]
                append ys "design -load rtl\nlog SYNTH_BEGIN $v\n"
                append ys "abc -script [file join $out $s.abc] -constr [file join $out drive.constr] $libs $du\n"
                append ys "opt_clean\nrename $d $v\nwrite_verilog -noattr [file join $out $c $v.v]\nlog SYNTH_END $v\n"
            }
        }
    }
    # the probe (first corner only): a full adder, with every single-output
    # cell that could build it dont_use, kit and ours; does ABC then take
    # a multi-output cell (fa, ha)?
    if {$c eq [lindex $corners 0]} {
        ils_write [file join $out probe_fa.v] "module probe_fa (input a, b, c, output s, co);\n    assign {co, s} = a + b + c;\nendmodule\n"
        set pdu [join [lmap g $probe_dont_use {string cat "-dont_use " $g}]]
        append ys "design -reset\nread_verilog [file join $out probe_fa.v]\nsynth -flatten -top probe_fa\nlog SYNTH_BEGIN probe_fa\n"
        append ys "abc -liberty $kitlib($c) -liberty $ilslib($c) $du $pdu\n"
        append ys "opt_clean\nwrite_verilog -noattr [file join $out $c probe_fa.v]\nlog SYNTH_END probe_fa\n"
    }
    ils_write [file join $out $c synth.ys] $ys
}
# ABC hangs where TMPDIR is long (shared/notes/toolchain.md)
set ::env(TMPDIR) /tmp
# under make test every tool run holds a job slot (scripts/slot.sh, when
# ILS_SLOTS is set)
set slot [expr {[info exists ::env(ILS_SLOTS)] && $::env(ILS_SLOTS) ne "" ? [list [file join $root scripts slot.sh]] : {}}]
# a queue: JOBS Yosys runs at once, the next corner started as one ends
set pending $corners
set running 0
set yosys_s [dict create]
set yosys_fail ""
proc yosys_start {} {
    global pending running out t0 slot
    set c [lindex $pending 0]
    set pending [lrange $pending 1 end]
    set t0($c) [clock milliseconds]
    set p [open "|$slot yosys -q -l [file join $out $c yosys.log] -s [file join $out $c synth.ys] 2>@1" r]
    fconfigure $p -blocking 0
    fileevent $p readable [list yosys_output $c $p]
    incr running
}
proc yosys_output {c p} {
    global running yosys_s yosys_fail t0 out
    append ::yosys_text($c) [read $p]
    if {![eof $p]} return
    fconfigure $p -blocking 1
    if {[catch {close $p} msg] && $yosys_fail eq ""} {
        set yosys_fail "yosys at $c: [lindex [split [string trim "$::yosys_text($c)\n$msg"] \n] end] (see [ils_rel [file join $out $c yosys.log]])"
    }
    dict set yosys_s $c [expr {([clock milliseconds] - $t0($c)) / 1000.0}]
    incr running -1
}
while {[llength $pending] || $running} {
    while {[llength $pending] && $running < $jobs} { yosys_start }
    vwait running
}
if {$yosys_fail ne ""} { fail $yosys_fail }

set t_parse [clock milliseconds]
# --- 2. cells, area, leakage, delay per mapping ------------------------
# Liberty cells per file, leakage in nW
proc lib_cells {path} {
    global libcache
    if {![info exists libcache($path)]} {
        set text [ils_read $path]
        set k [synth_lib_leakage_unit_nw $text]
        set cells [synth_lib_cells $text]
        dict for {n d} $cells {
            if {[dict get $d leakage] ne ""} { dict set cells $n leakage [expr {[dict get $d leakage] * $k}] }
        }
        set libcache($path) $cells
    }
    return $libcache($path)
}
set results [dict create]
set multi_warning ""
foreach c $corners {
    set log [ils_read [file join $out $c yosys.log]]
    set kcells [lib_cells $kitlib($c)]
    set icells [lib_cells $ilslib($c)]
    foreach d $designs {
        foreach {ls -} $libsets {
            foreach {s - -} $abc_scripts {
                set v [variant $d $c $ls $s]
                # (string first: a regexp over the whole log took 40 ms a mapping)
                set a [string first "SYNTH_BEGIN $v\n" $log]
                set b [expr {$a < 0 ? -1 : [string first "SYNTH_END $v\n" $log $a]}]
                if {$b < 0} { fail "$v: no mapping in the Yosys log" }
                set seg [string range $log $a $b]
                if {![regexp {Area =\s*([0-9.]+).*?Delay =\s*([0-9.]+) ps} $seg -> abc_area delay]} { fail "$v: no stime line from ABC" }
                if {$ls eq "ils" && $multi_warning eq "" && [regexp {Warning: (Detected [0-9]+ multi-output cells[^\n]*)} $seg -> w]} { set multi_warning $w }
                set net [ils_read [file join $out $c $v.v]]
                if {[catch {synth_netlist_cells $net} cells]} { fail "$v: $cells" }
                set area 0.0; set leak 0.0; set ils {}
                foreach cell $cells {
                    set lib [expr {[string match ils_hd__* $cell] ? $icells : $kcells}]
                    if {![dict exists $lib $cell]} { fail "$v: $cell is in no Liberty of the corner" }
                    if {[string match ils_hd__* $cell]} {
                        if {$ls ne "ils"} { fail "$v: $cell in a kit-only mapping" }
                        lappend ils $cell
                    }
                    set area [expr {$area + [dict get $lib $cell area]}]
                    set l [dict get $lib $cell leakage]
                    if {$l eq ""} { fail "$v: $cell has no cell_leakage_power" }
                    set leak [expr {$leak + $l}]
                }
                if {abs($area - $abc_area) > 0.01} { fail "$v: Liberty area [fmt $area] but ABC's [fmt $abc_area]" }
                dict set results $v [dict create cells $cells ils $ils area $area leak_nw $leak delay_ps $delay \
                    ports [synth_netlist_ports $net]]
            }
        }
    }
}

set parse_s [expr {([clock milliseconds] - $t_parse) / 1000.0}]
# --- 3. equivalence: every mapping against its RTL, every input state -----
set simdir [file join $out sim]
file mkdir $simdir
set files [list [file join $kitv primitives.v] [file join $kitv sky130_fd_sc_hd.v] $ils_verilog]
set tops {}
foreach d $designs {
    lappend files [file join $designdir $d.v]
    set vs {}
    foreach c $corners {
        foreach {ls -} $libsets {
            foreach {s - -} $abc_scripts {
                lappend vs [variant $d $c $ls $s]
                lappend files [file join $out $c [variant $d $c $ls $s].v]
            }
        }
    }
    # ports from the first mapping (Yosys keeps the RTL's)
    if {[catch {synth_testbench $d [dict get $results [lindex $vs 0] ports] $vs} tb]} { fail $tb }
    ils_write [file join $simdir tb_$d.v] $tb
    lappend files [file join $simdir tb_$d.v]
    lappend tops -s tb_$d
}
set t_sim [clock milliseconds]
if {[catch {exec {*}$slot iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o [file join $simdir sim.vvp] {*}$tops {*}$files 2>@1} msg]} {
    fail "iverilog: [lindex [split $msg \n] 0]"
}
if {[catch {exec {*}$slot vvp -n [file join $simdir sim.vvp] 2>@1} simlog]} { fail "vvp: [lindex [split $simlog \n] 0]" }
ils_write [file join $simdir sim.log] $simlog
set sim_s [expr {([clock milliseconds] - $t_sim) / 1000.0}]
set sim [dict create]
foreach {- v n e} [regexp -all -line -inline {^SIM (\S+) ([0-9]+) vectors ([0-9]+) errors$} $simlog] {
    dict set sim $v [list $n $e]
}
set bad {}; set vectors 0
dict for {v r} $results {
    if {![dict exists $sim $v]} { lappend bad "$v: not simulated"; continue }
    lassign [dict get $sim $v] n e
    set want [expr {1 << [tcl::mathop::+ {*}[lmap p [dict get $r ports] {expr {[lindex $p 1] eq "input" ? [lindex $p 2] : 0}}]]}]
    if {$n != $want} { lappend bad "$v: $n vectors simulated, want $want" }
    if {$e != 0} { lappend bad "$v: $e of $n input states differ from the RTL: wrong mapping" }
    incr vectors $n
}
foreach b $bad { puts "FAIL synthesis: $b" }

# --- 4. the report ------------------------------------------------------
proc sites {area} { expr {round($area / $::site_um2)} }
proc celllist {cells {prefix 1}} {
    join [lmap p [synth_counts $cells] {
        lassign $p c n
        set c [expr {$prefix ? $c : [regsub {^sky130_fd_sc_hd__} $c {}]}]
        expr {$n > 1 ? "$c x$n" : $c}
    }] ", "
}
set kit_tt [file join $kitlibdir sky130_fd_sc_hd__tt_025C_1v80.lib]
set kit_tt_text [ils_read $kit_tt]
set kit_tt_cells [lib_cells $kit_tt]
set ilscorner0 [lindex $corners 0]
# the kit networks of the cells no kit cell matches (specification S1.2): cell -> {sites cells}
set kitnet [dict create]
set ktsv [file join $root reports kitnet.tsv]
if {[file readable $ktsv]} {
    foreach line [lrange [split [ils_read $ktsv] \n] 1 end] {
        set f [split $line \t]
        if {[llength $f] > 4} { dict set kitnet [lindex $f 0] [list [lindex $f 4] [join [lindex $f 2] " + "]] }
    }
}
set ils0 [lib_cells $ilslib($ilscorner0)]

set r "# Synthesis with ils_hd beside the kit\n\n"
append r "Written by `scripts/synthesis.tcl` (`make synthesis`; `tests/checks/47_synthesis.sh` in `make test`); do not edit.\n\n"
append r "Yosys [lindex [split [exec yosys -V] { }] 1] maps each design of `[ils_rel $designdir]` (`synth -flatten`, then `abc -liberty`) "
append r "twice at every corner: to the kit's `sky130_fd_sc_hd` Liberty alone (**kit**) and to the kit plus `ils_hd` (**ils**), "
append r "with the same ABC script, both without the [llength $dont_use] cells of ORFS sky130hd's `DONT_USE_CELLS`. "
append r "Nothing steers ABC towards or away from our cells: no `dont_use` of ours, no techmap, no hand-written instance "
append r "(the cells that are `dont_use` in their own Liberty, to be instantiated by hand only: the current-summing gate, whose bias must be wired, and the Schmitt triggers, whose functions are a plain inverter's and buffer's). "
append r "Area is the Liberty `area` summed (sites of 0.46 x 2.72 um); leakage the Liberty `cell_leakage_power` summed (pW); "
append r "delay is ABC's own timer (`stime -p`, the Liberty tables, `$driving_cell` driving every input, $load_ff fF on every output). "
append r "Ratios are ils / kit.\n\n"

append r "## Designs\n\n| design | inputs | outputs | what |\n|---|---|---|---|\n"
foreach d $designs {
    set ports [dict get $results [variant $d $ilscorner0 kit nf] ports]
    set ins [join [lmap p $ports {expr {[lindex $p 1] eq "input" ? ([lindex $p 2] > 1 ? "[lindex $p 0]\[[expr {[lindex $p 2]-1}]:0\]" : [lindex $p 0]) : [continue]}}] " "]
    set outs [join [lmap p $ports {expr {[lindex $p 1] eq "output" ? ([lindex $p 2] > 1 ? "[lindex $p 0]\[[expr {[lindex $p 2]-1}]:0\]" : [lindex $p 0]) : [continue]}}] " "]
    set what ""
    foreach line [split [ils_read [file join $designdir $d.v]] \n] {
        if {[regexp {^//\s?(.*)$} $line -> t]} { append what "$t " } else break
    }
    append r "| `$d` | $ins | $outs | [string trim $what] |\n"
}
append r "\n## Corners\n\nEvery `lib/ils_hd__*.lib` is a corner. Each is paired with the kit Liberty of the same name, "
append r "or, where the kit has none, with the kit Liberty of the nearest supply (then the same process, then the nearest temperature). "
set lowest [lindex [lsort -real -index 1 [lmap k $kitcorners {list $k [dict get [synth_corner_parse $k] vdd]}]] 0]
append r "The kit's lowest supply is [fmt [lindex $lowest 1]] V (`sky130_fd_sc_hd__[lindex $lowest 0].lib`): "
append r "it has no Liberty at 0.60 V, so a 0.60 V ils_hd corner is mapped beside that one, and its kit cells' delay and leakage are "
append r "those of [fmt [lindex $lowest 1]] V, not 0.60 V (area does not depend on the corner).\n\n"
append r "| ils_hd Liberty | kit Liberty | pairing | Yosys run (s) |\n|---|---|---|---|\n"
foreach c $corners {
    lassign [dict get $pair $c] k how
    append r "| `ils_hd__$c.lib` | `sky130_fd_sc_hd__$k.lib` | [expr {$how eq "exact" ? "same corner" : "none at this corner: nearest supply"}] | [fmt [dict get $yosys_s $c] 1] |\n"
}
append r "\n## ABC scripts\n\n| script | what | ABC commands (each ended by `stime -p`) |\n|---|---|---|\n"
foreach {s what script} $abc_scripts { append r "| `$s` | $what | `$script` |\n" }

# summary: the smallest mapping of each design over the scripts
append r "\n## Summary: the smallest mapping per design and corner\n\n"
append r "The smallest area over the [expr {[llength $abc_scripts] / 3}] scripts, kit only and with ils_hd (the script in brackets).\n\n"
append r "| corner | design | kit: sites | ils: sites | area ratio | ils: cells of ours |\n|---|---|---|---|---|---|\n"
set ratios {}
foreach c $corners {
    foreach d $designs {
        foreach ls {kit ils} {
            set best($ls) ""
            foreach {s - -} $abc_scripts {
                set a [dict get $results [variant $d $c $ls $s] area]
                if {$best($ls) eq "" || $a < [lindex $best($ls) 1] - 1e-6} { set best($ls) [list $s $a] }
            }
        }
        set ratio [expr {[lindex $best(ils) 1] / [lindex $best(kit) 1]}]
        lappend ratios $ratio
        set bi [dict get $results [variant $d $c ils [lindex $best(ils) 0]] ils]
        append r "| $c | `$d` | [sites [lindex $best(kit) 1]] ([lindex $best(kit) 0]) | [sites [lindex $best(ils) 1]] ([lindex $best(ils) 0]) | [fmt $ratio] | [expr {[llength $bi] ? [celllist $bi] : "none"}] |\n"
    }
}

# per corner: every design and script
set picked_maps 0; set ils_maps 0
set picks [dict create]
foreach c $corners {
    lassign [dict get $pair $c] k how
    append r "\n## Corner $c (kit: $k)\n\n"
    append r "| design | script | kit: sites | kit: leakage pW | kit: delay ps | ils: sites | ils: leakage pW | ils: delay ps | area ratio | cells of ours ABC picked | kit cells beside them |\n"
    append r "|---|---|---|---|---|---|---|---|---|---|---|\n"
    foreach d $designs {
        foreach {s - -} $abc_scripts {
            set kr [dict get $results [variant $d $c kit $s]]
            set ir [dict get $results [variant $d $c ils $s]]
            incr ils_maps
            set ils [dict get $ir ils]
            if {[llength $ils]} { incr picked_maps }
            foreach cell $ils { dict incr picks "$c $cell" }
            set kitbeside [lmap x [dict get $ir cells] {expr {[string match ils_hd__* $x] ? [continue] : $x}}]
            append r "| `$d` | $s | [sites [dict get $kr area]] | [fmt [expr {[dict get $kr leak_nw] * 1000}] 1] | [fmt [dict get $kr delay_ps] 0] "
            append r "| [sites [dict get $ir area]] | [fmt [expr {[dict get $ir leak_nw] * 1000}] 1] | [fmt [dict get $ir delay_ps] 0] "
            append r "| [fmt [expr {[dict get $ir area] / [dict get $kr area]}]] | [expr {[llength $ils] ? [celllist $ils] : "none"}] | [celllist $kitbeside 0] |\n"
        }
    }
    append r "\nKit-only cells, per design and script: "
    append r [join [lmap d $designs {
        string cat "`$d` " [join [lmap {s - -} $abc_scripts {string cat "$s: " [celllist [dict get $results [variant $d $c kit $s] cells] 0]}] "; "]
    }] ". "]
    append r ".\n"
}

# the cells of ours: how often picked, against the kit cell of the same function
append r "\n## ils_hd cells: how often ABC picked each\n\n"
append r "Instances over every design and script (ils mappings only). Nearest kit cell: the manifest's (`cells/cells.tcl`); "
append r "same function: its tt Liberty function equals ours (pins mapped as `scripts/sim/kitmap.tcl`); where none does, "
append r "the smallest kit network of the function (`reports/kitnet.tsv`, specification S1.2). "
append r "Areas and leakage from `ils_hd__$ilscorner0.lib` and `sky130_fd_sc_hd__tt_025C_1v80.lib`.\n\n"
append r "| cell | outputs | sites | leakage pW | nearest kit cell | same function | kit sites | kit leakage pW | [join [lmap c $corners {string cat "picked at $c"}] { | }] |\n"
append r "|---|---|---|---|---|---|---|---|[string repeat ---| [llength $corners]]\n"
foreach cell [lsort [dict keys $ils0]] {
    if {![dict exists $::declared $cell]} { fail "$cell is in ils_hd__$ilscorner0.lib but not declared in cells/cells.tcl" }
    set fn [cell_function $cell]
    set kit sky130_fd_sc_hd__[dict get $fn kit]
    set same [expr {[kitnet_has_counterpart $kit_tt_text $::kit_pinmap $cell $fn] ? "yes" : "no"}]
    set kd [dict get $kit_tt_cells $kit]
    append r "| `$cell` | [dict get $ils0 $cell outputs] | [sites [dict get $ils0 $cell area]] | [fmt [expr {[dict get $ils0 $cell leakage] * 1000}] 2] "
    if {$same eq "yes"} {
        append r "| [dict get $fn kit] | yes | [sites [dict get $kd area]] | [fmt [expr {[dict get $kd leakage] * 1000}] 2] | "
    } else {
        # no kit cell of its function: its kit network (reports/kitnet.tsv)
        set base [expr {[dict exists $fn base] ? [dict get $fn base] : $cell}]
        set net [expr {[dict exists $kitnet $base] ? [dict get $kitnet $base] : ""}]
        append r "| [expr {$net eq "" ? "-" : "network [lindex $net 1]"}] | no | [expr {$net eq "" ? "-" : [lindex $net 0]}] | - | "
    }
    append r [join [lmap c $corners {expr {[dict exists $picks "$c $cell"] ? [dict get $picks "$c $cell"] : 0}}] " | "]
    append r " |\n"
}

append r "\n## Equivalence\n\n"
append r "One Icarus run ([fmt $sim_s 1] s): per design a testbench (`build/synthesis/sim/tb_*.v`) drives every input state into the RTL "
append r "and every mapping (kit cells: the kit's functional models, `-DFUNCTIONAL -DUNIT_DELAY=#1`; ours: `lib/ils_hd.v`) "
append r "and counts the states where an output differs, x included. "
set nmaps [dict size $results]
append r "[expr {$nmaps - [llength [lsearch -all -glob $bad *differ*]]}] of $nmaps mappings equal their RTL in all $vectors input states simulated. "
append r "That the simulation sees a wrong cell is shown by its control, run beside this by `make test` on a copy: `tests/synthesis_control.tcl` (a mapping with one of our cells' outputs inverted must differ from its RTL).\n"
if {[llength $bad]} { append r "\n**Failed:**\n\n[join [lmap b $bad {string cat "- " $b}] \n]\n" }

# --- why: figures for the reasons ---------------------------------------
set c0 [lindex $corners 0]
set probe_cells [synth_netlist_cells [ils_read [file join $out $c0 probe_fa.v]]]
set probe_multi [lmap x $probe_cells {expr {[dict get [dict merge [lib_cells $kitlib($c0)] [lib_cells $ilslib($c0)]] $x outputs] > 1 ? $x : [continue]}}]
set probe_area [tcl::mathop::+ 0.0 {*}[lmap x $probe_cells {dict get [dict merge [lib_cells $kitlib($c0)] [lib_cells $ilslib($c0)]] $x area}]]
set multi [lmap {n d} [dict merge [lib_cells $kitlib($c0)] [lib_cells $ilslib($c0)]] {expr {[dict get $d outputs] > 1 && ![dict get $d sequential] && $n ni $dont_use ? $n : [continue]}}]
# per ils cell: the scripts that picked it; per mapping pair: area and delay against kit
set byscript [dict create]
set larger {}; set smaller {}; set faster 0; set slower 0; set samedelay 0; set withils 0
foreach c $corners {
    foreach d $designs {
        foreach {s - -} $abc_scripts {
            set kr [dict get $results [variant $d $c kit $s]]
            set ir [dict get $results [variant $d $c ils $s]]
            foreach cell [lsort -unique [dict get $ir ils]] { dict lappend byscript $cell $s }
            set ka [sites [dict get $kr area]]; set ia [sites [dict get $ir area]]
            if {$ia > $ka} { lappend larger "$d $s at $c ($ia sites, kit $ka)" }
            if {$ia < $ka} { lappend smaller "$d $s at $c ($ia, kit $ka)" }
            if {[llength [dict get $ir ils]]} {
                incr withils
                set kd [dict get $kr delay_ps]; set id [dict get $ir delay_ps]
                if {$id < $kd - 0.5} { incr faster } elseif {$id > $kd + 0.5} { incr slower } else { incr samedelay }
            }
        }
    }
}
# threshold cells (no kit cell of their function): delay against kit-only, same script
set thdelay {}; set mapth {}
foreach c $corners {
    foreach d $designs {
        foreach {s - -} $abc_scripts {
            set ir [dict get $results [variant $d $c ils $s]]
            set th [lmap x [lsort -unique [dict get $ir ils]] {expr {[kitnet_has_counterpart $kit_tt_text $::kit_pinmap $x [cell_function $x]] ? [continue] : [regsub {^ils_hd__} $x {}]}}]
            if {![llength $th]} continue
            if {$s eq "map"} { lappend mapth "$d at $c" }
            if {$c eq $c0} {
                lappend thdelay "$d $s with [join $th { and }] [fmt [dict get $ir delay_ps] 0] ps against [fmt [dict get $results [variant $d $c kit $s] delay_ps] 0] ps kit-only"
            }
        }
    }
}
set ties {}; set notie {}; set never {}
foreach cell [lsort [dict keys $ils0]] {
    set fn [cell_function $cell]
    set kit sky130_fd_sc_hd__[dict get $fn kit]
    set n 0
    foreach c $corners { if {[dict exists $picks "$c $cell"]} { incr n [dict get $picks "$c $cell"] } }
    if {$n == 0} { lappend never [regsub {^ils_hd__} $cell {}]; continue }
    set same [kitnet_has_counterpart $kit_tt_text $::kit_pinmap $cell $fn]
    set si [sites [dict get $ils0 $cell area]]; set sk [sites [dict get $kit_tt_cells $kit area]]
    set scripts [lsort -unique [dict get $byscript $cell]]
    if {$same && $si == $sk} {
        lappend ties "[regsub {^ils_hd__} $cell {}] ($si sites, as the kit's [dict get $fn kit]; by [join $scripts {, }])"
    } else {
        lappend notie "[regsub {^ils_hd__} $cell {}] ($si sites; [expr {$same ? "the kit's [dict get $fn kit] has $sk" : "no kit cell of its function"}]; by [join $scripts {, }])"
    }
}
# the kit Liberty's leakage against ngspice on the kit's own netlist
# (reports/leakage.csv, mean over states, current x supply), for maj3_1
set leakcmp {}
set lcsv [file join $root reports leakage.csv]
if {[file readable $lcsv]} {
    foreach {corner libc vdd} {tt tt_025C_1v80 1.80 ss ss_100C_1v60 1.60} {
        set sum 0.0; set n 0
        foreach line [lrange [split [ils_read $lcsv] \n] 1 end] {
            set f [split $line ,]
            if {[lindex $f 0] eq "ils_hd__maj3_1" && [lindex $f 2] eq $corner && [lindex $f 6] ne ""} {
                set sum [expr {$sum + [lindex $f 6]}]; incr n
            }
        }
        set klib [file join $kitlibdir sky130_fd_sc_hd__$libc.lib]
        if {$n && [file readable $klib]} {
            set spice_pw [expr {$sum / $n * $vdd * 1e12}]
            set lib_pw [expr {[dict get [lib_cells $klib] sky130_fd_sc_hd__maj3_1 leakage] * 1000}]
            lappend leakcmp "$libc: Liberty [fmt $lib_pw] pW, ngspice [fmt $spice_pw] pW"
        }
    }
}

append r "\n## Why ABC picks what it picks\n\n"
append r "- **Ties.** [expr {[llength $ties] ? [join $ties {; }] : "none"}]: each has the area of the kit cell of its function, "
append r "so an area-driven pick between the two saves nothing; which one ABC takes is how it breaks the tie (or a few ps of Liberty delay).\n"
append r "- **Cells with no kit cell of the same area and function.** [expr {[llength $notie] ? [join $notie {; }] : "none picked"}]. "
append r "ABC takes a 4- or 5-input threshold cell only where one cut of its mapper holds the whole function: `nf` and `deep_nf_a` "
append r "(cut-based Boolean matching, cuts of up to 6 inputs) and `map`/`map_a` (supergates of up to 5 inputs) can; how often they do depends "
append r "on the structure `synth` hands over (an adder tree for the voter, a comparison for the detector). "
append r "With the same script, the mapping with ils_hd was smaller than kit-only in [llength $smaller] cases and larger in [llength $larger]"
append r "[expr {[llength $larger] ? " ([join $larger {; }])" : ""}]: "
append r "ABC's area recovery is a heuristic, and more cells to choose from can lead it to a larger cover. "
append r "Over the scripts, the smallest kit-only mapping is within a few sites of the smallest with ils_hd (summary above): "
append r "where ABC first restructures the logic (`deep_nf_a`), small kit networks come close to or beat a single threshold cell "
append r "(reports/kitnet.md: the smallest kit network of maj5 is 21 sites, our maj5_1 23).\n"
append r "- **Speed.** In the $withils mappings holding an ils_hd cell, ABC's delay was lower than the kit-only mapping's with the same script in "
append r "$faster, higher in $slower and equal in $samedelay. Our threshold cells are one complex stage and an inverter with tall "
append r "series stacks: slower in the Liberty than a shallow network of small kit cells, faster than a deep one. Against the kit-only "
append r "mapping of the same script at $c0: [join $thdelay {; }]. "
append r "The delay-oriented `map` took a threshold cell in [llength $mapth] of its [expr {[llength $corners] * [llength $designs]}] mappings[expr {[llength $mapth] ? " ([join $mapth {, }])" : ""}]; "
append r "elsewhere it takes our inv_1 where its Liberty delay is a little below clkinv_1's.\n"
append r "- **Multi-output cells.** The libraries hold [llength $multi] combinational multi-output cells ([join [lsort $multi] {, }]), which ABC reads "
append r "(\"$multi_warning\") but its mappers cover one output per gate: in the probe, a full adder mapped at $c0 "
append r "(Yosys's default script) with every cell but nand2, the inverters, the buffers and the multi-output cells dont_use "
append r "(`[join $probe_dont_use { }]`), ABC built it from [celllist $probe_cells 0] ([sites $probe_area] sites) "
append r "[expr {[llength $probe_multi] ? "and took [celllist $probe_multi 0]" : "and took no fa or ha"}], where the kit's fa_1 alone "
append r "([sites [dict get $kit_tt_cells sky130_fd_sc_hd__fa_1 area]] sites) gives both outputs. "
append r "Using fa_1 or ha_1 takes an explicit techmap (Yosys `extract_fa`, then a map of `\$fa` to a cell), which would be choosing for ABC, "
append r "so it is not done here.\n"
append r "- **Never picked:** [join $never {, }]. The lp variants and the x2/x4 drives are larger (and the lp slower) than the x1 cell of the same "
append r "function; these scripts neither size nor buffer; the tie cells are for constants, which these designs do not need; "
append r "fa_1 and ha_1 are multi-output (above).\n"
append r "- **Leakage** is summed from each Liberty, ours characterised by ngspice from our extracted layouts, the kit's from its own "
append r "characterisation; they are not like for like. For the kit's maj3_1, "
append r "[expr {[llength $leakcmp] ? [join $leakcmp {; }] : "(reports/leakage.csv not found)"}] on the kit's own netlist (reports/leakage.csv, mean over states): "
append r "at ss 100 C the kit's Liberty leakage is orders of magnitude above what the same models give, so every ss leakage ratio here "
append r "says more about the two Liberty files than about the cells. reports/leakage.csv compares them like for like.\n"
append r "- **Nothing forced, nothing forbidden.** No ils_hd cell is dont_use but those with a bias pin (their Liberty says so), none is instantiated by hand; ABC's choice is its own.\n"

set total_s [expr {([clock milliseconds] - $t_start) / 1000.0}]
append r "\n## Time\n\n[llength $corners] Yosys runs, at most $jobs at once: [join [lmap c $corners {string cat $c " " [fmt [dict get $yosys_s $c] 1] " s"}] {, }]; "
append r "the Yosys runs [fmt [expr {($t_parse - $t_start) / 1000.0}] 1] s from the start; Liberty and log reading [fmt $parse_s 1] s; "
append r "Icarus [fmt $sim_s 1] s; the whole script [fmt $total_s 1] s.\n"
ils_write $report $r

set rmin [fmt [tcl::mathfunc::min {*}$ratios]]; set rmax [fmt [tcl::mathfunc::max {*}$ratios]]
if {[llength $bad]} { exit 1 }
if {!$picked_maps} { puts "FAIL synthesis: no mapping holds an ils_hd cell"; exit 1 }
puts "SYNTHESIS [llength $designs] designs x [llength $corners] corners x [expr {[llength $abc_scripts] / 3}] scripts x 2 libraries: $nmaps mappings equal their RTL ($vectors input states); ils_hd cells in $picked_maps of $ils_maps ils mappings; smallest-area ratio ils/kit $rmin to $rmax; [fmt $total_s 1] s"
