# tw22111_1's lp points between its two best levers of
# scripts/study/lp_levers_points.tcl (scripts/study/lp_levers.sh): its
# network pfets W 0.79 L 0.25 met tt and ss but need 225 mV against the
# network's 150; every pfet at L 0.20 met the lowest supply (175 mV) and
# missed ss by 1 %.  Here the network pfets (XM10 to XM18, three in series
# on the longest path) are shorter than the output pfet XM19, and narrower.
set ref {pfet {w 1.0 l 0.25} nfet {w 0.42 l 0.18}}
set net {XM10 XM11 XM12 XM13 XM14 XM15 XM16 XM17 XM18}
set points [dict create ils_hd__tw22111_1 [list \
    "network pfets W 0.79 L 0.20" [concat $ref [list $net {w 0.79 l 0.20}]] \
    "network pfets W 0.9 L 0.20" [concat $ref [list $net {w 0.9 l 0.20}]] \
    "network pfets W 0.79 L 0.22" [concat $ref [list $net {w 0.79 l 0.22}]]]]
