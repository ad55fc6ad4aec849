* DELIBERATE TEST BUG: the function declares two outputs, the schematic draws one: the netlist check must refuse it
v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 -600 0 0 {name=p1 lab=A}
C {devices/ipin.sym} 0 -570 0 0 {name=p2 lab=B}
C {devices/opin.sym} 200 -540 0 0 {name=p3 lab=COUT}
C {devices/iopin.sym} 400 -480 0 0 {name=p5 lab=VGND}
C {devices/iopin.sym} 400 -450 0 0 {name=p6 lab=VNB}
C {devices/iopin.sym} 400 -420 0 0 {name=p7 lab=VPB}
C {devices/iopin.sym} 400 -390 0 0 {name=p8 lab=VPWR}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=M1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l1 sig_type=std_logic lab=Cb}
C {devices/lab_pin.sym} 120 30 0 1 {name=l2 sig_type=std_logic lab=a_0_1}
C {devices/lab_pin.sym} 80 0 0 0 {name=l3 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 120 0 0 1 {name=l4 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=a_0_1}
C {devices/lab_pin.sym} 320 30 0 1 {name=l6 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 280 0 0 0 {name=l7 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 200 0 0 {name=M3
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 520 170 0 1 {name=l9 sig_type=std_logic lab=Cb}
C {devices/lab_pin.sym} 520 230 0 1 {name=l10 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 480 200 0 0 {name=l11 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 520 200 0 1 {name=l12 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 700 200 0 0 {name=M4
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 720 170 0 1 {name=l13 sig_type=std_logic lab=Cb}
C {devices/lab_pin.sym} 720 230 0 1 {name=l14 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 680 200 0 0 {name=l15 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 720 200 0 1 {name=l16 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 200 0 0 {name=M5
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 170 0 1 {name=l17 sig_type=std_logic lab=COUT}
C {devices/lab_pin.sym} 920 230 0 1 {name=l18 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 880 200 0 0 {name=l19 sig_type=std_logic lab=Cb}
C {devices/lab_pin.sym} 920 200 0 1 {name=l20 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=M6
L=0.15
W=0.65
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l21 sig_type=std_logic lab=COUT}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l22 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l23 sig_type=std_logic lab=Cb}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l24 sig_type=std_logic lab=VNB}
