* Radix-4 Booth recoding through hb_booth_enc_1 and hb_booth_sel_1, all 32 combinations of B2 B1 B0 X XL
.param hold=5n ramp=0.1n
.csparam hold = {hold}
.csparam supply = {vdd}

vsupply vdd 0 {vdd}

* INPUTS
* A binary count with XL as its lowest bit: vector k = 16 B2 + 8 B1 + 4 B0 + 2 X + XL.
vxl xl 0 pulse(0 {vdd} {hold} {ramp} {ramp} {hold-ramp} {2*hold})
vx x 0 pulse(0 {vdd} {2*hold} {ramp} {ramp} {2*hold-ramp} {4*hold})
vb0 b0 0 pulse(0 {vdd} {4*hold} {ramp} {ramp} {4*hold-ramp} {8*hold})
vb1 b1 0 pulse(0 {vdd} {8*hold} {ramp} {ramp} {8*hold-ramp} {16*hold})
vb2 b2 0 pulse(0 {vdd} {16*hold} {ramp} {ramp} {16*hold-ramp} {32*hold})

* ONE ENCODER DRIVING ONE SELECTOR
xencoder b2 b1 b0 neg shift zero vdd 0 hb_booth_enc_1
xselector x xl neg shift zero pp vdd 0 hb_booth_sel_1
xload pp pp_load vdd 0 hb_inv_1

.control
let stop = 32 * hold
tran 10p $&stop 0 100p

* RECODING TABLE
* The digit of each group (B2 B1 B0) = 000 to 111, in the order of the
* thesis's radix-4 recoding table (Chapter 2, Table 2).
compose digit values 0 1 1 2 (-2) (-1) (-1) 0

* Each vector is sampled 0.5 ns before the next edge. The bits are read back
* from the sources, so the expected value never depends on the count above.
let mismatches = 0
let correction_mismatches = 0
let k = 0
while k lt 32
  let at = (k + 1) * hold - 0.5n
  meas tran rec_b2 find v(b2) at=$&at
  meas tran rec_b1 find v(b1) at=$&at
  meas tran rec_b0 find v(b0) at=$&at
  meas tran rec_x find v(x) at=$&at
  meas tran rec_xl find v(xl) at=$&at
  meas tran rec_pp find v(pp) at=$&at
  meas tran rec_neg find v(neg) at=$&at
  meas tran rec_zero find v(zero) at=$&at
  let group = 4 * (rec_b2 gt supply / 2) + 2 * (rec_b1 gt supply / 2) + (rec_b0 gt supply / 2)
  let magnitude = abs(digit[group])
  let negative = digit[group] lt 0
  let bit = 0
  if magnitude eq 1
    let bit = rec_x gt supply / 2
  end
  if magnitude eq 2
    let bit = rec_xl gt supply / 2
  end
  if magnitude gt 0
    let bit = abs(bit - negative)
  end

* PP must lie within 10% of VDD of its rail
  let low = rec_pp lt 0.1 * supply
  let high = rec_pp gt 0.9 * supply
  if (bit eq 1) and (high eq 0)
    let mismatches = mismatches + 1
    echo "mismatch: vector $&k, PP = $&rec_pp V, expected 1"
  end
  if (bit eq 0) and (low eq 0)
    let mismatches = mismatches + 1
    echo "mismatch: vector $&k, PP = $&rec_pp V, expected 0"
  end

* The correction bit is checked once per group, on its first vector
  if (k % 4) eq 0
    let corrected = (rec_neg gt 0.9 * supply) and (rec_zero lt 0.1 * supply)
    let uncorrected = (rec_neg lt 0.1 * supply) or (rec_zero gt 0.9 * supply)
    if (negative eq 1) and (corrected eq 0)
      let correction_mismatches = correction_mismatches + 1
      echo "correction mismatch: group $&group, NEG = $&rec_neg V, ZERO = $&rec_zero V, expected 1"
    end
    if (negative eq 0) and (uncorrected eq 0)
      let correction_mismatches = correction_mismatches + 1
      echo "correction mismatch: group $&group, NEG = $&rec_neg V, ZERO = $&rec_zero V, expected 0"
    end
  end
  let k = k + 1
end
echo "mismatches = $&mismatches"
echo "correction_mismatches = $&correction_mismatches"
.endc
.end
