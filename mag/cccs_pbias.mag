magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -214 -94 9008 1640
<< pmoslvt >>
rect 58 326 258 1326
rect 316 326 516 1326
rect 574 326 774 1326
rect 832 326 1032 1326
rect 1090 326 1290 1326
rect 1348 326 1548 1326
rect 1606 326 1806 1326
rect 1864 326 2064 1326
rect 2122 326 2322 1326
rect 2380 326 2580 1326
rect 2638 326 2838 1326
rect 2896 326 3096 1326
rect 3154 326 3354 1326
rect 3412 326 3612 1326
rect 3670 326 3870 1326
rect 3928 326 4128 1326
rect 4186 326 4386 1326
rect 4444 326 4644 1326
rect 4702 326 4902 1326
rect 4960 326 5160 1326
rect 5218 326 5418 1326
rect 5476 326 5676 1326
rect 5734 326 5934 1326
rect 5992 326 6192 1326
rect 6250 326 6450 1326
rect 6508 326 6708 1326
rect 6766 326 6966 1326
rect 7024 326 7224 1326
rect 7282 326 7482 1326
rect 7540 326 7740 1326
rect 7798 326 7998 1326
rect 8056 326 8256 1326
<< pdiff >>
rect 0 1314 58 1326
rect 0 338 12 1314
rect 46 338 58 1314
rect 0 326 58 338
rect 258 1314 316 1326
rect 258 338 270 1314
rect 304 338 316 1314
rect 258 326 316 338
rect 516 1314 574 1326
rect 516 338 528 1314
rect 562 338 574 1314
rect 516 326 574 338
rect 774 1314 832 1326
rect 774 338 786 1314
rect 820 338 832 1314
rect 774 326 832 338
rect 1032 1314 1090 1326
rect 1032 338 1044 1314
rect 1078 338 1090 1314
rect 1032 326 1090 338
rect 1290 1314 1348 1326
rect 1290 338 1302 1314
rect 1336 338 1348 1314
rect 1290 326 1348 338
rect 1548 1314 1606 1326
rect 1548 338 1560 1314
rect 1594 338 1606 1314
rect 1548 326 1606 338
rect 1806 1314 1864 1326
rect 1806 338 1818 1314
rect 1852 338 1864 1314
rect 1806 326 1864 338
rect 2064 1314 2122 1326
rect 2064 338 2076 1314
rect 2110 338 2122 1314
rect 2064 326 2122 338
rect 2322 1314 2380 1326
rect 2322 338 2334 1314
rect 2368 338 2380 1314
rect 2322 326 2380 338
rect 2580 1314 2638 1326
rect 2580 338 2592 1314
rect 2626 338 2638 1314
rect 2580 326 2638 338
rect 2838 1314 2896 1326
rect 2838 338 2850 1314
rect 2884 338 2896 1314
rect 2838 326 2896 338
rect 3096 1314 3154 1326
rect 3096 338 3108 1314
rect 3142 338 3154 1314
rect 3096 326 3154 338
rect 3354 1314 3412 1326
rect 3354 338 3366 1314
rect 3400 338 3412 1314
rect 3354 326 3412 338
rect 3612 1314 3670 1326
rect 3612 338 3624 1314
rect 3658 338 3670 1314
rect 3612 326 3670 338
rect 3870 1314 3928 1326
rect 3870 338 3882 1314
rect 3916 338 3928 1314
rect 3870 326 3928 338
rect 4128 1314 4186 1326
rect 4128 338 4140 1314
rect 4174 338 4186 1314
rect 4128 326 4186 338
rect 4386 1314 4444 1326
rect 4386 338 4398 1314
rect 4432 338 4444 1314
rect 4386 326 4444 338
rect 4644 1314 4702 1326
rect 4644 338 4656 1314
rect 4690 338 4702 1314
rect 4644 326 4702 338
rect 4902 1314 4960 1326
rect 4902 338 4914 1314
rect 4948 338 4960 1314
rect 4902 326 4960 338
rect 5160 1314 5218 1326
rect 5160 338 5172 1314
rect 5206 338 5218 1314
rect 5160 326 5218 338
rect 5418 1314 5476 1326
rect 5418 338 5430 1314
rect 5464 338 5476 1314
rect 5418 326 5476 338
rect 5676 1314 5734 1326
rect 5676 338 5688 1314
rect 5722 338 5734 1314
rect 5676 326 5734 338
rect 5934 1314 5992 1326
rect 5934 338 5946 1314
rect 5980 338 5992 1314
rect 5934 326 5992 338
rect 6192 1314 6250 1326
rect 6192 338 6204 1314
rect 6238 338 6250 1314
rect 6192 326 6250 338
rect 6450 1314 6508 1326
rect 6450 338 6462 1314
rect 6496 338 6508 1314
rect 6450 326 6508 338
rect 6708 1314 6766 1326
rect 6708 338 6720 1314
rect 6754 338 6766 1314
rect 6708 326 6766 338
rect 6966 1314 7024 1326
rect 6966 338 6978 1314
rect 7012 338 7024 1314
rect 6966 326 7024 338
rect 7224 1314 7282 1326
rect 7224 338 7236 1314
rect 7270 338 7282 1314
rect 7224 326 7282 338
rect 7482 1314 7540 1326
rect 7482 338 7494 1314
rect 7528 338 7540 1314
rect 7482 326 7540 338
rect 7740 1314 7798 1326
rect 7740 338 7752 1314
rect 7786 338 7798 1314
rect 7740 326 7798 338
rect 7998 1314 8056 1326
rect 7998 338 8010 1314
rect 8044 338 8056 1314
rect 7998 326 8056 338
rect 8256 1314 8314 1326
rect 8256 338 8268 1314
rect 8302 338 8314 1314
rect 8256 326 8314 338
<< pdiffc >>
rect 12 338 46 1314
rect 270 338 304 1314
rect 528 338 562 1314
rect 786 338 820 1314
rect 1044 338 1078 1314
rect 1302 338 1336 1314
rect 1560 338 1594 1314
rect 1818 338 1852 1314
rect 2076 338 2110 1314
rect 2334 338 2368 1314
rect 2592 338 2626 1314
rect 2850 338 2884 1314
rect 3108 338 3142 1314
rect 3366 338 3400 1314
rect 3624 338 3658 1314
rect 3882 338 3916 1314
rect 4140 338 4174 1314
rect 4398 338 4432 1314
rect 4656 338 4690 1314
rect 4914 338 4948 1314
rect 5172 338 5206 1314
rect 5430 338 5464 1314
rect 5688 338 5722 1314
rect 5946 338 5980 1314
rect 6204 338 6238 1314
rect 6462 338 6496 1314
rect 6720 338 6754 1314
rect 6978 338 7012 1314
rect 7236 338 7270 1314
rect 7494 338 7528 1314
rect 7752 338 7786 1314
rect 8010 338 8044 1314
rect 8268 338 8302 1314
<< nsubdiff >>
rect -178 1592 8972 1604
rect -178 1558 -108 1592
rect 8902 1558 8972 1592
rect -178 1546 8972 1558
rect -178 1506 -120 1546
rect -178 40 -166 1506
rect -132 40 -120 1506
rect 8914 1506 8972 1546
rect -178 0 -120 40
rect 8914 40 8926 1506
rect 8960 40 8972 1506
rect 8914 0 8972 40
rect -178 -12 8972 0
rect -178 -46 -108 -12
rect 8902 -46 8972 -12
rect -178 -58 8972 -46
<< nsubdiffcont >>
rect -108 1558 8902 1592
rect -166 40 -132 1506
rect 8926 40 8960 1506
rect -108 -46 8902 -12
<< poly >>
rect 0 1408 8314 1426
rect 0 1374 16 1408
rect 8298 1374 8314 1408
rect 0 1356 8314 1374
rect 58 1326 258 1356
rect 316 1326 516 1356
rect 574 1326 774 1356
rect 832 1326 1032 1356
rect 1090 1326 1290 1356
rect 1348 1326 1548 1356
rect 1606 1326 1806 1356
rect 1864 1326 2064 1356
rect 2122 1326 2322 1356
rect 2380 1326 2580 1356
rect 2638 1326 2838 1356
rect 2896 1326 3096 1356
rect 3154 1326 3354 1356
rect 3412 1326 3612 1356
rect 3670 1326 3870 1356
rect 3928 1326 4128 1356
rect 4186 1326 4386 1356
rect 4444 1326 4644 1356
rect 4702 1326 4902 1356
rect 4960 1326 5160 1356
rect 5218 1326 5418 1356
rect 5476 1326 5676 1356
rect 5734 1326 5934 1356
rect 5992 1326 6192 1356
rect 6250 1326 6450 1356
rect 6508 1326 6708 1356
rect 6766 1326 6966 1356
rect 7024 1326 7224 1356
rect 7282 1326 7482 1356
rect 7540 1326 7740 1356
rect 7798 1326 7998 1356
rect 8056 1326 8256 1356
rect 58 300 258 326
rect 316 300 516 326
rect 574 300 774 326
rect 832 300 1032 326
rect 1090 300 1290 326
rect 1348 300 1548 326
rect 1606 300 1806 326
rect 1864 300 2064 326
rect 2122 300 2322 326
rect 2380 300 2580 326
rect 2638 300 2838 326
rect 2896 300 3096 326
rect 3154 300 3354 326
rect 3412 300 3612 326
rect 3670 300 3870 326
rect 3928 300 4128 326
rect 4186 300 4386 326
rect 4444 300 4644 326
rect 4702 300 4902 326
rect 4960 300 5160 326
rect 5218 300 5418 326
rect 5476 300 5676 326
rect 5734 300 5934 326
rect 5992 300 6192 326
rect 6250 300 6450 326
rect 6508 300 6708 326
rect 6766 300 6966 326
rect 7024 300 7224 326
rect 7282 300 7482 326
rect 7540 300 7740 326
rect 7798 300 7998 326
rect 8056 300 8256 326
<< polycont >>
rect 16 1374 8298 1408
<< locali >>
rect -166 1558 -108 1592
rect 8902 1558 8960 1592
rect -166 1506 -132 1558
rect 8926 1506 8960 1558
rect 0 1374 16 1408
rect 8298 1374 8314 1408
rect 12 1314 46 1330
rect 12 322 46 338
rect 270 1314 304 1330
rect 270 322 304 338
rect 528 1314 562 1330
rect 528 322 562 338
rect 786 1314 820 1330
rect 786 322 820 338
rect 1044 1314 1078 1330
rect 1044 322 1078 338
rect 1302 1314 1336 1330
rect 1302 322 1336 338
rect 1560 1314 1594 1330
rect 1560 322 1594 338
rect 1818 1314 1852 1330
rect 1818 322 1852 338
rect 2076 1314 2110 1330
rect 2076 322 2110 338
rect 2334 1314 2368 1330
rect 2334 322 2368 338
rect 2592 1314 2626 1330
rect 2592 322 2626 338
rect 2850 1314 2884 1330
rect 2850 322 2884 338
rect 3108 1314 3142 1330
rect 3108 322 3142 338
rect 3366 1314 3400 1330
rect 3366 322 3400 338
rect 3624 1314 3658 1330
rect 3624 322 3658 338
rect 3882 1314 3916 1330
rect 3882 322 3916 338
rect 4140 1314 4174 1330
rect 4140 322 4174 338
rect 4398 1314 4432 1330
rect 4398 322 4432 338
rect 4656 1314 4690 1330
rect 4656 322 4690 338
rect 4914 1314 4948 1330
rect 4914 322 4948 338
rect 5172 1314 5206 1330
rect 5172 322 5206 338
rect 5430 1314 5464 1330
rect 5430 322 5464 338
rect 5688 1314 5722 1330
rect 5688 322 5722 338
rect 5946 1314 5980 1330
rect 5946 322 5980 338
rect 6204 1314 6238 1330
rect 6204 322 6238 338
rect 6462 1314 6496 1330
rect 6462 322 6496 338
rect 6720 1314 6754 1330
rect 6720 322 6754 338
rect 6978 1314 7012 1330
rect 6978 322 7012 338
rect 7236 1314 7270 1330
rect 7236 322 7270 338
rect 7494 1314 7528 1330
rect 7494 322 7528 338
rect 7752 1314 7786 1330
rect 7752 322 7786 338
rect 8010 1314 8044 1330
rect 8010 322 8044 338
rect 8268 1314 8302 1330
rect 8268 322 8302 338
rect -166 -12 -132 40
rect 8926 -12 8960 40
rect -166 -46 -108 -12
rect 8902 -46 8960 -12
<< viali >>
rect -108 1558 8902 1592
rect -166 40 -132 1506
rect 16 1374 8298 1408
rect 12 338 46 1314
rect 270 338 304 1314
rect 528 338 562 1314
rect 786 338 820 1314
rect 1044 338 1078 1314
rect 1302 338 1336 1314
rect 1560 338 1594 1314
rect 1818 338 1852 1314
rect 2076 338 2110 1314
rect 2334 338 2368 1314
rect 2592 338 2626 1314
rect 2850 338 2884 1314
rect 3108 338 3142 1314
rect 3366 338 3400 1314
rect 3624 338 3658 1314
rect 3882 338 3916 1314
rect 4140 338 4174 1314
rect 4398 338 4432 1314
rect 4656 338 4690 1314
rect 4914 338 4948 1314
rect 5172 338 5206 1314
rect 5430 338 5464 1314
rect 5688 338 5722 1314
rect 5946 338 5980 1314
rect 6204 338 6238 1314
rect 6462 338 6496 1314
rect 6720 338 6754 1314
rect 6978 338 7012 1314
rect 7236 338 7270 1314
rect 7494 338 7528 1314
rect 7752 338 7786 1314
rect 8010 338 8044 1314
rect 8268 338 8302 1314
rect 8926 40 8960 1506
rect -108 -46 8902 -12
<< metal1 >>
rect -178 1592 8972 1604
rect -178 1558 -108 1592
rect 8902 1558 8972 1592
rect -178 1546 8972 1558
rect -178 1506 -120 1546
rect -178 40 -166 1506
rect -132 40 -120 1506
rect 8914 1506 8972 1546
rect 4 1417 8310 1420
rect 4 1408 8252 1417
rect 4 1374 16 1408
rect 4 1365 8252 1374
rect 8304 1365 8310 1417
rect 4 1362 8310 1365
rect 0 1314 58 1326
rect 0 338 12 1314
rect 46 338 58 1314
rect 0 175 58 338
rect 258 1314 316 1326
rect 258 338 270 1314
rect 304 338 316 1314
rect 258 263 316 338
rect 258 211 261 263
rect 313 211 316 263
rect 258 205 316 211
rect 516 1314 574 1326
rect 516 338 528 1314
rect 562 338 574 1314
rect 0 123 3 175
rect 55 123 58 175
rect 0 117 58 123
rect 516 175 574 338
rect 774 1314 832 1326
rect 774 338 786 1314
rect 820 338 832 1314
rect 774 263 832 338
rect 774 211 777 263
rect 829 211 832 263
rect 774 205 832 211
rect 1032 1314 1090 1326
rect 1032 338 1044 1314
rect 1078 338 1090 1314
rect 516 123 519 175
rect 571 123 574 175
rect 516 117 574 123
rect 1032 175 1090 338
rect 1290 1314 1348 1326
rect 1290 338 1302 1314
rect 1336 338 1348 1314
rect 1290 263 1348 338
rect 1290 211 1293 263
rect 1345 211 1348 263
rect 1290 205 1348 211
rect 1548 1314 1606 1326
rect 1548 338 1560 1314
rect 1594 338 1606 1314
rect 1032 123 1035 175
rect 1087 123 1090 175
rect 1032 117 1090 123
rect 1548 175 1606 338
rect 1806 1314 1864 1326
rect 1806 338 1818 1314
rect 1852 338 1864 1314
rect 1806 263 1864 338
rect 1806 211 1809 263
rect 1861 211 1864 263
rect 1806 205 1864 211
rect 2064 1314 2122 1326
rect 2064 338 2076 1314
rect 2110 338 2122 1314
rect 1548 123 1551 175
rect 1603 123 1606 175
rect 1548 117 1606 123
rect 2064 175 2122 338
rect 2322 1314 2380 1326
rect 2322 338 2334 1314
rect 2368 338 2380 1314
rect 2322 263 2380 338
rect 2322 211 2325 263
rect 2377 211 2380 263
rect 2322 205 2380 211
rect 2580 1314 2638 1326
rect 2580 338 2592 1314
rect 2626 338 2638 1314
rect 2064 123 2067 175
rect 2119 123 2122 175
rect 2064 117 2122 123
rect 2580 175 2638 338
rect 2838 1314 2896 1326
rect 2838 338 2850 1314
rect 2884 338 2896 1314
rect 2838 263 2896 338
rect 2838 211 2841 263
rect 2893 211 2896 263
rect 2838 205 2896 211
rect 3096 1314 3154 1326
rect 3096 338 3108 1314
rect 3142 338 3154 1314
rect 2580 123 2583 175
rect 2635 123 2638 175
rect 2580 117 2638 123
rect 3096 175 3154 338
rect 3354 1314 3412 1326
rect 3354 338 3366 1314
rect 3400 338 3412 1314
rect 3354 263 3412 338
rect 3354 211 3357 263
rect 3409 211 3412 263
rect 3354 205 3412 211
rect 3612 1314 3670 1326
rect 3612 338 3624 1314
rect 3658 338 3670 1314
rect 3096 123 3099 175
rect 3151 123 3154 175
rect 3096 117 3154 123
rect 3612 175 3670 338
rect 3870 1314 3928 1326
rect 3870 338 3882 1314
rect 3916 338 3928 1314
rect 3870 263 3928 338
rect 3870 211 3873 263
rect 3925 211 3928 263
rect 3870 205 3928 211
rect 4128 1314 4186 1326
rect 4128 338 4140 1314
rect 4174 338 4186 1314
rect 3612 123 3615 175
rect 3667 123 3670 175
rect 3612 117 3670 123
rect 4128 175 4186 338
rect 4386 1314 4444 1326
rect 4386 338 4398 1314
rect 4432 338 4444 1314
rect 4386 263 4444 338
rect 4386 211 4389 263
rect 4441 211 4444 263
rect 4386 205 4444 211
rect 4644 1314 4702 1326
rect 4644 338 4656 1314
rect 4690 338 4702 1314
rect 4128 123 4131 175
rect 4183 123 4186 175
rect 4128 117 4186 123
rect 4644 175 4702 338
rect 4902 1314 4960 1326
rect 4902 338 4914 1314
rect 4948 338 4960 1314
rect 4902 263 4960 338
rect 4902 211 4905 263
rect 4957 211 4960 263
rect 4902 205 4960 211
rect 5160 1314 5218 1326
rect 5160 338 5172 1314
rect 5206 338 5218 1314
rect 4644 123 4647 175
rect 4699 123 4702 175
rect 4644 117 4702 123
rect 5160 175 5218 338
rect 5418 1314 5476 1326
rect 5418 338 5430 1314
rect 5464 338 5476 1314
rect 5418 263 5476 338
rect 5418 211 5421 263
rect 5473 211 5476 263
rect 5418 205 5476 211
rect 5676 1314 5734 1326
rect 5676 338 5688 1314
rect 5722 338 5734 1314
rect 5160 123 5163 175
rect 5215 123 5218 175
rect 5160 117 5218 123
rect 5676 175 5734 338
rect 5934 1314 5992 1326
rect 5934 338 5946 1314
rect 5980 338 5992 1314
rect 5934 263 5992 338
rect 5934 211 5937 263
rect 5989 211 5992 263
rect 5934 205 5992 211
rect 6192 1314 6250 1326
rect 6192 338 6204 1314
rect 6238 338 6250 1314
rect 5676 123 5679 175
rect 5731 123 5734 175
rect 5676 117 5734 123
rect 6192 175 6250 338
rect 6450 1314 6508 1326
rect 6450 338 6462 1314
rect 6496 338 6508 1314
rect 6450 263 6508 338
rect 6450 211 6453 263
rect 6505 211 6508 263
rect 6450 205 6508 211
rect 6708 1314 6766 1326
rect 6708 338 6720 1314
rect 6754 338 6766 1314
rect 6192 123 6195 175
rect 6247 123 6250 175
rect 6192 117 6250 123
rect 6708 175 6766 338
rect 6966 1314 7024 1326
rect 6966 338 6978 1314
rect 7012 338 7024 1314
rect 6966 263 7024 338
rect 6966 211 6969 263
rect 7021 211 7024 263
rect 6966 205 7024 211
rect 7224 1314 7282 1326
rect 7224 338 7236 1314
rect 7270 338 7282 1314
rect 6708 123 6711 175
rect 6763 123 6766 175
rect 6708 117 6766 123
rect 7224 175 7282 338
rect 7482 1314 7540 1326
rect 7482 338 7494 1314
rect 7528 338 7540 1314
rect 7482 263 7540 338
rect 7482 211 7485 263
rect 7537 211 7540 263
rect 7482 205 7540 211
rect 7740 1314 7798 1326
rect 7740 338 7752 1314
rect 7786 338 7798 1314
rect 7224 123 7227 175
rect 7279 123 7282 175
rect 7224 117 7282 123
rect 7740 175 7798 338
rect 7998 1314 8056 1326
rect 7998 338 8010 1314
rect 8044 338 8056 1314
rect 7998 263 8056 338
rect 7998 211 8001 263
rect 8053 211 8056 263
rect 7998 205 8056 211
rect 8256 1314 8314 1326
rect 8256 338 8268 1314
rect 8302 338 8314 1314
rect 7740 123 7743 175
rect 7795 123 7798 175
rect 7740 117 7798 123
rect 8256 175 8314 338
rect 8256 123 8259 175
rect 8311 123 8314 175
rect 8256 117 8314 123
rect -178 0 -120 40
rect 8914 40 8926 1506
rect 8960 40 8972 1506
rect 8914 0 8972 40
rect -178 -12 8972 0
rect -178 -46 -108 -12
rect 8902 -46 8972 -12
rect -178 -58 8972 -46
<< via1 >>
rect 8252 1408 8304 1417
rect 8252 1374 8298 1408
rect 8298 1374 8304 1408
rect 8252 1365 8304 1374
rect 261 211 313 263
rect 3 123 55 175
rect 777 211 829 263
rect 519 123 571 175
rect 1293 211 1345 263
rect 1035 123 1087 175
rect 1809 211 1861 263
rect 1551 123 1603 175
rect 2325 211 2377 263
rect 2067 123 2119 175
rect 2841 211 2893 263
rect 2583 123 2635 175
rect 3357 211 3409 263
rect 3099 123 3151 175
rect 3873 211 3925 263
rect 3615 123 3667 175
rect 4389 211 4441 263
rect 4131 123 4183 175
rect 4905 211 4957 263
rect 4647 123 4699 175
rect 5421 211 5473 263
rect 5163 123 5215 175
rect 5937 211 5989 263
rect 5679 123 5731 175
rect 6453 211 6505 263
rect 6195 123 6247 175
rect 6969 211 7021 263
rect 6711 123 6763 175
rect 7485 211 7537 263
rect 7227 123 7279 175
rect 8001 211 8053 263
rect 7743 123 7795 175
rect 8259 123 8311 175
<< metal2 >>
rect 8240 1419 8794 1420
rect 8240 1417 8726 1419
rect 8240 1365 8252 1417
rect 8304 1365 8726 1417
rect 8240 1363 8726 1365
rect 8782 1363 8794 1419
rect 8240 1362 8794 1363
rect -12 265 8514 266
rect -12 263 8446 265
rect -12 211 261 263
rect 313 211 777 263
rect 829 211 1293 263
rect 1345 211 1809 263
rect 1861 211 2325 263
rect 2377 211 2841 263
rect 2893 211 3357 263
rect 3409 211 3873 263
rect 3925 211 4389 263
rect 4441 211 4905 263
rect 4957 211 5421 263
rect 5473 211 5937 263
rect 5989 211 6453 263
rect 6505 211 6969 263
rect 7021 211 7485 263
rect 7537 211 8001 263
rect 8053 211 8446 263
rect -12 209 8446 211
rect 8502 209 8514 265
rect -12 208 8514 209
rect -12 177 8654 178
rect -12 175 8586 177
rect -12 123 3 175
rect 55 123 519 175
rect 571 123 1035 175
rect 1087 123 1551 175
rect 1603 123 2067 175
rect 2119 123 2583 175
rect 2635 123 3099 175
rect 3151 123 3615 175
rect 3667 123 4131 175
rect 4183 123 4647 175
rect 4699 123 5163 175
rect 5215 123 5679 175
rect 5731 123 6195 175
rect 6247 123 6711 175
rect 6763 123 7227 175
rect 7279 123 7743 175
rect 7795 123 8259 175
rect 8311 123 8586 175
rect -12 121 8586 123
rect 8642 121 8654 177
rect -12 120 8654 121
<< via2 >>
rect 8726 1363 8782 1419
rect 8446 209 8502 265
rect 8586 121 8642 177
<< metal3 >>
rect 8714 1419 8794 1452
rect 8714 1363 8726 1419
rect 8782 1363 8794 1419
rect 8714 1330 8794 1363
rect 8434 265 8514 298
rect 8434 209 8446 265
rect 8502 209 8514 265
rect 8434 176 8514 209
rect 8574 177 8654 210
rect 8574 121 8586 177
rect 8642 121 8654 177
rect 8574 88 8654 121
<< labels >>
rlabel metal3 8434 176 8514 298 0 d
port 1 nsew
rlabel metal3 8714 1330 8794 1452 0 g
port 2 nsew
rlabel metal3 8574 88 8654 210 0 s
port 3 nsew
rlabel metal1 -178 -58 8972 0 0 vdd
port 4 nsew
<< end >>
