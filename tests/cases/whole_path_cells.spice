* Stand-in cells for the whole-path bench tests, with the library's ports
.subckt agcell7__inv_1 A Y VGND VNB VPB VPWR
m0 Y A VPWR VPB pch w=0.84u l=0.15u
m1 Y A VGND VNB nch w=0.42u l=0.15u
c0 A VGND 1f
c1 Y VGND 0.5f
.ends agcell7__inv_1

.subckt agcell7__and2_1 A B X VGND VNB VPB VPWR
m0 nand A VPWR VPB pch w=0.42u l=0.15u
m1 nand B VPWR VPB pch w=0.42u l=0.15u
m2 nand A stack VNB nch w=0.42u l=0.15u
m3 stack B VGND VNB nch w=0.42u l=0.15u
m4 X nand VPWR VPB pch w=0.84u l=0.15u
m5 X nand VGND VNB nch w=0.42u l=0.15u
c0 A VGND 1f
c1 B VGND 1f
c2 nand VGND 0.5f
c3 X VGND 0.5f
.ends agcell7__and2_1

.subckt agcell7__buf_2 A X VGND VNB VPB VPWR
m0 mid A VPWR VPB pch w=0.42u l=0.15u
m1 mid A VGND VNB nch w=0.42u l=0.15u
m2 X mid VPWR VPB pch w=1.68u l=0.15u
m3 X mid VGND VNB nch w=0.84u l=0.15u
c0 A VGND 1.5f
c1 mid VGND 0.5f
c2 X VGND 1f
.ends agcell7__buf_2
