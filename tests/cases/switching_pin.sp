* hb_inv_1 driving A of hb_pass at tt, its input falling in 0.0966 ns (20% to 80%) and Y into 23.4 fF, beside a
* second hb_pass whose A rises from an ideal ramp that ends at REFERENCE_END; 1 ps step
.lib MODELS mos_tt
.temp 25
.include INVERTER
.include PASS

vdd vdd 0 1.2
vin a_in 0 pwl(0 1.2 10p 1.2 171p 0 20n 0)
xdriver a_in a vdd 0 hb_inv_1
xcell a y vdd 0 hb_pass
cy y 0 23.4f
vreference a_reference 0 pwl(0 0 10p 0 REFERENCE_END 1.2 20n 1.2)
xreference a_reference y_reference vdd 0 hb_pass
cy_reference y_reference 0 23.4f

.control
set noinit
tran 1p 3n 0 1p
meas tran delay trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1
meas tran slew trig v(a) val=0.24 rise=1 targ v(a) val=0.96 rise=1
meas tran reference trig v(a_reference) val=0.6 rise=1 targ v(y_reference) val=0.6 fall=1
echo "POINT $&delay $&slew $&reference"
.endc
.end
