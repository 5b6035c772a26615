magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797726377
<< error_p >>
rect -26 252 0 512
<< nwell >>
rect 0 252 1536 596
<< nmos >>
rect 104 54 130 138
rect 410 106 436 190
rect 512 106 538 190
rect 746 54 772 138
rect 886 106 912 190
rect 1090 54 1116 138
rect 1313 54 1339 138
rect 1415 54 1441 138
<< pmos >>
rect 104 314 130 450
rect 308 314 334 450
rect 410 314 436 450
rect 746 398 772 534
rect 886 398 912 534
rect 1090 398 1116 534
rect 1313 314 1339 534
rect 1375 314 1401 534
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
rect 538 176 606 190
rect 538 144 560 176
rect 592 144 606 176
rect 818 176 886 190
rect 538 106 606 144
rect 818 144 832 176
rect 864 144 886 176
rect 818 138 886 144
rect 648 108 746 138
rect 130 68 152 100
rect 184 68 198 100
rect 648 76 662 108
rect 694 76 746 108
rect 130 54 198 68
rect 648 54 746 76
rect 772 106 886 138
rect 912 176 980 190
rect 912 144 934 176
rect 966 144 980 176
rect 912 106 980 144
rect 772 54 818 106
rect 1022 100 1090 138
rect 1022 68 1036 100
rect 1068 68 1090 100
rect 1022 54 1090 68
rect 1116 100 1184 138
rect 1116 68 1138 100
rect 1170 68 1184 100
rect 1116 54 1184 68
rect 1245 100 1313 138
rect 1245 68 1259 100
rect 1291 68 1313 100
rect 1245 54 1313 68
rect 1339 100 1415 138
rect 1339 68 1361 100
rect 1393 68 1415 100
rect 1339 54 1415 68
rect 1441 100 1509 138
rect 1441 68 1463 100
rect 1495 68 1509 100
rect 1441 54 1509 68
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
rect 648 444 746 534
rect 648 412 662 444
rect 694 412 746 444
rect 648 398 746 412
rect 772 444 886 534
rect 772 412 832 444
rect 864 412 886 444
rect 772 398 886 412
rect 912 520 1090 534
rect 912 488 1004 520
rect 1036 488 1090 520
rect 912 398 1090 488
rect 1116 520 1313 534
rect 1116 488 1138 520
rect 1170 488 1313 520
rect 1116 398 1313 488
rect 1267 314 1313 398
rect 1339 314 1375 534
rect 1401 436 1469 534
rect 1401 404 1423 436
rect 1455 404 1469 436
rect 1401 314 1469 404
<< ndiffc >>
rect 356 144 388 176
rect 50 68 82 100
rect 458 144 490 176
rect 560 144 592 176
rect 832 144 864 176
rect 152 68 184 100
rect 662 76 694 108
rect 934 144 966 176
rect 1036 68 1068 100
rect 1138 68 1170 100
rect 1259 68 1291 100
rect 1361 68 1393 100
rect 1463 68 1495 100
<< pdiffc >>
rect 50 404 82 436
rect 152 328 184 360
rect 254 328 286 360
rect 356 328 388 360
rect 458 328 490 360
rect 662 412 694 444
rect 832 412 864 444
rect 1004 488 1036 520
rect 1138 488 1170 520
rect 1423 404 1455 436
<< poly >>
rect 104 522 544 548
rect 746 534 772 570
rect 886 534 912 570
rect 1090 534 1116 570
rect 1313 534 1339 570
rect 1375 534 1401 570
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
rect 746 370 772 398
rect 716 356 776 370
rect 716 324 730 356
rect 762 324 776 356
rect 716 310 776 324
rect 215 218 436 230
rect 169 204 436 218
rect 410 190 436 204
rect 512 264 544 290
rect 616 278 676 292
rect 512 190 538 264
rect 616 246 630 278
rect 662 274 676 278
rect 886 274 912 398
rect 662 248 912 274
rect 662 246 676 248
rect 616 232 676 246
rect 716 198 776 212
rect 716 166 730 198
rect 762 166 776 198
rect 886 190 912 248
rect 994 198 1054 212
rect 716 152 776 166
rect 746 138 772 152
rect 410 70 436 106
rect 512 70 538 106
rect 994 166 1008 198
rect 1040 178 1054 198
rect 1090 178 1116 398
rect 1152 354 1212 368
rect 1152 322 1166 354
rect 1198 322 1212 354
rect 1152 308 1212 322
rect 1169 212 1195 308
rect 1313 212 1339 314
rect 1375 290 1401 314
rect 1375 276 1441 290
rect 1375 264 1395 276
rect 1381 244 1395 264
rect 1427 244 1441 276
rect 1381 230 1441 244
rect 1040 166 1116 178
rect 994 152 1116 166
rect 1152 198 1212 212
rect 1152 166 1166 198
rect 1198 166 1212 198
rect 1152 152 1212 166
rect 1279 198 1339 212
rect 1279 166 1293 198
rect 1325 166 1339 198
rect 1279 152 1339 166
rect 1090 138 1116 152
rect 1313 138 1339 152
rect 1415 138 1441 230
rect 886 70 912 106
rect 104 18 130 54
rect 746 18 772 54
rect 1090 18 1116 54
rect 1313 18 1339 54
rect 1415 18 1441 54
<< polycont >>
rect 84 236 116 268
rect 183 218 215 250
rect 730 324 762 356
rect 630 246 662 278
rect 730 166 762 198
rect 1008 166 1040 198
rect 1166 322 1198 354
rect 1395 244 1427 276
rect 1166 166 1198 198
rect 1293 166 1325 198
<< metal1 >>
rect 0 560 1536 616
rect 50 436 82 560
rect 1138 520 1170 560
rect 730 488 1004 520
rect 1036 488 1046 520
rect 1128 488 1138 520
rect 1170 488 1180 520
rect 662 444 694 454
rect 40 404 50 436
rect 82 404 92 436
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
rect 356 360 388 370
rect 356 268 388 328
rect 458 360 592 370
rect 490 328 592 360
rect 458 315 592 328
rect 356 236 490 268
rect 254 176 388 190
rect 254 144 356 176
rect 254 134 388 144
rect 458 176 490 236
rect 560 176 592 315
rect 662 288 694 412
rect 730 356 762 488
rect 822 412 832 444
rect 864 412 874 444
rect 730 314 762 324
rect 630 278 694 288
rect 662 246 694 278
rect 630 236 694 246
rect 550 144 560 176
rect 592 144 602 176
rect 458 100 490 144
rect 662 108 694 236
rect 832 276 864 412
rect 1004 354 1036 488
rect 1413 436 1517 446
rect 1413 404 1423 436
rect 1455 404 1517 436
rect 1413 394 1517 404
rect 1004 322 1166 354
rect 1198 322 1208 354
rect 1459 315 1517 394
rect 1395 276 1427 286
rect 832 244 1395 276
rect 40 68 50 100
rect 82 68 92 100
rect 142 68 152 100
rect 184 68 194 100
rect 458 76 662 100
rect 458 68 694 76
rect 730 198 762 208
rect 832 176 864 244
rect 1395 234 1427 244
rect 1166 198 1198 208
rect 934 176 1008 198
rect 730 100 762 166
rect 822 144 832 176
rect 864 144 874 176
rect 966 166 1008 176
rect 1040 166 1050 198
rect 966 144 1050 166
rect 1138 166 1166 198
rect 1138 156 1198 166
rect 1260 198 1325 208
rect 1260 166 1293 198
rect 1480 168 1512 315
rect 934 100 966 144
rect 1138 100 1170 156
rect 1260 147 1325 166
rect 1361 136 1512 168
rect 1361 100 1393 136
rect 730 68 966 100
rect 1026 68 1036 100
rect 1068 68 1078 100
rect 1128 68 1138 100
rect 1170 68 1180 100
rect 1249 68 1259 100
rect 1291 68 1301 100
rect 1351 68 1361 100
rect 1393 68 1403 100
rect 1453 68 1463 100
rect 1495 68 1505 100
rect 50 28 82 68
rect 662 66 694 68
rect 1036 28 1068 68
rect 1259 28 1291 68
rect 1463 28 1495 68
rect 0 -28 1536 28
<< labels >>
flabel metal1 307 147 365 189 0 FreeSans 160 0 0 0 X
port 1 nsew signal input
flabel metal1 499 315 557 357 0 FreeSans 160 0 0 0 XL
port 2 nsew signal input
flabel metal1 979 147 1037 189 0 FreeSans 160 0 0 0 NEG
port 3 nsew signal input
flabel metal1 19 231 77 273 0 FreeSans 160 0 0 0 SHIFT
port 4 nsew signal input
flabel metal1 1267 147 1325 189 0 FreeSans 160 0 0 0 ZERO
port 5 nsew signal input
flabel metal1 1459 399 1517 441 0 FreeSans 160 0 0 0 PP
port 6 nsew signal output
flabel metal1 0 560 1536 616 0 FreeSans 160 0 0 0 VDD
port 7 nsew power bidirectional
flabel metal1 0 -28 1536 28 0 FreeSans 160 0 0 0 VSS
port 8 nsew ground bidirectional
<< properties >>
string MASKHINTS_PSD 0 252 1536 596
string FIXED_BBOX 0 0 1536 588
<< end >>
