magic
tech ihp-sg13g2
timestamp 1797708156
<< nwell >>
rect 0 126 48 298
<< metal1 >>
rect 0 280 48 308
rect 0 -14 48 14
<< labels >>
flabel metal1 0 280 48 308 0 FreeSans 80 0 0 0 VDD
port 1 nsew power bidirectional
flabel metal1 0 -14 48 14 0 FreeSans 80 0 0 0 VSS
port 2 nsew ground bidirectional
<< properties >>
string LEFclass CORE SPACER
string MASKHINTS_PSD 0 126 48 298
string FIXED_BBOX 0 0 48 294
<< end >>
