tap_1 well ties
* Each well is pulled towards the opposite rail through 1 Mohm, so only the
* extracted tap can hold it at its own rail.
xtap vgnd vnb vpb vpwr agcell7__tap_1
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
rpb vpb 0 1meg
rnb vnb vpwr 1meg
.control
op
let vpb_drop = v(vpwr) - v(vpb)
let vnb_rise = v(vnb) - v(vgnd)
echo "vpb_drop_v = $&vpb_drop"
echo "vnb_rise_v = $&vnb_rise"
.endc
.end
