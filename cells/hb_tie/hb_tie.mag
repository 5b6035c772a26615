magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797708157
<< nwell >>
rect 0 252 384 596
<< nmos >>
rect 129 54 155 190
<< pmos >>
rect 229 314 255 534
<< ndiff >>
rect 61 176 129 190
rect 61 74 75 176
rect 107 74 129 176
rect 61 54 129 74
rect 155 176 223 190
rect 155 74 177 176
rect 209 74 223 176
rect 155 54 223 74
<< pdiff >>
rect 161 514 229 534
rect 161 328 175 514
rect 207 328 229 514
rect 161 314 229 328
rect 255 514 323 534
rect 255 328 277 514
rect 309 328 323 514
rect 255 314 323 328
<< ndiffc >>
rect 75 74 107 176
rect 177 74 209 176
<< pdiffc >>
rect 175 328 207 514
rect 277 328 309 514
<< poly >>
rect 229 534 255 570
rect 229 282 255 314
rect 95 268 155 282
rect 95 236 109 268
rect 141 236 155 268
rect 95 222 155 236
rect 229 268 289 282
rect 229 236 243 268
rect 275 236 289 268
rect 229 222 289 236
rect 129 190 155 222
rect 129 18 155 54
<< polycont >>
rect 109 236 141 268
rect 243 236 275 268
<< metal1 >>
rect 0 560 384 616
rect 175 514 207 524
rect 109 328 175 357
rect 109 315 207 328
rect 277 514 309 560
rect 277 318 309 328
rect 109 268 141 315
rect 109 226 141 236
rect 243 268 275 278
rect 243 189 275 236
rect 75 176 107 186
rect 75 28 107 74
rect 177 176 275 189
rect 209 147 275 176
rect 177 64 209 74
rect 0 -28 384 28
<< labels >>
flabel metal1 177 147 275 189 0 FreeSans 160 0 0 0 LO
port 2 nsew signal output
flabel metal1 109 315 207 357 0 FreeSans 160 0 0 0 HI
port 1 nsew signal output
flabel metal1 0 560 384 616 0 FreeSans 160 0 0 0 VDD
port 3 nsew power bidirectional
flabel metal1 0 -28 384 28 0 FreeSans 160 0 0 0 VSS
port 4 nsew ground bidirectional
<< properties >>
string MASKHINTS_PSD 0 252 384 596
string FIXED_BBOX 0 0 384 588
<< end >>
