# Readers the planted-copy tests of the independent bench share
# (tests/libcheck/planted.tcl, planted_figures.tcl): a file's text, and a
# TSV with a header line as a list of dicts (column -> value).
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc tsv {f} {
    set lines [split [string trim [slurp $f]] \n]
    set head [split [lindex $lines 0] \t]
    set out {}
    foreach l [lrange $lines 1 end] {
        set r [dict create]
        foreach k $head v [split $l \t] { dict set r $k $v }
        lappend out $r
    }
    return $out
}
