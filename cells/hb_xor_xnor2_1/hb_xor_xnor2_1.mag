magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797717515
<< nwell >>
rect 0 252 1056 596
<< nmos >>
rect 104 54 130 138
rect 206 54 232 190
rect 562 54 588 190
rect 664 54 690 190
rect 923 54 949 138
<< pmos >>
rect 104 398 130 534
rect 206 314 232 534
rect 562 374 588 534
rect 664 374 690 534
rect 923 398 949 534
<< ndiff >>
rect 160 138 206 190
rect 36 100 104 138
rect 36 68 50 100
rect 82 68 104 100
rect 36 54 104 68
rect 130 100 206 138
rect 130 68 152 100
rect 184 68 206 100
rect 130 54 206 68
rect 232 176 317 190
rect 232 144 271 176
rect 303 144 317 176
rect 232 54 317 144
rect 477 176 562 190
rect 477 144 491 176
rect 523 144 562 176
rect 477 54 562 144
rect 588 100 664 190
rect 588 68 610 100
rect 642 68 664 100
rect 588 54 664 68
rect 690 176 775 190
rect 690 144 729 176
rect 761 144 775 176
rect 690 54 775 144
rect 855 100 923 138
rect 855 68 869 100
rect 901 68 923 100
rect 855 54 923 68
rect 949 100 1017 138
rect 949 68 971 100
rect 1003 68 1017 100
rect 949 54 1017 68
<< pdiff >>
rect 36 444 104 534
rect 36 412 50 444
rect 82 412 104 444
rect 36 398 104 412
rect 130 520 206 534
rect 130 488 152 520
rect 184 488 206 520
rect 130 398 206 488
rect 160 314 206 398
rect 232 436 317 534
rect 232 404 271 436
rect 303 404 317 436
rect 232 314 317 404
rect 477 420 562 534
rect 477 388 491 420
rect 523 388 562 420
rect 477 374 562 388
rect 588 520 664 534
rect 588 488 610 520
rect 642 488 664 520
rect 588 374 664 488
rect 690 420 775 534
rect 690 388 729 420
rect 761 388 775 420
rect 855 520 923 534
rect 855 488 869 520
rect 901 488 923 520
rect 855 398 923 488
rect 949 444 1017 534
rect 949 412 971 444
rect 1003 412 1017 444
rect 949 398 1017 412
rect 690 374 775 388
<< ndiffc >>
rect 50 68 82 100
rect 152 68 184 100
rect 271 144 303 176
rect 491 144 523 176
rect 610 68 642 100
rect 729 144 761 176
rect 869 68 901 100
rect 971 68 1003 100
<< pdiffc >>
rect 50 412 82 444
rect 152 488 184 520
rect 271 404 303 436
rect 491 388 523 420
rect 610 488 642 520
rect 729 388 761 420
rect 869 488 901 520
rect 971 412 1003 444
<< poly >>
rect 104 534 130 570
rect 206 534 232 570
rect 562 534 588 570
rect 664 534 690 570
rect 923 534 949 570
rect 104 264 130 398
rect 206 300 232 314
rect 562 300 588 374
rect 206 286 469 300
rect 206 274 287 286
rect 104 250 165 264
rect 104 218 119 250
rect 151 230 165 250
rect 273 254 287 274
rect 319 274 423 286
rect 319 254 333 274
rect 273 240 333 254
rect 409 254 423 274
rect 455 254 469 286
rect 409 240 469 254
rect 545 286 605 300
rect 545 254 559 286
rect 591 254 605 286
rect 664 264 690 374
rect 923 300 949 398
rect 787 286 949 300
rect 545 240 605 254
rect 647 250 707 264
rect 151 218 232 230
rect 104 204 232 218
rect 104 138 130 204
rect 206 190 232 204
rect 562 190 588 240
rect 647 218 661 250
rect 693 218 707 250
rect 787 254 801 286
rect 833 274 949 286
rect 833 254 847 274
rect 787 240 847 254
rect 647 204 707 218
rect 664 190 690 204
rect 923 138 949 274
rect 104 18 130 54
rect 206 18 232 54
rect 562 18 588 54
rect 664 18 690 54
rect 923 18 949 54
<< polycont >>
rect 119 218 151 250
rect 287 254 319 286
rect 423 254 455 286
rect 559 254 591 286
rect 661 218 693 250
rect 801 254 833 286
<< metal1 >>
rect 0 560 1056 616
rect 152 520 184 560
rect 869 520 901 560
rect 152 478 184 488
rect 423 488 610 520
rect 642 488 833 520
rect 50 444 82 454
rect 50 357 82 412
rect 19 315 82 357
rect 50 100 82 315
rect 152 404 271 436
rect 303 404 387 436
rect 152 260 184 404
rect 119 250 184 260
rect 151 218 184 250
rect 119 208 184 218
rect 271 286 319 296
rect 271 254 287 286
rect 271 244 319 254
rect 271 176 303 244
rect 271 134 303 144
rect 152 100 184 110
rect 40 68 50 100
rect 82 68 92 100
rect 355 100 387 404
rect 423 286 455 488
rect 423 244 455 254
rect 491 420 523 430
rect 491 184 523 388
rect 729 420 761 430
rect 729 352 761 388
rect 559 320 761 352
rect 559 286 591 320
rect 559 244 591 254
rect 661 250 693 260
rect 661 184 693 218
rect 491 176 693 184
rect 481 144 491 176
rect 523 152 693 176
rect 729 176 761 320
rect 801 286 833 488
rect 869 478 901 488
rect 801 244 833 254
rect 971 444 1003 454
rect 971 357 1003 412
rect 971 315 1037 357
rect 523 144 533 152
rect 729 134 761 144
rect 869 100 901 110
rect 971 100 1003 315
rect 355 68 610 100
rect 642 68 652 100
rect 961 68 971 100
rect 1003 68 1013 100
rect 152 28 184 68
rect 869 28 901 68
rect 0 -28 1056 28
<< labels >>
flabel metal1 624 320 660 352 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel metal1 528 152 580 184 0 FreeSans 160 0 0 0 B
port 2 nsew signal input
flabel metal1 19 315 82 357 0 FreeSans 160 0 0 0 Z
port 3 nsew signal output
flabel metal1 971 315 1037 357 0 FreeSans 160 0 0 0 ZN
port 4 nsew signal output
flabel metal1 0 560 1056 616 0 FreeSans 160 0 0 0 VDD
port 5 nsew power bidirectional
flabel metal1 0 -28 1056 28 0 FreeSans 160 0 0 0 VSS
port 6 nsew ground bidirectional
<< properties >>
string MASKHINTS_PSD 0 252 1056 596
string FIXED_BBOX 0 0 1056 588
<< end >>
