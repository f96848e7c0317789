v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {agcell7__fill_1    filler, no devices} -200 -300 0 0 0.6 0.6 {}
C {iopin.sym} -200 -220 0 0 {name=p1 lab=VGND}
C {iopin.sym} -200 -190 0 0 {name=p2 lab=VNB}
C {iopin.sym} -200 -160 0 0 {name=p3 lab=VPB}
C {iopin.sym} -200 -130 0 0 {name=p4 lab=VPWR}
