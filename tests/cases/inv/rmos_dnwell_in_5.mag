magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2150 -1550 3206 6002
<< dnwell >>
rect -657 -290 1946 4742
<< nwell >>
rect -970 4536 2026 4822
rect -970 -84 -684 4536
rect 1740 -84 2026 4536
rect -970 -370 2026 -84
<< nmoslvt >>
rect 58 3832 258 4232
rect 428 3832 628 4232
rect 798 3832 998 4232
rect 58 2628 258 3028
rect 428 2628 628 3028
rect 798 2628 998 3028
rect 58 1424 258 1824
rect 428 1424 628 1824
rect 798 1424 998 1824
rect 58 220 258 620
rect 428 220 628 620
rect 798 220 998 620
<< ndiff >>
rect 0 4220 58 4232
rect 0 3844 12 4220
rect 46 3844 58 4220
rect 0 3832 58 3844
rect 258 4220 316 4232
rect 258 3844 270 4220
rect 304 3844 316 4220
rect 258 3832 316 3844
rect 370 4220 428 4232
rect 370 3844 382 4220
rect 416 3844 428 4220
rect 370 3832 428 3844
rect 628 4220 686 4232
rect 628 3844 640 4220
rect 674 3844 686 4220
rect 628 3832 686 3844
rect 740 4220 798 4232
rect 740 3844 752 4220
rect 786 3844 798 4220
rect 740 3832 798 3844
rect 998 4220 1056 4232
rect 998 3844 1010 4220
rect 1044 3844 1056 4220
rect 998 3832 1056 3844
rect 0 3016 58 3028
rect 0 2640 12 3016
rect 46 2640 58 3016
rect 0 2628 58 2640
rect 258 3016 316 3028
rect 258 2640 270 3016
rect 304 2640 316 3016
rect 258 2628 316 2640
rect 370 3016 428 3028
rect 370 2640 382 3016
rect 416 2640 428 3016
rect 370 2628 428 2640
rect 628 3016 686 3028
rect 628 2640 640 3016
rect 674 2640 686 3016
rect 628 2628 686 2640
rect 740 3016 798 3028
rect 740 2640 752 3016
rect 786 2640 798 3016
rect 740 2628 798 2640
rect 998 3016 1056 3028
rect 998 2640 1010 3016
rect 1044 2640 1056 3016
rect 998 2628 1056 2640
rect 0 1812 58 1824
rect 0 1436 12 1812
rect 46 1436 58 1812
rect 0 1424 58 1436
rect 258 1812 316 1824
rect 258 1436 270 1812
rect 304 1436 316 1812
rect 258 1424 316 1436
rect 370 1812 428 1824
rect 370 1436 382 1812
rect 416 1436 428 1812
rect 370 1424 428 1436
rect 628 1812 686 1824
rect 628 1436 640 1812
rect 674 1436 686 1812
rect 628 1424 686 1436
rect 740 1812 798 1824
rect 740 1436 752 1812
rect 786 1436 798 1812
rect 740 1424 798 1436
rect 998 1812 1056 1824
rect 998 1436 1010 1812
rect 1044 1436 1056 1812
rect 998 1424 1056 1436
rect 0 608 58 620
rect 0 232 12 608
rect 46 232 58 608
rect 0 220 58 232
rect 258 608 316 620
rect 258 232 270 608
rect 304 232 316 608
rect 258 220 316 232
rect 370 608 428 620
rect 370 232 382 608
rect 416 232 428 608
rect 370 220 428 232
rect 628 608 686 620
rect 628 232 640 608
rect 674 232 686 608
rect 628 220 686 232
rect 740 608 798 620
rect 740 232 752 608
rect 786 232 798 608
rect 740 220 798 232
rect 998 608 1056 620
rect 998 232 1010 608
rect 1044 232 1056 608
rect 998 220 1056 232
<< ndiffc >>
rect 12 3844 46 4220
rect 270 3844 304 4220
rect 382 3844 416 4220
rect 640 3844 674 4220
rect 752 3844 786 4220
rect 1010 3844 1044 4220
rect 12 2640 46 3016
rect 270 2640 304 3016
rect 382 2640 416 3016
rect 640 2640 674 3016
rect 752 2640 786 3016
rect 1010 2640 1044 3016
rect 12 1436 46 1812
rect 270 1436 304 1812
rect 382 1436 416 1812
rect 640 1436 674 1812
rect 752 1436 786 1812
rect 1010 1436 1044 1812
rect 12 232 46 608
rect 270 232 304 608
rect 382 232 416 608
rect 640 232 674 608
rect 752 232 786 608
rect 1010 232 1044 608
<< psubdiff >>
rect -658 4498 1714 4510
rect -658 4464 -588 4498
rect 1644 4464 1714 4498
rect -658 4452 1714 4464
rect -658 4412 -600 4452
rect -658 40 -646 4412
rect -612 40 -600 4412
rect 1656 4412 1714 4452
rect -658 0 -600 40
rect 1656 40 1668 4412
rect 1702 40 1714 4412
rect 1656 0 1714 40
rect -658 -12 1714 0
rect -658 -46 -588 -12
rect 1644 -46 1714 -12
rect -658 -58 1714 -46
<< nsubdiff >>
rect -778 4618 1834 4630
rect -778 4584 -708 4618
rect 1764 4584 1834 4618
rect -778 4572 1834 4584
rect -778 4532 -720 4572
rect -778 -80 -766 4532
rect -732 -80 -720 4532
rect 1776 4532 1834 4572
rect -778 -120 -720 -80
rect 1776 -80 1788 4532
rect 1822 -80 1834 4532
rect 1776 -120 1834 -80
rect -778 -132 1834 -120
rect -778 -166 -708 -132
rect 1764 -166 1834 -132
rect -778 -178 1834 -166
<< psubdiffcont >>
rect -588 4464 1644 4498
rect -646 40 -612 4412
rect 1668 40 1702 4412
rect -588 -46 1644 -12
<< nsubdiffcont >>
rect -708 4584 1764 4618
rect -766 -80 -732 4532
rect 1788 -80 1822 4532
rect -708 -166 1764 -132
<< poly >>
rect 0 4314 1056 4332
rect 0 4280 16 4314
rect 1040 4280 1056 4314
rect 0 4262 1056 4280
rect 58 4232 258 4262
rect 428 4232 628 4262
rect 798 4232 998 4262
rect 58 3806 258 3832
rect 428 3806 628 3832
rect 798 3806 998 3832
rect 0 3110 316 3128
rect 0 3076 16 3110
rect 300 3076 316 3110
rect 0 3058 316 3076
rect 370 3110 686 3128
rect 370 3076 386 3110
rect 670 3076 686 3110
rect 370 3058 686 3076
rect 740 3110 1056 3128
rect 740 3076 756 3110
rect 1040 3076 1056 3110
rect 740 3058 1056 3076
rect 58 3028 258 3058
rect 428 3028 628 3058
rect 798 3028 998 3058
rect 58 2602 258 2628
rect 428 2602 628 2628
rect 798 2602 998 2628
rect 58 1824 258 1850
rect 428 1824 628 1850
rect 798 1824 998 1850
rect 58 1394 258 1424
rect 428 1394 628 1424
rect 798 1394 998 1424
rect 0 1376 316 1394
rect 0 1342 16 1376
rect 300 1342 316 1376
rect 0 1324 316 1342
rect 370 1376 686 1394
rect 370 1342 386 1376
rect 670 1342 686 1376
rect 370 1324 686 1342
rect 740 1376 1056 1394
rect 740 1342 756 1376
rect 1040 1342 1056 1376
rect 740 1324 1056 1342
rect 58 620 258 646
rect 428 620 628 646
rect 798 620 998 646
rect 58 190 258 220
rect 428 190 628 220
rect 798 190 998 220
rect 0 172 1056 190
rect 0 138 16 172
rect 1040 138 1056 172
rect 0 120 1056 138
<< polycont >>
rect 16 4280 1040 4314
rect 16 3076 300 3110
rect 386 3076 670 3110
rect 756 3076 1040 3110
rect 16 1342 300 1376
rect 386 1342 670 1376
rect 756 1342 1040 1376
rect 16 138 1040 172
<< locali >>
rect -766 4584 -708 4618
rect 1764 4584 1822 4618
rect -766 4532 -732 4584
rect 1788 4532 1822 4584
rect -646 4464 -588 4498
rect 1644 4464 1702 4498
rect -646 4412 -612 4464
rect 1668 4412 1702 4464
rect 0 4280 16 4314
rect 1040 4280 1056 4314
rect 12 4220 46 4236
rect 12 3828 46 3844
rect 270 4220 304 4236
rect 270 3828 304 3844
rect 382 4220 416 4236
rect 382 3828 416 3844
rect 640 4220 674 4236
rect 640 3828 674 3844
rect 752 4220 786 4236
rect 752 3828 786 3844
rect 1010 4220 1044 4236
rect 1010 3828 1044 3844
rect 0 3076 16 3110
rect 300 3076 316 3110
rect 370 3076 386 3110
rect 670 3076 686 3110
rect 740 3076 756 3110
rect 1040 3076 1056 3110
rect 12 3016 46 3032
rect 12 2624 46 2640
rect 270 3016 304 3032
rect 270 2624 304 2640
rect 382 3016 416 3032
rect 382 2624 416 2640
rect 640 3016 674 3032
rect 640 2624 674 2640
rect 752 3016 786 3032
rect 752 2624 786 2640
rect 1010 3016 1044 3032
rect 1010 2624 1044 2640
rect 12 1812 46 1828
rect 12 1420 46 1436
rect 270 1812 304 1828
rect 270 1420 304 1436
rect 382 1812 416 1828
rect 382 1420 416 1436
rect 640 1812 674 1828
rect 640 1420 674 1436
rect 752 1812 786 1828
rect 752 1420 786 1436
rect 1010 1812 1044 1828
rect 1010 1420 1044 1436
rect 0 1342 16 1376
rect 300 1342 316 1376
rect 370 1342 386 1376
rect 670 1342 686 1376
rect 740 1342 756 1376
rect 1040 1342 1056 1376
rect 12 608 46 624
rect 12 216 46 232
rect 270 608 304 624
rect 270 216 304 232
rect 382 608 416 624
rect 382 216 416 232
rect 640 608 674 624
rect 640 216 674 232
rect 752 608 786 624
rect 752 216 786 232
rect 1010 608 1044 624
rect 1010 216 1044 232
rect 0 138 16 172
rect 1040 138 1056 172
rect -646 -12 -612 40
rect 1668 -12 1702 40
rect -646 -46 -588 -12
rect 1644 -46 1702 -12
rect -766 -132 -732 -80
rect 1788 -132 1822 -80
rect -766 -166 -708 -132
rect 1764 -166 1822 -132
<< viali >>
rect -708 4584 1764 4618
rect -766 -80 -732 4532
rect -588 4464 1644 4498
rect -646 40 -612 4412
rect 16 4280 1040 4314
rect 12 3844 46 4220
rect 270 3844 304 4220
rect 382 3844 416 4220
rect 640 3844 674 4220
rect 752 3844 786 4220
rect 1010 3844 1044 4220
rect 16 3076 300 3110
rect 386 3076 670 3110
rect 756 3076 1040 3110
rect 12 2640 46 3016
rect 270 2640 304 3016
rect 382 2640 416 3016
rect 640 2640 674 3016
rect 752 2640 786 3016
rect 1010 2640 1044 3016
rect 12 1436 46 1812
rect 270 1436 304 1812
rect 382 1436 416 1812
rect 640 1436 674 1812
rect 752 1436 786 1812
rect 1010 1436 1044 1812
rect 16 1342 300 1376
rect 386 1342 670 1376
rect 756 1342 1040 1376
rect 12 232 46 608
rect 270 232 304 608
rect 382 232 416 608
rect 640 232 674 608
rect 752 232 786 608
rect 1010 232 1044 608
rect 16 138 1040 172
rect 1668 40 1702 4412
rect -588 -46 1644 -12
rect 1788 -80 1822 4532
rect -708 -166 1764 -132
<< metal1 >>
rect -778 4618 1834 4630
rect -778 4584 -708 4618
rect 1764 4584 1834 4618
rect -778 4572 1834 4584
rect -778 4532 -720 4572
rect -778 -80 -766 4532
rect -732 -80 -720 4532
rect 1776 4532 1834 4572
rect -658 4498 1714 4510
rect -658 4464 -588 4498
rect 1644 4464 1714 4498
rect -658 4452 1714 4464
rect -658 4412 -600 4452
rect -658 40 -646 4412
rect -612 4326 -600 4412
rect 1656 4412 1714 4452
rect 1656 4326 1668 4412
rect -612 4314 1668 4326
rect -612 4280 16 4314
rect 1040 4280 1668 4314
rect -612 4268 1668 4280
rect -612 3122 -600 4268
rect 0 4220 58 4268
rect 0 3844 12 4220
rect 46 3844 58 4220
rect 0 3832 58 3844
rect 258 4220 316 4268
rect 258 3844 270 4220
rect 304 3844 316 4220
rect 258 3832 316 3844
rect 370 4220 428 4268
rect 370 3844 382 4220
rect 416 3844 428 4220
rect 370 3832 428 3844
rect 628 4220 686 4268
rect 628 3844 640 4220
rect 674 3844 686 4220
rect 628 3832 686 3844
rect 740 4220 798 4268
rect 740 3844 752 4220
rect 786 3844 798 4220
rect 740 3832 798 3844
rect 998 4220 1056 4268
rect 998 3844 1010 4220
rect 1044 3844 1056 4220
rect 998 3832 1056 3844
rect 1656 3122 1668 4268
rect -612 3110 312 3122
rect -612 3076 16 3110
rect 300 3093 312 3110
rect 374 3119 682 3122
rect 300 3076 316 3093
rect -612 3064 316 3076
rect 374 3067 380 3119
rect 432 3110 624 3119
rect 432 3067 624 3076
rect 676 3067 682 3119
rect 744 3110 1668 3122
rect 744 3093 756 3110
rect 374 3064 682 3067
rect 740 3076 756 3093
rect 1040 3076 1668 3110
rect 740 3064 1668 3076
rect -612 1388 -600 3064
rect 0 3016 58 3064
rect 0 2640 12 3016
rect 46 2640 58 3016
rect 0 2628 58 2640
rect 258 3016 316 3064
rect 258 2640 270 3016
rect 304 2640 316 3016
rect 258 2628 316 2640
rect 370 3016 428 3028
rect 370 2640 382 3016
rect 416 2640 428 3016
rect 370 2389 428 2640
rect 370 2337 373 2389
rect 425 2337 428 2389
rect 370 2331 428 2337
rect 628 3016 686 3028
rect 628 2640 640 3016
rect 674 2640 686 3016
rect 628 2301 686 2640
rect 740 3016 798 3064
rect 740 2640 752 3016
rect 786 2640 798 3016
rect 740 2628 798 2640
rect 998 3016 1056 3064
rect 998 2640 1010 3016
rect 1044 2640 1056 3016
rect 998 2628 1056 2640
rect 628 2249 631 2301
rect 683 2249 686 2301
rect 628 2243 686 2249
rect 628 2203 686 2209
rect 628 2151 631 2203
rect 683 2151 686 2203
rect 370 2115 428 2121
rect 370 2063 373 2115
rect 425 2063 428 2115
rect 0 1812 58 1824
rect 0 1436 12 1812
rect 46 1436 58 1812
rect 0 1388 58 1436
rect 258 1812 316 1824
rect 258 1436 270 1812
rect 304 1436 316 1812
rect 258 1388 316 1436
rect 370 1812 428 2063
rect 370 1436 382 1812
rect 416 1436 428 1812
rect 370 1424 428 1436
rect 628 1812 686 2151
rect 628 1436 640 1812
rect 674 1436 686 1812
rect 628 1424 686 1436
rect 740 1812 798 1824
rect 740 1436 752 1812
rect 786 1436 798 1812
rect 740 1388 798 1436
rect 998 1812 1056 1824
rect 998 1436 1010 1812
rect 1044 1436 1056 1812
rect 998 1388 1056 1436
rect 1656 1388 1668 3064
rect -612 1376 316 1388
rect -612 1342 16 1376
rect 300 1359 316 1376
rect 374 1385 682 1388
rect 300 1342 312 1359
rect -612 1330 312 1342
rect 374 1333 380 1385
rect 432 1376 624 1385
rect 432 1333 624 1342
rect 676 1333 682 1385
rect 740 1376 1668 1388
rect 740 1359 756 1376
rect 374 1330 682 1333
rect 744 1342 756 1359
rect 1040 1342 1668 1376
rect 744 1330 1668 1342
rect -612 184 -600 1330
rect 0 608 58 620
rect 0 232 12 608
rect 46 232 58 608
rect 0 184 58 232
rect 258 608 316 620
rect 258 232 270 608
rect 304 232 316 608
rect 258 184 316 232
rect 370 608 428 620
rect 370 232 382 608
rect 416 232 428 608
rect 370 184 428 232
rect 628 608 686 620
rect 628 232 640 608
rect 674 232 686 608
rect 628 184 686 232
rect 740 608 798 620
rect 740 232 752 608
rect 786 232 798 608
rect 740 184 798 232
rect 998 608 1056 620
rect 998 232 1010 608
rect 1044 232 1056 608
rect 998 184 1056 232
rect 1656 184 1668 1330
rect -612 172 1668 184
rect -612 138 16 172
rect 1040 138 1668 172
rect -612 126 1668 138
rect -612 40 -600 126
rect -658 0 -600 40
rect 1656 40 1668 126
rect 1702 40 1714 4412
rect 1656 0 1714 40
rect -658 -12 1714 0
rect -658 -46 -588 -12
rect 1644 -46 1714 -12
rect -658 -58 1714 -46
rect -778 -120 -720 -80
rect 1776 -80 1788 4532
rect 1822 -80 1834 4532
rect 1776 -120 1834 -80
rect -778 -132 1834 -120
rect -778 -166 -708 -132
rect 1764 -166 1834 -132
rect -778 -178 1834 -166
<< via1 >>
rect 380 3110 432 3119
rect 624 3110 676 3119
rect 380 3076 386 3110
rect 386 3076 432 3110
rect 624 3076 670 3110
rect 670 3076 676 3110
rect 380 3067 432 3076
rect 624 3067 676 3076
rect 373 2337 425 2389
rect 631 2249 683 2301
rect 631 2151 683 2203
rect 373 2063 425 2115
rect 380 1376 432 1385
rect 624 1376 676 1385
rect 380 1342 386 1376
rect 386 1342 432 1376
rect 624 1342 670 1376
rect 670 1342 676 1376
rect 380 1333 432 1342
rect 624 1333 676 1342
<< metal2 >>
rect -480 3121 444 3122
rect -480 3065 -468 3121
rect -412 3119 444 3121
rect -412 3067 380 3119
rect 432 3067 444 3119
rect -412 3065 444 3067
rect -480 3064 444 3065
rect 612 3121 1536 3122
rect 612 3119 1468 3121
rect 612 3067 624 3119
rect 676 3067 1468 3119
rect 612 3065 1468 3067
rect 1524 3065 1536 3121
rect 612 3064 1536 3065
rect -200 2391 1396 2392
rect -200 2335 -188 2391
rect -132 2389 1328 2391
rect -132 2337 373 2389
rect 425 2337 1328 2389
rect -132 2335 1328 2337
rect 1384 2335 1396 2391
rect -200 2334 1396 2335
rect -340 2303 1256 2304
rect -340 2247 -328 2303
rect -272 2301 1188 2303
rect -272 2249 631 2301
rect 683 2249 1188 2301
rect -272 2247 1188 2249
rect 1244 2247 1256 2303
rect -340 2246 1256 2247
rect -200 2205 1396 2206
rect -200 2149 -188 2205
rect -132 2203 1328 2205
rect -132 2151 631 2203
rect 683 2151 1328 2203
rect -132 2149 1328 2151
rect 1384 2149 1396 2205
rect -200 2148 1396 2149
rect -340 2117 1256 2118
rect -340 2061 -328 2117
rect -272 2115 1188 2117
rect -272 2063 373 2115
rect 425 2063 1188 2115
rect -272 2061 1188 2063
rect 1244 2061 1256 2117
rect -340 2060 1256 2061
rect -480 1387 444 1388
rect -480 1331 -468 1387
rect -412 1385 444 1387
rect -412 1333 380 1385
rect 432 1333 444 1385
rect -412 1331 444 1333
rect -480 1330 444 1331
rect 612 1387 1536 1388
rect 612 1385 1468 1387
rect 612 1333 624 1385
rect 676 1333 1468 1385
rect 612 1331 1468 1333
rect 1524 1331 1536 1387
rect 612 1330 1536 1331
<< via2 >>
rect -468 3065 -412 3121
rect 1468 3065 1524 3121
rect -188 2335 -132 2391
rect 1328 2335 1384 2391
rect -328 2247 -272 2303
rect 1188 2247 1244 2303
rect -188 2149 -132 2205
rect 1328 2149 1384 2205
rect -328 2061 -272 2117
rect 1188 2061 1244 2117
rect -468 1331 -412 1387
rect 1468 1331 1524 1387
<< metal3 >>
rect -480 3121 -400 3133
rect -480 3065 -468 3121
rect -412 3065 -400 3121
rect -480 1387 -400 3065
rect 1456 3121 1536 3133
rect 1456 3065 1468 3121
rect 1524 3065 1536 3121
rect -340 2303 -260 2403
rect -340 2247 -328 2303
rect -272 2247 -260 2303
rect -340 2117 -260 2247
rect -340 2061 -328 2117
rect -272 2061 -260 2117
rect -340 2049 -260 2061
rect -200 2391 -120 2403
rect -200 2335 -188 2391
rect -132 2335 -120 2391
rect -200 2205 -120 2335
rect -200 2149 -188 2205
rect -132 2149 -120 2205
rect -200 2049 -120 2149
rect 1176 2303 1256 2403
rect 1176 2247 1188 2303
rect 1244 2247 1256 2303
rect 1176 2117 1256 2247
rect 1176 2061 1188 2117
rect 1244 2061 1256 2117
rect 1176 2049 1256 2061
rect 1316 2391 1396 2403
rect 1316 2335 1328 2391
rect 1384 2335 1396 2391
rect 1316 2205 1396 2335
rect 1316 2149 1328 2205
rect 1384 2149 1396 2205
rect 1316 2049 1396 2149
rect -480 1331 -468 1387
rect -412 1331 -400 1387
rect -480 1319 -400 1331
rect 1456 1387 1536 3065
rect 1456 1331 1468 1387
rect 1524 1331 1536 1387
rect 1456 1319 1536 1331
<< labels >>
rlabel metal3 1316 2049 1396 2403 0 a
port 1 nsew
rlabel metal3 1176 2049 1256 2403 0 b
port 2 nsew
rlabel metal3 1456 1319 1536 3133 0 g
port 3 nsew
rlabel metal1 -658 -58 1714 0 0 body
port 4 nsew
rlabel metal1 -778 -178 1834 -120 0 vdd
port 5 nsew
<< end >>
