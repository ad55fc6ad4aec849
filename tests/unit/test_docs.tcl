# Unit tests of the documents a user reads first: the README begins with
# the two commands (`make` builds the library, `make test` runs every check)
# and stays a user's guide, under 400 lines; no tracked file names the work
# by the numbers of its past requests or by how it was organised.  Each rule
# is also run on a planted copy that breaks it, which must fail.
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
# No tracked file names the work by the numbers of its past requests or by
# the way it was organised (specification S15.5): a release, a section of
# the specification, a cell or a check is named instead.  The patterns are
# built in pieces so that this file does not hold them; it is also skipped.
# process_words TEXT -> the matches in TEXT, each {LINE MATCH} (none: {})
proc process_words {text} {
    set pats [list \
        "issue" "s?\[-\\s#/*\]+\[0-9\]+" \
        "work" "tree" \
        "\\mlan" "ding\\M" \
        "(?:first|second|third)\[\\s#/*\]+ro" "und" \
        "work\[\\s#/*\]+it" "ems?"]
    set found {}
    foreach {a b} $pats {
        foreach m [regexp -all -inline -indices -nocase -- "$a$b" $text] {
            lassign $m from to
            set line [expr {[regexp -all {\n} [string range $text 0 $from]] + 1}]
            lappend found [list $line [string range $text $from $to]]
        }
    }
    return [lsort -integer -index 0 $found]
}
set self [file join tests unit test_docs.tcl]
set offending {}
lassign [run_cmd git -C $root ls-files] rc files
check "git ls-files runs ([string range $files 0 200])" {$rc == 0 && [llength [split $files \n]] > 0}
set read 0
foreach f [split [string trim $files] \n] {
    # reports/unmet.md is rewritten by make test from cells/targets.tcl
    if {$f in [list reports/unmet.md $self]} continue
    set path [file join $root $f]
    if {![file isfile $path]} continue
    set h [open $path rb]; set t [read $h]; close $h
    if {[string first \x00 $t] >= 0} continue  ;# a binary file
    incr read
    foreach m [process_words $t] { lappend offending "$f:[lindex $m 0]: [string map {\n { }} [lindex $m 1]]" }
}
check "tracked files name no past request by number and no way the work was organised ($read files read): [join $offending {; }]" {$read > 100 && [llength $offending] == 0}
# a deliberate test bug: a planted text naming a request by number must be
# found, on its line
set planted "a line\nthe bench of iss[string cat ue " " 12], as asked\n"
set got [process_words $planted]
check "a planted request number is found ($got)" {[llength $got] == 1 && [lindex $got 0 0] == 2 && [string equal -nocase [lindex $got 0 1] "iss[string cat ue " " 12]"]}
# and each other word, also across a wrapped comment line
foreach {w n} [list "work[string cat tree]" 1 "the CI lan[string cat ding]" 1 "sec[string cat ond " " round]" 1 "a work[string cat " " item]" 1 \
        "iss[string cat ue "\n# " 19]" 1 "iss[string cat ue - 15] status" 1 "the lan[string cat ding] gear" 1 "landings, outlandish" 0 "an ngspice session" 0] {
    check "process_words on '$w' finds $n" {[llength [process_words $w]] == $n}
}
# every Markdown report under reports/ names its run in its first lines
# (scripts/report_stamp.sh: "Run: commit C, DATE (UTC), `COMMAND`.")
proc stamped {text} {
    foreach l [lrange [split $text \n] 0 4] {
        if {[regexp {^Run: commit \S+.*, [0-9]{4}-[0-9]{2}-[0-9]{2} \(UTC\), `[^`]+`} $l]} { return 1 }
    }
    return 0
}
set unstamped {}
foreach f [lsort [concat [glob -nocomplain -directory [file join $root reports] *.md] \
        [glob -nocomplain -directory [file join $root reports datasheets] *.md]]] {
    if {![stamped [readf $f]]} { lappend unstamped [string range $f [string length $root/] end] }
}
check "every report names its run in its first lines (not: [join $unstamped {, }])" {[llength $unstamped] == 0}
# a deliberate test bug: a report whose stamp line is taken out
set rep [readf [file join $root reports cells.md]]
set cut [join [lmap l [split $rep \n] {expr {[string match "Run: commit *" $l] ? [continue] : $l}}] \n]
check "a report without its run stamp is found" {![stamped $cut]}
# every table under reports/ names its run in a last column `run`
# (scripts/report_stamp.sh: "commit C DATE (UTC) COMMAND" on every row)
proc table_stamped {text sep} {
    set lines [lmap l [split [string trim $text] \n] {expr {$l eq "" ? [continue] : $l}}]
    if {[lindex [split [lindex $lines 0] $sep] end] ne "run"} { return 0 }
    foreach l [lrange $lines 1 end] {
        if {![regexp {^commit \S+.* [0-9]{4}-[0-9]{2}-[0-9]{2} \(UTC\) .+$} [lindex [split $l $sep] end]]} { return 0 }
    }
    return [expr {[llength $lines] > 1}]
}
set untabled {}
foreach f [lsort [concat [glob -nocomplain -directory [file join $root reports] *.csv] [glob -nocomplain -directory [file join $root reports] *.tsv]]] {
    if {![table_stamped [readf $f] [expr {[string match *.csv $f] ? "," : "\t"}]]} { lappend untabled [file tail $f] }
}
check "every table names its run in a last column (not: [join $untabled {, }])" {[llength $untabled] == 0}
# a deliberate test bug: a table whose run column is taken out
set tab [readf [file join $root reports euler.csv]]
set cut [join [lmap l [split [string trim $tab] \n] {join [lrange [split $l ,] 0 end-1] ,}] \n]
check "a table without its run column is found" {![table_stamped $cut ,]}
unit_done "unit docs"
