* DELIBERATE TEST BUG: a tie cell whose output HI is wired to the rail VPWR: the netlist check must refuse it
v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/opin.sym} 200 -600 0 0 {name=p1 lab=HI}
C {devices/iopin.sym} 400 -570 0 0 {name=p2 lab=VGND}
C {devices/iopin.sym} 400 -540 0 0 {name=p3 lab=VNB}
C {devices/iopin.sym} 400 -510 0 0 {name=p4 lab=VPB}
C {devices/iopin.sym} 400 -480 0 0 {name=p5 lab=VPWR}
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
C {devices/lab_pin.sym} 120 -30 0 1 {name=l1 sig_type=std_logic lab=N}
C {devices/lab_pin.sym} 120 30 0 1 {name=l2 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 80 0 0 0 {name=l3 sig_type=std_logic lab=N}
C {devices/lab_pin.sym} 120 0 0 1 {name=l4 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 200 0 0 {name=M2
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
C {devices/lab_pin.sym} 320 170 0 1 {name=l5 sig_type=std_logic lab=HI}
C {devices/lab_pin.sym} 320 230 0 1 {name=l9 sig_type=std_logic lab=HI}
C {devices/lab_pin.sym} 320 230 0 1 {name=l6 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 280 200 0 0 {name=l7 sig_type=std_logic lab=N}
C {devices/lab_pin.sym} 320 200 0 1 {name=l8 sig_type=std_logic lab=VPB}
