# order.tcl -- transistor ordering for static CMOS cells.
#
# Places pfets in the p diffusion row and nfets in the n diffusion row on one
# common column sequence, minimising diffusion breaks.
#
# Device dict: name type(nfet|pfet) model w l d g s b
# Order dict:  columns {col ...} breaks N method euler|exhaustive ?enumerated N?
#   col   = gate NET p ENTRY n ENTRY
#   ENTRY = "" | {dev NAME left NET right NET}
#
# Public procs: count_breaks, euler_order, exhaustive_order, validate_order.
# Helpers are prefixed order_ to keep the global proc space readable.

package require Tcl 8.6

# ---------------------------------------------------------------------------
# Break counting
# ---------------------------------------------------------------------------

# Breaks of one row: number of diffusion strips minus one. A strip continues
# only while consecutive devices share the abutting net; an empty entry always
# ends the current strip (leading/trailing empties cost nothing).
proc order_row_breaks {entries} {
    set strips 0
    set prevRight ""
    set gap 0
    foreach e $entries {
        if {$e eq ""} {
            set gap 1
            continue
        }
        set left [dict get $e left]
        if {$strips == 0} {
            set strips 1
        } elseif {$gap || $prevRight ne $left} {
            incr strips
        }
        set prevRight [dict get $e right]
        set gap 0
    }
    return [expr {$strips > 0 ? $strips - 1 : 0}]
}

proc count_breaks {columns} {
    set pRow {}
    set nRow {}
    foreach col $columns {
        lappend pRow [dict get $col p]
        lappend nRow [dict get $col n]
    }
    return [expr {[order_row_breaks $pRow] + [order_row_breaks $nRow]}]
}

# ---------------------------------------------------------------------------
# Shared helpers
# ---------------------------------------------------------------------------

# name -> device dict, with a sanity check of the fields we rely on.
proc order_device_map {devices} {
    set map [dict create]
    foreach dev $devices {
        foreach key {name type g s d} {
            if {![dict exists $dev $key]} {
                error "order: device missing field '$key': $dev"
            }
        }
        set name [dict get $dev name]
        if {[dict exists $map $name]} {
            error "order: duplicate device name '$name'"
        }
        if {[dict get $dev type] ni {nfet pfet}} {
            error "order: device '$name' has unknown type '[dict get $dev type]'"
        }
        dict set map $name $dev
    }
    return $map
}

# Row DP state: dict key -> min breaks so far. Keys: "^" nothing placed yet,
# "|" strip ended by an empty entry, "=NET" open strip ending at NET.
# Advancing by one entry (device nets {a b} or "" for empty) is exact because
# the future only depends on how the row currently ends.
proc order_row_step {state nets} {
    set next [dict create]
    if {$nets eq ""} {
        dict for {key cost} $state {
            set nk [expr {$key eq "^" ? "^" : "|"}]
            if {![dict exists $next $nk] || $cost < [dict get $next $nk]} {
                dict set next $nk $cost
            }
        }
        return $next
    }
    lassign $nets a b
    dict for {key cost} $state {
        foreach {l r} [list $a $b $b $a] {
            if {$key eq "^"} {
                set c $cost
            } elseif {$key eq "|"} {
                set c [expr {$cost + 1}]
            } else {
                set c [expr {$key eq "=$l" ? $cost : $cost + 1}]
            }
            set nk "=$r"
            if {![dict exists $next $nk] || $c < [dict get $next $nk]} {
                dict set next $nk $c
            }
        }
    }
    return $next
}

proc order_state_min {state} {
    return [tcl::mathfunc::min {*}[dict values $state]]
}

# Optimal orientation of one row for a fixed sequence: DP over the row states
# with back-pointers. names: list of device names or "". Returns entries.
proc order_orient_row {names devmap} {
    set state [dict create ^ 0]
    set back {}
    foreach name $names {
        set next [dict create]
        set bp [dict create]
        if {$name eq ""} {
            dict for {key cost} $state {
                set nk [expr {$key eq "^" ? "^" : "|"}]
                if {![dict exists $next $nk] || $cost < [dict get $next $nk]} {
                    dict set next $nk $cost
                    dict set bp $nk [list $key "" ""]
                }
            }
        } else {
            set dev [dict get $devmap $name]
            set a [dict get $dev s]
            set b [dict get $dev d]
            dict for {key cost} $state {
                foreach {l r} [list $a $b $b $a] {
                    if {$key eq "^"} {
                        set c $cost
                    } elseif {$key eq "|"} {
                        set c [expr {$cost + 1}]
                    } else {
                        set c [expr {$key eq "=$l" ? $cost : $cost + 1}]
                    }
                    set nk "=$r"
                    if {![dict exists $next $nk] || $c < [dict get $next $nk]} {
                        dict set next $nk $c
                        dict set bp $nk [list $key $l $r]
                    }
                }
            }
        }
        lappend back $bp
        set state $next
    }
    # Pick the cheapest final state (first in insertion order on ties, so the
    # result is deterministic) and walk the back-pointers.
    set bestKey ""
    set bestCost ""
    dict for {key cost} $state {
        if {$bestCost eq "" || $cost < $bestCost} {
            set bestKey $key
            set bestCost $cost
        }
    }
    set entries {}
    set key $bestKey
    for {set i [expr {[llength $names] - 1}]} {$i >= 0} {incr i -1} {
        lassign [dict get [lindex $back $i] $key] prev l r
        set name [lindex $names $i]
        if {$name eq ""} {
            lappend entries ""
        } else {
            lappend entries [dict create dev $name left $l right $r]
        }
        set key $prev
    }
    return [lreverse $entries]
}

# seq: list of {gate PNAME NNAME} (names may be ""). Builds oriented columns.
proc order_build_columns {seq devmap} {
    set pNames {}
    set nNames {}
    foreach item $seq {
        lappend pNames [lindex $item 1]
        lappend nNames [lindex $item 2]
    }
    set pRow [order_orient_row $pNames $devmap]
    set nRow [order_orient_row $nNames $devmap]
    set columns {}
    foreach item $seq pe $pRow ne $nRow {
        lappend columns [dict create gate [lindex $item 0] p $pe n $ne]
    }
    return $columns
}

# Lower bound on breaks: every strip is a trail in the row's diffusion graph,
# and a connected component with k odd-degree nodes needs max(1, k/2) trails.
proc order_row_lower_bound {edges} {
    if {[llength $edges] == 0} {
        return 0
    }
    # union-find over nets
    set parent [dict create]
    set degree [dict create]
    foreach e $edges {
        foreach n $e {
            if {![dict exists $parent $n]} {
                dict set parent $n $n
                dict set degree $n 0
            }
            dict incr degree $n
        }
    }
    foreach e $edges {
        lassign $e a b
        set ra [order_uf_find $parent $a]
        set rb [order_uf_find $parent $b]
        if {$ra ne $rb} {
            dict set parent $ra $rb
        }
    }
    set odd [dict create]
    dict for {n root} $parent {
        set r [order_uf_find $parent $n]
        if {![dict exists $odd $r]} {
            dict set odd $r 0
        }
        if {[dict get $degree $n] % 2} {
            dict incr odd $r
        }
    }
    set trails 0
    dict for {r k} $odd {
        incr trails [expr {$k > 0 ? $k / 2 : 1}]
    }
    return [expr {$trails - 1}]
}

proc order_uf_find {parent n} {
    while {[dict get $parent $n] ne $n} {
        set n [dict get $parent $n]
    }
    return $n
}

proc order_lower_bound {devmap} {
    set pEdges {}
    set nEdges {}
    dict for {name dev} $devmap {
        set e [list [dict get $dev s] [dict get $dev d]]
        if {[dict get $dev type] eq "pfet"} {
            lappend pEdges $e
        } else {
            lappend nEdges $e
        }
    }
    return [expr {[order_row_lower_bound $pEdges] + [order_row_lower_bound $nEdges]}]
}

# Devices that are interchangeable for placement purposes (e.g. fingers of
# one transistor) get the same signature; the search tries only one of them.
proc order_signature {dev} {
    set sig [list [dict get $dev type] [dict get $dev g] \
                 [lsort [list [dict get $dev s] [dict get $dev d]]]]
    foreach key {b model w l} {
        lappend sig [expr {[dict exists $dev $key] ? [dict get $dev $key] : ""}]
    }
    return $sig
}

# ---------------------------------------------------------------------------
# Exhaustive search (exact)
# ---------------------------------------------------------------------------

# Branch and bound over column sequences. A column is chosen per step as
# (gate, p device or "", n device or ""), with maximal same-gate pairing kept
# by only allowing a one-sided column while that side has surplus devices of
# the gate. Orientation is folded in through the row DP states, so the cost
# of a complete sequence is its exact optimum over orientations. Pruning:
# prefix cost plus a trail-cover bound on the unplaced devices (admissible),
# identical devices tried once, and (stopAtLowerBound) stop as soon as the
# whole-cell odd-node bound is met. Result keys: enumerated = complete
# orderings evaluated, nodes = partial orderings expanded.
proc exhaustive_order {devices {limit 12} {stopAtLowerBound 1}} {
    set count [llength $devices]
    if {$count > $limit} {
        error "exhaustive_order: $count devices exceed limit $limit"
    }
    set devmap [order_device_map $devices]

    # remaining devices per gate and side, in input order
    set remaining [dict create]
    foreach dev $devices {
        set g [dict get $dev g]
        set side [expr {[dict get $dev type] eq "pfet" ? "p" : "n"}]
        if {![dict exists $remaining $g]} {
            dict set remaining $g [dict create p {} n {}]
        }
        dict with remaining $g {lappend $side [dict get $dev name]}
    }
    set sigs [dict create]
    set nets [dict create]
    dict for {name dev} $devmap {
        dict set sigs $name [order_signature $dev]
        dict set nets $name [list [dict get $dev s] [dict get $dev d]]
    }

    global order_search
    array unset order_search
    array set order_search [list \
        best [expr {$count + 1}] bestSeq {} enumerated 0 nodes 0 stop 0 \
        lowerBound [expr {$stopAtLowerBound ? [order_lower_bound $devmap] : -1}] \
        sigs $sigs nets $nets]

    order_search_dfs $remaining $count {} [dict create ^ 0] [dict create ^ 0]

    set columns [order_build_columns $order_search(bestSeq) $devmap]
    set result [dict create columns $columns breaks [count_breaks $columns] \
                    method exhaustive enumerated $order_search(enumerated) \
                    nodes $order_search(nodes)]
    array unset order_search
    return $result
}

proc order_search_dfs {remaining left seq pState nState} {
    global order_search
    if {$left == 0} {
        incr order_search(enumerated)
        set cost [expr {[order_state_min $pState] + [order_state_min $nState]}]
        if {$cost < $order_search(best)} {
            set order_search(best) $cost
            set order_search(bestSeq) $seq
            if {$cost <= $order_search(lowerBound)} {
                set order_search(stop) 1
            }
        }
        return
    }
    # Generate candidate columns, one per distinct (gate, p-sig, n-sig).
    set cands {}
    set seen [dict create]
    dict for {g sides} $remaining {
        set ps [dict get $sides p]
        set ns [dict get $sides n]
        set pOpts {}
        set nOpts {}
        if {[llength $ps] > 0 && [llength $ns] > 0} {
            foreach p $ps {
                foreach n $ns {
                    lappend pOpts $p
                    lappend nOpts $n
                }
            }
        }
        if {[llength $ps] > [llength $ns]} {
            foreach p $ps {
                lappend pOpts $p
                lappend nOpts ""
            }
        }
        if {[llength $ns] > [llength $ps]} {
            foreach n $ns {
                lappend pOpts ""
                lappend nOpts $n
            }
        }
        foreach p $pOpts n $nOpts {
            set key [list $g \
                [expr {$p eq "" ? "" : [dict get $order_search(sigs) $p]}] \
                [expr {$n eq "" ? "" : [dict get $order_search(sigs) $n]}]]
            if {[dict exists $seen $key]} continue
            dict set seen $key 1
            set rem $remaining
            set bound 0
            foreach row {p n} name [list $p $n] state [list $pState $nState] {
                if {$name ne ""} {
                    set lst [dict get $rem $g $row]
                    set i [lsearch -exact $lst $name]
                    dict set rem $g $row [lreplace $lst $i $i]
                    set state [order_row_step $state [dict get $order_search(nets) $name]]
                } else {
                    set state [order_row_step $state ""]
                }
                set st($row) $state
                incr bound [order_row_bound $state [order_remaining_edges $rem $row]]
            }
            if {[llength [dict get $rem $g p]] == 0 && [llength [dict get $rem $g n]] == 0} {
                dict unset rem $g
            }
            lappend cands [list $bound $g $p $n $st(p) $st(n) $rem]
        }
    }
    # Cheapest extension first (lsort is a stable merge sort, so ties keep
    # generation order): finds a good incumbent early for tighter pruning.
    foreach cand [lsort -integer -index 0 $cands] {
        lassign $cand bound g p n np nn rem
        if {$bound >= $order_search(best)} break
        incr order_search(nodes)
        set used [expr {($p ne "") + ($n ne "")}]
        order_search_dfs $rem [expr {$left - $used}] [linsert $seq end [list $g $p $n]] $np $nn
        if {$order_search(stop)} return
    }
}

# s/d net pairs of the unplaced devices of one row.
proc order_remaining_edges {remaining row} {
    global order_search
    set edges {}
    dict for {g sides} $remaining {
        foreach name [dict get $sides $row] {
            lappend edges [dict get $order_search(nets) $name]
        }
    }
    return $edges
}

# Admissible bound for one row: the remaining devices need at least T strips
# (trail cover); the first may extend the currently open strip for free, every
# other one costs a break (all T cost one after an empty entry).
proc order_row_bound {state edges} {
    if {[llength $edges] == 0} {
        return [order_state_min $state]
    }
    set trails [expr {[order_row_lower_bound $edges] + 1}]
    set best ""
    dict for {key cost} $state {
        set c [expr {$cost + $trails - ($key eq "|" ? 0 : 1)}]
        if {$best eq "" || $c < $best} {
            set best $c
        }
    }
    return $best
}

# ---------------------------------------------------------------------------
# Euler-trail heuristic (Uehara & van Cleemput)
# ---------------------------------------------------------------------------

# Longest common trail search. Each step picks a gate label and, per active
# row, an unused edge with that label incident to the current node of that
# row's diffusion graph. mode: "pn" (paired columns, both rows must follow a
# trail), "p" or "n" (one-sided columns). DFS with backtracking, capped by a
# step budget so it stays fast and deterministic on awkward graphs.
# endP/endN: where the sequence built so far ends in each row ("" = nothing
# yet). A trail starting there abuts the previous one in that row, which is
# worth one break, so the score of a trail is its length plus the rows it
# continues.
# firstStart {P N} restricts the search to trails starting at those nets.
proc order_longest_trail {ctxVar mode budget endP endN {firstStart ""}} {
    upvar 1 $ctxVar ctx
    set rows [expr {$mode eq "pn" ? {p n} : [list $mode]}]
    set ends [dict create p $endP n $endN]
    # start nodes per row: the current row end, then odd-degree nets (where
    # an Euler trail must start), then the rest; a row not used by mode gets
    # the placeholder "".
    set starts [dict create]
    set maxBonus 0
    foreach row {p n} {
        if {$row ni $rows} {
            dict set starts $row [list ""]
            continue
        }
        set deg [dict create]
        foreach name [order_free_edges ctx $row ""] {
            foreach net [dict get $ctx(nets) $name] {
                dict incr deg $net
            }
        }
        set first {}
        set odd {}
        set even {}
        foreach net [lsort [dict keys $deg]] {
            if {$net eq [dict get $ends $row]} {
                lappend first $net
                incr maxBonus
            } elseif {[dict get $deg $net] % 2} {
                lappend odd $net
            } else {
                lappend even $net
            }
        }
        dict set starts $row [concat $first $odd $even]
    }
    if {$firstStart ne ""} {
        dict set starts p [list [lindex $firstStart 0]]
        dict set starts n [list [lindex $firstStart 1]]
    }
    set ctx(steps) 0
    set ctx(budget) $budget
    set ctx(target) [order_trail_capacity ctx $mode]
    set best {}
    set bestScore -1
    foreach sp [dict get $starts p] {
        foreach sn [dict get $starts n] {
            set ctx(bestTrail) {}
            order_trail_dfs ctx $mode $sp $sn {}
            set trail $ctx(bestTrail)
            if {[llength $trail] == 0} continue
            set score [expr {[llength $trail] + ($sp ne "" && $sp eq $endP) + ($sn ne "" && $sn eq $endN)}]
            if {$score > $bestScore} {
                set best $trail
                set bestScore $score
            }
            if {$bestScore >= $ctx(target) + $maxBonus || $ctx(steps) >= $ctx(budget)} {
                return $best
            }
        }
    }
    return $best
}

# Covers all remaining columns of one mode by trails, each chosen to continue
# where the previous one ended. Returns {columns endP endN}.
proc order_trail_cover {ctxVar mode endP endN {firstStart ""}} {
    upvar 1 $ctxVar ctx
    set seq {}
    while {[order_trail_capacity ctx $mode] > 0} {
        set trail [order_longest_trail ctx $mode 20000 $endP $endN $firstStart]
        set firstStart ""
        if {[llength $trail] == 0} {
            error "euler_order: internal error, no trail for mode $mode"
        }
        order_mark_used ctx $trail $mode
        foreach c $trail {
            lappend seq $c
        }
        lassign [lindex $trail end] g pName nName pFrom pTo nFrom nTo
        if {$pName ne ""} { set endP $pTo }
        if {$nName ne ""} { set endN $nTo }
    }
    return [list $seq $endP $endN]
}

# Trail columns in reverse order, with each device flipped.
proc order_reverse_trail {seq} {
    set out {}
    foreach c [lreverse $seq] {
        lassign $c g pName nName pFrom pTo nFrom nTo
        lappend out [list $g $pName $nName $pTo $pFrom $nTo $nFrom]
    }
    return $out
}

# How many columns of this mode remain to be placed (upper bound on a trail).
proc order_trail_capacity {ctxVar mode} {
    upvar 1 $ctxVar ctx
    if {$mode ne "pn"} {
        return [llength [order_free_edges ctx $mode ""]]
    }
    set total 0
    dict for {g budget} $ctx(pairs) {
        incr total $budget
    }
    return $total
}

# Unused devices of a row, optionally restricted to one gate label.
proc order_free_edges {ctxVar row gate} {
    upvar 1 $ctxVar ctx
    set out {}
    foreach name $ctx(order,$row) {
        if {[dict exists $ctx(used) $name]} continue
        if {$gate ne "" && [dict get $ctx(gate) $name] ne $gate} continue
        lappend out $name
    }
    return $out
}

# Unused edges of one row leaving node cur with label gate, as
# {name from to} triples.
proc order_edge_moves {ctxVar row gate cur} {
    upvar 1 $ctxVar ctx
    set moves {}
    foreach name [order_free_edges ctx $row $gate] {
        lassign [dict get $ctx(nets) $name] a b
        if {$cur eq $a} {
            lappend moves [list $name $a $b]
        } elseif {$cur eq $b} {
            lappend moves [list $name $b $a]
        }
    }
    return $moves
}

proc order_trail_dfs {ctxVar mode curP curN trail} {
    upvar 1 $ctxVar ctx
    if {[llength $trail] > [llength $ctx(bestTrail)]} {
        set ctx(bestTrail) $trail
    }
    if {[llength $ctx(bestTrail)] >= $ctx(target)} return
    if {[incr ctx(steps)] >= $ctx(budget)} return
    incr ctx(allsteps)
    foreach g $ctx(gates) {
        if {$mode eq "pn"} {
            if {[dict get $ctx(pairs) $g] <= 0} continue
            set pMoves [order_edge_moves ctx p $g $curP]
            set nMoves [order_edge_moves ctx n $g $curN]
        } elseif {$mode eq "p"} {
            set pMoves [order_edge_moves ctx p $g $curP]
            set nMoves [list {"" "" ""}]
        } else {
            set pMoves [list {"" "" ""}]
            set nMoves [order_edge_moves ctx n $g $curN]
        }
        foreach pm $pMoves {
            foreach nm $nMoves {
                lassign $pm pName pFrom pTo
                lassign $nm nName nFrom nTo
                if {$pName ne ""} { dict set ctx(used) $pName 1 }
                if {$nName ne ""} { dict set ctx(used) $nName 1 }
                if {$mode eq "pn"} { dict incr ctx(pairs) $g -1 }
                order_trail_dfs ctx $mode $pTo $nTo \
                    [linsert $trail end [list $g $pName $nName $pFrom $pTo $nFrom $nTo]]
                if {$mode eq "pn"} { dict incr ctx(pairs) $g 1 }
                if {$pName ne ""} { dict unset ctx(used) $pName }
                if {$nName ne ""} { dict unset ctx(used) $nName }
                if {[llength $ctx(bestTrail)] >= $ctx(target)} return
                if {$ctx(steps) >= $ctx(budget)} return
            }
        }
    }
}

set ::euler_step_cap 30000
proc euler_order {devices} {
    set devmap [order_device_map $devices]
    array set ctx {}
    set ctx(order,p) {}
    set ctx(order,n) {}
    set ctx(used) [dict create]
    set ctx(nets) [dict create]
    set ctx(gate) [dict create]
    set counts [dict create]
    set gates {}
    foreach dev $devices {
        set name [dict get $dev name]
        set row [expr {[dict get $dev type] eq "pfet" ? "p" : "n"}]
        set g [dict get $dev g]
        lappend ctx(order,$row) $name
        dict set ctx(nets) $name [list [dict get $dev s] [dict get $dev d]]
        dict set ctx(gate) $name $g
        if {$g ni $gates} {
            lappend gates $g
            dict set counts $g [dict create p 0 n 0]
        }
        dict with counts $g {incr $row}
    }
    set ctx(gates) $gates
    # columns with a p and an n device still to place, per gate label
    set ctx(pairs) [dict create]
    dict for {g c} $counts {
        dict set ctx(pairs) $g [expr {min([dict get $c p], [dict get $c n])}]
    }

    # Greedy trail covers depend a lot on where the first trail starts (the
    # longest first trail can strand edges that then need extra trails), so
    # try every start pair of nets for the first paired trail and keep the
    # best result. Deterministic: fixed start order, first best wins.
    # (Every start pair of nets; with one-sided columns only, a single pass.)
    set startPairs [list ""]
    if {[order_trail_capacity ctx pn] > 0} {
        set startPairs {}
        foreach pNet [order_row_nets ctx p] {
            foreach nNet [order_row_nets ctx n] {
                lappend startPairs [list $pNet $nNet]
            }
        }
    }
    set initial [array get ctx]
    # no cover can beat the odd-node trail bound, so stop once it is reached
    set floor [order_lower_bound $devmap]
    set best ""
    # the search steps of every start pair together are bounded
    # (euler_step_cap): a 40-device stage whose covers never reach the
    # bound (atleast_2of5) has hundreds of start pairs of up to 20000
    # steps a trail; the best cover found within the cap stands
    set ctx(allsteps) 0
    foreach firstStart $startPairs {
        if {$best ne "" && $ctx(allsteps) >= $::euler_step_cap} break
        array set ctx $initial
        set seq [order_euler_sequence ctx $firstStart]
        if {$seq eq ""} continue
        set columns [order_build_columns $seq $devmap]
        set breaks [count_breaks $columns]
        if {$best eq "" || $breaks < $bestBreaks} {
            set best $columns
            set bestBreaks $breaks
        }
        if {$breaks <= $floor} break
    }
    return [dict create columns $best breaks $bestBreaks method euler]
}

# Nets of one row's diffusion graph, sorted.
proc order_row_nets {ctxVar row} {
    upvar 1 $ctxVar ctx
    set nets {}
    foreach name $ctx(order,$row) {
        lappend nets {*}[dict get $ctx(nets) $name]
    }
    return [lsort -unique $nets]
}

# One trail cover of the whole cell; returns {gate p n} items, or "" when no
# paired trail starts at firstStart.
proc order_euler_sequence {ctxVar firstStart} {
    upvar 1 $ctxVar ctx
    if {$firstStart ne "" &&
        [llength [order_longest_trail ctx pn 20000 "" "" $firstStart]] == 0} {
        return ""
    }
    # Cover the paired columns with few common trails (each trail is one
    # break-free strip in both rows), each continuing the previous where it
    # can. Surplus one-sided devices then get single-row trails: n-only
    # continue the n row at the right end; p-only are grown from the p row's
    # left end and reversed, so they sit at the left. The empty entries of
    # one-sided columns thus land at the row ends, where they cost nothing.
    lassign [order_trail_cover ctx pn "" "" $firstStart] paired endP endN
    set startP ""
    if {[llength $paired] > 0} {
        set startP [lindex $paired 0 3]
    }
    lassign [order_trail_cover ctx n "" $endN] nOnly
    lassign [order_trail_cover ctx p $startP ""] pOnly
    set seq {}
    foreach c [concat [order_reverse_trail $pOnly] $paired $nOnly] {
        lappend seq [lrange $c 0 2]
    }
    return $seq
}
proc order_mark_used {ctxVar trail mode} {
    upvar 1 $ctxVar ctx
    foreach c $trail {
        lassign $c g pName nName
        if {$pName ne ""} { dict set ctx(used) $pName 1 }
        if {$nName ne ""} { dict set ctx(used) $nName 1 }
        if {$mode eq "pn"} { dict incr ctx(pairs) $g -1 }
    }
}

# ---------------------------------------------------------------------------
# Validation
# ---------------------------------------------------------------------------

proc validate_order {devices order} {
    set devmap [order_device_map $devices]
    if {![dict exists $order columns]} {
        error "validate_order: order has no columns"
    }
    set seen [dict create]
    set i 0
    foreach col [dict get $order columns] {
        set gate [dict get $col gate]
        set filled 0
        foreach row {p n} type {pfet nfet} {
            set e [dict get $col $row]
            if {$e eq ""} continue
            incr filled
            set name [dict get $e dev]
            if {![dict exists $devmap $name]} {
                error "validate_order: column $i: unknown device '$name'"
            }
            if {[dict exists $seen $name]} {
                error "validate_order: device '$name' placed more than once"
            }
            dict set seen $name 1
            set dev [dict get $devmap $name]
            if {[dict get $dev type] ne $type} {
                error "validate_order: column $i: $type row holds [dict get $dev type] '$name'"
            }
            if {[dict get $dev g] ne $gate} {
                error "validate_order: column $i: device '$name' gate [dict get $dev g] != column gate $gate"
            }
            set have [lsort [list [dict get $e left] [dict get $e right]]]
            set want [lsort [list [dict get $dev s] [dict get $dev d]]]
            if {$have ne $want} {
                error "validate_order: column $i: device '$name' left/right {$have} != s/d {$want}"
            }
        }
        if {$filled == 0} {
            error "validate_order: column $i is empty"
        }
        incr i
    }
    dict for {name dev} $devmap {
        if {![dict exists $seen $name]} {
            error "validate_order: device '$name' missing"
        }
    }
    if {[dict exists $order breaks] &&
        [dict get $order breaks] != [count_breaks [dict get $order columns]]} {
        error "validate_order: breaks field [dict get $order breaks] != counted [count_breaks [dict get $order columns]]"
    }
    return 1
}

# ---------------------------------------------------------------------------
# Alternatives for the router
# ---------------------------------------------------------------------------

# Orders with the same column pairing as `order` and no more breaks, from
# permutations of its columns (the first one is `order` itself).  The router
# tries them in turn: equal breaks can still differ in routability, e.g.
# an output shared in the middle versus split to both ends.
proc order_variants {devices order {max 24} {max_columns 7}} {
    set devmap [order_device_map $devices]
    set seq {}
    foreach col [dict get $order columns] {
        set p [dict get $col p]; set n [dict get $col n]
        lappend seq [list [dict get $col gate] [expr {$p eq "" ? "" : [dict get $p dev]}] \
                                              [expr {$n eq "" ? "" : [dict get $n dev]}]]
    }
    set out [list $order]
    if {[llength $seq] > $max_columns} { return $out }
    set seen [dict create [dict get $order columns] 1]
    foreach perm [order_permutations $seq] {
        set built [order_build_columns $perm $devmap]
        # the rows are oriented for the fewest breaks: no flip of this
        # sequence has fewer, so a sequence over the bound has no variant
        if {[count_breaks $built] > [dict get $order breaks]} continue
        # each row may also be read with every device turned round
        foreach flip {{} p n {p n}} {
            foreach cols [order_flip_lone [order_flip_rows $built $flip]] {
                set b [count_breaks $cols]
                if {$b > [dict get $order breaks] || [dict exists $seen $cols]} continue
                dict set seen $cols 1
                lappend out [dict create columns $cols breaks $b method [dict get $order method]]
                if {[llength $out] >= $max} { return $out }
            }
        }
    }
    return $out
}

# A device alone in its diffusion (no slot shared on either side) may be
# turned round on its own: the columns with every subset of those turned
# (at most 16 subsets), the unchanged columns first.
proc order_flip_lone {columns} {
    set lone {}
    set n [llength $columns]
    for {set c 0} {$c < $n} {incr c} {
        foreach row {p n} {
            set e [dict get [lindex $columns $c] $row]
            if {$e eq ""} continue
            set shared 0
            if {$c > 0} {
                set l [dict get [lindex $columns [expr {$c - 1}]] $row]
                if {$l ne "" && [dict get $l right] eq [dict get $e left]} { set shared 1 }
            }
            if {$c + 1 < $n} {
                set r [dict get [lindex $columns [expr {$c + 1}]] $row]
                if {$r ne "" && [dict get $r left] eq [dict get $e right]} { set shared 1 }
            }
            if {!$shared} { lappend lone [list $c $row] }
        }
    }
    set lone [lrange $lone 0 3]
    set out {}
    for {set mask 0} {$mask < (1 << [llength $lone])} {incr mask} {
        set cols $columns
        set i 0
        foreach cr $lone {
            if {$mask & (1 << $i)} {
                lassign $cr c row
                set col [lindex $cols $c]
                dict set col $row [order_turn [dict get $col $row]]
                lset cols $c $col
            }
            incr i
        }
        lappend out $cols
    }
    return $out
}

# An entry with its device turned round (left and right nets swapped).
proc order_turn {e} {
    return [dict create dev [dict get $e dev] left [dict get $e right] right [dict get $e left]]
}

proc order_flip_rows {columns rows} {
    set out {}
    foreach col $columns {
        foreach row $rows {
            set e [dict get $col $row]
            if {$e ne ""} { dict set col $row [order_turn $e] }
        }
        lappend out $col
    }
    return $out
}

proc order_permutations {list} {
    if {[llength $list] <= 1} { return [list $list] }
    set out {}
    for {set i 0} {$i < [llength $list]} {incr i} {
        set rest [lreplace $list $i $i]
        foreach p [order_permutations $rest] { lappend out [linsert $p 0 [lindex $list $i]] }
    }
    return $out
}
