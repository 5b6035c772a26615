magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797720000
<< nwell >>
rect 0 294 288 680
<< nmos >>
rect 158 54 184 190
<< pmos >>
rect 158 398 184 618
<< ndiff >>
rect 90 176 158 190
rect 90 74 104 176
rect 136 74 158 176
rect 90 54 158 74
rect 184 176 252 190
rect 184 74 206 176
rect 238 74 252 176
rect 184 54 252 74
<< pdiff >>
rect 90 604 158 618
rect 90 412 104 604
rect 136 412 158 604
rect 90 398 158 412
rect 184 594 252 618
rect 184 412 206 594
rect 238 412 252 594
rect 184 398 252 412
<< ndiffc >>
rect 104 74 136 176
rect 206 74 238 176
<< pdiffc >>
rect 104 412 136 604
rect 206 412 238 594
<< poly >>
rect 158 618 184 654
rect 158 282 184 398
rect 36 268 184 282
rect 36 236 50 268
rect 82 236 184 268
rect 36 222 184 236
rect 158 190 184 222
rect 158 18 184 54
<< polycont >>
rect 50 236 82 268
<< metal1 >>
rect 0 644 288 700
rect 104 604 136 644
rect 104 402 136 412
rect 206 594 261 604
rect 238 412 261 594
rect 19 268 92 281
rect 19 236 50 268
rect 82 236 92 268
rect 19 223 92 236
rect 104 176 136 186
rect 104 28 136 74
rect 206 176 261 412
rect 238 74 261 176
rect 206 64 261 74
rect 0 -28 288 28
<< labels >>
flabel metal1 19 223 92 281 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel metal1 206 64 261 604 0 FreeSans 160 0 0 0 Y
port 2 nsew signal output
flabel metal1 0 644 288 700 0 FreeSans 160 0 0 0 VDD
port 3 nsew power bidirectional
flabel metal1 0 -28 288 28 0 FreeSans 160 0 0 0 VSS
port 4 nsew ground bidirectional
<< properties >>
string MASKHINTS_PSD 0 294 288 680
string FIXED_BBOX 0 0 288 672
<< end >>
