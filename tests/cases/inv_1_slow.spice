* inv_1 whose output reaches Y through 20 kohm into 5 fF, slower to settle than the characteriser's first window
.subckt agcell7__inv_1 A Y VGND VNB VPB VPWR
X0 inner A VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.2408 pd=2.28 as=0.2408 ps=2.28 w=0.86 l=0.15
X1 inner A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1204 pd=1.42 as=0.1204 ps=1.42 w=0.43 l=0.15
R0 inner Y 20k
C0 Y VGND 5f
.ends agcell7__inv_1
