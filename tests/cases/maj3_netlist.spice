.subckt ils_hd__maj3_1 A B C X VGND VNB VPB VPWR
*.PININFO A:I B:I C:I X:O VGND:B VNB:B VPB:B VPWR:B
XM1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XM2 Xb B n1 VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XM3 n2 B VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XM4 Xb C n2 VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XM5 n3 A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XM6 Xb C n3 VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XM7 p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 m=1
XM8 Xb B p1 VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 m=1
XM9 p2 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 m=1
XM10 Xb C p2 VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 m=1
XM11 p3 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 m=1
XM12 Xb C p3 VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 m=1
XM13 X Xb VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 nf=1 m=1
XM14 X Xb VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
.ends
