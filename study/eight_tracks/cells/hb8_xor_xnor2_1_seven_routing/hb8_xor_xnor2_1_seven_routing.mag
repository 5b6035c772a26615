magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797720000
<< nwell >>
rect 0 294 960 680
<< nmos >>
rect 89 54 115 138
rect 191 54 217 190
rect 497 54 523 190
rect 599 54 625 190
rect 837 54 863 138
<< pmos >>
rect 89 406 115 542
rect 191 398 217 618
rect 497 398 523 558
rect 599 398 625 558
rect 837 406 863 542
<< ndiff >>
rect 21 124 89 138
rect 21 74 35 124
rect 67 74 89 124
rect 21 54 89 74
rect 115 124 191 138
rect 115 68 137 124
rect 169 68 191 124
rect 115 54 191 68
rect 129 138 191 190
rect 217 176 285 190
rect 217 74 239 176
rect 271 74 285 176
rect 217 54 285 74
rect 429 176 497 190
rect 429 144 443 176
rect 475 144 497 176
rect 429 54 497 144
rect 523 174 599 190
rect 523 74 545 174
rect 577 74 599 174
rect 523 54 599 74
rect 625 176 693 190
rect 625 144 647 176
rect 679 144 693 176
rect 625 54 693 144
rect 769 124 837 138
rect 769 68 783 124
rect 815 68 837 124
rect 769 54 837 68
rect 863 124 931 138
rect 863 74 885 124
rect 917 74 931 124
rect 863 54 931 74
<< pdiff >>
rect 21 528 89 542
rect 21 420 35 528
rect 67 420 89 528
rect 21 406 89 420
rect 115 522 191 542
rect 115 490 137 522
rect 169 490 191 522
rect 115 406 191 490
rect 129 398 191 406
rect 129 542 191 618
rect 217 580 285 618
rect 217 412 239 580
rect 271 412 285 580
rect 217 398 285 412
rect 429 512 497 558
rect 429 412 443 512
rect 475 412 497 512
rect 429 398 497 412
rect 523 544 599 558
rect 523 444 545 544
rect 577 444 599 544
rect 523 398 599 444
rect 625 512 693 558
rect 625 412 647 512
rect 679 412 693 512
rect 625 398 693 412
rect 769 528 837 542
rect 769 420 783 528
rect 815 420 837 528
rect 769 406 837 420
rect 863 528 931 542
rect 863 420 885 528
rect 917 420 931 528
rect 863 406 931 420
<< ndiffc >>
rect 35 74 67 124
rect 137 68 169 124
rect 239 74 271 176
rect 443 144 475 176
rect 545 74 577 174
rect 647 144 679 176
rect 783 68 815 124
rect 885 74 917 124
<< pdiffc >>
rect 35 420 67 528
rect 137 490 169 522
rect 239 412 271 580
rect 443 412 475 512
rect 545 444 577 544
rect 647 412 679 512
rect 783 420 815 528
rect 885 420 917 528
<< poly >>
rect 89 542 115 578
rect 89 282 115 406
rect 89 268 217 282
rect 89 236 137 268
rect 169 236 217 268
rect 89 222 217 236
rect 89 138 115 222
rect 191 190 217 222
rect 89 18 115 54
rect 191 18 217 54
rect 191 618 217 654
rect 191 378 217 398
rect 191 364 285 378
rect 191 332 239 364
rect 271 332 285 364
rect 191 318 285 332
rect 285 335 361 361
rect 361 364 421 378
rect 361 332 375 364
rect 407 332 421 364
rect 361 318 421 332
rect 497 558 523 594
rect 497 378 523 398
rect 497 364 557 378
rect 497 332 511 364
rect 543 332 557 364
rect 497 318 557 332
rect 497 190 523 318
rect 497 18 523 54
rect 599 558 625 594
rect 599 282 625 398
rect 565 268 625 282
rect 565 236 579 268
rect 611 236 625 268
rect 565 222 625 236
rect 599 190 625 222
rect 599 18 625 54
rect 701 364 761 378
rect 701 332 715 364
rect 747 332 761 364
rect 701 318 761 332
rect 761 335 837 361
rect 837 542 863 578
rect 837 138 863 406
rect 837 18 863 54
<< polycont >>
rect 137 236 169 268
rect 239 332 271 364
rect 375 332 407 364
rect 511 332 543 364
rect 579 236 611 268
rect 715 332 747 364
<< metal1 >>
rect 0 644 960 700
rect 137 480 169 644
rect 783 410 815 644
rect 35 64 67 538
rect 137 226 169 412
rect 137 412 339 444
rect 239 444 271 590
rect 307 98 339 412
rect 307 66 577 98
rect 545 64 577 184
rect 239 64 271 374
rect 375 322 407 572
rect 375 572 747 604
rect 545 434 577 572
rect 443 134 475 522
rect 647 134 679 522
rect 475 236 579 268
rect 579 226 611 278
rect 511 322 543 374
rect 543 332 647 364
rect 715 322 747 572
rect 885 64 917 538
rect 137 28 169 134
rect 783 28 815 134
rect 0 -28 960 28
<< labels >>
flabel metal1 647 134 679 522 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel metal1 443 134 475 522 0 FreeSans 160 0 0 0 B
port 2 nsew signal input
flabel metal1 35 64 67 538 0 FreeSans 160 0 0 0 Z
port 3 nsew signal output
flabel metal1 885 64 917 538 0 FreeSans 160 0 0 0 ZN
port 4 nsew signal output
flabel metal1 0 644 960 700 0 FreeSans 160 0 0 0 VDD
port 5 nsew power bidirectional
flabel metal1 0 -28 960 28 0 FreeSans 160 0 0 0 VSS
port 6 nsew ground bidirectional
<< properties >>
string MASKHINTS_PSD 0 294 960 680
string FIXED_BBOX 0 0 960 672
<< end >>
