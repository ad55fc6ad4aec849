* control case: a static CMOS XOR2 (non-unate arcs), Y = !(A&B | !A&!B)
.subckt views_good A B Y VGND VNB VPB VPWR
* input inverters
XP1 An A VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42
XN1 An A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XP2 Bn B VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42
XN2 Bn B VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
* pull-down: A.B || An.Bn
XN3 Y A n1 VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65
XN4 n1 B VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65
XN5 Y An n2 VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65
XN6 n2 Bn VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65
* pull-up: (A' + B')(A + B) = (pfet A || pfet B) in series with (pfet An || pfet Bn)
XP3 p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1
XP4 p1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1
XP5 Y An p1 VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1
XP6 Y Bn p1 VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1
.ends
