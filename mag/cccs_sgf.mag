magic
tech sky130A
magscale 1 2
timestamp 0
<< nnmos >>
rect 58 326 178 1326
rect 236 326 356 1326
rect 414 326 534 1326
rect 592 326 712 1326
rect 770 326 890 1326
rect 948 326 1068 1326
<< mvndiff >>
rect 0 1314 58 1326
rect 0 338 12 1314
rect 46 338 58 1314
rect 0 326 58 338
rect 178 1314 236 1326
rect 178 338 190 1314
rect 224 338 236 1314
rect 178 326 236 338
rect 356 1314 414 1326
rect 356 338 368 1314
rect 402 338 414 1314
rect 356 326 414 338
rect 534 1314 592 1326
rect 534 338 546 1314
rect 580 338 592 1314
rect 534 326 592 338
rect 712 1314 770 1326
rect 712 338 724 1314
rect 758 338 770 1314
rect 712 326 770 338
rect 890 1314 948 1326
rect 890 338 902 1314
rect 936 338 948 1314
rect 890 326 948 338
rect 1068 1314 1126 1326
rect 1068 338 1080 1314
rect 1114 338 1126 1314
rect 1068 326 1126 338
<< mvndiffc >>
rect 12 338 46 1314
rect 190 338 224 1314
rect 368 338 402 1314
rect 546 338 580 1314
rect 724 338 758 1314
rect 902 338 936 1314
rect 1080 338 1114 1314
<< mvpsubdiff >>
rect -178 1592 1784 1604
rect -178 1558 -108 1592
rect 1714 1558 1784 1592
rect -178 1546 1784 1558
rect -178 1506 -120 1546
rect -178 40 -166 1506
rect -132 40 -120 1506
rect 1726 1506 1784 1546
rect -178 0 -120 40
rect 1726 40 1738 1506
rect 1772 40 1784 1506
rect 1726 0 1784 40
rect -178 -12 1784 0
rect -178 -46 -108 -12
rect 1714 -46 1784 -12
rect -178 -58 1784 -46
<< mvpsubdiffcont >>
rect -108 1558 1714 1592
rect -166 40 -132 1506
rect 1738 40 1772 1506
rect -108 -46 1714 -12
<< poly >>
rect 0 1408 1126 1426
rect 0 1374 16 1408
rect 1110 1374 1126 1408
rect 0 1356 1126 1374
rect 58 1326 178 1356
rect 236 1326 356 1356
rect 414 1326 534 1356
rect 592 1326 712 1356
rect 770 1326 890 1356
rect 948 1326 1068 1356
rect 58 300 178 326
rect 236 300 356 326
rect 414 300 534 326
rect 592 300 712 326
rect 770 300 890 326
rect 948 300 1068 326
<< polycont >>
rect 16 1374 1110 1408
<< locali >>
rect -166 1558 -108 1592
rect 1714 1558 1772 1592
rect -166 1506 -132 1558
rect 1738 1506 1772 1558
rect 0 1374 16 1408
rect 1110 1374 1126 1408
rect 12 1314 46 1330
rect 12 322 46 338
rect 190 1314 224 1330
rect 190 322 224 338
rect 368 1314 402 1330
rect 368 322 402 338
rect 546 1314 580 1330
rect 546 322 580 338
rect 724 1314 758 1330
rect 724 322 758 338
rect 902 1314 936 1330
rect 902 322 936 338
rect 1080 1314 1114 1330
rect 1080 322 1114 338
rect -166 -12 -132 40
rect 1738 -12 1772 40
rect -166 -46 -108 -12
rect 1714 -46 1772 -12
<< viali >>
rect -108 1558 1714 1592
rect -166 40 -132 1506
rect 16 1374 1110 1408
rect 12 338 46 1314
rect 190 338 224 1314
rect 368 338 402 1314
rect 546 338 580 1314
rect 724 338 758 1314
rect 902 338 936 1314
rect 1080 338 1114 1314
rect 1738 40 1772 1506
rect -108 -46 1714 -12
<< metal1 >>
rect -178 1592 1784 1604
rect -178 1558 -108 1592
rect 1714 1558 1784 1592
rect -178 1546 1784 1558
rect -178 1506 -120 1546
rect -178 40 -166 1506
rect -132 40 -120 1506
rect 1726 1506 1784 1546
rect 4 1417 1122 1420
rect 4 1408 1064 1417
rect 4 1374 16 1408
rect 4 1365 1064 1374
rect 1116 1365 1122 1417
rect 4 1362 1122 1365
rect 0 1314 58 1326
rect 0 338 12 1314
rect 46 338 58 1314
rect 0 175 58 338
rect 178 1314 236 1326
rect 178 338 190 1314
rect 224 338 236 1314
rect 178 263 236 338
rect 178 211 181 263
rect 233 211 236 263
rect 178 205 236 211
rect 356 1314 414 1326
rect 356 338 368 1314
rect 402 338 414 1314
rect 0 123 3 175
rect 55 123 58 175
rect 0 117 58 123
rect 356 175 414 338
rect 534 1314 592 1326
rect 534 338 546 1314
rect 580 338 592 1314
rect 534 263 592 338
rect 534 211 537 263
rect 589 211 592 263
rect 534 205 592 211
rect 712 1314 770 1326
rect 712 338 724 1314
rect 758 338 770 1314
rect 356 123 359 175
rect 411 123 414 175
rect 356 117 414 123
rect 712 175 770 338
rect 890 1314 948 1326
rect 890 338 902 1314
rect 936 338 948 1314
rect 890 263 948 338
rect 890 211 893 263
rect 945 211 948 263
rect 890 205 948 211
rect 1068 1314 1126 1326
rect 1068 338 1080 1314
rect 1114 338 1126 1314
rect 712 123 715 175
rect 767 123 770 175
rect 712 117 770 123
rect 1068 175 1126 338
rect 1068 123 1071 175
rect 1123 123 1126 175
rect 1068 117 1126 123
rect -178 0 -120 40
rect 1726 40 1738 1506
rect 1772 40 1784 1506
rect 1726 0 1784 40
rect -178 -12 1784 0
rect -178 -46 -108 -12
rect 1714 -46 1784 -12
rect -178 -58 1784 -46
<< via1 >>
rect 1064 1408 1116 1417
rect 1064 1374 1110 1408
rect 1110 1374 1116 1408
rect 1064 1365 1116 1374
rect 181 211 233 263
rect 3 123 55 175
rect 537 211 589 263
rect 359 123 411 175
rect 893 211 945 263
rect 715 123 767 175
rect 1071 123 1123 175
<< metal2 >>
rect 1052 1419 1606 1420
rect 1052 1417 1538 1419
rect 1052 1365 1064 1417
rect 1116 1365 1538 1417
rect 1052 1363 1538 1365
rect 1594 1363 1606 1419
rect 1052 1362 1606 1363
rect -12 265 1326 266
rect -12 263 1258 265
rect -12 211 181 263
rect 233 211 537 263
rect 589 211 893 263
rect 945 211 1258 263
rect -12 209 1258 211
rect 1314 209 1326 265
rect -12 208 1326 209
rect -12 177 1466 178
rect -12 175 1398 177
rect -12 123 3 175
rect 55 123 359 175
rect 411 123 715 175
rect 767 123 1071 175
rect 1123 123 1398 175
rect -12 121 1398 123
rect 1454 121 1466 177
rect -12 120 1466 121
<< via2 >>
rect 1538 1363 1594 1419
rect 1258 209 1314 265
rect 1398 121 1454 177
<< metal3 >>
rect 1526 1419 1606 1452
rect 1526 1363 1538 1419
rect 1594 1363 1606 1419
rect 1526 1330 1606 1363
rect 1246 265 1326 298
rect 1246 209 1258 265
rect 1314 209 1326 265
rect 1246 176 1326 209
rect 1386 177 1466 210
rect 1386 121 1398 177
rect 1454 121 1466 177
rect 1386 88 1466 121
<< labels >>
rlabel metal3 1246 176 1326 298 0 d
port 1 nsew
rlabel metal3 1526 1330 1606 1452 0 g
port 2 nsew
rlabel metal3 1386 88 1466 210 0 s
port 3 nsew
rlabel metal1 -178 -58 1784 0 0 vss
port 4 nsew
<< end >>
