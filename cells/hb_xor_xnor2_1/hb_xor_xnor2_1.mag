magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797717335
<< nwell >>
rect 0 252 1056 596
<< nmos >>
rect 89 54 115 138
rect 191 54 217 190
rect 547 54 573 190
rect 649 54 675 190
rect 908 54 934 138
<< pmos >>
rect 89 398 115 534
rect 191 314 217 534
rect 547 374 573 534
rect 649 374 675 534
rect 908 398 934 534
<< ndiff >>
rect 145 138 191 190
rect 21 100 89 138
rect 21 68 35 100
rect 67 68 89 100
rect 21 54 89 68
rect 115 100 191 138
rect 115 68 137 100
rect 169 68 191 100
rect 115 54 191 68
rect 217 176 302 190
rect 217 144 256 176
rect 288 144 302 176
rect 217 54 302 144
rect 462 176 547 190
rect 462 144 476 176
rect 508 144 547 176
rect 462 54 547 144
rect 573 100 649 190
rect 573 68 595 100
rect 627 68 649 100
rect 573 54 649 68
rect 675 176 760 190
rect 675 144 714 176
rect 746 144 760 176
rect 675 54 760 144
rect 840 100 908 138
rect 840 68 854 100
rect 886 68 908 100
rect 840 54 908 68
rect 934 100 1002 138
rect 934 68 956 100
rect 988 68 1002 100
rect 934 54 1002 68
<< pdiff >>
rect 21 444 89 534
rect 21 412 35 444
rect 67 412 89 444
rect 21 398 89 412
rect 115 520 191 534
rect 115 488 137 520
rect 169 488 191 520
rect 115 398 191 488
rect 145 314 191 398
rect 217 436 302 534
rect 217 404 256 436
rect 288 404 302 436
rect 217 314 302 404
rect 462 420 547 534
rect 462 388 476 420
rect 508 388 547 420
rect 462 374 547 388
rect 573 520 649 534
rect 573 488 595 520
rect 627 488 649 520
rect 573 374 649 488
rect 675 420 760 534
rect 675 388 714 420
rect 746 388 760 420
rect 840 520 908 534
rect 840 488 854 520
rect 886 488 908 520
rect 840 398 908 488
rect 934 444 1002 534
rect 934 412 956 444
rect 988 412 1002 444
rect 934 398 1002 412
rect 675 374 760 388
<< ndiffc >>
rect 35 68 67 100
rect 137 68 169 100
rect 256 144 288 176
rect 476 144 508 176
rect 595 68 627 100
rect 714 144 746 176
rect 854 68 886 100
rect 956 68 988 100
<< pdiffc >>
rect 35 412 67 444
rect 137 488 169 520
rect 256 404 288 436
rect 476 388 508 420
rect 595 488 627 520
rect 714 388 746 420
rect 854 488 886 520
rect 956 412 988 444
<< poly >>
rect 89 534 115 570
rect 191 534 217 570
rect 547 534 573 570
rect 649 534 675 570
rect 908 534 934 570
rect 89 264 115 398
rect 191 300 217 314
rect 547 300 573 374
rect 191 286 454 300
rect 191 274 272 286
rect 89 250 150 264
rect 89 218 104 250
rect 136 230 150 250
rect 258 254 272 274
rect 304 274 408 286
rect 304 254 318 274
rect 258 240 318 254
rect 394 254 408 274
rect 440 254 454 286
rect 394 240 454 254
rect 530 286 590 300
rect 530 254 544 286
rect 576 254 590 286
rect 649 264 675 374
rect 908 300 934 398
rect 772 286 934 300
rect 530 240 590 254
rect 632 250 692 264
rect 136 218 217 230
rect 89 204 217 218
rect 89 138 115 204
rect 191 190 217 204
rect 547 190 573 240
rect 632 218 646 250
rect 678 218 692 250
rect 772 254 786 286
rect 818 274 934 286
rect 818 254 832 274
rect 772 240 832 254
rect 632 204 692 218
rect 649 190 675 204
rect 908 138 934 274
rect 89 18 115 54
rect 191 18 217 54
rect 547 18 573 54
rect 649 18 675 54
rect 908 18 934 54
<< polycont >>
rect 104 218 136 250
rect 272 254 304 286
rect 408 254 440 286
rect 544 254 576 286
rect 646 218 678 250
rect 786 254 818 286
<< metal1 >>
rect 0 560 1056 616
rect 137 520 169 560
rect 854 520 886 560
rect 137 478 169 488
rect 408 488 595 520
rect 627 488 818 520
rect 35 444 67 454
rect 35 100 67 412
rect 137 404 256 436
rect 288 404 372 436
rect 137 260 169 404
rect 104 250 169 260
rect 136 218 169 250
rect 104 208 169 218
rect 256 286 304 296
rect 256 254 272 286
rect 256 244 304 254
rect 256 176 288 244
rect 256 134 288 144
rect 137 100 169 110
rect 25 68 35 100
rect 67 68 77 100
rect 340 100 372 404
rect 408 286 440 488
rect 408 244 440 254
rect 476 420 508 430
rect 476 184 508 388
rect 714 420 746 430
rect 714 352 746 388
rect 544 320 746 352
rect 544 286 576 320
rect 544 244 576 254
rect 646 250 678 260
rect 646 184 678 218
rect 476 176 678 184
rect 466 144 476 176
rect 508 152 678 176
rect 714 176 746 320
rect 786 286 818 488
rect 854 478 886 488
rect 786 244 818 254
rect 956 444 988 454
rect 956 357 988 412
rect 956 315 1037 357
rect 508 144 518 152
rect 714 134 746 144
rect 854 100 886 110
rect 956 100 988 315
rect 340 68 595 100
rect 627 68 637 100
rect 946 68 956 100
rect 988 68 998 100
rect 137 28 169 68
rect 854 28 886 68
rect 0 -28 1056 28
<< labels >>
flabel metal1 624 320 660 352 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel metal1 528 152 580 184 0 FreeSans 160 0 0 0 B
port 2 nsew signal input
flabel metal1 35 300 67 380 0 FreeSans 160 0 0 0 Z
port 3 nsew signal output
flabel metal1 956 315 1037 357 0 FreeSans 160 0 0 0 ZN
port 4 nsew signal output
flabel metal1 0 560 1056 616 0 FreeSans 160 0 0 0 VDD
port 5 nsew power bidirectional
flabel metal1 0 -28 1056 28 0 FreeSans 160 0 0 0 VSS
port 6 nsew ground bidirectional
<< properties >>
string MASKHINTS_PSD 0 252 1056 596
string FIXED_BBOX 0 0 1056 588
<< end >>
