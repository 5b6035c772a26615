magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797731298
<< nwell >>
rect 0 252 2016 596
<< nmos >>
rect 104 54 130 138
rect 410 106 436 190
rect 512 106 538 190
rect 631 54 657 190
rect 750 54 776 190
rect 954 54 980 138
rect 1226 54 1252 138
rect 1366 106 1392 190
rect 1570 54 1596 138
rect 1793 54 1819 138
rect 1895 54 1921 138
<< pmos >>
rect 104 314 130 450
rect 308 314 334 450
rect 410 314 436 450
rect 631 314 657 534
rect 750 314 776 534
rect 954 398 980 534
rect 1226 398 1252 534
rect 1366 398 1392 534
rect 1570 398 1596 534
rect 1793 314 1819 534
rect 1855 314 1881 534
<< ndiff >>
rect 342 176 410 190
rect 342 144 356 176
rect 388 144 410 176
rect 36 100 104 138
rect 36 68 50 100
rect 82 68 104 100
rect 36 54 104 68
rect 130 100 198 138
rect 342 106 410 144
rect 436 176 512 190
rect 436 144 458 176
rect 490 144 512 176
rect 436 106 512 144
rect 538 176 631 190
rect 538 144 560 176
rect 592 144 631 176
rect 538 106 631 144
rect 130 68 152 100
rect 184 68 198 100
rect 130 54 198 68
rect 585 54 631 106
rect 657 100 750 190
rect 657 68 696 100
rect 728 68 750 100
rect 657 54 750 68
rect 776 100 844 190
rect 1298 176 1366 190
rect 1298 144 1312 176
rect 1344 144 1366 176
rect 1298 138 1366 144
rect 776 68 798 100
rect 830 68 844 100
rect 776 54 844 68
rect 886 100 954 138
rect 886 68 900 100
rect 932 68 954 100
rect 886 54 954 68
rect 980 100 1048 138
rect 980 68 1002 100
rect 1034 68 1048 100
rect 980 54 1048 68
rect 1128 108 1226 138
rect 1128 76 1142 108
rect 1174 76 1226 108
rect 1128 54 1226 76
rect 1252 106 1366 138
rect 1392 176 1460 190
rect 1392 144 1414 176
rect 1446 144 1460 176
rect 1392 106 1460 144
rect 1252 54 1298 106
rect 1502 100 1570 138
rect 1502 68 1516 100
rect 1548 68 1570 100
rect 1502 54 1570 68
rect 1596 100 1664 138
rect 1596 68 1618 100
rect 1650 68 1664 100
rect 1596 54 1664 68
rect 1725 100 1793 138
rect 1725 68 1739 100
rect 1771 68 1793 100
rect 1725 54 1793 68
rect 1819 100 1895 138
rect 1819 68 1841 100
rect 1873 68 1895 100
rect 1819 54 1895 68
rect 1921 100 1989 138
rect 1921 68 1943 100
rect 1975 68 1989 100
rect 1921 54 1989 68
<< pdiff >>
rect 36 436 104 450
rect 36 404 50 436
rect 82 404 104 436
rect 36 314 104 404
rect 130 360 198 450
rect 130 328 152 360
rect 184 328 198 360
rect 130 314 198 328
rect 240 360 308 450
rect 240 328 254 360
rect 286 328 308 360
rect 240 314 308 328
rect 334 360 410 450
rect 334 328 356 360
rect 388 328 410 360
rect 334 314 410 328
rect 436 360 504 450
rect 436 328 458 360
rect 490 328 504 360
rect 436 314 504 328
rect 563 360 631 534
rect 563 328 577 360
rect 609 328 631 360
rect 563 314 631 328
rect 657 520 750 534
rect 657 488 696 520
rect 728 488 750 520
rect 657 314 750 488
rect 776 360 844 534
rect 886 520 954 534
rect 886 488 900 520
rect 932 488 954 520
rect 886 398 954 488
rect 980 398 1086 534
rect 1128 444 1226 534
rect 1128 412 1142 444
rect 1174 412 1226 444
rect 1128 398 1226 412
rect 1252 444 1366 534
rect 1252 412 1312 444
rect 1344 412 1366 444
rect 1252 398 1366 412
rect 1392 520 1570 534
rect 1392 488 1484 520
rect 1516 488 1570 520
rect 1392 398 1570 488
rect 1596 520 1793 534
rect 1596 488 1618 520
rect 1650 488 1793 520
rect 1596 398 1793 488
rect 776 328 798 360
rect 830 328 844 360
rect 776 314 844 328
rect 1026 360 1086 398
rect 1026 328 1040 360
rect 1072 328 1086 360
rect 1026 314 1086 328
rect 1747 314 1793 398
rect 1819 314 1855 534
rect 1881 436 1949 534
rect 1881 404 1903 436
rect 1935 404 1949 436
rect 1881 314 1949 404
<< ndiffc >>
rect 356 144 388 176
rect 50 68 82 100
rect 458 144 490 176
rect 560 144 592 176
rect 152 68 184 100
rect 696 68 728 100
rect 1312 144 1344 176
rect 798 68 830 100
rect 900 68 932 100
rect 1002 68 1034 100
rect 1142 76 1174 108
rect 1414 144 1446 176
rect 1516 68 1548 100
rect 1618 68 1650 100
rect 1739 68 1771 100
rect 1841 68 1873 100
rect 1943 68 1975 100
<< pdiffc >>
rect 50 404 82 436
rect 152 328 184 360
rect 254 328 286 360
rect 356 328 388 360
rect 458 328 490 360
rect 577 328 609 360
rect 696 488 728 520
rect 900 488 932 520
rect 1142 412 1174 444
rect 1312 412 1344 444
rect 1484 488 1516 520
rect 1618 488 1650 520
rect 798 328 830 360
rect 1040 328 1072 360
rect 1903 404 1935 436
<< poly >>
rect 104 522 544 548
rect 631 534 657 570
rect 750 534 776 570
rect 954 534 980 570
rect 1226 534 1252 570
rect 1366 534 1392 570
rect 1570 534 1596 570
rect 1793 534 1819 570
rect 1855 534 1881 570
rect 104 450 130 522
rect 308 450 334 522
rect 410 450 436 486
rect 104 282 130 314
rect 70 268 130 282
rect 308 278 334 314
rect 70 236 84 268
rect 116 236 130 268
rect 70 222 130 236
rect 104 138 130 222
rect 169 250 229 264
rect 169 218 183 250
rect 215 230 229 250
rect 410 230 436 314
rect 518 290 544 522
rect 954 370 980 398
rect 940 356 1000 370
rect 940 324 954 356
rect 986 324 1000 356
rect 215 218 436 230
rect 169 204 436 218
rect 410 190 436 204
rect 512 264 544 290
rect 631 282 657 314
rect 631 268 692 282
rect 512 190 538 264
rect 631 236 646 268
rect 678 236 692 268
rect 631 222 692 236
rect 750 266 776 314
rect 940 310 1000 324
rect 1226 370 1252 398
rect 1196 356 1256 370
rect 1196 324 1210 356
rect 1242 324 1256 356
rect 1196 310 1256 324
rect 854 268 914 282
rect 854 266 868 268
rect 750 240 868 266
rect 631 190 657 222
rect 750 190 776 240
rect 854 236 868 240
rect 900 236 914 268
rect 854 222 914 236
rect 410 70 436 106
rect 512 70 538 106
rect 954 138 980 310
rect 1096 290 1156 304
rect 1096 258 1110 290
rect 1142 274 1156 290
rect 1366 274 1392 398
rect 1142 258 1392 274
rect 1096 248 1392 258
rect 1096 244 1156 248
rect 1016 198 1076 212
rect 1016 166 1030 198
rect 1062 178 1076 198
rect 1196 198 1256 212
rect 1196 178 1210 198
rect 1062 166 1210 178
rect 1242 166 1256 198
rect 1366 190 1392 248
rect 1474 198 1534 212
rect 1016 152 1256 166
rect 1226 138 1252 152
rect 1474 166 1488 198
rect 1520 178 1534 198
rect 1570 178 1596 398
rect 1632 354 1692 368
rect 1632 322 1646 354
rect 1678 322 1692 354
rect 1632 308 1692 322
rect 1649 212 1675 308
rect 1793 212 1819 314
rect 1855 290 1881 314
rect 1855 276 1921 290
rect 1855 264 1875 276
rect 1861 244 1875 264
rect 1907 244 1921 276
rect 1861 230 1921 244
rect 1520 166 1596 178
rect 1474 152 1596 166
rect 1632 198 1692 212
rect 1632 166 1646 198
rect 1678 166 1692 198
rect 1632 152 1692 166
rect 1759 198 1819 212
rect 1759 166 1773 198
rect 1805 166 1819 198
rect 1759 152 1819 166
rect 1570 138 1596 152
rect 1793 138 1819 152
rect 1895 138 1921 230
rect 1366 70 1392 106
rect 104 18 130 54
rect 631 18 657 54
rect 750 18 776 54
rect 954 18 980 54
rect 1226 18 1252 54
rect 1570 18 1596 54
rect 1793 18 1819 54
rect 1895 18 1921 54
<< polycont >>
rect 84 236 116 268
rect 183 218 215 250
rect 954 324 986 356
rect 646 236 678 268
rect 1210 324 1242 356
rect 868 236 900 268
rect 1110 258 1142 290
rect 1030 166 1062 198
rect 1210 166 1242 198
rect 1488 166 1520 198
rect 1646 322 1678 354
rect 1875 244 1907 276
rect 1646 166 1678 198
rect 1773 166 1805 198
<< metal1 >>
rect 0 560 2016 616
rect 50 436 82 560
rect 696 520 728 560
rect 696 478 728 488
rect 900 520 932 560
rect 1618 520 1650 560
rect 900 478 932 488
rect 1210 488 1484 520
rect 1516 488 1526 520
rect 1608 488 1618 520
rect 1650 488 1660 520
rect 1142 444 1174 454
rect 40 404 50 436
rect 82 404 92 436
rect 356 412 1142 438
rect 356 406 1174 412
rect 152 360 184 370
rect 19 278 77 357
rect 19 268 116 278
rect 19 236 84 268
rect 19 226 116 236
rect 152 260 184 328
rect 254 360 286 370
rect 152 250 215 260
rect 19 147 77 226
rect 152 218 183 250
rect 152 208 215 218
rect 152 100 184 208
rect 254 190 286 328
rect 356 360 388 406
rect 356 268 388 328
rect 458 360 609 370
rect 490 328 577 360
rect 458 318 609 328
rect 798 360 830 370
rect 1040 360 1072 370
rect 458 315 592 318
rect 356 236 490 268
rect 254 176 388 190
rect 254 144 356 176
rect 254 134 388 144
rect 458 176 490 236
rect 458 134 490 144
rect 560 176 592 315
rect 646 268 749 278
rect 678 236 749 268
rect 646 226 749 236
rect 798 178 830 328
rect 883 356 996 357
rect 883 324 954 356
rect 986 324 996 356
rect 883 315 996 324
rect 868 268 941 278
rect 900 236 941 268
rect 868 226 941 236
rect 1040 198 1072 328
rect 1142 300 1174 406
rect 1210 356 1242 488
rect 1302 412 1312 444
rect 1344 412 1354 444
rect 1210 314 1242 324
rect 1110 290 1174 300
rect 1142 258 1174 290
rect 1110 248 1174 258
rect 560 134 592 144
rect 628 146 830 178
rect 40 68 50 100
rect 82 68 92 100
rect 142 68 152 100
rect 184 68 194 100
rect 356 98 388 134
rect 628 98 660 146
rect 50 28 82 68
rect 356 66 660 98
rect 696 100 728 110
rect 798 100 830 146
rect 1002 166 1030 198
rect 1062 166 1072 198
rect 900 100 932 110
rect 1002 100 1034 166
rect 1142 108 1174 248
rect 1312 276 1344 412
rect 1484 354 1516 488
rect 1893 436 1997 446
rect 1893 404 1903 436
rect 1935 404 1997 436
rect 1893 394 1997 404
rect 1484 322 1646 354
rect 1678 322 1688 354
rect 1939 315 1997 394
rect 1875 276 1907 286
rect 1312 244 1875 276
rect 788 68 798 100
rect 830 68 840 100
rect 992 68 1002 100
rect 1034 68 1044 100
rect 696 28 728 68
rect 900 28 932 68
rect 1142 66 1174 76
rect 1210 198 1242 208
rect 1312 176 1344 244
rect 1875 234 1907 244
rect 1646 198 1678 208
rect 1414 176 1488 198
rect 1210 100 1242 166
rect 1302 144 1312 176
rect 1344 144 1354 176
rect 1446 166 1488 176
rect 1520 166 1530 198
rect 1446 144 1530 166
rect 1618 166 1646 198
rect 1618 156 1678 166
rect 1740 198 1805 208
rect 1740 166 1773 198
rect 1960 168 1992 315
rect 1414 100 1446 144
rect 1618 100 1650 156
rect 1740 147 1805 166
rect 1841 136 1992 168
rect 1841 100 1873 136
rect 1210 68 1446 100
rect 1506 68 1516 100
rect 1548 68 1558 100
rect 1608 68 1618 100
rect 1650 68 1660 100
rect 1729 68 1739 100
rect 1771 68 1781 100
rect 1831 68 1841 100
rect 1873 68 1883 100
rect 1933 68 1943 100
rect 1975 68 1985 100
rect 1516 28 1548 68
rect 1739 28 1771 68
rect 1943 28 1975 68
rect 0 -28 2016 28
<< labels >>
flabel metal1 883 231 941 273 0 FreeSans 160 0 0 0 X
port 1 nsew signal input
flabel metal1 691 231 749 273 0 FreeSans 160 0 0 0 XL
port 2 nsew signal input
flabel metal1 883 315 941 357 0 FreeSans 160 0 0 0 NEG
port 3 nsew signal input
flabel metal1 19 231 77 273 0 FreeSans 160 0 0 0 SHIFT
port 4 nsew signal input
flabel metal1 1747 147 1805 189 0 FreeSans 160 0 0 0 ZERO
port 5 nsew signal input
flabel metal1 1939 399 1997 441 0 FreeSans 160 0 0 0 PP
port 6 nsew signal output
flabel metal1 0 560 2016 616 0 FreeSans 160 0 0 0 VDD
port 7 nsew power bidirectional
flabel metal1 0 -28 2016 28 0 FreeSans 160 0 0 0 VSS
port 8 nsew ground bidirectional
<< properties >>
string MASKHINTS_PSD 0 252 2016 596
string FIXED_BBOX 0 0 2016 588
<< end >>
