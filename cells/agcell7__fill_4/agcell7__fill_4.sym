v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 10 30 10 50 {}
L 4 -10 30 -10 50 {}
L 4 -10 -50 -10 -30 {}
L 4 10 -50 10 -30 {}
L 4 -30 -30 30 -30 {}
L 4 30 -30 30 30 {}
L 4 -30 30 30 30 {}
L 4 -30 -30 -30 30 {}
B 5 7.5 47.5 12.5 52.5 {name=VGND dir=inout}
B 5 -12.5 47.5 -7.5 52.5 {name=VNB dir=inout}
B 5 -12.5 -52.5 -7.5 -47.5 {name=VPB dir=inout}
B 5 7.5 -52.5 12.5 -47.5 {name=VPWR dir=inout}
T {VNB} -12.5 37.5 0 1 0.12 0.12 {}
T {VGND} 12.5 37.5 0 0 0.12 0.12 {}
T {VPB} -12.5 -47.5 0 1 0.12 0.12 {}
T {VPWR} 12.5 -47.5 0 0 0.12 0.12 {}
T {@symname} -40 -80 0 0 0.15 0.15 {}
T {@name} -40 60 0 0 0.15 0.15 {}
