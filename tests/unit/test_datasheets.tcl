# Every cell of the manifest has its committed datasheet
# (reports/datasheets/CELL.md, `make datasheets`), and every lp variant's
# datasheet shows what a block designer chooses it by: its leakage per
# input state beside its standard twin and the kit cell, and when to
# choose it.  Plain tclsh, no tools: it reads cells/cells.tcl and the
# committed files.  Then damaged copies must fail: a cell with no
# datasheet, a variant's leakage table without its twin column, a
# datasheet without "When to choose it", one titled with another cell.
#   tclsh tests/unit/test_datasheets.tcl ?DIR?   (DIR: reports/datasheets)
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root src function.tcl]
source [file join $root cells cells.tcl]
set dir [expr {[llength $argv] ? [lindex $argv 0] : [file join $root reports datasheets]}]

proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }

# problems of the datasheets in DIR for CELLS (dict cell -> declaration)
proc problems {dir cells} {
    set out {}
    dict for {c f} $cells {
        set p [file join $dir $c.md]
        if {![file readable $p]} { lappend out "$c: no datasheet $p (make datasheets)"; continue }
        set t [slurp $p]
        if {[lindex [split $t \n] 0] ne "# $c"} { lappend out "$c: $p is not titled '# $c'" }
        # the current-summing gate has its own bench and datasheet
        # (scripts/sim/csth_datasheet.tcl); every logic cell these sections
        set sections [expr {[llength [function_bias $f]] ? {Function} : {Function {Pins (schematic order)} Size {Standby leakage per input state} {DC lowest supply}}}]
        foreach s $sections {
            if {![regexp -line "^## [string map {( \\( ) \\)} $s]\$" $t]} { lappend out "$c: no section '## $s'" }
        }
        if {[dict exists $f base]} {
            set twin [dict get $f base]
            if {![regexp -line "^\\| state \\| corner \\| ours pA \\|.*\\| twin $twin pA \\| ours/twin \\|.*\\| kit" $t]} {
                lappend out "$c: its leakage table has no column of its twin $twin beside the kit's"
            }
            if {![regexp {\*\*When to choose it\.\*\*} $t]} { lappend out "$c: no 'When to choose it'" }
        }
    }
    return $out
}

set pass 0; set fail 0
proc check {name got want} {
    if {$got eq $want} { incr ::pass } else { incr ::fail; puts "FAIL $name:\n  got  $got\n  want $want" }
}
proc expect_problem {name dir cells pattern} {
    set p [problems $dir $cells]
    if {[lsearch -regexp $p $pattern] >= 0} { incr ::pass } else { incr ::fail; puts "FAIL $name: no problem matching '$pattern' in {$p}" }
}

# the committed datasheets
set p [problems $dir $::declared]
foreach x $p { puts "FAIL $x" }
check "every cell's datasheet" [llength $p] 0
set nlp [llength [lmap {c f} $::declared {expr {[dict exists $f base] ? $c : [continue]}}]]

# damaged copies
set tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] ils_test_datasheets_[pid]]
file delete -force $tmp; file mkdir $tmp
foreach f [glob -nocomplain [file join $dir *.md]] { file copy $f $tmp }
# a cell the manifest declares with no datasheet
set extra [dict merge $::declared [dict create ils_hd__nosuch_1 [dict get $::declared ils_hd__inv_1]]]
expect_problem "cell with no datasheet" $tmp $extra {ils_hd__nosuch_1: no datasheet}
# an lp variant (the first declared) damaged three ways
set v [lindex [lmap {c f} $::declared {expr {[dict exists $f base] ? $c : [continue]}}] 0]
set good [slurp [file join $tmp $v.md]]
set h [open [file join $tmp $v.md] w]; puts -nonewline $h [regsub -all {\| twin \S+ pA \| ours/twin } $good {}]; close $h
expect_problem "variant without its twin column" $tmp [dict create $v [dict get $::declared $v]] "$v: its leakage table has no column of its twin"
set h [open [file join $tmp $v.md] w]; puts -nonewline $h [string map {"**When to choose it.**" "**Use.**"} $good]; close $h
expect_problem "variant without when to choose it" $tmp [dict create $v [dict get $::declared $v]] "$v: no 'When to choose it'"
set h [open [file join $tmp $v.md] w]; puts -nonewline $h [regsub {^# \S+} $good "# ils_hd__inv_1"]; close $h
expect_problem "datasheet titled with another cell" $tmp [dict create $v [dict get $::declared $v]] "$v: .* is not titled"
file delete -force $tmp

puts "unit datasheets: [dict size $::declared] cells, $nlp lp variants; $pass passed, $fail failed"
exit [expr {$fail > 0}]
