* sg13g2_buf_1 driving hb_inv_1 at tt, A rising in 0.0966 ns (20% to 80%) into 23.4 fF, 1 ps step
.lib MODELS mos_tt
.temp 25
.include BUFFER
.include INVERTER

vbuffer vdd_buffer 0 1.2
vcell vdd_cell 0 1.2
va a_in 0 pwl(0 0 10p 0 171p 1.2 20n 1.2)
xbuffer a_buffer a_in vdd_buffer 0 sg13g2_buf_1
xcell a_buffer y vdd_cell 0 hb_inv_1
cy y 0 23.4f

.control
set noinit
tran 1p 10n 0 1p
meas tran delay trig v(a_in) val=0.6 rise=1 targ v(y) val=0.6 fall=1
meas tran buffer integ i(vbuffer) from=0 to=10n
meas tran cell integ i(vcell) from=0 to=10n
let drawn = -1.2 * (buffer + cell)
echo "POINT $&delay $&drawn"
.endc
.end
