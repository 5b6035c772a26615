* hb_inv_1 at tt, A falling in 0.3294 ns (20% to 80%) into 0.3 pF, 1 ps step
.lib MODELS mos_tt
.temp 25
.include NETLIST

vdd vdd 0 1.2
vss vss 0 0
va a 0 pwl(0 1.2 100p 1.2 649p 0 20n 0)
cy y 0 300f
x1 a y vdd vss hb_inv_1

.control
set noinit
tran 1p 15n 0 1p
meas tran delay trig v(a) val=0.6 fall=1 targ v(y) val=0.6 rise=1
meas tran slew trig v(y) val=0.24 rise=1 targ v(y) val=0.96 rise=1
meas tran charge integ i(vdd) from=0 to=15n
let settled = v(y)[length(time) - 1]
let drawn = -1.2 * charge
let internal = drawn - 300f * 1.2 * settled
echo "POINT $&delay $&slew $&drawn $&internal $&settled"
.endc
.end
