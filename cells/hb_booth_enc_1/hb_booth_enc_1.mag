magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797728572
<< nwell >>
rect 0 252 2208 596
<< nmos >>
rect 104 54 130 138
rect 410 106 436 190
rect 512 106 538 190
rect 643 54 669 190
rect 803 54 829 190
rect 972 106 998 190
rect 1080 106 1106 190
rect 1403 106 1429 190
rect 1557 54 1583 190
rect 1814 54 1840 138
rect 1916 54 1942 138
rect 2018 54 2044 190
<< pmos >>
rect 104 314 130 450
rect 308 314 334 450
rect 410 314 436 450
rect 643 314 669 534
rect 803 314 829 534
rect 1080 314 1106 450
rect 1182 314 1208 450
rect 1403 314 1429 450
rect 1557 314 1583 534
rect 1814 314 1840 534
rect 1916 314 1942 534
rect 2018 314 2044 534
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
rect 538 176 643 190
rect 538 144 572 176
rect 604 144 643 176
rect 538 106 643 144
rect 130 68 152 100
rect 184 68 198 100
rect 130 54 198 68
rect 552 54 643 106
rect 669 100 803 190
rect 669 68 708 100
rect 740 68 803 100
rect 669 54 803 68
rect 829 176 972 190
rect 829 144 912 176
rect 944 144 972 176
rect 829 106 972 144
rect 998 176 1080 190
rect 998 144 1023 176
rect 1055 144 1080 176
rect 998 106 1080 144
rect 1106 176 1174 190
rect 1106 144 1128 176
rect 1160 144 1174 176
rect 1106 106 1174 144
rect 1318 176 1403 190
rect 1318 144 1332 176
rect 1364 144 1403 176
rect 1318 106 1403 144
rect 1429 106 1557 190
rect 829 54 944 106
rect 1443 100 1557 106
rect 1443 68 1468 100
rect 1500 68 1557 100
rect 1443 54 1557 68
rect 1583 176 1670 190
rect 1583 144 1624 176
rect 1656 144 1670 176
rect 1583 54 1670 144
rect 1972 138 2018 190
rect 1746 100 1814 138
rect 1746 68 1760 100
rect 1792 68 1814 100
rect 1746 54 1814 68
rect 1840 100 1916 138
rect 1840 68 1862 100
rect 1894 68 1916 100
rect 1840 54 1916 68
rect 1942 100 2018 138
rect 1942 68 1964 100
rect 1996 68 2018 100
rect 1942 54 2018 68
rect 2044 176 2112 190
rect 2044 144 2066 176
rect 2098 144 2112 176
rect 2044 54 2112 144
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
rect 558 360 643 534
rect 558 328 572 360
rect 604 328 643 360
rect 558 314 643 328
rect 669 520 803 534
rect 669 488 708 520
rect 740 488 803 520
rect 669 314 803 488
rect 829 360 958 534
rect 829 328 912 360
rect 944 328 958 360
rect 829 314 958 328
rect 1443 520 1557 534
rect 1443 488 1468 520
rect 1500 488 1557 520
rect 1443 450 1557 488
rect 1012 360 1080 450
rect 1012 328 1026 360
rect 1058 328 1080 360
rect 1012 314 1080 328
rect 1106 360 1182 450
rect 1106 328 1128 360
rect 1160 328 1182 360
rect 1106 314 1182 328
rect 1208 360 1276 450
rect 1208 328 1230 360
rect 1262 328 1276 360
rect 1208 314 1276 328
rect 1318 360 1403 450
rect 1318 328 1332 360
rect 1364 328 1403 360
rect 1318 314 1403 328
rect 1429 314 1557 450
rect 1583 360 1670 534
rect 1583 328 1624 360
rect 1656 328 1670 360
rect 1583 314 1670 328
rect 1746 360 1814 534
rect 1746 328 1760 360
rect 1792 328 1814 360
rect 1746 314 1814 328
rect 1840 314 1916 534
rect 1942 520 2018 534
rect 1942 488 1964 520
rect 1996 488 2018 520
rect 1942 314 2018 488
rect 2044 360 2112 534
rect 2044 328 2066 360
rect 2098 328 2112 360
rect 2044 314 2112 328
<< ndiffc >>
rect 356 144 388 176
rect 50 68 82 100
rect 458 144 490 176
rect 572 144 604 176
rect 152 68 184 100
rect 708 68 740 100
rect 912 144 944 176
rect 1023 144 1055 176
rect 1128 144 1160 176
rect 1332 144 1364 176
rect 1468 68 1500 100
rect 1624 144 1656 176
rect 1760 68 1792 100
rect 1862 68 1894 100
rect 1964 68 1996 100
rect 2066 144 2098 176
<< pdiffc >>
rect 50 404 82 436
rect 152 328 184 360
rect 254 328 286 360
rect 356 328 388 360
rect 458 328 490 360
rect 572 328 604 360
rect 708 488 740 520
rect 912 328 944 360
rect 1468 488 1500 520
rect 1026 328 1058 360
rect 1128 328 1160 360
rect 1230 328 1262 360
rect 1332 328 1364 360
rect 1624 328 1656 360
rect 1760 328 1792 360
rect 1964 488 1996 520
rect 2066 328 2098 360
<< poly >>
rect 169 522 544 548
rect 643 534 669 570
rect 803 534 829 570
rect 169 510 229 522
rect 104 450 130 486
rect 169 478 183 510
rect 215 478 229 510
rect 169 464 229 478
rect 308 450 334 522
rect 410 450 436 486
rect 104 282 130 314
rect 70 268 130 282
rect 308 278 334 314
rect 70 236 84 268
rect 116 236 130 268
rect 70 230 130 236
rect 410 230 436 314
rect 518 290 544 522
rect 972 522 1429 548
rect 1557 534 1583 570
rect 1814 534 1840 570
rect 1916 534 1942 570
rect 2018 534 2044 570
rect 70 222 436 230
rect 104 204 436 222
rect 104 138 130 204
rect 410 190 436 204
rect 512 264 544 290
rect 643 264 669 314
rect 803 282 829 314
rect 786 268 846 282
rect 512 190 538 264
rect 626 250 686 264
rect 626 218 640 250
rect 672 218 686 250
rect 786 236 800 268
rect 832 236 846 268
rect 786 222 846 236
rect 626 204 686 218
rect 643 190 669 204
rect 803 190 829 222
rect 972 190 998 522
rect 1080 450 1106 486
rect 1182 450 1208 522
rect 1403 450 1429 522
rect 1080 230 1106 314
rect 1182 278 1208 314
rect 1403 282 1429 314
rect 1557 300 1583 314
rect 1540 286 1600 300
rect 1386 268 1446 282
rect 1287 250 1347 264
rect 1287 230 1301 250
rect 1080 218 1301 230
rect 1333 218 1347 250
rect 1386 236 1400 268
rect 1432 236 1446 268
rect 1540 254 1554 286
rect 1586 254 1600 286
rect 1814 282 1840 314
rect 1540 240 1600 254
rect 1780 268 1840 282
rect 1386 222 1446 236
rect 1080 204 1347 218
rect 1080 190 1106 204
rect 1403 190 1429 222
rect 1557 190 1583 240
rect 1780 236 1794 268
rect 1826 236 1840 268
rect 1780 222 1840 236
rect 410 70 436 106
rect 512 70 538 106
rect 972 70 998 106
rect 1080 70 1106 106
rect 1403 70 1429 106
rect 1814 138 1840 222
rect 1916 300 1942 314
rect 2018 300 2044 314
rect 1916 286 2044 300
rect 1916 254 1964 286
rect 1996 254 2044 286
rect 1916 240 2044 254
rect 1916 138 1942 240
rect 2018 190 2044 240
rect 104 18 130 54
rect 643 18 669 54
rect 803 18 829 54
rect 1557 18 1583 54
rect 1814 18 1840 54
rect 1916 18 1942 54
rect 2018 18 2044 54
<< polycont >>
rect 183 478 215 510
rect 84 236 116 268
rect 640 218 672 250
rect 800 236 832 268
rect 1301 218 1333 250
rect 1400 236 1432 268
rect 1554 254 1586 286
rect 1794 236 1826 268
rect 1964 254 1996 286
<< metal1 >>
rect 0 560 2208 616
rect 50 436 82 560
rect 708 520 740 560
rect 183 510 215 520
rect 50 394 82 404
rect 152 478 183 510
rect 1468 520 1500 560
rect 708 478 740 488
rect 152 468 215 478
rect 776 474 1432 506
rect 1468 478 1500 488
rect 1964 520 1996 560
rect 1964 478 1996 488
rect 152 360 184 468
rect 776 438 808 474
rect 1400 438 1432 474
rect 356 406 808 438
rect 844 406 1262 438
rect 1400 406 1996 438
rect 19 278 77 357
rect 19 268 116 278
rect 19 236 84 268
rect 19 226 116 236
rect 19 147 77 226
rect 50 100 82 110
rect 152 100 184 328
rect 254 360 286 370
rect 254 176 286 328
rect 356 360 388 406
rect 572 360 604 370
rect 844 360 876 406
rect 448 328 458 360
rect 490 328 572 360
rect 604 328 876 360
rect 912 360 944 370
rect 1128 360 1160 370
rect 944 328 1026 360
rect 1058 328 1068 360
rect 356 268 388 328
rect 356 236 490 268
rect 458 176 490 236
rect 572 176 604 328
rect 800 273 832 278
rect 772 268 860 273
rect 254 144 356 176
rect 388 144 398 176
rect 448 144 458 176
rect 490 144 500 176
rect 142 68 152 100
rect 184 68 194 100
rect 254 96 286 144
rect 572 134 604 144
rect 640 250 672 260
rect 772 236 800 268
rect 832 236 860 268
rect 772 231 860 236
rect 800 226 832 231
rect 640 178 672 218
rect 912 178 944 328
rect 1128 268 1160 328
rect 640 176 944 178
rect 640 146 912 176
rect 640 96 672 146
rect 912 134 944 144
rect 1023 236 1160 268
rect 1230 360 1262 406
rect 1023 176 1055 236
rect 50 28 82 68
rect 254 64 672 96
rect 708 100 740 110
rect 708 28 740 68
rect 1023 96 1055 144
rect 1128 176 1160 186
rect 1230 176 1262 328
rect 1332 360 1364 370
rect 1624 360 1656 370
rect 1364 328 1586 360
rect 1332 260 1364 328
rect 1554 286 1586 328
rect 1301 250 1364 260
rect 1333 218 1364 250
rect 1400 273 1432 278
rect 1400 268 1517 273
rect 1432 236 1517 268
rect 1554 244 1586 254
rect 1656 328 1709 357
rect 1624 315 1709 328
rect 1747 328 1760 360
rect 1792 328 1894 360
rect 1747 315 1894 328
rect 1400 231 1517 236
rect 1400 226 1432 231
rect 1301 208 1364 218
rect 1160 144 1262 176
rect 1332 176 1364 208
rect 1128 134 1160 144
rect 1332 134 1364 144
rect 1400 146 1588 178
rect 1400 96 1432 146
rect 1023 64 1432 96
rect 1468 100 1500 110
rect 1468 28 1500 68
rect 1556 96 1588 146
rect 1624 176 1656 315
rect 1794 268 1826 278
rect 1624 134 1656 144
rect 1692 236 1794 268
rect 1692 96 1724 236
rect 1794 226 1826 236
rect 1862 189 1894 315
rect 1964 286 1996 406
rect 1964 244 1996 254
rect 2035 360 2108 441
rect 2035 328 2066 360
rect 2098 328 2108 360
rect 1843 147 1901 189
rect 2035 176 2108 328
rect 1556 64 1724 96
rect 1760 100 1792 110
rect 1862 100 1894 147
rect 2035 144 2066 176
rect 2098 144 2108 176
rect 2035 134 2108 144
rect 1964 100 1996 110
rect 1852 68 1862 100
rect 1894 68 1904 100
rect 1760 28 1792 68
rect 1964 28 1996 68
rect 0 -28 2208 28
<< labels >>
flabel metal1 1459 231 1517 273 0 FreeSans 160 0 0 0 B2
port 1 nsew signal input
flabel metal1 787 231 845 273 0 FreeSans 160 0 0 0 B1
port 2 nsew signal input
flabel metal1 19 231 77 273 0 FreeSans 160 0 0 0 B0
port 3 nsew signal input
flabel metal1 1651 315 1709 357 0 FreeSans 160 0 0 0 NEG
port 4 nsew signal output
flabel metal1 2035 231 2093 273 0 FreeSans 160 0 0 0 SHIFT
port 5 nsew signal output
flabel metal1 1843 147 1901 189 0 FreeSans 160 0 0 0 ZERO
port 6 nsew signal output
flabel metal1 0 560 2208 616 0 FreeSans 160 0 0 0 VDD
port 7 nsew power bidirectional
flabel metal1 0 -28 2208 28 0 FreeSans 160 0 0 0 VSS
port 8 nsew ground bidirectional
<< properties >>
string MASKHINTS_PSD 0 252 2208 596
string FIXED_BBOX 0 0 2208 588
<< end >>
