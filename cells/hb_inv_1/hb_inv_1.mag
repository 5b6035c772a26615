magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797708299
<< nwell >>
rect 0 252 288 596
<< nmos >>
rect 158 54 184 190
<< pmos >>
rect 158 314 184 534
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
rect 90 514 158 534
rect 90 328 104 514
rect 136 328 158 514
rect 90 314 158 328
rect 184 514 252 534
rect 184 328 206 514
rect 238 328 252 514
rect 184 314 252 328
<< ndiffc >>
rect 104 74 136 176
rect 206 74 238 176
<< pdiffc >>
rect 104 328 136 514
rect 206 328 238 514
<< poly >>
rect 158 534 184 570
rect 158 282 184 314
rect 36 268 184 282
rect 36 236 50 268
rect 82 236 184 268
rect 36 222 184 236
rect 158 190 184 222
rect 158 18 184 54
<< polycont >>
rect 50 236 82 268
<< metal1 >>
rect 0 560 288 616
rect 104 514 136 560
rect 104 318 136 328
rect 206 514 261 524
rect 238 328 261 514
rect 19 268 92 281
rect 19 236 50 268
rect 82 236 92 268
rect 19 223 92 236
rect 104 176 136 186
rect 104 28 136 74
rect 206 176 261 328
rect 238 74 261 176
rect 206 64 261 74
rect 0 -28 288 28
<< labels >>
flabel metal1 19 223 92 281 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel metal1 206 64 261 524 0 FreeSans 160 0 0 0 Y
port 2 nsew signal output
flabel metal1 0 560 288 616 0 FreeSans 160 0 0 0 VDD
port 3 nsew power bidirectional
flabel metal1 0 -28 288 28 0 FreeSans 160 0 0 0 VSS
port 4 nsew ground bidirectional
<< properties >>
string MASKHINTS_PSD 0 252 288 596
string FIXED_BBOX 0 0 288 588
<< end >>
