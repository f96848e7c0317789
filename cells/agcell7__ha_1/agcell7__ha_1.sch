v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {agcell7__ha_1    SUM = A ^ B, COUT = A & B    nand2, oai21, two inverters} -200 -460 0 0 0.6 0.6 {}
T {nand = !(A & B)} 0 -200 0 0 0.4 0.4 {}
T {xnor = !((A | B) & nand)} 600 -200 0 0 0.4 0.4 {}
T {output inverters} 1200 -200 0 0 0.4 0.4 {}
C {ipin.sym} -200 -380 0 0 {name=p1 lab=A}
C {ipin.sym} -200 -350 0 0 {name=p2 lab=B}
C {opin.sym} -100 -380 0 0 {name=p3 lab=COUT}
C {opin.sym} -100 -350 0 0 {name=p4 lab=SUM}
C {iopin.sym} 0 -380 0 0 {name=p5 lab=VGND}
C {iopin.sym} 0 -350 0 0 {name=p6 lab=VNB}
C {iopin.sym} 0 -320 0 0 {name=p7 lab=VPB}
C {iopin.sym} 0 -290 0 0 {name=p8 lab=VPWR}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MNN1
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
C {lab_pin.sym} 20 130 0 1 {name=l1 sig_type=std_logic lab=nand}
C {lab_pin.sym} -20 160 0 0 {name=l2 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 190 0 1 {name=l3 sig_type=std_logic lab=nand_series}
C {lab_pin.sym} 20 160 0 1 {name=l4 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MNN2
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
C {lab_pin.sym} 20 290 0 1 {name=l5 sig_type=std_logic lab=nand_series}
C {lab_pin.sym} -20 320 0 0 {name=l6 sig_type=std_logic lab=B}
C {lab_pin.sym} 20 350 0 1 {name=l7 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 20 320 0 1 {name=l8 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 0 -160 0 0 {name=MPN1
W=0.63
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
C {lab_pin.sym} 20 -190 0 1 {name=l9 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} -20 -160 0 0 {name=l10 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 -130 0 1 {name=l11 sig_type=std_logic lab=nand}
C {lab_pin.sym} 20 -160 0 1 {name=l12 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 200 -160 0 0 {name=MPN2
W=0.63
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
C {lab_pin.sym} 220 -190 0 1 {name=l13 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 180 -160 0 0 {name=l14 sig_type=std_logic lab=B}
C {lab_pin.sym} 220 -130 0 1 {name=l15 sig_type=std_logic lab=nand}
C {lab_pin.sym} 220 -160 0 1 {name=l16 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 600 160 0 0 {name=MNX1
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
C {lab_pin.sym} 620 130 0 1 {name=l17 sig_type=std_logic lab=xnor_shared}
C {lab_pin.sym} 580 160 0 0 {name=l18 sig_type=std_logic lab=nand}
C {lab_pin.sym} 620 190 0 1 {name=l19 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 620 160 0 1 {name=l20 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 600 320 0 0 {name=MNX2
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
C {lab_pin.sym} 620 290 0 1 {name=l21 sig_type=std_logic lab=xnor}
C {lab_pin.sym} 580 320 0 0 {name=l22 sig_type=std_logic lab=A}
C {lab_pin.sym} 620 350 0 1 {name=l23 sig_type=std_logic lab=xnor_shared}
C {lab_pin.sym} 620 320 0 1 {name=l24 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 800 320 0 0 {name=MNX3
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
C {lab_pin.sym} 820 290 0 1 {name=l25 sig_type=std_logic lab=xnor}
C {lab_pin.sym} 780 320 0 0 {name=l26 sig_type=std_logic lab=B}
C {lab_pin.sym} 820 350 0 1 {name=l27 sig_type=std_logic lab=xnor_shared}
C {lab_pin.sym} 820 320 0 1 {name=l28 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 600 -160 0 0 {name=MPX1
W=0.63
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
C {lab_pin.sym} 620 -190 0 1 {name=l29 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 580 -160 0 0 {name=l30 sig_type=std_logic lab=nand}
C {lab_pin.sym} 620 -130 0 1 {name=l31 sig_type=std_logic lab=xnor}
C {lab_pin.sym} 620 -160 0 1 {name=l32 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 800 -160 0 0 {name=MPX2
W=0.63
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
C {lab_pin.sym} 820 -190 0 1 {name=l33 sig_type=std_logic lab=xnor_series}
C {lab_pin.sym} 780 -160 0 0 {name=l34 sig_type=std_logic lab=A}
C {lab_pin.sym} 820 -130 0 1 {name=l35 sig_type=std_logic lab=xnor}
C {lab_pin.sym} 820 -160 0 1 {name=l36 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 800 -320 0 0 {name=MPX3
W=0.63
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
C {lab_pin.sym} 820 -350 0 1 {name=l37 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 780 -320 0 0 {name=l38 sig_type=std_logic lab=B}
C {lab_pin.sym} 820 -290 0 1 {name=l39 sig_type=std_logic lab=xnor_series}
C {lab_pin.sym} 820 -320 0 1 {name=l40 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1200 160 0 0 {name=MNO1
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
C {lab_pin.sym} 1220 130 0 1 {name=l41 sig_type=std_logic lab=COUT}
C {lab_pin.sym} 1180 160 0 0 {name=l42 sig_type=std_logic lab=nand}
C {lab_pin.sym} 1220 190 0 1 {name=l43 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 1220 160 0 1 {name=l44 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -160 0 0 {name=MPO1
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
C {lab_pin.sym} 1220 -190 0 1 {name=l45 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 1180 -160 0 0 {name=l46 sig_type=std_logic lab=nand}
C {lab_pin.sym} 1220 -130 0 1 {name=l47 sig_type=std_logic lab=COUT}
C {lab_pin.sym} 1220 -160 0 1 {name=l48 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1400 160 0 0 {name=MNO2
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
C {lab_pin.sym} 1420 130 0 1 {name=l49 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 1380 160 0 0 {name=l50 sig_type=std_logic lab=xnor}
C {lab_pin.sym} 1420 190 0 1 {name=l51 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 1420 160 0 1 {name=l52 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -160 0 0 {name=MPO2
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
C {lab_pin.sym} 1420 -190 0 1 {name=l53 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 1380 -160 0 0 {name=l54 sig_type=std_logic lab=xnor}
C {lab_pin.sym} 1420 -130 0 1 {name=l55 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 1420 -160 0 1 {name=l56 sig_type=std_logic lab=VPB}
