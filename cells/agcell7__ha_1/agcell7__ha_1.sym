v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 -40 40 40 40 {}
L 4 -40 -40 -40 40 {}
L 4 40 -40 40 40 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 0 -40 0 {}
L 4 40 -20 60 -20 {}
L 4 40 0 60 0 {}
L 4 0 60 0 40 {}
L 4 -20 60 -20 40 {}
L 4 -20 -60 -20 -40 {}
L 4 0 -60 0 -40 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=A dir=in}
B 5 -62.5 -2.5 -57.5 2.5 {name=B dir=in}
B 5 57.5 -22.5 62.5 -17.5 {name=COUT dir=out}
B 5 57.5 -2.5 62.5 2.5 {name=SUM dir=out}
B 5 -2.5 57.5 2.5 62.5 {name=VGND dir=inout}
B 5 -22.5 57.5 -17.5 62.5 {name=VNB dir=inout}
B 5 -22.5 -62.5 -17.5 -57.5 {name=VPB dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=VPWR dir=inout}
T {A} -35 -27.5 0 0 0.15 0.15 {}
T {B} -35 -7.5 0 0 0.15 0.15 {}
T {COUT} 35 -27.5 0 1 0.15 0.15 {}
T {SUM} 35 -7.5 0 1 0.15 0.15 {}
T {@symname} -40 -90 0 0 0.15 0.15 {}
T {@name} -40 70 0 0 0.15 0.15 {}
