* off nfet_01v8 and off pfet_01v8 of agcell7__inv_1, each with VDD across it
.include header.spice

* A low: the nfet's gate, source and body at ground, its drain at VDD
vn_drain n_drain 0 1.8
xn n_drain 0 0 0 sky130_fd_pr__nfet_01v8 w=0.43 l=0.15

* A high: the pfet's gate, source and body at VDD, its drain at ground
vp_source p_source 0 1.8
xp 0 p_source p_source p_source sky130_fd_pr__pfet_01v8 w=0.86 l=0.15

.control
op
let ioff_n = -i(vn_drain)
let ioff_p = -i(vp_source)
echo "@ ioff_n = $&ioff_n"
echo "@ ioff_p = $&ioff_p"
.endc
.end
