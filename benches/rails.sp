* Distance of the pass and feedback nodes from their rails, every ordered pair of input vectors
.param hold=50n ramp=0.1n    ; over ten times the slowest settling, at ss and -40 C
.csparam hold = {hold}

* The Booth cells have no feedback loop. Held 10 ns, their nodes come within
* 0.05% of VDD of the rail at every corner (0.002% when held 50 ns), far
* inside the limit, and the runs stay as short as the XOR-XNOR's.
.param booth_hold=10n
.csparam booth_hold = {booth_hold}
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

* HB_BOOTH_ENC_1
* Every group (B2 B1 B0) in a binary count, each held twice: first with B1
* inverted, then as it is. Each group is thus entered from one in which
* SHIFT_N and U_N lie on the opposite rails, so both nodes must cross
* through the transmission gates that the group opens, and a device missing
* from one of them leaves its node short of the rail.
.csparam enc_holds = 16
vb0_enc b0_enc 0 pulse(0 {vdd} {2*booth_hold} {ramp} {ramp} {2*booth_hold-ramp} {4*booth_hold})
vb1_enc b1_enc 0 pwl(0 {vdd} {booth_hold} {vdd} {booth_hold+ramp} 0 {2*booth_hold} 0 {2*booth_hold+ramp} {vdd}
+ {3*booth_hold} {vdd} {3*booth_hold+ramp} 0 {5*booth_hold} 0 {5*booth_hold+ramp} {vdd} {6*booth_hold} {vdd} {6*booth_hold+ramp} 0
+ {7*booth_hold} 0 {7*booth_hold+ramp} {vdd} {8*booth_hold} {vdd}) r=0
vb2_enc b2_enc 0 pulse(0 {vdd} {8*booth_hold} {ramp} {ramp} {8*booth_hold-ramp} {16*booth_hold})
xbooth_enc b2_enc b1_enc b0_enc neg_enc shift_enc zero_enc vdd 0 hb_booth_enc_1
xload_neg neg_enc neg_enc_load vdd 0 hb_inv_1
xload_shift shift_enc shift_enc_load vdd 0 hb_inv_1
xload_zero zero_enc zero_enc_load vdd 0 hb_inv_1

* HB_BOOTH_SEL_1
* Every vector (ZERO SHIFT NEG X XL) in a binary count, each held twice:
* first with X and XL inverted, then as it is, for the same reason as the
* encoder's. M_N and SEL_N then cross to the other rail in every vector.
.csparam sel_holds = 64
vxl_sel xl_sel 0 pulse({vdd} 0 {booth_hold} {ramp} {ramp} {2*booth_hold-ramp} {4*booth_hold})
vx_sel x_sel 0 pwl(0 {vdd} {booth_hold} {vdd} {booth_hold+ramp} 0 {2*booth_hold} 0 {2*booth_hold+ramp} {vdd}
+ {3*booth_hold} {vdd} {3*booth_hold+ramp} 0 {5*booth_hold} 0 {5*booth_hold+ramp} {vdd} {6*booth_hold} {vdd} {6*booth_hold+ramp} 0
+ {7*booth_hold} 0 {7*booth_hold+ramp} {vdd} {8*booth_hold} {vdd}) r=0
vneg_sel neg_sel 0 pulse(0 {vdd} {8*booth_hold} {ramp} {ramp} {8*booth_hold-ramp} {16*booth_hold})
vshift_sel shift_sel 0 pulse(0 {vdd} {16*booth_hold} {ramp} {ramp} {16*booth_hold-ramp} {32*booth_hold})
vzero_sel zero_sel 0 pulse(0 {vdd} {32*booth_hold} {ramp} {ramp} {32*booth_hold-ramp} {64*booth_hold})
xbooth_sel x_sel xl_sel neg_sel shift_sel zero_sel pp_sel vdd 0 hb_booth_sel_1
xload_pp pp_sel pp_sel_load vdd 0 hb_inv_1

.control
* The largest step is held to 0.2 ns, which keeps the integration error on a
* held node under 0.01% of VDD (about 0.1% at 1 ns).
compose lengths values xor_holds*hold enc_holds*booth_hold sel_holds*booth_hold
let stop = vecmax(lengths)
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

* HB_BOOTH_ENC_1
* SHIFT_N is B1 ^ B0 and U_N is B2 ^ B1.
let worst = 0
let k = 1
while k le enc_holds
  let at = k * booth_hold - 1n
  meas tran enc_b2 find v(b2_enc) at=$&at
  meas tran enc_b1 find v(b1_enc) at=$&at
  meas tran enc_b0 find v(b0_enc) at=$&at
  meas tran enc_shift_n find v(xbooth_enc.shift_n) at=$&at
  meas tran enc_u_n find v(xbooth_enc.u_n) at=$&at
  let b2 = enc_b2 gt supply / 2
  let b1 = enc_b1 gt supply / 2
  let b0 = enc_b0 gt supply / 2
  let distance = abs(enc_shift_n - abs(b1 - b0) * supply)
  if distance > worst
    let worst = distance
  end
  let distance = abs(enc_u_n - abs(b2 - b1) * supply)
  if distance > worst
    let worst = distance
  end
  let k = k + 1
end
let hb_booth_enc_1_pct = 100 * worst / supply
echo "hb_booth_enc_1_pct = $&hb_booth_enc_1_pct"

* HB_BOOTH_SEL_1
* M_N is the complement of SHIFT ? XL : X, and SEL_N is the XNOR of that
* selected bit and NEG.
let worst = 0
let k = 1
while k le sel_holds
  let at = k * booth_hold - 1n
  meas tran sel_x find v(x_sel) at=$&at
  meas tran sel_xl find v(xl_sel) at=$&at
  meas tran sel_neg find v(neg_sel) at=$&at
  meas tran sel_shift find v(shift_sel) at=$&at
  meas tran sel_zero find v(zero_sel) at=$&at
  meas tran sel_m_n find v(xbooth_sel.m_n) at=$&at
  meas tran sel_sel_n find v(xbooth_sel.sel_n) at=$&at
  let selected = sel_x gt supply / 2
  if sel_shift gt supply / 2
    let selected = sel_xl gt supply / 2
  end
  let distance = abs(sel_m_n - (1 - selected) * supply)
  if distance > worst
    let worst = distance
  end
  let distance = abs(sel_sel_n - (1 - abs(selected - (sel_neg gt supply / 2))) * supply)
  if distance > worst
    let worst = distance
  end
  let k = k + 1
end
let hb_booth_sel_1_pct = 100 * worst / supply
echo "hb_booth_sel_1_pct = $&hb_booth_sel_1_pct"
.endc
.end
