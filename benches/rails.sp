* Distance of the pass and feedback nodes from their rails, every ordered pair of input vectors
.param hold=50n ramp=0.1n    ; over ten times the slowest settling, at ss and -40 C
.csparam hold = {hold}
.csparam supply = {vdd}

vsupply vdd 0 {vdd}

* HB_XOR_XNOR2_1
* Vectors (A B), one hold each: 00 01 00 10 00 11 01 10 01 11 10 11 00.
* Every vector is entered once from each of the other three.
.csparam xor_holds = 13
va_xor a_xor 0 pwl(0 0
+ {3*hold} 0 {3*hold+ramp} {vdd}
+ {4*hold} {vdd} {4*hold+ramp} 0
+ {5*hold} 0 {5*hold+ramp} {vdd}
+ {6*hold} {vdd} {6*hold+ramp} 0
+ {7*hold} 0 {7*hold+ramp} {vdd}
+ {8*hold} {vdd} {8*hold+ramp} 0
+ {9*hold} 0 {9*hold+ramp} {vdd}
+ {12*hold} {vdd} {12*hold+ramp} 0)
vb_xor b_xor 0 pwl(0 0
+ {1*hold} 0 {1*hold+ramp} {vdd}
+ {2*hold} {vdd} {2*hold+ramp} 0
+ {5*hold} 0 {5*hold+ramp} {vdd}
+ {7*hold} {vdd} {7*hold+ramp} 0
+ {8*hold} 0 {8*hold+ramp} {vdd}
+ {10*hold} {vdd} {10*hold+ramp} 0
+ {11*hold} 0 {11*hold+ramp} {vdd}
+ {12*hold} {vdd} {12*hold+ramp} 0)
xxor_xnor2 a_xor b_xor z_xor zn_xor vdd 0 hb_xor_xnor2_1
xload_z z_xor z_xor_load vdd 0 hb_inv_1
xload_zn zn_xor zn_xor_load vdd 0 hb_inv_1

.control
* The largest step is held to 0.2 ns, which keeps the integration error on a
* held node under 0.01% of VDD (about 0.1% at 1 ns).
let stop = xor_holds * hold
tran 10p $&stop 0 200p

* HB_XOR_XNOR2_1
* Each hold is sampled 1 ns before the next edge. The rail that a node must
* reach follows from the inputs sampled at the same moment.
let worst = 0
let k = 1
while k le xor_holds
  let at = k * hold - 1n
  meas tran xor_a find v(a_xor) at=$&at
  meas tran xor_b find v(b_xor) at=$&at
  meas tran xor_node find v(xxor_xnor2.xor) at=$&at
  meas tran xnor_node find v(xxor_xnor2.xnor) at=$&at
  let parity = abs((xor_a gt supply / 2) - (xor_b gt supply / 2))
  let distance = abs(xor_node - parity * supply)
  if distance > worst
    let worst = distance
  end
  let distance = abs(xnor_node - (1 - parity) * supply)
  if distance > worst
    let worst = distance
  end
  let k = k + 1
end
let hb_xor_xnor2_1_pct = 100 * worst / supply
echo "hb_xor_xnor2_1_pct = $&hb_xor_xnor2_1_pct"
.endc
.end
