* kit fa_1, A rising with B and CIN low, and four inv_1 inputs on an ideal ramp
.include header.spice
.include cells.spice
vgnd vgnd 0 0
vdut vdut 0 1.8
vdrive vdrive 0 1.8
vload vload 0 1.8

* A from an inv_2 whose input falls from 0.2 ns; B and CIN held low by theirs
vsource_a source_a 0 pwl(0 1.8 0.2n 1.8 0.42n 0)
xdrive_a source_a vgnd vgnd vdrive vdrive drive_a sky130_fd_sc_hd__inv_2
vin_a drive_a a 0
xdrive_b vdrive vgnd vgnd vdrive vdrive b sky130_fd_sc_hd__inv_2
xdrive_cin vdrive vgnd vgnd vdrive vdrive cin sky130_fd_sc_hd__inv_2

xdut a b cin vgnd vgnd vdut vdut cout sum sky130_fd_sc_hd__fa_1

vout_sum sum load_sum 0
xsum1 load_sum vgnd vgnd vload vload sum1 sky130_fd_sc_hd__inv_1
xsum2 load_sum vgnd vgnd vload vload sum2 sky130_fd_sc_hd__inv_1
xsum3 load_sum vgnd vgnd vload vload sum3 sky130_fd_sc_hd__inv_1
xsum4 load_sum vgnd vgnd vload vload sum4 sky130_fd_sc_hd__inv_1
xcout1 cout vgnd vgnd vload vload cout1 sky130_fd_sc_hd__inv_1
xcout2 cout vgnd vgnd vload vload cout2 sky130_fd_sc_hd__inv_1
xcout3 cout vgnd vgnd vload vload cout3 sky130_fd_sc_hd__inv_1
xcout4 cout vgnd vgnd vload vload cout4 sky130_fd_sc_hd__inv_1

* load capacitance alone, from an ideal source
vramp ramp 0 pwl(0 0 0.2n 0 0.42n 1.8)
vramp_in ramp ramp_load 0
xramp1 ramp_load vgnd vgnd vload vload ramp1 sky130_fd_sc_hd__inv_1
xramp2 ramp_load vgnd vgnd vload vload ramp2 sky130_fd_sc_hd__inv_1
xramp3 ramp_load vgnd vgnd vload vload ramp3 sky130_fd_sc_hd__inv_1
xramp4 ramp_load vgnd vgnd vload vload ramp4 sky130_fd_sc_hd__inv_1

.control
tran 4p 2.8n 0 4p
meas tran q_dut integ i(vdut) from=0.2n to=2.7n
meas tran q_drive integ i(vdrive) from=0.2n to=2.7n
meas tran q_sum_load integ i(vout_sum) from=0.2n to=2.7n
meas tran q_ramp integ i(vramp_in) from=0.2n to=2.7n
meas tran sum_end find v(sum) at=2.7n
echo "@ q_dut = $&q_dut"
echo "@ q_drive = $&q_drive"
echo "@ q_sum_load = $&q_sum_load"
echo "@ q_ramp = $&q_ramp"
echo "@ sum_end = $&sum_end"
.endc
.end
