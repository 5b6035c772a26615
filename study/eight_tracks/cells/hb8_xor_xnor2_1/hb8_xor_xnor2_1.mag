magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797720000
<< nwell >>
rect 0 294 960 680
<< nmos >>
rect 97 54 123 190
rect 199 54 225 190
rect 301 54 327 190
rect 410 54 436 190
rect 539 54 565 138
rect 743 54 769 138
rect 845 54 871 138
<< pmos >>
rect 104 398 130 618
rect 206 398 232 558
rect 308 398 334 558
rect 410 398 436 618
rect 518 398 544 534
rect 728 398 754 534
rect 830 398 856 534
<< ndiff >>
rect 29 100 97 190
rect 29 68 43 100
rect 75 68 97 100
rect 29 54 97 68
rect 123 176 199 190
rect 123 144 145 176
rect 177 144 199 176
rect 123 54 199 144
rect 225 100 301 190
rect 225 68 247 100
rect 279 68 301 100
rect 225 54 301 68
rect 327 174 410 190
rect 327 142 349 174
rect 381 142 410 174
rect 327 54 410 142
rect 436 138 482 190
rect 436 100 539 138
rect 436 68 485 100
rect 517 68 539 100
rect 436 54 539 68
rect 565 106 633 138
rect 565 74 587 106
rect 619 74 633 106
rect 565 54 633 74
rect 675 106 743 138
rect 675 74 689 106
rect 721 74 743 106
rect 675 54 743 74
rect 769 100 845 138
rect 769 68 791 100
rect 823 68 845 100
rect 769 54 845 68
rect 871 106 939 138
rect 871 74 893 106
rect 925 74 939 106
rect 871 54 939 74
<< pdiff >>
rect 36 600 104 618
rect 36 568 50 600
rect 82 568 104 600
rect 36 398 104 568
rect 130 558 176 618
rect 364 558 410 618
rect 130 444 206 558
rect 130 412 152 444
rect 184 412 206 444
rect 130 398 206 412
rect 232 522 308 558
rect 232 490 254 522
rect 286 490 308 522
rect 232 398 308 490
rect 334 444 410 558
rect 334 412 356 444
rect 388 412 410 444
rect 334 398 410 412
rect 436 600 504 618
rect 436 568 458 600
rect 490 568 504 600
rect 436 534 504 568
rect 436 398 518 534
rect 544 444 612 534
rect 544 412 566 444
rect 598 412 612 444
rect 544 398 612 412
rect 660 444 728 534
rect 660 412 674 444
rect 706 412 728 444
rect 660 398 728 412
rect 754 512 830 534
rect 754 480 776 512
rect 808 480 830 512
rect 754 398 830 480
rect 856 444 924 534
rect 856 412 878 444
rect 910 412 924 444
rect 856 398 924 412
<< ndiffc >>
rect 43 68 75 100
rect 145 144 177 176
rect 247 68 279 100
rect 349 142 381 174
rect 485 68 517 100
rect 587 74 619 106
rect 689 74 721 106
rect 791 68 823 100
rect 893 74 925 106
<< pdiffc >>
rect 50 568 82 600
rect 152 412 184 444
rect 254 490 286 522
rect 356 412 388 444
rect 458 568 490 600
rect 566 412 598 444
rect 674 412 706 444
rect 776 480 808 512
rect 878 412 910 444
<< poly >>
rect 104 618 130 654
rect 410 618 436 654
rect 206 558 232 594
rect 308 558 334 594
rect 684 606 856 632
rect 684 594 754 606
rect 518 534 544 570
rect 684 562 698 594
rect 730 562 754 594
rect 684 548 754 562
rect 728 534 754 548
rect 830 534 856 606
rect 104 282 130 398
rect 206 282 232 398
rect 308 378 334 398
rect 274 364 334 378
rect 274 332 288 364
rect 320 332 334 364
rect 274 318 334 332
rect 410 366 436 398
rect 410 352 470 366
rect 410 320 424 352
rect 456 320 470 352
rect 63 268 130 282
rect 63 236 77 268
rect 109 236 130 268
rect 63 222 130 236
rect 199 268 259 282
rect 199 236 213 268
rect 245 236 259 268
rect 199 222 259 236
rect 97 190 123 222
rect 199 190 225 222
rect 301 190 327 318
rect 410 306 470 320
rect 410 190 436 306
rect 518 212 544 398
rect 728 370 754 398
rect 675 356 754 370
rect 675 324 689 356
rect 721 324 754 356
rect 675 310 754 324
rect 830 306 856 398
rect 830 280 871 306
rect 505 198 565 212
rect 505 166 519 198
rect 551 178 565 198
rect 746 198 806 212
rect 746 178 760 198
rect 551 166 760 178
rect 792 166 806 198
rect 505 152 806 166
rect 539 138 565 152
rect 743 138 769 152
rect 845 138 871 280
rect 97 18 123 54
rect 199 18 225 54
rect 301 18 327 54
rect 410 18 436 54
rect 539 18 565 54
rect 743 18 769 54
rect 845 18 871 54
<< polycont >>
rect 698 562 730 594
rect 288 332 320 364
rect 424 320 456 352
rect 77 236 109 268
rect 213 236 245 268
rect 689 324 721 356
rect 519 166 551 198
rect 760 166 792 198
<< metal1 >>
rect 0 644 960 700
rect 50 600 82 644
rect 50 558 82 568
rect 458 600 490 644
rect 458 558 490 568
rect 698 594 730 604
rect 698 522 730 562
rect 244 490 254 522
rect 286 490 730 522
rect 776 512 808 644
rect 766 480 776 512
rect 808 480 818 512
rect 152 444 184 454
rect 152 364 184 412
rect 356 444 388 454
rect 288 364 320 374
rect 145 332 288 364
rect 19 268 109 278
rect 19 236 77 268
rect 19 226 109 236
rect 145 176 177 332
rect 288 322 320 332
rect 213 268 245 278
rect 356 268 388 412
rect 566 444 625 454
rect 878 444 925 454
rect 598 412 625 444
rect 664 412 674 444
rect 706 412 792 444
rect 566 402 625 412
rect 424 352 557 362
rect 456 320 557 352
rect 424 310 557 320
rect 593 357 625 402
rect 593 315 653 357
rect 689 356 721 366
rect 593 274 625 315
rect 245 236 388 268
rect 213 226 245 236
rect 145 134 177 144
rect 349 174 381 236
rect 519 198 551 208
rect 349 132 381 142
rect 417 166 519 190
rect 417 158 551 166
rect 43 100 75 110
rect 43 28 75 68
rect 237 68 247 100
rect 279 96 289 100
rect 417 96 449 158
rect 519 156 551 158
rect 279 68 449 96
rect 237 64 449 68
rect 485 100 517 110
rect 485 28 517 68
rect 587 106 625 274
rect 619 74 625 106
rect 587 64 625 74
rect 689 106 721 324
rect 760 198 792 412
rect 910 412 925 444
rect 878 402 925 412
rect 893 273 925 402
rect 883 231 941 273
rect 760 156 792 166
rect 689 64 721 74
rect 791 100 823 110
rect 791 28 823 68
rect 893 106 925 231
rect 893 64 925 74
rect 0 -28 960 28
<< labels >>
flabel metal1 19 226 109 278 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel metal1 424 310 557 362 0 FreeSans 160 0 0 0 B
port 2 nsew signal input
flabel metal1 593 274 625 454 0 FreeSans 160 0 0 0 Z
port 3 nsew signal output
flabel metal1 893 64 925 454 0 FreeSans 160 0 0 0 ZN
port 4 nsew signal output
flabel metal1 0 644 960 700 0 FreeSans 160 0 0 0 VDD
port 5 nsew power bidirectional
flabel metal1 0 -28 960 28 0 FreeSans 160 0 0 0 VSS
port 6 nsew ground bidirectional
<< properties >>
string MASKHINTS_PSD 0 294 960 680
string FIXED_BBOX 0 0 960 672
<< end >>
