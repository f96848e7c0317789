v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {agcell7__and2_1    X = A & B    nand2, then inverter} -200 -340 0 0 0.6 0.6 {}
N 20 -150 20 -130 {lab=VPWR}
N 20 -100 100 -100 {lab=VPB}
N 300 -150 300 -130 {lab=VPWR}
N 300 -100 380 -100 {lab=VPB}
N 20 20 100 20 {lab=VNB}
N 20 150 20 170 {lab=VGND}
N 20 120 100 120 {lab=VNB}
N -40 -100 -20 -100 {lab=A}
N -40 -100 -40 -40 {lab=A}
N -40 -40 -40 20 {lab=A}
N -40 20 -20 20 {lab=A}
N -140 -40 -40 -40 {lab=A}
N 220 -100 260 -100 {lab=B}
N -140 120 -20 120 {lab=B}
N 20 -70 20 -40 {lab=nand}
N 20 -40 20 -10 {lab=nand}
N 300 -70 300 -40 {lab=nand}
N 20 -40 300 -40 {lab=nand}
N 300 -40 480 -40 {lab=nand}
N 20 50 20 90 {lab=mid}
N 540 -70 540 -40 {lab=X}
N 540 -40 540 -10 {lab=X}
N 480 -100 500 -100 {lab=nand}
N 480 -100 480 -40 {lab=nand}
N 480 -40 480 20 {lab=nand}
N 480 20 500 20 {lab=nand}
N 540 -150 540 -130 {lab=VPWR}
N 540 -100 620 -100 {lab=VPB}
N 540 50 540 70 {lab=VGND}
N 540 20 620 20 {lab=VNB}
N 540 -40 660 -40 {lab=X}
C {ipin.sym} -140 -40 0 0 {name=p1 lab=A}
C {ipin.sym} -140 120 0 0 {name=p2 lab=B}
C {opin.sym} 660 -40 0 0 {name=p3 lab=X}
C {iopin.sym} -200 -260 0 0 {name=p4 lab=VGND}
C {iopin.sym} -200 -230 0 0 {name=p5 lab=VNB}
C {iopin.sym} -200 -200 0 0 {name=p6 lab=VPB}
C {iopin.sym} -200 -170 0 0 {name=p7 lab=VPWR}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MPA
W=0.43
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -150 0 1 {name=l1 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 100 -100 0 1 {name=l2 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 280 -100 0 0 {name=MPB
W=0.43
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 300 -150 0 1 {name=l3 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 380 -100 0 1 {name=l4 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 0 20 0 0 {name=MNA
W=0.43
L=0.15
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
C {lab_pin.sym} 100 20 0 1 {name=l5 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MNB
W=0.43
L=0.15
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
C {lab_pin.sym} 20 170 0 1 {name=l6 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 100 120 0 1 {name=l7 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 220 -100 0 0 {name=l8 sig_type=std_logic lab=B}
C {lab_wire.sym} 400 -40 0 0 {name=l9 sig_type=std_logic lab=nand}
C {lab_wire.sym} 20 70 0 0 {name=l10 sig_type=std_logic lab=mid}
C {sky130_fd_pr/pfet_01v8.sym} 520 -100 0 0 {name=MP
W=0.86
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 520 20 0 0 {name=MN
W=0.43
L=0.15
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
C {lab_pin.sym} 540 -150 0 1 {name=l11 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 620 -100 0 1 {name=l12 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 540 70 0 1 {name=l13 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 620 20 0 1 {name=l14 sig_type=std_logic lab=VNB}
