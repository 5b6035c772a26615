magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797720000
<< nwell >>
rect 0 294 864 680
<< nmos >>
rect 89 54 115 138
rect 191 54 217 190
rect 429 54 455 190
rect 531 54 557 190
rect 735 54 761 138
<< pmos >>
rect 89 406 115 542
rect 191 398 217 618
rect 429 398 455 558
rect 531 398 557 558
rect 735 398 761 534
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
rect 361 176 429 190
rect 361 144 375 176
rect 407 144 429 176
rect 361 54 429 144
rect 455 174 531 190
rect 455 74 477 174
rect 509 74 531 174
rect 455 54 531 74
rect 557 176 625 190
rect 557 144 579 176
rect 611 144 625 176
rect 557 54 625 144
rect 667 124 735 138
rect 667 74 681 124
rect 713 74 735 124
rect 667 54 735 74
rect 761 124 829 138
rect 761 68 783 124
rect 815 68 829 124
rect 761 54 829 68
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
rect 361 512 429 558
rect 361 412 375 512
rect 407 412 429 512
rect 361 398 429 412
rect 455 544 531 558
rect 455 444 477 544
rect 509 444 531 544
rect 455 398 531 444
rect 557 512 625 558
rect 557 412 579 512
rect 611 412 625 512
rect 557 398 625 412
rect 667 444 735 534
rect 667 412 681 444
rect 713 412 735 444
rect 667 398 735 412
rect 761 520 829 534
rect 761 412 783 520
rect 815 412 829 520
rect 761 398 829 412
<< ndiffc >>
rect 35 74 67 124
rect 137 68 169 124
rect 239 74 271 176
rect 375 144 407 176
rect 477 74 509 174
rect 579 144 611 176
rect 681 74 713 124
rect 783 68 815 124
<< pdiffc >>
rect 35 420 67 528
rect 137 490 169 522
rect 239 412 271 580
rect 375 412 407 512
rect 477 444 509 544
rect 579 412 611 512
rect 681 412 713 444
rect 783 412 815 520
<< poly >>
rect 89 542 115 578
rect 89 282 115 406
rect 89 268 353 282
rect 89 236 137 268
rect 169 236 307 268
rect 339 236 353 268
rect 89 222 353 236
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
rect 429 558 455 594
rect 429 378 455 398
rect 429 364 489 378
rect 429 332 443 364
rect 475 332 489 364
rect 429 318 489 332
rect 429 190 455 318
rect 429 18 455 54
rect 531 558 557 594
rect 531 282 557 398
rect 497 268 557 282
rect 497 236 511 268
rect 543 236 557 268
rect 497 222 557 236
rect 531 190 557 222
rect 531 18 557 54
rect 701 596 761 610
rect 701 564 715 596
rect 747 564 761 596
rect 701 550 761 564
rect 735 534 761 550
rect 735 138 761 398
rect 735 18 761 54
<< polycont >>
rect 137 236 169 268
rect 307 236 339 268
rect 239 332 271 364
rect 443 332 475 364
rect 511 236 543 268
rect 715 564 747 596
<< metal1 >>
rect 0 644 864 700
rect 137 480 169 644
rect 783 402 815 644
rect 35 64 67 538
rect 137 226 169 412
rect 137 412 271 444
rect 239 402 271 412
rect 239 444 271 590
rect 239 64 271 332
rect 229 332 339 364
rect 307 364 339 564
rect 307 564 747 596
rect 715 554 747 564
rect 715 596 747 606
rect 307 66 339 278
rect 339 66 509 98
rect 477 64 509 66
rect 477 98 509 184
rect 477 434 509 564
rect 375 134 407 522
rect 579 134 611 522
rect 443 322 475 374
rect 475 332 579 364
rect 511 226 543 278
rect 407 236 511 268
rect 681 64 713 454
rect 713 231 749 273
rect 137 28 169 134
rect 783 28 815 134
rect 0 -28 864 28
<< labels >>
flabel metal1 579 134 611 522 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel metal1 375 134 407 522 0 FreeSans 160 0 0 0 B
port 2 nsew signal input
flabel metal1 35 64 67 538 0 FreeSans 160 0 0 0 Z
port 3 nsew signal output
flabel metal1 681 64 713 454 0 FreeSans 160 0 0 0 ZN
port 4 nsew signal output
flabel metal1 0 644 864 700 0 FreeSans 160 0 0 0 VDD
port 5 nsew power bidirectional
flabel metal1 0 -28 864 28 0 FreeSans 160 0 0 0 VSS
port 6 nsew ground bidirectional
<< properties >>
string MASKHINTS_PSD 0 294 864 680
string FIXED_BBOX 0 0 864 672
<< end >>
