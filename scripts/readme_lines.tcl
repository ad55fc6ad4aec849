# The ORFS lines of the README: every fenced ```make block of its section
# "Using ils_hd in an ORFS sky130hd design", in order, as make reads them.
# flow/ils_tally takes its ils_hd settings from here (checks/block_flow.sh
# writes them to BUILD/block/ils_tally/readme.mk, which its config.mk
# includes; checks/flow_spec.tcl reads the same lines), so a README whose
# lines stop working fails make test.
#   tclsh scripts/readme_lines.tcl README OUT
# Fails (exit 1, one line) when the section or its blocks are missing, a
# block is not closed, a line of a block is neither a comment, an
# assignment nor blank, or a setting of ::readme_needs is not among them.
set ::readme_section "## Using ils_hd in an ORFS sky130hd design"
# the settings the lines must hold (a design's views, GDS and CDL, and the
# adder map)
set ::readme_needs {ADDITIONAL_LEFS ADDITIONAL_LIBS ADDITIONAL_GDS CDL_FILE ADDER_MAP_FILE}

proc readme_orfs_lines {text} {
    set in_sec 0; set in_blk 0; set out {}; set nblk 0; set n 0
    foreach l [split $text \n] {
        incr n
        if {!$in_blk && [string match "## *" $l]} { set in_sec [expr {$l eq $::readme_section}]; continue }
        if {!$in_sec} continue
        if {!$in_blk && [string trim $l] eq "```make"} { set in_blk 1; incr nblk; continue }
        if {$in_blk && [string trim $l] eq "```"} { set in_blk 0; continue }
        if {!$in_blk} continue
        set t [string trim $l]
        if {$t ne "" && ![string match "#*" $t] &&
            ![regexp {^(override\s+)?(export\s+)?[A-Za-z_][A-Za-z0-9_]*\s*(\?|\+|:)?=} $t]} {
            error "README line $n: not a comment or an assignment: '$t'"
        }
        lappend out $l
    }
    if {$in_blk} { error "README: a ```make block of \"$::readme_section\" is not closed" }
    if {!$nblk} { error "README: no ```make block under \"$::readme_section\"" }
    # what a design needs of ours, each set once at least
    foreach v $::readme_needs {
        if {![regexp -line "^\\s*(override\\s+)?(export\\s+)?$v\\s*\[:+?\]?=" [join $out \n]]} {
            error "README: the lines of \"$::readme_section\" do not set $v"
        }
    }
    return [join $out \n]\n
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} { puts stderr "usage: tclsh scripts/readme_lines.tcl README OUT"; exit 2 }
    lassign $argv readme outf
    if {[catch {
        set f [open $readme]; set t [read $f]; close $f
        set lines [readme_orfs_lines $t]
        set f [open $outf w]; puts -nonewline $f $lines; close $f
    } err]} { puts "readme lines: FAIL ($err)"; exit 1 }
    puts "readme lines: [llength [regexp -all -inline -line {^\s*[^#\s]} $lines]] settings from $readme"
}
