# The leakage study report's choices (scripts/study/report.tcl), procs on
# plain data so tests/unit/test_study_report.tcl can exercise them without
# a study run.

# The kit networks' lowest supply from scripts/kitnet.tcl's step 6 (TEXT:
# BUILD/kitnet/vmin/vmin.result, scripts/sim/vmin.tcl's dict: subject NAME
# {kind ours|kitnet vmin_mv MV kit NETWORK ...} and fails): {BYCELL WHY},
# BYCELL cell -> {network mv} for every cell whose network has a figure.
# A result with failures gives none, as scripts/unmet.tcl has it (target
# vmin_lp); WHY then says so.  An error if TEXT is no such result.
proc study_kitnet_vmin {text file} {
    if {[catch {dict size $text}] || ![dict exists $text subject] || ![dict exists $text fails]} {
        error "$file: not a lowest-supply result (no subject or fails)"
    }
    if {[llength [dict get $text fails]]} {
        return [list {} "$file holds [llength [dict get $text fails]] failures"]
    }
    set by [dict create]
    dict for {c d} [dict get $text subject] {
        if {[dict exists $d kit] && [dict exists $text subject [dict get $d kit] vmin_mv]} {
            dict set by $c [list [dict get $d kit] [dict get $text subject [dict get $d kit] vmin_mv]]
        }
    }
    return [list $by ""]
}

# The lowest supply of CELL (family FAM, nearest kit cell NEAREST as the
# manifest names it) and its reference: {ours ref_mv ref}, ref "kit NAME"
# or "kit network NAME" ("" and "" when there is none).  V: the study's
# lowest-supply results (subject NAME {vmin_mv MV kit KITCELL ...}, merged
# over its sessions).  A cell the bench pairs with a kit cell: that kit
# cell, measured in the same session.  A cell no kit cell matches (the
# threshold cells): its family's kit network, as target vmin_lp judges it
# (KITNET, from study_kitnet_vmin); only when KITNET has none, the nearest
# kit cell as measured in another family's session.
proc study_vmin_ref {V kitnet cell fam nearest} {
    set vo [expr {[dict exists $V subject $cell vmin_mv] ? [dict get $V subject $cell vmin_mv] : ""}]
    set k [expr {[dict exists $V subject $cell kit] ? [dict get $V subject $cell kit] : ""}]
    if {$k ne "" && [dict exists $V subject $k vmin_mv]} {
        return [list $vo [dict get $V subject $k vmin_mv] "kit [regsub {^sky130_fd_sc_hd__} $k {}]"]
    }
    if {[dict exists $kitnet $fam]} {
        lassign [dict get $kitnet $fam] net mv
        return [list $vo $mv "kit network $net"]
    }
    if {[dict exists $V subject sky130_fd_sc_hd__$nearest vmin_mv]} {
        return [list $vo [dict get $V subject sky130_fd_sc_hd__$nearest vmin_mv] "kit $nearest"]
    }
    return [list $vo "" ""]
}

# The library's lp variant of family FAM: the cell of LIBRARY (the names
# cells/cells.tcl declares) declared with base FAM in DECLARED; never a
# study part's own variant (std__*, lp__*, study__*), which DECLARED also
# holds.  "" when there is none.
proc study_lp_cell {library declared fam} {
    set lp ""
    foreach n $library {
        if {[dict exists $declared $n base] && [dict get $declared $n base] eq $fam} { set lp $n }
    }
    return $lp
}

# Why cell C of a study part was not built: the generator's error line in
# LOGDIR/C.build (its last "error:" line), else the last line of the
# extraction's log LOGDIR/C.rc, each with the log's path (SHOWN: how to
# print it).
proc study_build_error {logdir c {shown ""}} {
    if {$shown eq ""} { set shown $logdir }
    foreach {ext pat} {build {error:} rc {.}} {
        set f [file join $logdir $c.$ext]
        if {![file exists $f]} continue
        set h [open $f]; set t [read $h]; close $h
        set hits [lsearch -all -inline -regexp [split [string trim $t] \n] $pat]
        if {[llength $hits]} { return "[string trim [lindex $hits end]] ([file join $shown $c.$ext])" }
    }
    return "no error line in $shown"
}

# the figures of one cell at one corner: {leak kitleak delay kitdelay fails}
# or "", from the global R (corner -> session -> a scripts/sim/sim.tcl
# result), read by scripts/study/report.tcl and lp_table.tcl
proc figures {corner cell} {
    global R
    if {![dict exists $R $corner]} { return "" }
    dict for {sess r} [dict get $R $corner] {
        set o {}; set k {}; set hit 0
        dict for {id s} [dict get $r static] {
            if {[dict get $s cell] ne $cell} continue
            set hit 1
            if {[dict get $s kind] eq "rc"} { lappend o [dict get $s total] }
            if {[dict get $s kind] eq "kitx"} { lappend k [dict get $s total] }
        }
        if {!$hit} continue
        set d {}; set kd {}
        dict for {id a} [dict get $r arc] {
            if {[dict get $a cell] ne $cell} continue
            foreach q {d1 d2} { if {[dict get $a $q] ne ""} { lappend d [dict get $a $q] } }
            dict for {kid ka} [expr {[dict exists $r kitarc] ? [dict get $r kitarc] : {}}] {
                if {[dict get $ka cell] eq [dict get $a kitsub] && [dict get $ka key] eq [dict get $a kitkey]} {
                    foreach q {d1 d2} { if {[dict get $ka $q] ne ""} { lappend kd [dict get $ka $q] } }
                }
            }
        }
        # a cell the bench pairs with no kit cell (no pin map: the threshold
        # cells): the manifest's nearest kit cell extracted, as measured
        # beside another cell at this corner
        if {![llength $k]} {
            set want "sky130_fd_sc_hd__[dict get [cell_function $cell] kit]__x"
            dict for {sess2 r2} [dict get $R $corner] {
                dict for {id s} [dict get $r2 static] {
                    if {[dict get $s kind] eq "kitx" && [dict get $s sub] eq $want} { dict set kst [dict get $s state] [dict get $s total] }
                }
            }
            if {[info exists kst]} { set k [dict values $kst] }
        }
        set mine [lsearch -all -inline -glob [dict get $r fails] "$cell *"]
        set mean [list apply {{l} { expr {[llength $l] ? [tcl::mathop::+ {*}$l] / [llength $l] : ""} }}]
        return [list [{*}$mean $o] [{*}$mean $k] [{*}$mean $d] [{*}$mean $kd] $mine]
    }
    return ""
}

# the rows of a study TSV (a header line, then tab-separated rows) as dicts;
# a missing file stops the report
proc tsv {f} {
    if {![file exists $f]} { puts "FAIL: no $f (the study run that writes it)"; exit 1 }
    set rows {}
    set lines [split [string trim [ils_read $f]] \n]
    set head [split [lindex $lines 0] \t]
    foreach l [lrange $lines 1 end] {
        set r {}
        foreach k $head v [split $l \t] { dict set r $k $v }
        lappend rows $r
    }
    return $rows
}
