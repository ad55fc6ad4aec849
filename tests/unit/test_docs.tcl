# Unit tests of the documents a user reads first: the README begins with
# the two commands (`make` builds the library, `make test` runs every check)
# and stays a user's guide, under 400 lines; each rule is also run on a
# planted copy that breaks it, which must fail.
source [file join [file dirname [file normalize [info script]]] harness.tcl]
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
# readme_problems TEXT -> the rules TEXT breaks (none: {})
proc readme_problems {text} {
    set bad {}
    set lines [split [string trimright $text \n] \n]
    if {[llength $lines] >= 400} { lappend bad "[llength $lines] lines (a user's guide stays under 400)" }
    # the first lines that are not the title or blank: the two commands
    set body [lmap l $lines {expr {[string trim $l] eq "" || [string match "# *" $l] ? [continue] : [string trim $l]}}]
    if {![regexp {^make\s+#} [lindex $body 0]] || ![regexp {^make test\s+#} [lindex $body 1]]} {
        lappend bad "the first lines are not the two commands (make, make test): '[lindex $body 0]', '[lindex $body 1]'"
    }
    return $bad
}
set t [readf [file join $root README.md]]
check "README: the two commands first, under 400 lines ([readme_problems $t])" {[llength [readme_problems $t]] == 0}
# deliberate test bugs, on copies: the commands after the description, and
# a README of 400 lines
set moved [regsub {\n    make          #[^\n]*\n    make test     #[^\n]*\n} $t "\n"]
append moved "\n    make          # builds\n    make test     # checks\n"
check "a README whose commands come later fails" {[llength [readme_problems $moved]] == 1 && [string match "*not the two commands*" [lindex [readme_problems $moved] 0]]}
set long "$t[string repeat "a line\n" 400]"
check "a README of 400 lines or more fails" {[string match "*lines (a user's guide stays under 400)*" [lindex [readme_problems $long] 0]]}
unit_done "unit docs"
