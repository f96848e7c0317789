v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -30 -30 30 -30 {}
L 4 30 -30 30 30 {}
L 4 30 30 -30 30 {}
L 4 -30 30 -30 -30 {}
L 4 30 -20 40 -20 {}
L 4 30 20 40 20 {}
L 4 10 30 10 40 {}
L 4 -10 30 -10 40 {}
L 4 -10 -40 -10 -30 {}
L 4 10 -40 10 -30 {}
B 5 37.5 -22.5 42.5 -17.5 {name=HI dir=out}
B 5 37.5 17.5 42.5 22.5 {name=LO dir=out}
B 5 7.5 37.5 12.5 42.5 {name=VGND dir=inout}
B 5 -12.5 37.5 -7.5 42.5 {name=VNB dir=inout}
B 5 -12.5 -42.5 -7.5 -37.5 {name=VPB dir=inout}
B 5 7.5 -42.5 12.5 -37.5 {name=VPWR dir=inout}
T {HI} 25 -27.5 0 1 0.15 0.15 {}
T {LO} 25 12.5 0 1 0.15 0.15 {}
T {1} -5 -12.5 0 0 0.2 0.2 {}
T {VNB} -12.5 27.5 0 1 0.12 0.12 {}
T {VGND} 12.5 27.5 0 0 0.12 0.12 {}
T {VPB} -12.5 -37.5 0 1 0.12 0.12 {}
T {VPWR} 12.5 -37.5 0 0 0.12 0.12 {}
T {@symname} -40 -70 0 0 0.15 0.15 {}
T {@name} -40 50 0 0 0.15 0.15 {}
