* Supply current of the cells with no logic
Vtap vdd_tap 0 {vdd}
Xtap vdd_tap 0 hb_tap
Vfill vdd_fill 0 {vdd}
Xfill vdd_fill 0 hb_fill_1

.control
op
let tap_na = abs(i(Vtap)) * 1e9
let fill_na = abs(i(Vfill)) * 1e9
echo "hb_tap_na = $&tap_na"
echo "hb_fill_1_na = $&fill_na"
.endc
.end
