v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 -30 -20 {}
L 4 -60 20 -30 20 {}
L 4 35 0 60 0 {}
L 4 0 30 0 50 {}
L 4 -20 30 -20 50 {}
L 4 -20 -50 -20 -30 {}
L 4 0 -50 0 -30 {}
L 4 -30 -30 -30 30 {}
L 4 -30 -30 5 -30 {}
L 4 -30 30 5 30 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=A dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=B dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=X dir=out}
B 5 -2.5 47.5 2.5 52.5 {name=VGND dir=inout}
B 5 -22.5 47.5 -17.5 52.5 {name=VNB dir=inout}
B 5 -22.5 -52.5 -17.5 -47.5 {name=VPB dir=inout}
B 5 -2.5 -52.5 2.5 -47.5 {name=VPWR dir=inout}
A 4 5 0 30 270 180 {}
T {A} -55 -32.5 0 0 0.15 0.15 {}
T {B} -55 7.5 0 0 0.15 0.15 {}
T {X} 55 -12.5 0 1 0.15 0.15 {}
T {VNB} -22.5 37.5 0 1 0.12 0.12 {}
T {VGND} 2.5 37.5 0 0 0.12 0.12 {}
T {VPB} -22.5 -47.5 0 1 0.12 0.12 {}
T {VPWR} 2.5 -47.5 0 0 0.12 0.12 {}
T {@symname} -40 -80 0 0 0.15 0.15 {}
T {@name} -40 60 0 0 0.15 0.15 {}
