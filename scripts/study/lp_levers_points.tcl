# The levers of the always-on family's lp cells (scripts/study/lp_levers.sh):
# per family, LABEL SIZE pairs (the size option, src/variant.tcl).  The
# reference point of each family is the lp sweep's (scripts/study/lp_sweep.sh):
# pfets W 1.0 L 0.25 (the pfet trend's low end, the last point before the
# 0.25 bin edge) and nfets W 0.42 L 0.18 (the first point of the nfet's 0.18
# bin); each lever changes one thing against it.
#   nfet L 0.15 stack 2   the stack effect in place of the nfet bin edge
#                         (every device at the standard cells' L bin)
#   pfet L 0.15 stack 2   the stack effect in place of the long pfet
#   pfet W 0.9 / 0.84     narrower pfets inside the wide, low-leakage bins
#                         (less drain junction at ss, more GIDL at tt)
#   inner pfets W 0.79    per stage: the output stage's pfet at W 1.0, the
#                         inner stages' (whose drains only drive gates)
#                         narrower
#   pfet L 0.20           a point of the pfet trend between the sweep's
#                         L 0.18 and 0.22 (tt against the lowest supply)
#   network pfets L 0.20  per stage: the series pfets of a threshold
#                         network shorter than the output stage's
set ref {pfet {w 1.0 l 0.25} nfet {w 0.42 l 0.18}}
set common [list \
    "reference: pfet W 1.0 L 0.25, nfet W 0.42 L 0.18" $ref \
    "nfet stack 2 at L 0.15" {pfet {w 1.0 l 0.25} nfet {w 0.42 stack 2}} \
    "pfet stack 2 at L 0.15" {pfet {w 1.0 stack 2} nfet {w 0.42 l 0.18}} \
    "pfet W 0.9 L 0.25" {pfet {w 0.9 l 0.25} nfet {w 0.42 l 0.18}} \
    "pfet W 0.84 L 0.25" {pfet {w 0.84 l 0.25} nfet {w 0.42 l 0.18}}]
set points [dict create \
    ils_hd__inv_1 $common \
    ils_hd__buf_1 [concat $common [list \
        "inner pfet W 0.79 L 0.25" [concat $ref {XM1 {w 0.79 l 0.25}}] \
        "pfet W 0.79 L 0.22" {pfet {w 0.79 l 0.22} nfet {w 0.42 l 0.18}} \
        "output nfet W 0.65 stack 2 at L 0.15 (drive kept)" [concat $ref {XM4 {w 0.65 l 0.15 stack 2}}]]] \
    ils_hd__ha_1 [concat $common [list \
        "inner pfets W 0.79 L 0.25" [concat $ref {{XM3 XM4 XM10 XM11 XM12} {w 0.79 l 0.25}}]]] \
    ils_hd__tw2111_1 [concat $common [list \
        "network pfets W 0.79 L 0.25" [concat $ref {{XM8 XM9 XM10 XM11 XM12 XM13 XM14} {w 0.79 l 0.25}}]]] \
    ils_hd__tw22111_1 [concat $common [list \
        "network pfets W 0.79 L 0.25" [concat $ref {{XM10 XM11 XM12 XM13 XM14 XM15 XM16 XM17 XM18} {w 0.79 l 0.25}}] \
        "pfet L 0.20" {pfet {w 1.0 l 0.20} nfet {w 0.42 l 0.18}} \
        "network pfets L 0.20" [concat $ref {{XM10 XM11 XM12 XM13 XM14 XM15 XM16 XM17 XM18} {w 1.0 l 0.20}}]]] \
    ils_hd__fa_1 [list \
        "reference: pfet W 1.0 L 0.25, nfet W 0.42 L 0.18" $ref \
        "nfet stack 2 at L 0.15" {pfet {w 1.0 l 0.25} nfet {w 0.42 stack 2}} \
        "pfet W 0.9 L 0.25" {pfet {w 0.9 l 0.25} nfet {w 0.42 l 0.18}} \
        "pfet L 0.20, nfets as drawn" {pfet {w 1.0 l 0.20}}]]
