v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {agcell7__buf_2    X = A    output inverter in two folds} -200 -300 0 0 0.6 0.6 {}
N 20 -30 20 0 {lab=nb}
N 20 0 20 30 {lab=nb}
N -40 -60 -20 -60 {lab=A}
N -40 -60 -40 0 {lab=A}
N -40 0 -40 60 {lab=A}
N -40 60 -20 60 {lab=A}
N 20 -110 20 -90 {lab=VPWR}
N 20 -60 100 -60 {lab=VPB}
N 20 90 20 110 {lab=VGND}
N 20 60 100 60 {lab=VNB}
N -140 0 -40 0 {lab=A}
N 20 0 200 0 {lab=nb}
N 260 -30 260 0 {lab=X}
N 260 0 260 30 {lab=X}
N 200 -60 220 -60 {lab=nb}
N 200 -60 200 0 {lab=nb}
N 200 0 200 60 {lab=nb}
N 200 60 220 60 {lab=nb}
N 260 -110 260 -90 {lab=VPWR}
N 260 -60 340 -60 {lab=VPB}
N 260 90 260 110 {lab=VGND}
N 260 60 340 60 {lab=VNB}
N 540 -110 540 -90 {lab=VPWR}
N 540 -60 620 -60 {lab=VPB}
N 540 90 540 110 {lab=VGND}
N 540 60 620 60 {lab=VNB}
N 460 -60 500 -60 {lab=nb}
N 460 60 500 60 {lab=nb}
N 540 -30 540 0 {lab=X}
N 540 0 540 30 {lab=X}
N 260 0 540 0 {lab=X}
N 540 0 680 0 {lab=X}
C {ipin.sym} -140 0 0 0 {name=p1 lab=A}
C {opin.sym} 680 0 0 0 {name=p2 lab=X}
C {iopin.sym} -200 -220 0 0 {name=p3 lab=VGND}
C {iopin.sym} -200 -190 0 0 {name=p4 lab=VNB}
C {iopin.sym} -200 -160 0 0 {name=p5 lab=VPB}
C {iopin.sym} -200 -130 0 0 {name=p6 lab=VPWR}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MPI
W=0.42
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
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MNI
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
C {lab_pin.sym} 20 -110 0 1 {name=l1 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 100 -60 0 1 {name=l2 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 20 110 0 1 {name=l3 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 100 60 0 1 {name=l4 sig_type=std_logic lab=VNB}
C {lab_wire.sym} 120 0 0 0 {name=l5 sig_type=std_logic lab=nb}
C {sky130_fd_pr/pfet_01v8.sym} 240 -60 0 0 {name=MP1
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
C {sky130_fd_pr/nfet_01v8.sym} 240 60 0 0 {name=MN1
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
C {lab_pin.sym} 260 -110 0 1 {name=l6 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 340 -60 0 1 {name=l7 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 260 110 0 1 {name=l8 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 340 60 0 1 {name=l9 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 520 -60 0 0 {name=MP2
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
C {lab_pin.sym} 540 -110 0 1 {name=l10 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 620 -60 0 1 {name=l11 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 520 60 0 0 {name=MN2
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
C {lab_pin.sym} 540 110 0 1 {name=l12 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 620 60 0 1 {name=l13 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 460 -60 0 0 {name=l14 sig_type=std_logic lab=nb}
C {lab_pin.sym} 460 60 0 0 {name=l15 sig_type=std_logic lab=nb}
