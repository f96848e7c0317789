v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -50 40 -50 {}
L 4 -40 50 40 50 {}
L 4 -40 -50 -40 50 {}
L 4 40 -50 40 50 {}
L 4 -60 -30 -40 -30 {}
L 4 -60 -10 -40 -10 {}
L 4 -60 10 -40 10 {}
L 4 40 -30 60 -30 {}
L 4 40 -10 60 -10 {}
L 4 0 70 0 50 {}
L 4 -20 70 -20 50 {}
L 4 -20 -70 -20 -50 {}
L 4 0 -70 0 -50 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=A dir=in}
B 5 -62.5 -12.5 -57.5 -7.5 {name=B dir=in}
B 5 -62.5 7.5 -57.5 12.5 {name=CIN dir=in}
B 5 57.5 -32.5 62.5 -27.5 {name=COUT dir=out}
B 5 57.5 -12.5 62.5 -7.5 {name=SUM dir=out}
B 5 -2.5 67.5 2.5 72.5 {name=VGND dir=inout}
B 5 -22.5 67.5 -17.5 72.5 {name=VNB dir=inout}
B 5 -22.5 -72.5 -17.5 -67.5 {name=VPB dir=inout}
B 5 -2.5 -72.5 2.5 -67.5 {name=VPWR dir=inout}
T {A} -35 -37.5 0 0 0.15 0.15 {}
T {B} -35 -17.5 0 0 0.15 0.15 {}
T {CIN} -35 2.5 0 0 0.15 0.15 {}
T {COUT} 35 -37.5 0 1 0.15 0.15 {}
T {SUM} 35 -17.5 0 1 0.15 0.15 {}
T {@symname} -40 -100 0 0 0.15 0.15 {}
T {@name} -40 80 0 0 0.15 0.15 {}
