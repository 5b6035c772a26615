magic
tech ihp-sg13g2
timestamp 1797708158
<< nwell >>
rect 0 126 96 298
<< psubdiff >>
rect 24 85 72 92
rect 24 34 40 85
rect 56 34 72 85
rect 24 27 72 34
<< nsubdiff >>
rect 24 263 72 270
rect 24 213 40 263
rect 56 213 72 263
rect 24 206 72 213
<< psubdiffcont >>
rect 40 34 56 85
<< nsubdiffcont >>
rect 40 213 56 263
<< metal1 >>
rect 0 280 96 308
rect 40 263 56 280
rect 40 208 56 213
rect 40 85 56 90
rect 40 14 56 34
rect 0 -14 96 14
<< labels >>
flabel metal1 0 280 96 308 0 FreeSans 80 0 0 0 VDD
port 1 nsew power bidirectional
flabel metal1 0 -14 96 14 0 FreeSans 80 0 0 0 VSS
port 2 nsew ground bidirectional
<< properties >>
string LEFclass CORE WELLTAP
string MASKHINTS_PSD 0 126 96 188
string FIXED_BBOX 0 0 96 294
<< end >>
