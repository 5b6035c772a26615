magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797720000
<< nwell >>
rect 0 294 192 680
<< psubdiff >>
rect 48 170 144 184
rect 48 68 80 170
rect 112 68 144 170
rect 48 54 144 68
<< nsubdiff >>
rect 48 610 144 624
rect 48 510 80 610
rect 112 510 144 610
rect 48 496 144 510
<< psubdiffcont >>
rect 80 68 112 170
<< nsubdiffcont >>
rect 80 510 112 610
<< metal1 >>
rect 0 644 192 700
rect 80 610 112 644
rect 80 500 112 510
rect 80 170 112 180
rect 80 28 112 68
rect 0 -28 192 28
<< labels >>
flabel metal1 0 644 192 700 0 FreeSans 160 0 0 0 VDD
port 1 nsew power bidirectional
flabel metal1 0 -28 192 28 0 FreeSans 160 0 0 0 VSS
port 2 nsew ground bidirectional
<< properties >>
string LEFclass CORE WELLTAP
string MASKHINTS_PSD 0 294 192 460
string FIXED_BBOX 0 0 192 672
<< end >>
