tie_1 output levels
* HI is pulled to VGND and LO to VPWR through 1 Mohm each, so only an output
* that its own device drives holds its rail.
xtie hi lo vgnd vgnd vpwr vpwr agcell7__tie_1
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
rhi hi 0 1meg
rlo lo vpwr 1meg
.control
op
let hi_drop = v(vpwr) - v(hi)
let lo_rise = v(lo) - v(vgnd)
echo "hi_drop_v = $&hi_drop"
echo "lo_rise_v = $&lo_rise"
.endc
.end
