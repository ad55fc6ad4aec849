.subckt ils_hd__buf_1 A X VGND VNB VPB VPWR
*.PININFO A:I X:O VGND:B VNB:B VPB:B VPWR:B
XM1 Ab A VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.79 nf=1 m=1
XM2 Ab A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.52 nf=1 m=1
XM3 X Ab VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.79 nf=1 m=1
XM4 X Ab VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.52 nf=1 m=1
.ends
