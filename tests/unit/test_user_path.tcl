# Unit tests of the user's ORFS path, without ORFS: the README's ORFS lines
# (scripts/readme_lines.tcl) and a README that names a file make does not
# write (checks/block_flow.sh stops before the flow); the check of what
# synthesis picked (checks/block_picked.tcl); the cells every Liberty marks
# dont_use (the Schmitt triggers and the current-summing gate, no other);
# the adder map lib/ils_hd_adders.v through Yosys, its netlist against the
# RTL in every input state (Icarus).
source [file join [file dirname [file normalize [info script]]] harness.tcl]
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set cases [file join $root tests cases user_path]
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] unit_user_path_[pid]]
file delete -force $tmp; file mkdir $tmp

# --- the README's lines ------------------------------------------------------
source [file join $root scripts readme_lines.tcl]
set l [readme_orfs_lines [readf [file join $cases readme_good.md]]]
check "two make blocks of the section, in order, no other" {
    [string first ADDITIONAL_LEFS $l] >= 0 && [string first ADDER_MAP_FILE $l] > [string first CDL_FILE $l]
    && [string first NOT_THIS $l] < 0 && [string first "not make" $l] < 0 }
foreach {f pat} {
    readme_no_section.md "*no ```make block*"
    readme_no_block.md   "*no ```make block*"
    readme_unclosed.md   "*is not closed*"
    readme_bad_line.md   "*line 12: not a comment or an assignment: 'cp a b'*"
    readme_no_setting.md "*do not set ADDITIONAL_GDS*"
} {
    fails "$f is refused" {readme_orfs_lines [readf [file join $cases $f]]} $pat
    lassign [run_cmd tclsh [file join $root scripts readme_lines.tcl] [file join $cases $f] [file join $tmp o.mk]] rc out
    check "$f: the command fails with one line ($out)" {$rc == 1 && [string match "readme lines: FAIL*" $out]}
}
lassign [run_cmd tclsh [file join $root scripts readme_lines.tcl] [file join $root nosuch.md] [file join $tmp o.mk]] rc out
check "a missing README fails ($out)" {$rc == 1 && [string match "readme lines: FAIL*" $out]}
# the project's README: every setting the user's path needs, each naming a
# file under ILS_HD
set l [readme_orfs_lines [readf [file join $root README.md]]]
foreach var {ADDITIONAL_LEFS ADDITIONAL_LIBS ADDITIONAL_GDS CDL_FILE ADDER_MAP_FILE} {
    check "the README's lines set $var from \$(ILS_HD)" {[regexp -line "^\\s*(override\\s+)?export\\s+$var\\s*\\+?=\\s*\\\$\\(ILS_HD\\)/\\S+" $l]}
}
check "the README's lines set no DONT_USE_CELLS" {[string first DONT_USE_CELLS $l] < 0}
# every file the README's lines name is one make writes or lib/ holds
set made {build/gds/ils_hd.gds build/orfs/sky130hd_ils_hd.cdl}
foreach {- f} [regexp -all -inline {\$\(ILS_HD\)/(\S+)} $l] {
    check "$f: committed in lib/ or written by make" {[string match lib/* $f] && [file exists [file join $root $f]] || $f in $made}
}
set mk [readf [file join $root Makefile]]
check "make's default goal writes the CDL the README names" {[regexp -line {^all:.*\$\(BUILD\)/orfs/sky130hd_ils_hd\.cdl} $mk]}

# what the README says of ORFS's settings is what the installed ORFS does:
# the platform sets MATCH_CELL_FOOTPRINT to 1 and its adder map with ?=;
# variables.yaml lists MATCH_CELL_FOOTPRINT for floorplan, place, cts and
# route, not grt, and the global-route script erases every variable not
# listed for grt
set fh [expr {[info exists env(FLOW_HOME)] ? $env(FLOW_HOME) : "/opt/orfs/flow"}]
set pcfg [readf [file join $fh platforms sky130hd config.mk]]
check "the platform sets MATCH_CELL_FOOTPRINT = 1" {[regexp -line {^export MATCH_CELL_FOOTPRINT\s*=\s*1\s*$} $pcfg]}
check "the platform sets ADDER_MAP_FILE with ?=" {[regexp -line {^export ADDER_MAP_FILE\s*\?=} $pcfg]}
set vy [readf [file join $fh scripts variables.yaml]]
set stages {}
if {[regexp {\nMATCH_CELL_FOOTPRINT:\n(.*?)\n[A-Z_]+:\n} $vy -> entry]} {
    regexp {stages:\n((?:\s+- \S+\n?)+)} $entry -> sl
    set stages [lsort [regexp -all -inline {[a-z]+} $sl]]
}
check "variables.yaml: MATCH_CELL_FOOTPRINT for floorplan, place, cts, route ($stages)" {$stages eq {cts floorplan place route}}
check "global_route.tcl erases the variables not listed for grt" {
    [regexp -line {^erase_non_stage_variables grt$} [readf [file join $fh scripts global_route.tcl]]]}

# a README whose lines name a file that is not there: the block flow stops
# before ORFS (a copy of the files it reads, every named file present but one)
set copy [file join $tmp repo]
foreach f {checks/block_flow.sh scripts/readme_lines.tcl flow/ils_tally/config.mk} {
    file mkdir [file join $copy [file dirname $f]]; file copy [file join $root $f] [file join $copy $f]
}
writef [file join $copy README.md] [string map {ils_hd__tt_025C_1v80.lib ils_hd__nokit.lib} [readf [file join $root README.md]]]
file mkdir [file join $copy lib] [file join $copy build gds] [file join $copy build orfs] [file join $tmp build gds]
foreach f {lib/ils_hd.lef lib/ils_hd_adders.v build/gds/ils_hd.gds build/orfs/sky130hd_ils_hd.cdl} { writef [file join $copy $f] "x\n" }
writef [file join $tmp build gds ils_hd.gds] "x\n"
lassign [run_cmd env ILS_LEF=[file join $root lib ils_hd.lef] ILS_LIB=[file join $root lib ils_hd__tt_025C_1v80.lib] \
    bash [file join $copy checks block_flow.sh] [file join $tmp build] ils_tally] rc out
check "a README naming a missing Liberty stops the flow ($out)" {$rc == 1 &&
    [string match "*block flow: FAIL (the README's lines name */lib/ils_hd__nokit.lib, which does not exist: run make)*" $out]}
check "... before ORFS ran" {![file exists [file join $tmp build block ils_tally orfs flow.log]]}

# --- what synthesis picked ---------------------------------------------------
proc picked {synth routed args} {
    run_cmd tclsh [file join $::root checks block_picked.tcl] [file join $::cases $synth] [file join $::cases $routed] \
        [file join $::root lib ils_hd__tt_025C_1v80.lib] blk {*}$args
}
lassign [picked synth.v routed.v --adders] rc out
check "picked: counts, a swap, a removal, an addition ($out)" {$rc == 0
    && [string match "*synthesis picked: fa_1 x1, maj3_1 x1, maji3_1 x1*" $out]
    && [string match "*routed:           buf_2 x1, fa_1 x1, maj3_2 x1*" $out]
    && [string match "*swapped: _2_ ils_hd__maj3_1 -> ils_hd__maj3_2*" $out]
    && [string match "*removed: _3_ (ils_hd__maji3_1)*" $out]
    && [string match "*added:   rebuffer1 (ils_hd__buf_2)*" $out]
    && [string match "*picked blk: synthesis picked 3 ils_hd instances of 3 cells, routed 3; the resizer swapped 1, removed 1, added 1" $out]}
foreach {synth routed opt pat} {
    synth_dont_use.v routed.v "" "*synthesis: _3_ is ils_hd__schmittinv_1, dont_use in ils_hd__tt_025C_1v80.lib*"
    synth_none.v     routed.v "" "*synthesis picked no ils_hd cell*"
    synth_no_adder.v routed.v --adders "*the adder map left no ils_hd full or half adder*"
    empty.v          routed.v "" "*no cell instance in *empty.v*"
    synth.v          nosuch.v "" "*cannot read *nosuch.v*"
} {
    lassign [picked $synth $routed {*}$opt] rc out
    check "picked $synth $routed $opt fails ($out)" {$rc == 1 && [string match "*FAIL*" $out] && [string match $pat $out]}
}
lassign [picked synth_no_adder.v routed.v] rc out
check "without --adders no adder is asked for ($out)" {$rc == 0}

# --- dont_use in every Liberty -----------------------------------------------
set want {ils_hd__csth3_1 ils_hd__schmittbuf_1 ils_hd__schmittinv_1}
foreach f [lsort [glob [file join $root lib ils_hd__*.lib]]] {
    set t [readf $f]
    set du {}; set cells {}
    set starts [regexp -all -indices -inline {\n    cell \("[^"]+"\)} $t]
    foreach s $starts next [lrange $starts 1 end] {
        set body [string range $t [lindex $s 0] [expr {$next eq "" ? "end" : [lindex $next 0]}]]
        regexp {cell \("([^"]+)"\)} $body -> c
        lappend cells $c
        if {[regexp {\n\s*dont_use\s*:\s*true\s*;} $body]} { lappend du $c }
    }
    set exp [lsort [lmap c $want {expr {$c in $cells ? $c : [continue]}}]]
    check "[file tail $f]: dont_use on exactly [join $exp {, }] (found [join [lsort $du] {, }])" {[lsort $du] eq $exp && [llength $exp] >= 2}
}
# the writer's rule, over the manifest
source [file join $root src function.tcl]
source [file join $root cells cells.tcl]
namespace eval ::libw {}
set wt [readf [file join $root scripts liberty write.tcl]]
regexp {proc lib_dont_use \{fn\} \{.*?\n\}} $wt proc_text
eval $proc_text
set got {}
dict for {n fn} $::declared { if {[lib_dont_use $fn]} { lappend got $n } }
check "the writer marks dont_use the Schmitt triggers and csth3_1 alone ([lsort $got])" {[lsort $got] eq $want}

# --- the adder map -----------------------------------------------------------
writef [file join $tmp add.v] "module add (input \[3:0\] a, b, input ci, output \[4:0\] s, output \[3:0\] t);
  assign s = a + b + ci;
  assign t = a + b;
endmodule
"
writef [file join $tmp add.ys] "read_verilog [file join $tmp add.v]
read_verilog -lib -DFUNCTIONAL [file join $root lib ils_hd.v]
synth -top add -flatten
extract_fa
techmap -map [file join $root lib ils_hd_adders.v]
techmap
opt -fast -purge
tee -o [file join $tmp stat.txt] stat
write_verilog -noattr [file join $tmp add_map.v]
"
lassign [run_cmd yosys -q -s [file join $tmp add.ys]] rc out
set stat [expr {[file exists [file join $tmp stat.txt]] ? [readf [file join $tmp stat.txt]] : ""}]
set nfa [expr {[regexp {(\d+)\s+ils_hd__fa_1} $stat -> n] ? $n : 0}]
set nha [expr {[regexp {(\d+)\s+ils_hd__ha_1} $stat -> n] ? $n : 0}]
check "the adder map: Yosys runs ($out)" {$rc == 0}
check "the adder map: full adders (found $nfa of ours), half adders where an input is 0 (found $nha of ours), none of the kit's" {
    $nfa >= 4 && $nha >= 1 && ![regexp {sky130_fd_sc_hd__(fa|ha)_} $stat]}
writef [file join $tmp tb.v] "module tb; reg \[8:0\] i; wire \[4:0\] s; wire \[3:0\] t; integer k, err = 0;
  add dut (.a(i\[3:0\]), .b(i\[7:4\]), .ci(i\[8\]), .s(s), .t(t));
  initial begin
    for (k = 0; k < 512; k = k + 1) begin
      i = k; #1;
      if (s !== {1'b0, i\[3:0\]} + i\[7:4\] + i\[8\] || t !== ((i\[3:0\] + i\[7:4\]) & 4'hf)) err = err + 1;
    end
    \$display(\"ADD 512 vectors, %0d errors\", err); \$finish;
  end
endmodule
"
lassign [run_cmd iverilog -g2012 -DFUNCTIONAL -o [file join $tmp sim.vvp] [file join $root lib ils_hd.v] [file join $tmp add_map.v] [file join $tmp tb.v]] rc out
check "the mapped adder compiles ($out)" {$rc == 0}
lassign [run_cmd vvp -n [file join $tmp sim.vvp]] rc out
check "the mapped adder equals its RTL in every input state ($out)" {$rc == 0 && [string match "*ADD 512 vectors, 0 errors*" $out]}

file delete -force $tmp
unit_done "unit user_path"
