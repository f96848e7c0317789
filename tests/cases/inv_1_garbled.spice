* inv_1 with a device line cut short
.subckt agcell7__inv_1 A Y VGND VNB VPB VPWR
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.2408 pd=2.28 as=0.2408 ps=2.28 w=0.86 l=0.15
X1 Y A VGND
Cw0 A VGND 4.82e-17
Cw1 A VNB 1.3289e-16
Cw2 A VPB 5.354e-17
Cw3 A VPWR 4.173e-17
Cw4 A Y 4.474e-17
Cw5 VGND VNB 2.2262e-16
Cw6 VGND VPB 1.054e-17
Cw7 VGND VPWR 3.714e-17
Cw8 VGND Y 7.231e-17
Cw9 VNB VPB 3.2314e-16
Cw10 VNB VPWR 1.9256e-16
Cw11 VNB Y 9.227e-17
Cw12 VPB VPWR 5.92e-17
Cw13 VPB Y 2.303e-17
Cw14 VPWR Y 8.769e-17
.ends agcell7__inv_1
