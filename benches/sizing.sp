first cells into four inv_1 loads
* Each cell drives four inv_1 inputs from an ideal 100 ps ramp, so rise and
* fall delays show how the pull-up-twice-pull-down sizes balance.
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vin a 0 pulse(0 {vdd} 0.5n 0.1n 0.1n 2n 5n)

xinv a inv_y vgnd vgnd vpwr vpwr agcell7__inv_1
xand a vpwr and_x vgnd vgnd vpwr vpwr agcell7__and2_1
xbuf a buf_x vgnd vgnd vpwr vpwr agcell7__buf_2

xinv_l1 inv_y inv_l1 vgnd vgnd vpwr vpwr agcell7__inv_1
xinv_l2 inv_y inv_l2 vgnd vgnd vpwr vpwr agcell7__inv_1
xinv_l3 inv_y inv_l3 vgnd vgnd vpwr vpwr agcell7__inv_1
xinv_l4 inv_y inv_l4 vgnd vgnd vpwr vpwr agcell7__inv_1
xand_l1 and_x and_l1 vgnd vgnd vpwr vpwr agcell7__inv_1
xand_l2 and_x and_l2 vgnd vgnd vpwr vpwr agcell7__inv_1
xand_l3 and_x and_l3 vgnd vgnd vpwr vpwr agcell7__inv_1
xand_l4 and_x and_l4 vgnd vgnd vpwr vpwr agcell7__inv_1
xbuf_l1 buf_x buf_l1 vgnd vgnd vpwr vpwr agcell7__inv_1
xbuf_l2 buf_x buf_l2 vgnd vgnd vpwr vpwr agcell7__inv_1
xbuf_l3 buf_x buf_l3 vgnd vgnd vpwr vpwr agcell7__inv_1
xbuf_l4 buf_x buf_l4 vgnd vgnd vpwr vpwr agcell7__inv_1

.control
tran 1p 5n
meas tran supply find v(vpwr) at=0.1n
let half = supply / 2
meas tran inv_fall trig v(a) val=$&half rise=1 targ v(inv_y) val=$&half fall=1
meas tran inv_rise trig v(a) val=$&half fall=1 targ v(inv_y) val=$&half rise=1
meas tran and_rise trig v(a) val=$&half rise=1 targ v(and_x) val=$&half rise=1
meas tran and_fall trig v(a) val=$&half fall=1 targ v(and_x) val=$&half fall=1
meas tran buf_rise trig v(a) val=$&half rise=1 targ v(buf_x) val=$&half rise=1
meas tran buf_fall trig v(a) val=$&half fall=1 targ v(buf_x) val=$&half fall=1
let inv_fall_ps = inv_fall * 1e12
let inv_rise_ps = inv_rise * 1e12
let and_rise_ps = and_rise * 1e12
let and_fall_ps = and_fall * 1e12
let buf_rise_ps = buf_rise * 1e12
let buf_fall_ps = buf_fall * 1e12
echo "inv_1_fall_ps = $&inv_fall_ps"
echo "inv_1_rise_ps = $&inv_rise_ps"
echo "and2_1_rise_ps = $&and_rise_ps"
echo "and2_1_fall_ps = $&and_fall_ps"
echo "buf_2_rise_ps = $&buf_rise_ps"
echo "buf_2_fall_ps = $&buf_fall_ps"
.endc
.end
