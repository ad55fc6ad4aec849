# tclsh tests/patches/patch.tcl PATCH OUT
# Writes OUT: a copy of a product script with one deliberate test bug, as
# PATCH (a file of tests/patches/) describes it.  PATCH sets
#   file      the product script, relative to the repository
#   anchors   {OLD NEW ...}: each OLD must be in the script exactly once and
#             becomes NEW (the bug, or the line that keeps the copy working
#             where it now lives)
#   what      one line: what the bug breaks
# The copy starts with two comment lines saying it is a deliberate test
# bug, what it breaks and which patch made it; `set root` (the repository,
# found from the script's own path) is pinned to the repository so that the
# copy runs from anywhere.  Exit 1 with one line if an anchor is missing or
# not unique: a patch that no longer applies fails, never runs unpatched.
proc fail {m} { puts "patch: FAIL ($m)"; exit 1 }
if {[llength $argv] != 2} { puts stderr "usage: tclsh tests/patches/patch.tcl PATCH OUT"; exit 2 }
lassign $argv patch out
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
if {[catch {source $patch} m]} { fail "$patch: $m" }
foreach v {file anchors what} { if {![info exists $v]} { fail "$patch sets no $v" } }
set src [file join $root $file]
if {![file readable $src]} { fail "no $src" }
set h [open $src]; set t [read $h]; close $h
set pin "set root [list $root] ;# pinned by tests/patches/patch.tcl"
set anchors [concat {{set root [file dirname [file dirname [file normalize [info script]]]]}} [list $pin] $anchors]
foreach {old new} $anchors {
    set i [string first $old $t]
    if {$i < 0} { fail "[file tail $patch]: anchor not in $file: [string range $old 0 60]" }
    if {[string first $old $t [expr {$i + 1}]] >= 0} { fail "[file tail $patch]: anchor twice in $file: [string range $old 0 60]" }
    set t [string replace $t $i [expr {$i + [string length $old] - 1}] $new]
}
set head "# DELIBERATE TEST BUG (made by tests/patches/patch.tcl from [file tail $patch]): a copy of $file that $what\n# Never part of the product: make test runs it to show that its check fails.\n"
# a script that starts with #! keeps that line first
if {[string match "#!*" $t]} {
    set nl [string first \n $t]
    set t "[string range $t 0 $nl]$head[string range $t [expr {$nl + 1}] end]"
} else { set t $head$t }
file mkdir [file dirname $out]
set h [open $out w]; puts -nonewline $h $t; close $h
puts "patch: $out ($file, [expr {[llength $anchors] / 2 - 1}] changes: $what)"
