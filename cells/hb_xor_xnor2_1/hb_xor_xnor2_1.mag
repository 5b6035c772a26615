magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797720525
<< nwell >>
rect 0 252 1248 596
<< nmos >>
rect 104 54 130 138
rect 206 54 232 138
rect 568 54 594 190
rect 714 54 740 190
rect 816 54 842 190
rect 935 54 961 190
rect 1053 54 1079 138
<< pmos >>
rect 104 398 130 534
rect 206 398 232 534
rect 568 314 594 534
rect 714 314 740 474
rect 816 314 842 474
rect 935 314 961 534
rect 1053 398 1079 534
<< ndiff >>
rect 36 100 104 138
rect 36 68 50 100
rect 82 68 104 100
rect 36 54 104 68
rect 130 100 206 138
rect 130 68 152 100
rect 184 68 206 100
rect 130 54 206 68
rect 232 124 317 138
rect 232 92 271 124
rect 303 92 317 124
rect 232 54 317 92
rect 483 100 568 190
rect 483 68 497 100
rect 529 68 568 100
rect 483 54 568 68
rect 594 176 714 190
rect 594 144 643 176
rect 675 144 714 176
rect 594 54 714 144
rect 740 100 816 190
rect 740 68 762 100
rect 794 68 816 100
rect 740 54 816 68
rect 842 176 935 190
rect 842 144 881 176
rect 913 144 935 176
rect 842 54 935 144
rect 961 138 1007 190
rect 961 100 1053 138
rect 961 68 984 100
rect 1016 68 1053 100
rect 961 54 1053 68
rect 1079 100 1164 138
rect 1079 68 1118 100
rect 1150 68 1164 100
rect 1079 54 1164 68
<< pdiff >>
rect 36 444 104 534
rect 36 412 50 444
rect 82 412 104 444
rect 36 398 104 412
rect 130 520 206 534
rect 130 488 152 520
rect 184 488 206 520
rect 130 398 206 488
rect 232 444 317 534
rect 232 412 271 444
rect 303 412 317 444
rect 232 398 317 412
rect 483 520 568 534
rect 483 488 497 520
rect 529 488 568 520
rect 483 314 568 488
rect 594 474 659 534
rect 889 474 935 534
rect 594 360 714 474
rect 594 328 643 360
rect 675 328 714 360
rect 594 314 714 328
rect 740 444 816 474
rect 740 412 762 444
rect 794 412 816 444
rect 740 314 816 412
rect 842 360 935 474
rect 842 328 881 360
rect 913 328 935 360
rect 842 314 935 328
rect 961 520 1053 534
rect 961 488 984 520
rect 1016 488 1053 520
rect 961 398 1053 488
rect 1079 444 1164 534
rect 1079 412 1118 444
rect 1150 412 1164 444
rect 1079 398 1164 412
rect 961 314 1007 398
<< ndiffc >>
rect 50 68 82 100
rect 152 68 184 100
rect 271 92 303 124
rect 497 68 529 100
rect 643 144 675 176
rect 762 68 794 100
rect 881 144 913 176
rect 984 68 1016 100
rect 1118 68 1150 100
<< pdiffc >>
rect 50 412 82 444
rect 152 488 184 520
rect 271 412 303 444
rect 497 488 529 520
rect 643 328 675 360
rect 762 412 794 444
rect 881 328 913 360
rect 984 488 1016 520
rect 1118 412 1150 444
<< poly >>
rect 104 534 130 570
rect 206 534 232 570
rect 568 534 594 570
rect 104 264 130 398
rect 206 300 232 398
rect 714 474 740 570
rect 816 474 842 570
rect 935 534 961 570
rect 1053 534 1079 570
rect 1053 384 1079 398
rect 1036 370 1096 384
rect 1036 338 1050 370
rect 1082 338 1096 370
rect 1036 324 1096 338
rect 568 300 594 314
rect 714 300 740 314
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
rect 551 286 611 300
rect 551 254 565 286
rect 597 254 611 286
rect 551 240 611 254
rect 697 286 757 300
rect 697 254 711 286
rect 743 254 757 286
rect 816 264 842 314
rect 935 264 961 314
rect 697 240 757 254
rect 799 250 859 264
rect 151 218 232 230
rect 104 204 232 218
rect 104 138 130 204
rect 206 138 232 204
rect 568 190 594 240
rect 714 190 740 240
rect 799 218 813 250
rect 845 218 859 250
rect 799 204 859 218
rect 935 250 995 264
rect 935 218 949 250
rect 981 218 995 250
rect 935 204 995 218
rect 816 190 842 204
rect 935 190 961 204
rect 1053 138 1079 324
rect 104 18 130 54
rect 206 18 232 54
rect 568 18 594 54
rect 714 18 740 54
rect 816 18 842 54
rect 935 18 961 54
rect 1053 18 1079 54
<< polycont >>
rect 1050 338 1082 370
rect 119 218 151 250
rect 287 254 319 286
rect 423 254 455 286
rect 565 254 597 286
rect 711 254 743 286
rect 813 218 845 250
rect 949 218 981 250
<< metal1 >>
rect 0 560 1248 616
rect 152 520 184 560
rect 497 520 529 560
rect 984 520 1016 560
rect 142 488 152 520
rect 184 488 194 520
rect 487 488 497 520
rect 529 488 539 520
rect 974 488 984 520
rect 1016 488 1026 520
rect 50 444 82 454
rect 1118 444 1150 454
rect 50 357 82 412
rect 19 315 82 357
rect 50 100 82 315
rect 152 412 271 444
rect 303 412 387 444
rect 152 260 184 412
rect 119 250 184 260
rect 151 218 184 250
rect 119 208 184 218
rect 271 286 319 296
rect 271 254 287 286
rect 271 244 319 254
rect 271 124 303 244
rect 355 184 387 412
rect 423 412 762 444
rect 794 412 1082 444
rect 423 286 455 412
rect 1050 370 1082 412
rect 643 360 675 370
rect 881 360 913 370
rect 423 244 455 254
rect 512 286 597 296
rect 512 254 565 286
rect 512 244 597 254
rect 643 184 675 328
rect 711 328 881 352
rect 1050 328 1082 338
rect 1118 357 1150 412
rect 711 320 913 328
rect 711 286 743 320
rect 711 244 743 254
rect 813 250 845 260
rect 813 184 845 218
rect 355 152 597 184
rect 643 176 845 184
rect 152 100 184 110
rect 40 68 50 100
rect 82 68 92 100
rect 271 82 303 92
rect 497 100 529 110
rect 152 28 184 68
rect 565 100 597 152
rect 633 144 643 176
rect 675 152 845 176
rect 881 176 913 320
rect 1118 315 1229 357
rect 949 250 1037 273
rect 981 231 1037 250
rect 949 208 981 218
rect 675 144 685 152
rect 881 134 913 144
rect 984 100 1016 110
rect 1118 100 1150 315
rect 565 68 762 100
rect 794 68 804 100
rect 1108 68 1118 100
rect 1150 68 1160 100
rect 497 28 529 68
rect 984 28 1016 68
rect 0 -28 1248 28
<< labels >>
flabel metal1 980 231 1020 273 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel metal1 512 244 552 296 0 FreeSans 160 0 0 0 B
port 2 nsew signal input
flabel metal1 19 315 82 357 0 FreeSans 160 0 0 0 Z
port 3 nsew signal output
flabel metal1 1160 315 1229 357 0 FreeSans 160 0 0 0 ZN
port 4 nsew signal output
flabel metal1 0 560 1248 616 0 FreeSans 160 0 0 0 VDD
port 5 nsew power bidirectional
flabel metal1 0 -28 1248 28 0 FreeSans 160 0 0 0 VSS
port 6 nsew ground bidirectional
<< properties >>
string MASKHINTS_PSD 0 252 1248 596
string FIXED_BBOX 0 0 1248 588
<< end >>
