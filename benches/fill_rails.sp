filler rails and wells
xfill1 vgnd vnb vpb vpwr1 agcell7__fill_1
xfill2 vgnd vnb vpb vpwr2 agcell7__fill_2
xfill4 vgnd vnb vpb vpwr4 agcell7__fill_4
xfill8 vgnd vnb vpb vpwr8 agcell7__fill_8
vpwr1 vpwr1 0 {vdd}
vpwr2 vpwr2 0 {vdd}
vpwr4 vpwr4 0 {vdd}
vpwr8 vpwr8 0 {vdd}
vpb vpb 0 {vdd}
vgnd vgnd 0 0
vnb vnb 0 0
.control
op
let fill_1 = abs(i(vpwr1)) * 1e9
let fill_2 = abs(i(vpwr2)) * 1e9
let fill_4 = abs(i(vpwr4)) * 1e9
let fill_8 = abs(i(vpwr8)) * 1e9
let wells = abs(i(vpb)) * 1e9
echo "fill_1_rail_na = $&fill_1"
echo "fill_2_rail_na = $&fill_2"
echo "fill_4_rail_na = $&fill_4"
echo "fill_8_rail_na = $&fill_8"
echo "well_na = $&wells"
.endc
.end
