magic
tech sky130A
magscale 1 2
timestamp 0
<< nmos >>
rect 58 326 458 1286
rect 516 326 916 1286
rect 974 326 1374 1286
rect 1432 326 1832 1286
rect 1890 326 2290 1286
rect 2348 326 2748 1286
rect 2806 326 3206 1286
rect 3264 326 3664 1286
rect 3722 326 4122 1286
rect 4180 326 4580 1286
rect 4638 326 5038 1286
rect 5096 326 5496 1286
rect 5554 326 5954 1286
rect 6012 326 6412 1286
rect 6470 326 6870 1286
rect 6928 326 7328 1286
rect 7386 326 7786 1286
rect 7844 326 8244 1286
rect 8302 326 8702 1286
rect 8760 326 9160 1286
rect 9218 326 9618 1286
rect 9676 326 10076 1286
rect 10134 326 10534 1286
rect 10592 326 10992 1286
rect 11050 326 11450 1286
rect 11508 326 11908 1286
rect 11966 326 12366 1286
rect 12424 326 12824 1286
rect 12882 326 13282 1286
rect 13340 326 13740 1286
<< ndiff >>
rect 0 1274 58 1286
rect 0 338 12 1274
rect 46 338 58 1274
rect 0 326 58 338
rect 458 1274 516 1286
rect 458 338 470 1274
rect 504 338 516 1274
rect 458 326 516 338
rect 916 1274 974 1286
rect 916 338 928 1274
rect 962 338 974 1274
rect 916 326 974 338
rect 1374 1274 1432 1286
rect 1374 338 1386 1274
rect 1420 338 1432 1274
rect 1374 326 1432 338
rect 1832 1274 1890 1286
rect 1832 338 1844 1274
rect 1878 338 1890 1274
rect 1832 326 1890 338
rect 2290 1274 2348 1286
rect 2290 338 2302 1274
rect 2336 338 2348 1274
rect 2290 326 2348 338
rect 2748 1274 2806 1286
rect 2748 338 2760 1274
rect 2794 338 2806 1274
rect 2748 326 2806 338
rect 3206 1274 3264 1286
rect 3206 338 3218 1274
rect 3252 338 3264 1274
rect 3206 326 3264 338
rect 3664 1274 3722 1286
rect 3664 338 3676 1274
rect 3710 338 3722 1274
rect 3664 326 3722 338
rect 4122 1274 4180 1286
rect 4122 338 4134 1274
rect 4168 338 4180 1274
rect 4122 326 4180 338
rect 4580 1274 4638 1286
rect 4580 338 4592 1274
rect 4626 338 4638 1274
rect 4580 326 4638 338
rect 5038 1274 5096 1286
rect 5038 338 5050 1274
rect 5084 338 5096 1274
rect 5038 326 5096 338
rect 5496 1274 5554 1286
rect 5496 338 5508 1274
rect 5542 338 5554 1274
rect 5496 326 5554 338
rect 5954 1274 6012 1286
rect 5954 338 5966 1274
rect 6000 338 6012 1274
rect 5954 326 6012 338
rect 6412 1274 6470 1286
rect 6412 338 6424 1274
rect 6458 338 6470 1274
rect 6412 326 6470 338
rect 6870 1274 6928 1286
rect 6870 338 6882 1274
rect 6916 338 6928 1274
rect 6870 326 6928 338
rect 7328 1274 7386 1286
rect 7328 338 7340 1274
rect 7374 338 7386 1274
rect 7328 326 7386 338
rect 7786 1274 7844 1286
rect 7786 338 7798 1274
rect 7832 338 7844 1274
rect 7786 326 7844 338
rect 8244 1274 8302 1286
rect 8244 338 8256 1274
rect 8290 338 8302 1274
rect 8244 326 8302 338
rect 8702 1274 8760 1286
rect 8702 338 8714 1274
rect 8748 338 8760 1274
rect 8702 326 8760 338
rect 9160 1274 9218 1286
rect 9160 338 9172 1274
rect 9206 338 9218 1274
rect 9160 326 9218 338
rect 9618 1274 9676 1286
rect 9618 338 9630 1274
rect 9664 338 9676 1274
rect 9618 326 9676 338
rect 10076 1274 10134 1286
rect 10076 338 10088 1274
rect 10122 338 10134 1274
rect 10076 326 10134 338
rect 10534 1274 10592 1286
rect 10534 338 10546 1274
rect 10580 338 10592 1274
rect 10534 326 10592 338
rect 10992 1274 11050 1286
rect 10992 338 11004 1274
rect 11038 338 11050 1274
rect 10992 326 11050 338
rect 11450 1274 11508 1286
rect 11450 338 11462 1274
rect 11496 338 11508 1274
rect 11450 326 11508 338
rect 11908 1274 11966 1286
rect 11908 338 11920 1274
rect 11954 338 11966 1274
rect 11908 326 11966 338
rect 12366 1274 12424 1286
rect 12366 338 12378 1274
rect 12412 338 12424 1274
rect 12366 326 12424 338
rect 12824 1274 12882 1286
rect 12824 338 12836 1274
rect 12870 338 12882 1274
rect 12824 326 12882 338
rect 13282 1274 13340 1286
rect 13282 338 13294 1274
rect 13328 338 13340 1274
rect 13282 326 13340 338
rect 13740 1274 13798 1286
rect 13740 338 13752 1274
rect 13786 338 13798 1274
rect 13740 326 13798 338
<< ndiffc >>
rect 12 338 46 1274
rect 470 338 504 1274
rect 928 338 962 1274
rect 1386 338 1420 1274
rect 1844 338 1878 1274
rect 2302 338 2336 1274
rect 2760 338 2794 1274
rect 3218 338 3252 1274
rect 3676 338 3710 1274
rect 4134 338 4168 1274
rect 4592 338 4626 1274
rect 5050 338 5084 1274
rect 5508 338 5542 1274
rect 5966 338 6000 1274
rect 6424 338 6458 1274
rect 6882 338 6916 1274
rect 7340 338 7374 1274
rect 7798 338 7832 1274
rect 8256 338 8290 1274
rect 8714 338 8748 1274
rect 9172 338 9206 1274
rect 9630 338 9664 1274
rect 10088 338 10122 1274
rect 10546 338 10580 1274
rect 11004 338 11038 1274
rect 11462 338 11496 1274
rect 11920 338 11954 1274
rect 12378 338 12412 1274
rect 12836 338 12870 1274
rect 13294 338 13328 1274
rect 13752 338 13786 1274
<< psubdiff >>
rect -178 1552 14456 1564
rect -178 1518 -108 1552
rect 14386 1518 14456 1552
rect -178 1506 14456 1518
rect -178 1466 -120 1506
rect -178 40 -166 1466
rect -132 40 -120 1466
rect 14398 1466 14456 1506
rect -178 0 -120 40
rect 14398 40 14410 1466
rect 14444 40 14456 1466
rect 14398 0 14456 40
rect -178 -12 14456 0
rect -178 -46 -108 -12
rect 14386 -46 14456 -12
rect -178 -58 14456 -46
<< psubdiffcont >>
rect -108 1518 14386 1552
rect -166 40 -132 1466
rect 14410 40 14444 1466
rect -108 -46 14386 -12
<< poly >>
rect 0 1368 13798 1386
rect 0 1334 16 1368
rect 13782 1334 13798 1368
rect 0 1316 13798 1334
rect 58 1286 458 1316
rect 516 1286 916 1316
rect 974 1286 1374 1316
rect 1432 1286 1832 1316
rect 1890 1286 2290 1316
rect 2348 1286 2748 1316
rect 2806 1286 3206 1316
rect 3264 1286 3664 1316
rect 3722 1286 4122 1316
rect 4180 1286 4580 1316
rect 4638 1286 5038 1316
rect 5096 1286 5496 1316
rect 5554 1286 5954 1316
rect 6012 1286 6412 1316
rect 6470 1286 6870 1316
rect 6928 1286 7328 1316
rect 7386 1286 7786 1316
rect 7844 1286 8244 1316
rect 8302 1286 8702 1316
rect 8760 1286 9160 1316
rect 9218 1286 9618 1316
rect 9676 1286 10076 1316
rect 10134 1286 10534 1316
rect 10592 1286 10992 1316
rect 11050 1286 11450 1316
rect 11508 1286 11908 1316
rect 11966 1286 12366 1316
rect 12424 1286 12824 1316
rect 12882 1286 13282 1316
rect 13340 1286 13740 1316
rect 58 300 458 326
rect 516 300 916 326
rect 974 300 1374 326
rect 1432 300 1832 326
rect 1890 300 2290 326
rect 2348 300 2748 326
rect 2806 300 3206 326
rect 3264 300 3664 326
rect 3722 300 4122 326
rect 4180 300 4580 326
rect 4638 300 5038 326
rect 5096 300 5496 326
rect 5554 300 5954 326
rect 6012 300 6412 326
rect 6470 300 6870 326
rect 6928 300 7328 326
rect 7386 300 7786 326
rect 7844 300 8244 326
rect 8302 300 8702 326
rect 8760 300 9160 326
rect 9218 300 9618 326
rect 9676 300 10076 326
rect 10134 300 10534 326
rect 10592 300 10992 326
rect 11050 300 11450 326
rect 11508 300 11908 326
rect 11966 300 12366 326
rect 12424 300 12824 326
rect 12882 300 13282 326
rect 13340 300 13740 326
<< polycont >>
rect 16 1334 13782 1368
<< locali >>
rect -166 1518 -108 1552
rect 14386 1518 14444 1552
rect -166 1466 -132 1518
rect 14410 1466 14444 1518
rect 0 1334 16 1368
rect 13782 1334 13798 1368
rect 12 1274 46 1290
rect 12 322 46 338
rect 470 1274 504 1290
rect 470 322 504 338
rect 928 1274 962 1290
rect 928 322 962 338
rect 1386 1274 1420 1290
rect 1386 322 1420 338
rect 1844 1274 1878 1290
rect 1844 322 1878 338
rect 2302 1274 2336 1290
rect 2302 322 2336 338
rect 2760 1274 2794 1290
rect 2760 322 2794 338
rect 3218 1274 3252 1290
rect 3218 322 3252 338
rect 3676 1274 3710 1290
rect 3676 322 3710 338
rect 4134 1274 4168 1290
rect 4134 322 4168 338
rect 4592 1274 4626 1290
rect 4592 322 4626 338
rect 5050 1274 5084 1290
rect 5050 322 5084 338
rect 5508 1274 5542 1290
rect 5508 322 5542 338
rect 5966 1274 6000 1290
rect 5966 322 6000 338
rect 6424 1274 6458 1290
rect 6424 322 6458 338
rect 6882 1274 6916 1290
rect 6882 322 6916 338
rect 7340 1274 7374 1290
rect 7340 322 7374 338
rect 7798 1274 7832 1290
rect 7798 322 7832 338
rect 8256 1274 8290 1290
rect 8256 322 8290 338
rect 8714 1274 8748 1290
rect 8714 322 8748 338
rect 9172 1274 9206 1290
rect 9172 322 9206 338
rect 9630 1274 9664 1290
rect 9630 322 9664 338
rect 10088 1274 10122 1290
rect 10088 322 10122 338
rect 10546 1274 10580 1290
rect 10546 322 10580 338
rect 11004 1274 11038 1290
rect 11004 322 11038 338
rect 11462 1274 11496 1290
rect 11462 322 11496 338
rect 11920 1274 11954 1290
rect 11920 322 11954 338
rect 12378 1274 12412 1290
rect 12378 322 12412 338
rect 12836 1274 12870 1290
rect 12836 322 12870 338
rect 13294 1274 13328 1290
rect 13294 322 13328 338
rect 13752 1274 13786 1290
rect 13752 322 13786 338
rect -166 -12 -132 40
rect 14410 -12 14444 40
rect -166 -46 -108 -12
rect 14386 -46 14444 -12
<< viali >>
rect -108 1518 14386 1552
rect -166 40 -132 1466
rect 16 1334 13782 1368
rect 12 338 46 1274
rect 470 338 504 1274
rect 928 338 962 1274
rect 1386 338 1420 1274
rect 1844 338 1878 1274
rect 2302 338 2336 1274
rect 2760 338 2794 1274
rect 3218 338 3252 1274
rect 3676 338 3710 1274
rect 4134 338 4168 1274
rect 4592 338 4626 1274
rect 5050 338 5084 1274
rect 5508 338 5542 1274
rect 5966 338 6000 1274
rect 6424 338 6458 1274
rect 6882 338 6916 1274
rect 7340 338 7374 1274
rect 7798 338 7832 1274
rect 8256 338 8290 1274
rect 8714 338 8748 1274
rect 9172 338 9206 1274
rect 9630 338 9664 1274
rect 10088 338 10122 1274
rect 10546 338 10580 1274
rect 11004 338 11038 1274
rect 11462 338 11496 1274
rect 11920 338 11954 1274
rect 12378 338 12412 1274
rect 12836 338 12870 1274
rect 13294 338 13328 1274
rect 13752 338 13786 1274
rect 14410 40 14444 1466
rect -108 -46 14386 -12
<< metal1 >>
rect -178 1552 14456 1564
rect -178 1518 -108 1552
rect 14386 1518 14456 1552
rect -178 1506 14456 1518
rect -178 1466 -120 1506
rect -178 40 -166 1466
rect -132 40 -120 1466
rect 14398 1466 14456 1506
rect 4 1377 13794 1380
rect 4 1368 13736 1377
rect 4 1334 16 1368
rect 4 1325 13736 1334
rect 13788 1325 13794 1377
rect 4 1322 13794 1325
rect 0 1274 58 1286
rect 0 338 12 1274
rect 46 338 58 1274
rect 0 175 58 338
rect 458 1274 516 1286
rect 458 338 470 1274
rect 504 338 516 1274
rect 458 263 516 338
rect 458 211 461 263
rect 513 211 516 263
rect 458 205 516 211
rect 916 1274 974 1286
rect 916 338 928 1274
rect 962 338 974 1274
rect 0 123 3 175
rect 55 123 58 175
rect 0 117 58 123
rect 916 175 974 338
rect 1374 1274 1432 1286
rect 1374 338 1386 1274
rect 1420 338 1432 1274
rect 1374 263 1432 338
rect 1374 211 1377 263
rect 1429 211 1432 263
rect 1374 205 1432 211
rect 1832 1274 1890 1286
rect 1832 338 1844 1274
rect 1878 338 1890 1274
rect 916 123 919 175
rect 971 123 974 175
rect 916 117 974 123
rect 1832 175 1890 338
rect 2290 1274 2348 1286
rect 2290 338 2302 1274
rect 2336 338 2348 1274
rect 2290 263 2348 338
rect 2290 211 2293 263
rect 2345 211 2348 263
rect 2290 205 2348 211
rect 2748 1274 2806 1286
rect 2748 338 2760 1274
rect 2794 338 2806 1274
rect 1832 123 1835 175
rect 1887 123 1890 175
rect 1832 117 1890 123
rect 2748 175 2806 338
rect 3206 1274 3264 1286
rect 3206 338 3218 1274
rect 3252 338 3264 1274
rect 3206 263 3264 338
rect 3206 211 3209 263
rect 3261 211 3264 263
rect 3206 205 3264 211
rect 3664 1274 3722 1286
rect 3664 338 3676 1274
rect 3710 338 3722 1274
rect 2748 123 2751 175
rect 2803 123 2806 175
rect 2748 117 2806 123
rect 3664 175 3722 338
rect 4122 1274 4180 1286
rect 4122 338 4134 1274
rect 4168 338 4180 1274
rect 4122 263 4180 338
rect 4122 211 4125 263
rect 4177 211 4180 263
rect 4122 205 4180 211
rect 4580 1274 4638 1286
rect 4580 338 4592 1274
rect 4626 338 4638 1274
rect 3664 123 3667 175
rect 3719 123 3722 175
rect 3664 117 3722 123
rect 4580 175 4638 338
rect 5038 1274 5096 1286
rect 5038 338 5050 1274
rect 5084 338 5096 1274
rect 5038 263 5096 338
rect 5038 211 5041 263
rect 5093 211 5096 263
rect 5038 205 5096 211
rect 5496 1274 5554 1286
rect 5496 338 5508 1274
rect 5542 338 5554 1274
rect 4580 123 4583 175
rect 4635 123 4638 175
rect 4580 117 4638 123
rect 5496 175 5554 338
rect 5954 1274 6012 1286
rect 5954 338 5966 1274
rect 6000 338 6012 1274
rect 5954 263 6012 338
rect 5954 211 5957 263
rect 6009 211 6012 263
rect 5954 205 6012 211
rect 6412 1274 6470 1286
rect 6412 338 6424 1274
rect 6458 338 6470 1274
rect 5496 123 5499 175
rect 5551 123 5554 175
rect 5496 117 5554 123
rect 6412 175 6470 338
rect 6870 1274 6928 1286
rect 6870 338 6882 1274
rect 6916 338 6928 1274
rect 6870 263 6928 338
rect 6870 211 6873 263
rect 6925 211 6928 263
rect 6870 205 6928 211
rect 7328 1274 7386 1286
rect 7328 338 7340 1274
rect 7374 338 7386 1274
rect 6412 123 6415 175
rect 6467 123 6470 175
rect 6412 117 6470 123
rect 7328 175 7386 338
rect 7786 1274 7844 1286
rect 7786 338 7798 1274
rect 7832 338 7844 1274
rect 7786 263 7844 338
rect 7786 211 7789 263
rect 7841 211 7844 263
rect 7786 205 7844 211
rect 8244 1274 8302 1286
rect 8244 338 8256 1274
rect 8290 338 8302 1274
rect 7328 123 7331 175
rect 7383 123 7386 175
rect 7328 117 7386 123
rect 8244 175 8302 338
rect 8702 1274 8760 1286
rect 8702 338 8714 1274
rect 8748 338 8760 1274
rect 8702 263 8760 338
rect 8702 211 8705 263
rect 8757 211 8760 263
rect 8702 205 8760 211
rect 9160 1274 9218 1286
rect 9160 338 9172 1274
rect 9206 338 9218 1274
rect 8244 123 8247 175
rect 8299 123 8302 175
rect 8244 117 8302 123
rect 9160 175 9218 338
rect 9618 1274 9676 1286
rect 9618 338 9630 1274
rect 9664 338 9676 1274
rect 9618 263 9676 338
rect 9618 211 9621 263
rect 9673 211 9676 263
rect 9618 205 9676 211
rect 10076 1274 10134 1286
rect 10076 338 10088 1274
rect 10122 338 10134 1274
rect 9160 123 9163 175
rect 9215 123 9218 175
rect 9160 117 9218 123
rect 10076 175 10134 338
rect 10534 1274 10592 1286
rect 10534 338 10546 1274
rect 10580 338 10592 1274
rect 10534 263 10592 338
rect 10534 211 10537 263
rect 10589 211 10592 263
rect 10534 205 10592 211
rect 10992 1274 11050 1286
rect 10992 338 11004 1274
rect 11038 338 11050 1274
rect 10076 123 10079 175
rect 10131 123 10134 175
rect 10076 117 10134 123
rect 10992 175 11050 338
rect 11450 1274 11508 1286
rect 11450 338 11462 1274
rect 11496 338 11508 1274
rect 11450 263 11508 338
rect 11450 211 11453 263
rect 11505 211 11508 263
rect 11450 205 11508 211
rect 11908 1274 11966 1286
rect 11908 338 11920 1274
rect 11954 338 11966 1274
rect 10992 123 10995 175
rect 11047 123 11050 175
rect 10992 117 11050 123
rect 11908 175 11966 338
rect 12366 1274 12424 1286
rect 12366 338 12378 1274
rect 12412 338 12424 1274
rect 12366 263 12424 338
rect 12366 211 12369 263
rect 12421 211 12424 263
rect 12366 205 12424 211
rect 12824 1274 12882 1286
rect 12824 338 12836 1274
rect 12870 338 12882 1274
rect 11908 123 11911 175
rect 11963 123 11966 175
rect 11908 117 11966 123
rect 12824 175 12882 338
rect 13282 1274 13340 1286
rect 13282 338 13294 1274
rect 13328 338 13340 1274
rect 13282 263 13340 338
rect 13282 211 13285 263
rect 13337 211 13340 263
rect 13282 205 13340 211
rect 13740 1274 13798 1286
rect 13740 338 13752 1274
rect 13786 338 13798 1274
rect 12824 123 12827 175
rect 12879 123 12882 175
rect 12824 117 12882 123
rect 13740 175 13798 338
rect 13740 123 13743 175
rect 13795 123 13798 175
rect 13740 117 13798 123
rect -178 0 -120 40
rect 14398 40 14410 1466
rect 14444 40 14456 1466
rect 14398 0 14456 40
rect -178 -12 14456 0
rect -178 -46 -108 -12
rect 14386 -46 14456 -12
rect -178 -58 14456 -46
<< via1 >>
rect 13736 1368 13788 1377
rect 13736 1334 13782 1368
rect 13782 1334 13788 1368
rect 13736 1325 13788 1334
rect 461 211 513 263
rect 3 123 55 175
rect 1377 211 1429 263
rect 919 123 971 175
rect 2293 211 2345 263
rect 1835 123 1887 175
rect 3209 211 3261 263
rect 2751 123 2803 175
rect 4125 211 4177 263
rect 3667 123 3719 175
rect 5041 211 5093 263
rect 4583 123 4635 175
rect 5957 211 6009 263
rect 5499 123 5551 175
rect 6873 211 6925 263
rect 6415 123 6467 175
rect 7789 211 7841 263
rect 7331 123 7383 175
rect 8705 211 8757 263
rect 8247 123 8299 175
rect 9621 211 9673 263
rect 9163 123 9215 175
rect 10537 211 10589 263
rect 10079 123 10131 175
rect 11453 211 11505 263
rect 10995 123 11047 175
rect 12369 211 12421 263
rect 11911 123 11963 175
rect 13285 211 13337 263
rect 12827 123 12879 175
rect 13743 123 13795 175
<< metal2 >>
rect 13724 1379 14278 1380
rect 13724 1377 14210 1379
rect 13724 1325 13736 1377
rect 13788 1325 14210 1377
rect 13724 1323 14210 1325
rect 14266 1323 14278 1379
rect 13724 1322 14278 1323
rect -12 265 13998 266
rect -12 263 13930 265
rect -12 211 461 263
rect 513 211 1377 263
rect 1429 211 2293 263
rect 2345 211 3209 263
rect 3261 211 4125 263
rect 4177 211 5041 263
rect 5093 211 5957 263
rect 6009 211 6873 263
rect 6925 211 7789 263
rect 7841 211 8705 263
rect 8757 211 9621 263
rect 9673 211 10537 263
rect 10589 211 11453 263
rect 11505 211 12369 263
rect 12421 211 13285 263
rect 13337 211 13930 263
rect -12 209 13930 211
rect 13986 209 13998 265
rect -12 208 13998 209
rect -12 177 14138 178
rect -12 175 14070 177
rect -12 123 3 175
rect 55 123 919 175
rect 971 123 1835 175
rect 1887 123 2751 175
rect 2803 123 3667 175
rect 3719 123 4583 175
rect 4635 123 5499 175
rect 5551 123 6415 175
rect 6467 123 7331 175
rect 7383 123 8247 175
rect 8299 123 9163 175
rect 9215 123 10079 175
rect 10131 123 10995 175
rect 11047 123 11911 175
rect 11963 123 12827 175
rect 12879 123 13743 175
rect 13795 123 14070 175
rect -12 121 14070 123
rect 14126 121 14138 177
rect -12 120 14138 121
<< via2 >>
rect 14210 1323 14266 1379
rect 13930 209 13986 265
rect 14070 121 14126 177
<< metal3 >>
rect 14198 1379 14278 1412
rect 14198 1323 14210 1379
rect 14266 1323 14278 1379
rect 14198 1290 14278 1323
rect 13918 265 13998 298
rect 13918 209 13930 265
rect 13986 209 13998 265
rect 13918 176 13998 209
rect 14058 177 14138 210
rect 14058 121 14070 177
rect 14126 121 14138 177
rect 14058 88 14138 121
<< labels >>
rlabel metal3 13918 176 13998 298 0 d
port 1 nsew
rlabel metal3 14198 1290 14278 1412 0 g
port 2 nsew
rlabel metal3 14058 88 14138 210 0 s
port 3 nsew
rlabel metal1 -178 -58 14456 0 0 vss
port 4 nsew
<< end >>
