v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {inverter with the output pin first} -200 -300 0 0 0.6 0.6 {}
N 20 -30 20 0 {lab=Y}
N 20 0 20 30 {lab=Y}
N -40 -60 -20 -60 {lab=A}
N -40 -60 -40 0 {lab=A}
N -40 0 -40 60 {lab=A}
N -40 60 -20 60 {lab=A}
N 20 -110 20 -90 {lab=VPWR}
N 20 -60 100 -60 {lab=VPB}
N 20 90 20 110 {lab=VGND}
N 20 60 100 60 {lab=VNB}
N -140 0 -40 0 {lab=A}
N 20 0 200 0 {lab=Y}
C {opin.sym} 200 0 0 0 {name=p2 lab=Y}
C {ipin.sym} -140 0 0 0 {name=p1 lab=A}
C {iopin.sym} -200 -220 0 0 {name=p3 lab=VGND}
C {iopin.sym} -200 -190 0 0 {name=p4 lab=VNB}
C {iopin.sym} -200 -160 0 0 {name=p5 lab=VPB}
C {iopin.sym} -200 -130 0 0 {name=p6 lab=VPWR}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MP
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
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MN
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
