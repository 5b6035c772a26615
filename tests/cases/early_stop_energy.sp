* Supply energy of hb_inv_1 into 0.3 pF, stopped at 80% of the rising output and settled
.lib cornerMOSlv.lib mos_tt
.include ../../build/extracted/hb_inv_1.spice
.param vdd=1.2
Vdd vdd 0 {vdd}
Va a 0 pwl(0 {vdd} 0.1n {vdd} 0.2n 0)
X1 a y vdd 0 hb_inv_1
Cload y 0 0.3p

.control
tran 1p 20n
let supply = -i(Vdd) * 1.2
meas tran t80 when v(y)=0.96 rise=1
meas tran stopped integ supply from=0 to=t80
meas tran settled integ supply from=0 to=20n
let stopped_fj = stopped * 1e15
let settled_fj = settled * 1e15
let load_fj = 0.3e-12 * 1.2 * 1.2 * 1e15
echo "stopped_fj = $&stopped_fj"
echo "settled_fj = $&settled_fj"
echo "load_cv2_fj = $&load_fj"
.endc
.end
