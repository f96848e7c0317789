v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {agcell7__tie_1    HI = 1, LO = 0} -200 -400 0 0 0.6 0.6 {}
N 20 -170 20 -150 {lab=HI}
C {lab_pin.sym} 20 -150 0 1 {name=l_MPH_1 sig_type=std_logic lab=HI}
N 20 -230 20 -250 {lab=VPWR}
C {lab_pin.sym} 20 -250 0 1 {name=l_MPH_2 sig_type=std_logic lab=VPWR}
N -20 -200 -60 -200 {lab=hi_gate}
C {lab_pin.sym} -60 -200 0 0 {name=l_MPH_3 sig_type=std_logic lab=hi_gate}
N 20 -200 80 -200 {lab=VPB}
C {lab_pin.sym} 80 -200 0 1 {name=l_MPH_4 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MPH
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
N 20 170 20 150 {lab=hi_gate}
C {lab_pin.sym} 20 150 0 1 {name=l_MNK_1 sig_type=std_logic lab=hi_gate}
N 20 230 20 250 {lab=VGND}
C {lab_pin.sym} 20 250 0 1 {name=l_MNK_2 sig_type=std_logic lab=VGND}
N -20 200 -60 200 {lab=hi_gate}
C {lab_pin.sym} -60 200 0 0 {name=l_MNK_3 sig_type=std_logic lab=hi_gate}
N 20 200 80 200 {lab=VNB}
C {lab_pin.sym} 80 200 0 1 {name=l_MNK_4 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNK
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
N 420 -170 420 -150 {lab=lo_gate}
C {lab_pin.sym} 420 -150 0 1 {name=l_MPK_1 sig_type=std_logic lab=lo_gate}
N 420 -230 420 -250 {lab=VPWR}
C {lab_pin.sym} 420 -250 0 1 {name=l_MPK_2 sig_type=std_logic lab=VPWR}
N 380 -200 340 -200 {lab=lo_gate}
C {lab_pin.sym} 340 -200 0 0 {name=l_MPK_3 sig_type=std_logic lab=lo_gate}
N 420 -200 480 -200 {lab=VPB}
C {lab_pin.sym} 480 -200 0 1 {name=l_MPK_4 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MPK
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
N 420 170 420 150 {lab=LO}
C {lab_pin.sym} 420 150 0 1 {name=l_MNL_1 sig_type=std_logic lab=LO}
N 420 230 420 250 {lab=VGND}
C {lab_pin.sym} 420 250 0 1 {name=l_MNL_2 sig_type=std_logic lab=VGND}
N 380 200 340 200 {lab=lo_gate}
C {lab_pin.sym} 340 200 0 0 {name=l_MNL_3 sig_type=std_logic lab=lo_gate}
N 420 200 480 200 {lab=VNB}
C {lab_pin.sym} 480 200 0 1 {name=l_MNL_4 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MNL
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
C {opin.sym} 700 -300 0 0 {name=p1 lab=HI}
C {opin.sym} 700 -260 0 0 {name=p2 lab=LO}
C {iopin.sym} -200 -320 0 0 {name=p3 lab=VGND}
C {iopin.sym} -200 -290 0 0 {name=p4 lab=VNB}
C {iopin.sym} -200 -260 0 0 {name=p5 lab=VPB}
C {iopin.sym} -200 -230 0 0 {name=p6 lab=VPWR}
