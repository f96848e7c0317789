v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {agcell7__fa_28t_1    SUM, COUT of A, B, CIN    28-transistor mirror adder} -200 -460 0 0 0.6 0.6 {}
T {carry stage, cout_bar = !COUT} 0 -200 0 0 0.4 0.4 {}
T {sum stage, sum_bar = !SUM} 800 -200 0 0 0.4 0.4 {}
T {output inverters} 1800 -200 0 0 0.4 0.4 {}
C {ipin.sym} -200 -380 0 0 {name=p1 lab=A}
C {ipin.sym} -200 -350 0 0 {name=p2 lab=B}
C {ipin.sym} -200 -320 0 0 {name=p3 lab=CIN}
C {opin.sym} -100 -380 0 0 {name=p4 lab=COUT}
C {opin.sym} -100 -350 0 0 {name=p5 lab=SUM}
C {iopin.sym} 0 -380 0 0 {name=p6 lab=VGND}
C {iopin.sym} 0 -350 0 0 {name=p7 lab=VNB}
C {iopin.sym} 0 -320 0 0 {name=p8 lab=VPB}
C {iopin.sym} 0 -290 0 0 {name=p9 lab=VPWR}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MNC1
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
C {lab_pin.sym} 20 130 0 1 {name=l1 sig_type=std_logic lab=cout_bar}
C {lab_pin.sym} -20 160 0 0 {name=l2 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 190 0 1 {name=l3 sig_type=std_logic lab=carry_series_n}
C {lab_pin.sym} 20 160 0 1 {name=l4 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MNC2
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
C {lab_pin.sym} 20 290 0 1 {name=l5 sig_type=std_logic lab=carry_series_n}
C {lab_pin.sym} -20 320 0 0 {name=l6 sig_type=std_logic lab=B}
C {lab_pin.sym} 20 350 0 1 {name=l7 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 20 320 0 1 {name=l8 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 200 160 0 0 {name=MNC3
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
C {lab_pin.sym} 220 130 0 1 {name=l9 sig_type=std_logic lab=cout_bar}
C {lab_pin.sym} 180 160 0 0 {name=l10 sig_type=std_logic lab=CIN}
C {lab_pin.sym} 220 190 0 1 {name=l11 sig_type=std_logic lab=carry_shared_n}
C {lab_pin.sym} 220 160 0 1 {name=l12 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 200 320 0 0 {name=MNC4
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
C {lab_pin.sym} 220 290 0 1 {name=l13 sig_type=std_logic lab=carry_shared_n}
C {lab_pin.sym} 180 320 0 0 {name=l14 sig_type=std_logic lab=A}
C {lab_pin.sym} 220 350 0 1 {name=l15 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 220 320 0 1 {name=l16 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 400 320 0 0 {name=MNC5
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
C {lab_pin.sym} 420 290 0 1 {name=l17 sig_type=std_logic lab=carry_shared_n}
C {lab_pin.sym} 380 320 0 0 {name=l18 sig_type=std_logic lab=B}
C {lab_pin.sym} 420 350 0 1 {name=l19 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 420 320 0 1 {name=l20 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 0 -160 0 0 {name=MPC1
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
C {lab_pin.sym} 20 -190 0 1 {name=l21 sig_type=std_logic lab=carry_series_p}
C {lab_pin.sym} -20 -160 0 0 {name=l22 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 -130 0 1 {name=l23 sig_type=std_logic lab=cout_bar}
C {lab_pin.sym} 20 -160 0 1 {name=l24 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 0 -320 0 0 {name=MPC2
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
C {lab_pin.sym} 20 -350 0 1 {name=l25 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} -20 -320 0 0 {name=l26 sig_type=std_logic lab=B}
C {lab_pin.sym} 20 -290 0 1 {name=l27 sig_type=std_logic lab=carry_series_p}
C {lab_pin.sym} 20 -320 0 1 {name=l28 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 200 -160 0 0 {name=MPC3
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
C {lab_pin.sym} 220 -190 0 1 {name=l29 sig_type=std_logic lab=carry_shared_p}
C {lab_pin.sym} 180 -160 0 0 {name=l30 sig_type=std_logic lab=CIN}
C {lab_pin.sym} 220 -130 0 1 {name=l31 sig_type=std_logic lab=cout_bar}
C {lab_pin.sym} 220 -160 0 1 {name=l32 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 200 -320 0 0 {name=MPC4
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
C {lab_pin.sym} 220 -350 0 1 {name=l33 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 180 -320 0 0 {name=l34 sig_type=std_logic lab=A}
C {lab_pin.sym} 220 -290 0 1 {name=l35 sig_type=std_logic lab=carry_shared_p}
C {lab_pin.sym} 220 -320 0 1 {name=l36 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 400 -320 0 0 {name=MPC5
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
C {lab_pin.sym} 420 -350 0 1 {name=l37 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 380 -320 0 0 {name=l38 sig_type=std_logic lab=B}
C {lab_pin.sym} 420 -290 0 1 {name=l39 sig_type=std_logic lab=carry_shared_p}
C {lab_pin.sym} 420 -320 0 1 {name=l40 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 800 160 0 0 {name=MNS1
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
C {lab_pin.sym} 820 130 0 1 {name=l41 sig_type=std_logic lab=sum_bar}
C {lab_pin.sym} 780 160 0 0 {name=l42 sig_type=std_logic lab=cout_bar}
C {lab_pin.sym} 820 190 0 1 {name=l43 sig_type=std_logic lab=sum_shared_n}
C {lab_pin.sym} 820 160 0 1 {name=l44 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 800 320 0 0 {name=MNS2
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
C {lab_pin.sym} 820 290 0 1 {name=l45 sig_type=std_logic lab=sum_shared_n}
C {lab_pin.sym} 780 320 0 0 {name=l46 sig_type=std_logic lab=A}
C {lab_pin.sym} 820 350 0 1 {name=l47 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 820 320 0 1 {name=l48 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1000 320 0 0 {name=MNS3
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
C {lab_pin.sym} 1020 290 0 1 {name=l49 sig_type=std_logic lab=sum_shared_n}
C {lab_pin.sym} 980 320 0 0 {name=l50 sig_type=std_logic lab=B}
C {lab_pin.sym} 1020 350 0 1 {name=l51 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 1020 320 0 1 {name=l52 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1200 320 0 0 {name=MNS4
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
C {lab_pin.sym} 1220 290 0 1 {name=l53 sig_type=std_logic lab=sum_shared_n}
C {lab_pin.sym} 1180 320 0 0 {name=l54 sig_type=std_logic lab=CIN}
C {lab_pin.sym} 1220 350 0 1 {name=l55 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 1220 320 0 1 {name=l56 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1400 160 0 0 {name=MNS5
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
C {lab_pin.sym} 1420 130 0 1 {name=l57 sig_type=std_logic lab=sum_bar}
C {lab_pin.sym} 1380 160 0 0 {name=l58 sig_type=std_logic lab=CIN}
C {lab_pin.sym} 1420 190 0 1 {name=l59 sig_type=std_logic lab=sum_series1_n}
C {lab_pin.sym} 1420 160 0 1 {name=l60 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1400 320 0 0 {name=MNS6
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
C {lab_pin.sym} 1420 290 0 1 {name=l61 sig_type=std_logic lab=sum_series1_n}
C {lab_pin.sym} 1380 320 0 0 {name=l62 sig_type=std_logic lab=B}
C {lab_pin.sym} 1420 350 0 1 {name=l63 sig_type=std_logic lab=sum_series2_n}
C {lab_pin.sym} 1420 320 0 1 {name=l64 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1400 480 0 0 {name=MNS7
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
C {lab_pin.sym} 1420 450 0 1 {name=l65 sig_type=std_logic lab=sum_series2_n}
C {lab_pin.sym} 1380 480 0 0 {name=l66 sig_type=std_logic lab=A}
C {lab_pin.sym} 1420 510 0 1 {name=l67 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 1420 480 0 1 {name=l68 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 800 -160 0 0 {name=MPS1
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
C {lab_pin.sym} 820 -190 0 1 {name=l69 sig_type=std_logic lab=sum_shared_p}
C {lab_pin.sym} 780 -160 0 0 {name=l70 sig_type=std_logic lab=cout_bar}
C {lab_pin.sym} 820 -130 0 1 {name=l71 sig_type=std_logic lab=sum_bar}
C {lab_pin.sym} 820 -160 0 1 {name=l72 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 800 -320 0 0 {name=MPS2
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
C {lab_pin.sym} 820 -350 0 1 {name=l73 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 780 -320 0 0 {name=l74 sig_type=std_logic lab=A}
C {lab_pin.sym} 820 -290 0 1 {name=l75 sig_type=std_logic lab=sum_shared_p}
C {lab_pin.sym} 820 -320 0 1 {name=l76 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -320 0 0 {name=MPS3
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
C {lab_pin.sym} 1020 -350 0 1 {name=l77 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 980 -320 0 0 {name=l78 sig_type=std_logic lab=B}
C {lab_pin.sym} 1020 -290 0 1 {name=l79 sig_type=std_logic lab=sum_shared_p}
C {lab_pin.sym} 1020 -320 0 1 {name=l80 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -320 0 0 {name=MPS4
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
C {lab_pin.sym} 1220 -350 0 1 {name=l81 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 1180 -320 0 0 {name=l82 sig_type=std_logic lab=CIN}
C {lab_pin.sym} 1220 -290 0 1 {name=l83 sig_type=std_logic lab=sum_shared_p}
C {lab_pin.sym} 1220 -320 0 1 {name=l84 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -160 0 0 {name=MPS5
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
C {lab_pin.sym} 1420 -190 0 1 {name=l85 sig_type=std_logic lab=sum_series1_p}
C {lab_pin.sym} 1380 -160 0 0 {name=l86 sig_type=std_logic lab=CIN}
C {lab_pin.sym} 1420 -130 0 1 {name=l87 sig_type=std_logic lab=sum_bar}
C {lab_pin.sym} 1420 -160 0 1 {name=l88 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -320 0 0 {name=MPS6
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
C {lab_pin.sym} 1420 -350 0 1 {name=l89 sig_type=std_logic lab=sum_series2_p}
C {lab_pin.sym} 1380 -320 0 0 {name=l90 sig_type=std_logic lab=B}
C {lab_pin.sym} 1420 -290 0 1 {name=l91 sig_type=std_logic lab=sum_series1_p}
C {lab_pin.sym} 1420 -320 0 1 {name=l92 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -480 0 0 {name=MPS7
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
C {lab_pin.sym} 1420 -510 0 1 {name=l93 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 1380 -480 0 0 {name=l94 sig_type=std_logic lab=A}
C {lab_pin.sym} 1420 -450 0 1 {name=l95 sig_type=std_logic lab=sum_series2_p}
C {lab_pin.sym} 1420 -480 0 1 {name=l96 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1800 160 0 0 {name=MNO1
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
C {lab_pin.sym} 1820 130 0 1 {name=l97 sig_type=std_logic lab=COUT}
C {lab_pin.sym} 1780 160 0 0 {name=l98 sig_type=std_logic lab=cout_bar}
C {lab_pin.sym} 1820 190 0 1 {name=l99 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 1820 160 0 1 {name=l100 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -160 0 0 {name=MPO1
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
C {lab_pin.sym} 1820 -190 0 1 {name=l101 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 1780 -160 0 0 {name=l102 sig_type=std_logic lab=cout_bar}
C {lab_pin.sym} 1820 -130 0 1 {name=l103 sig_type=std_logic lab=COUT}
C {lab_pin.sym} 1820 -160 0 1 {name=l104 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 2000 160 0 0 {name=MNO2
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
C {lab_pin.sym} 2020 130 0 1 {name=l105 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 1980 160 0 0 {name=l106 sig_type=std_logic lab=sum_bar}
C {lab_pin.sym} 2020 190 0 1 {name=l107 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 2020 160 0 1 {name=l108 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -160 0 0 {name=MPO2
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
C {lab_pin.sym} 2020 -190 0 1 {name=l109 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 1980 -160 0 0 {name=l110 sig_type=std_logic lab=sum_bar}
C {lab_pin.sym} 2020 -130 0 1 {name=l111 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 2020 -160 0 1 {name=l112 sig_type=std_logic lab=VPB}
