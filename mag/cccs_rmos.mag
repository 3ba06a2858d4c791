magic
tech sky130A
magscale 1 2
timestamp 0
<< dnwell >>
rect -890 -290 2546 6718
<< nwell >>
rect -970 6512 2626 6798
rect -970 -84 -684 6512
rect 2340 -84 2626 6512
rect -970 -370 2626 -84
<< nmoslvt >>
rect 58 5314 458 6208
rect 628 5314 1028 6208
rect 1198 5314 1598 6208
rect 58 3616 458 4510
rect 628 3616 1028 4510
rect 1198 3616 1598 4510
rect 58 1918 458 2812
rect 628 1918 1028 2812
rect 1198 1918 1598 2812
rect 58 220 458 1114
rect 628 220 1028 1114
rect 1198 220 1598 1114
<< ndiff >>
rect 0 6196 58 6208
rect 0 5326 12 6196
rect 46 5326 58 6196
rect 0 5314 58 5326
rect 458 6196 516 6208
rect 458 5326 470 6196
rect 504 5326 516 6196
rect 458 5314 516 5326
rect 570 6196 628 6208
rect 570 5326 582 6196
rect 616 5326 628 6196
rect 570 5314 628 5326
rect 1028 6196 1086 6208
rect 1028 5326 1040 6196
rect 1074 5326 1086 6196
rect 1028 5314 1086 5326
rect 1140 6196 1198 6208
rect 1140 5326 1152 6196
rect 1186 5326 1198 6196
rect 1140 5314 1198 5326
rect 1598 6196 1656 6208
rect 1598 5326 1610 6196
rect 1644 5326 1656 6196
rect 1598 5314 1656 5326
rect 0 4498 58 4510
rect 0 3628 12 4498
rect 46 3628 58 4498
rect 0 3616 58 3628
rect 458 4498 516 4510
rect 458 3628 470 4498
rect 504 3628 516 4498
rect 458 3616 516 3628
rect 570 4498 628 4510
rect 570 3628 582 4498
rect 616 3628 628 4498
rect 570 3616 628 3628
rect 1028 4498 1086 4510
rect 1028 3628 1040 4498
rect 1074 3628 1086 4498
rect 1028 3616 1086 3628
rect 1140 4498 1198 4510
rect 1140 3628 1152 4498
rect 1186 3628 1198 4498
rect 1140 3616 1198 3628
rect 1598 4498 1656 4510
rect 1598 3628 1610 4498
rect 1644 3628 1656 4498
rect 1598 3616 1656 3628
rect 0 2800 58 2812
rect 0 1930 12 2800
rect 46 1930 58 2800
rect 0 1918 58 1930
rect 458 2800 516 2812
rect 458 1930 470 2800
rect 504 1930 516 2800
rect 458 1918 516 1930
rect 570 2800 628 2812
rect 570 1930 582 2800
rect 616 1930 628 2800
rect 570 1918 628 1930
rect 1028 2800 1086 2812
rect 1028 1930 1040 2800
rect 1074 1930 1086 2800
rect 1028 1918 1086 1930
rect 1140 2800 1198 2812
rect 1140 1930 1152 2800
rect 1186 1930 1198 2800
rect 1140 1918 1198 1930
rect 1598 2800 1656 2812
rect 1598 1930 1610 2800
rect 1644 1930 1656 2800
rect 1598 1918 1656 1930
rect 0 1102 58 1114
rect 0 232 12 1102
rect 46 232 58 1102
rect 0 220 58 232
rect 458 1102 516 1114
rect 458 232 470 1102
rect 504 232 516 1102
rect 458 220 516 232
rect 570 1102 628 1114
rect 570 232 582 1102
rect 616 232 628 1102
rect 570 220 628 232
rect 1028 1102 1086 1114
rect 1028 232 1040 1102
rect 1074 232 1086 1102
rect 1028 220 1086 232
rect 1140 1102 1198 1114
rect 1140 232 1152 1102
rect 1186 232 1198 1102
rect 1140 220 1198 232
rect 1598 1102 1656 1114
rect 1598 232 1610 1102
rect 1644 232 1656 1102
rect 1598 220 1656 232
<< ndiffc >>
rect 12 5326 46 6196
rect 470 5326 504 6196
rect 582 5326 616 6196
rect 1040 5326 1074 6196
rect 1152 5326 1186 6196
rect 1610 5326 1644 6196
rect 12 3628 46 4498
rect 470 3628 504 4498
rect 582 3628 616 4498
rect 1040 3628 1074 4498
rect 1152 3628 1186 4498
rect 1610 3628 1644 4498
rect 12 1930 46 2800
rect 470 1930 504 2800
rect 582 1930 616 2800
rect 1040 1930 1074 2800
rect 1152 1930 1186 2800
rect 1610 1930 1644 2800
rect 12 232 46 1102
rect 470 232 504 1102
rect 582 232 616 1102
rect 1040 232 1074 1102
rect 1152 232 1186 1102
rect 1610 232 1644 1102
<< psubdiff >>
rect -658 6474 2314 6486
rect -658 6440 -588 6474
rect 2244 6440 2314 6474
rect -658 6428 2314 6440
rect -658 6388 -600 6428
rect -658 40 -646 6388
rect -612 40 -600 6388
rect 2256 6388 2314 6428
rect -658 0 -600 40
rect 2256 40 2268 6388
rect 2302 40 2314 6388
rect 2256 0 2314 40
rect -658 -12 2314 0
rect -658 -46 -588 -12
rect 2244 -46 2314 -12
rect -658 -58 2314 -46
<< nsubdiff >>
rect -778 6594 2434 6606
rect -778 6560 -708 6594
rect 2364 6560 2434 6594
rect -778 6548 2434 6560
rect -778 6508 -720 6548
rect -778 -80 -766 6508
rect -732 -80 -720 6508
rect 2376 6508 2434 6548
rect -778 -120 -720 -80
rect 2376 -80 2388 6508
rect 2422 -80 2434 6508
rect 2376 -120 2434 -80
rect -778 -132 2434 -120
rect -778 -166 -708 -132
rect 2364 -166 2434 -132
rect -778 -178 2434 -166
<< psubdiffcont >>
rect -588 6440 2244 6474
rect -646 40 -612 6388
rect 2268 40 2302 6388
rect -588 -46 2244 -12
<< nsubdiffcont >>
rect -708 6560 2364 6594
rect -766 -80 -732 6508
rect 2388 -80 2422 6508
rect -708 -166 2364 -132
<< poly >>
rect 0 6290 1656 6308
rect 0 6256 16 6290
rect 1640 6256 1656 6290
rect 0 6238 1656 6256
rect 58 6208 458 6238
rect 628 6208 1028 6238
rect 1198 6208 1598 6238
rect 58 5288 458 5314
rect 628 5288 1028 5314
rect 1198 5288 1598 5314
rect 0 4592 516 4610
rect 0 4558 16 4592
rect 500 4558 516 4592
rect 0 4540 516 4558
rect 570 4592 1086 4610
rect 570 4558 586 4592
rect 1070 4558 1086 4592
rect 570 4540 1086 4558
rect 1140 4592 1656 4610
rect 1140 4558 1156 4592
rect 1640 4558 1656 4592
rect 1140 4540 1656 4558
rect 58 4510 458 4540
rect 628 4510 1028 4540
rect 1198 4510 1598 4540
rect 58 3590 458 3616
rect 628 3590 1028 3616
rect 1198 3590 1598 3616
rect 58 2812 458 2838
rect 628 2812 1028 2838
rect 1198 2812 1598 2838
rect 58 1888 458 1918
rect 628 1888 1028 1918
rect 1198 1888 1598 1918
rect 0 1870 516 1888
rect 0 1836 16 1870
rect 500 1836 516 1870
rect 0 1818 516 1836
rect 570 1870 1086 1888
rect 570 1836 586 1870
rect 1070 1836 1086 1870
rect 570 1818 1086 1836
rect 1140 1870 1656 1888
rect 1140 1836 1156 1870
rect 1640 1836 1656 1870
rect 1140 1818 1656 1836
rect 58 1114 458 1140
rect 628 1114 1028 1140
rect 1198 1114 1598 1140
rect 58 190 458 220
rect 628 190 1028 220
rect 1198 190 1598 220
rect 0 172 1656 190
rect 0 138 16 172
rect 1640 138 1656 172
rect 0 120 1656 138
<< polycont >>
rect 16 6256 1640 6290
rect 16 4558 500 4592
rect 586 4558 1070 4592
rect 1156 4558 1640 4592
rect 16 1836 500 1870
rect 586 1836 1070 1870
rect 1156 1836 1640 1870
rect 16 138 1640 172
<< locali >>
rect -766 6560 -708 6594
rect 2364 6560 2422 6594
rect -766 6508 -732 6560
rect 2388 6508 2422 6560
rect -646 6440 -588 6474
rect 2244 6440 2302 6474
rect -646 6388 -612 6440
rect 2268 6388 2302 6440
rect 0 6256 16 6290
rect 1640 6256 1656 6290
rect 12 6196 46 6212
rect 12 5310 46 5326
rect 470 6196 504 6212
rect 470 5310 504 5326
rect 582 6196 616 6212
rect 582 5310 616 5326
rect 1040 6196 1074 6212
rect 1040 5310 1074 5326
rect 1152 6196 1186 6212
rect 1152 5310 1186 5326
rect 1610 6196 1644 6212
rect 1610 5310 1644 5326
rect 0 4558 16 4592
rect 500 4558 516 4592
rect 570 4558 586 4592
rect 1070 4558 1086 4592
rect 1140 4558 1156 4592
rect 1640 4558 1656 4592
rect 12 4498 46 4514
rect 12 3612 46 3628
rect 470 4498 504 4514
rect 470 3612 504 3628
rect 582 4498 616 4514
rect 582 3612 616 3628
rect 1040 4498 1074 4514
rect 1040 3612 1074 3628
rect 1152 4498 1186 4514
rect 1152 3612 1186 3628
rect 1610 4498 1644 4514
rect 1610 3612 1644 3628
rect 12 2800 46 2816
rect 12 1914 46 1930
rect 470 2800 504 2816
rect 470 1914 504 1930
rect 582 2800 616 2816
rect 582 1914 616 1930
rect 1040 2800 1074 2816
rect 1040 1914 1074 1930
rect 1152 2800 1186 2816
rect 1152 1914 1186 1930
rect 1610 2800 1644 2816
rect 1610 1914 1644 1930
rect 0 1836 16 1870
rect 500 1836 516 1870
rect 570 1836 586 1870
rect 1070 1836 1086 1870
rect 1140 1836 1156 1870
rect 1640 1836 1656 1870
rect 12 1102 46 1118
rect 12 216 46 232
rect 470 1102 504 1118
rect 470 216 504 232
rect 582 1102 616 1118
rect 582 216 616 232
rect 1040 1102 1074 1118
rect 1040 216 1074 232
rect 1152 1102 1186 1118
rect 1152 216 1186 232
rect 1610 1102 1644 1118
rect 1610 216 1644 232
rect 0 138 16 172
rect 1640 138 1656 172
rect -646 -12 -612 40
rect 2268 -12 2302 40
rect -646 -46 -588 -12
rect 2244 -46 2302 -12
rect -766 -132 -732 -80
rect 2388 -132 2422 -80
rect -766 -166 -708 -132
rect 2364 -166 2422 -132
<< viali >>
rect -708 6560 2364 6594
rect -766 -80 -732 6508
rect -588 6440 2244 6474
rect -646 40 -612 6388
rect 16 6256 1640 6290
rect 12 5326 46 6196
rect 470 5326 504 6196
rect 582 5326 616 6196
rect 1040 5326 1074 6196
rect 1152 5326 1186 6196
rect 1610 5326 1644 6196
rect 16 4558 500 4592
rect 586 4558 1070 4592
rect 1156 4558 1640 4592
rect 12 3628 46 4498
rect 470 3628 504 4498
rect 582 3628 616 4498
rect 1040 3628 1074 4498
rect 1152 3628 1186 4498
rect 1610 3628 1644 4498
rect 12 1930 46 2800
rect 470 1930 504 2800
rect 582 1930 616 2800
rect 1040 1930 1074 2800
rect 1152 1930 1186 2800
rect 1610 1930 1644 2800
rect 16 1836 500 1870
rect 586 1836 1070 1870
rect 1156 1836 1640 1870
rect 12 232 46 1102
rect 470 232 504 1102
rect 582 232 616 1102
rect 1040 232 1074 1102
rect 1152 232 1186 1102
rect 1610 232 1644 1102
rect 16 138 1640 172
rect 2268 40 2302 6388
rect -588 -46 2244 -12
rect 2388 -80 2422 6508
rect -708 -166 2364 -132
<< metal1 >>
rect -778 6594 2434 6606
rect -778 6560 -708 6594
rect 2364 6560 2434 6594
rect -778 6548 2434 6560
rect -778 6508 -720 6548
rect -778 -80 -766 6508
rect -732 -80 -720 6508
rect 2376 6508 2434 6548
rect -658 6474 2314 6486
rect -658 6440 -588 6474
rect 2244 6440 2314 6474
rect -658 6428 2314 6440
rect -658 6388 -600 6428
rect -658 40 -646 6388
rect -612 6302 -600 6388
rect 2256 6388 2314 6428
rect 2256 6302 2268 6388
rect -612 6290 2268 6302
rect -612 6256 16 6290
rect 1640 6256 2268 6290
rect -612 6244 2268 6256
rect -612 4604 -600 6244
rect 0 6196 58 6244
rect 0 5326 12 6196
rect 46 5326 58 6196
rect 0 5314 58 5326
rect 458 6196 516 6244
rect 458 5326 470 6196
rect 504 5326 516 6196
rect 458 5314 516 5326
rect 570 6196 628 6244
rect 570 5326 582 6196
rect 616 5326 628 6196
rect 570 5314 628 5326
rect 1028 6196 1086 6244
rect 1028 5326 1040 6196
rect 1074 5326 1086 6196
rect 1028 5314 1086 5326
rect 1140 6196 1198 6244
rect 1140 5326 1152 6196
rect 1186 5326 1198 6196
rect 1140 5314 1198 5326
rect 1598 6196 1656 6244
rect 1598 5326 1610 6196
rect 1644 5326 1656 6196
rect 1598 5314 1656 5326
rect 2256 4604 2268 6244
rect -612 4592 512 4604
rect -612 4558 16 4592
rect 500 4575 512 4592
rect 574 4601 1082 4604
rect 500 4558 516 4575
rect -612 4546 516 4558
rect 574 4549 580 4601
rect 632 4592 1024 4601
rect 632 4549 1024 4558
rect 1076 4549 1082 4601
rect 1144 4592 2268 4604
rect 1144 4575 1156 4592
rect 574 4546 1082 4549
rect 1140 4558 1156 4575
rect 1640 4558 2268 4592
rect 1140 4546 2268 4558
rect -612 1882 -600 4546
rect 0 4498 58 4546
rect 0 3628 12 4498
rect 46 3628 58 4498
rect 0 3616 58 3628
rect 458 4498 516 4546
rect 458 3628 470 4498
rect 504 3628 516 4498
rect 458 3616 516 3628
rect 570 4498 628 4510
rect 570 3628 582 4498
rect 616 3628 628 4498
rect 570 3377 628 3628
rect 570 3325 573 3377
rect 625 3325 628 3377
rect 570 3319 628 3325
rect 1028 4498 1086 4510
rect 1028 3628 1040 4498
rect 1074 3628 1086 4498
rect 1028 3289 1086 3628
rect 1140 4498 1198 4546
rect 1140 3628 1152 4498
rect 1186 3628 1198 4498
rect 1140 3616 1198 3628
rect 1598 4498 1656 4546
rect 1598 3628 1610 4498
rect 1644 3628 1656 4498
rect 1598 3616 1656 3628
rect 1028 3237 1031 3289
rect 1083 3237 1086 3289
rect 1028 3231 1086 3237
rect 1028 3191 1086 3197
rect 1028 3139 1031 3191
rect 1083 3139 1086 3191
rect 570 3103 628 3109
rect 570 3051 573 3103
rect 625 3051 628 3103
rect 0 2800 58 2812
rect 0 1930 12 2800
rect 46 1930 58 2800
rect 0 1882 58 1930
rect 458 2800 516 2812
rect 458 1930 470 2800
rect 504 1930 516 2800
rect 458 1882 516 1930
rect 570 2800 628 3051
rect 570 1930 582 2800
rect 616 1930 628 2800
rect 570 1918 628 1930
rect 1028 2800 1086 3139
rect 1028 1930 1040 2800
rect 1074 1930 1086 2800
rect 1028 1918 1086 1930
rect 1140 2800 1198 2812
rect 1140 1930 1152 2800
rect 1186 1930 1198 2800
rect 1140 1882 1198 1930
rect 1598 2800 1656 2812
rect 1598 1930 1610 2800
rect 1644 1930 1656 2800
rect 1598 1882 1656 1930
rect 2256 1882 2268 4546
rect -612 1870 516 1882
rect -612 1836 16 1870
rect 500 1853 516 1870
rect 574 1879 1082 1882
rect 500 1836 512 1853
rect -612 1824 512 1836
rect 574 1827 580 1879
rect 632 1870 1024 1879
rect 632 1827 1024 1836
rect 1076 1827 1082 1879
rect 1140 1870 2268 1882
rect 1140 1853 1156 1870
rect 574 1824 1082 1827
rect 1144 1836 1156 1853
rect 1640 1836 2268 1870
rect 1144 1824 2268 1836
rect -612 184 -600 1824
rect 0 1102 58 1114
rect 0 232 12 1102
rect 46 232 58 1102
rect 0 184 58 232
rect 458 1102 516 1114
rect 458 232 470 1102
rect 504 232 516 1102
rect 458 184 516 232
rect 570 1102 628 1114
rect 570 232 582 1102
rect 616 232 628 1102
rect 570 184 628 232
rect 1028 1102 1086 1114
rect 1028 232 1040 1102
rect 1074 232 1086 1102
rect 1028 184 1086 232
rect 1140 1102 1198 1114
rect 1140 232 1152 1102
rect 1186 232 1198 1102
rect 1140 184 1198 232
rect 1598 1102 1656 1114
rect 1598 232 1610 1102
rect 1644 232 1656 1102
rect 1598 184 1656 232
rect 2256 184 2268 1824
rect -612 172 2268 184
rect -612 138 16 172
rect 1640 138 2268 172
rect -612 126 2268 138
rect -612 40 -600 126
rect -658 0 -600 40
rect 2256 40 2268 126
rect 2302 40 2314 6388
rect 2256 0 2314 40
rect -658 -12 2314 0
rect -658 -46 -588 -12
rect 2244 -46 2314 -12
rect -658 -58 2314 -46
rect -778 -120 -720 -80
rect 2376 -80 2388 6508
rect 2422 -80 2434 6508
rect 2376 -120 2434 -80
rect -778 -132 2434 -120
rect -778 -166 -708 -132
rect 2364 -166 2434 -132
rect -778 -178 2434 -166
<< via1 >>
rect 580 4592 632 4601
rect 1024 4592 1076 4601
rect 580 4558 586 4592
rect 586 4558 632 4592
rect 1024 4558 1070 4592
rect 1070 4558 1076 4592
rect 580 4549 632 4558
rect 1024 4549 1076 4558
rect 573 3325 625 3377
rect 1031 3237 1083 3289
rect 1031 3139 1083 3191
rect 573 3051 625 3103
rect 580 1870 632 1879
rect 1024 1870 1076 1879
rect 580 1836 586 1870
rect 586 1836 632 1870
rect 1024 1836 1070 1870
rect 1070 1836 1076 1870
rect 580 1827 632 1836
rect 1024 1827 1076 1836
<< metal2 >>
rect -480 4603 644 4604
rect -480 4547 -468 4603
rect -412 4601 644 4603
rect -412 4549 580 4601
rect 632 4549 644 4601
rect -412 4547 644 4549
rect -480 4546 644 4547
rect 1012 4603 2136 4604
rect 1012 4601 2068 4603
rect 1012 4549 1024 4601
rect 1076 4549 2068 4601
rect 1012 4547 2068 4549
rect 2124 4547 2136 4603
rect 1012 4546 2136 4547
rect -200 3379 1996 3380
rect -200 3323 -188 3379
rect -132 3377 1928 3379
rect -132 3325 573 3377
rect 625 3325 1928 3377
rect -132 3323 1928 3325
rect 1984 3323 1996 3379
rect -200 3322 1996 3323
rect -340 3291 1856 3292
rect -340 3235 -328 3291
rect -272 3289 1788 3291
rect -272 3237 1031 3289
rect 1083 3237 1788 3289
rect -272 3235 1788 3237
rect 1844 3235 1856 3291
rect -340 3234 1856 3235
rect -200 3193 1996 3194
rect -200 3137 -188 3193
rect -132 3191 1928 3193
rect -132 3139 1031 3191
rect 1083 3139 1928 3191
rect -132 3137 1928 3139
rect 1984 3137 1996 3193
rect -200 3136 1996 3137
rect -340 3105 1856 3106
rect -340 3049 -328 3105
rect -272 3103 1788 3105
rect -272 3051 573 3103
rect 625 3051 1788 3103
rect -272 3049 1788 3051
rect 1844 3049 1856 3105
rect -340 3048 1856 3049
rect -480 1881 644 1882
rect -480 1825 -468 1881
rect -412 1879 644 1881
rect -412 1827 580 1879
rect 632 1827 644 1879
rect -412 1825 644 1827
rect -480 1824 644 1825
rect 1012 1881 2136 1882
rect 1012 1879 2068 1881
rect 1012 1827 1024 1879
rect 1076 1827 2068 1879
rect 1012 1825 2068 1827
rect 2124 1825 2136 1881
rect 1012 1824 2136 1825
<< via2 >>
rect -468 4547 -412 4603
rect 2068 4547 2124 4603
rect -188 3323 -132 3379
rect 1928 3323 1984 3379
rect -328 3235 -272 3291
rect 1788 3235 1844 3291
rect -188 3137 -132 3193
rect 1928 3137 1984 3193
rect -328 3049 -272 3105
rect 1788 3049 1844 3105
rect -468 1825 -412 1881
rect 2068 1825 2124 1881
<< metal3 >>
rect -480 4603 -400 4615
rect -480 4547 -468 4603
rect -412 4547 -400 4603
rect -480 1881 -400 4547
rect 2056 4603 2136 4615
rect 2056 4547 2068 4603
rect 2124 4547 2136 4603
rect -340 3291 -260 3391
rect -340 3235 -328 3291
rect -272 3235 -260 3291
rect -340 3105 -260 3235
rect -340 3049 -328 3105
rect -272 3049 -260 3105
rect -340 3037 -260 3049
rect -200 3379 -120 3391
rect -200 3323 -188 3379
rect -132 3323 -120 3379
rect -200 3193 -120 3323
rect -200 3137 -188 3193
rect -132 3137 -120 3193
rect -200 3037 -120 3137
rect 1776 3291 1856 3391
rect 1776 3235 1788 3291
rect 1844 3235 1856 3291
rect 1776 3105 1856 3235
rect 1776 3049 1788 3105
rect 1844 3049 1856 3105
rect 1776 3037 1856 3049
rect 1916 3379 1996 3391
rect 1916 3323 1928 3379
rect 1984 3323 1996 3379
rect 1916 3193 1996 3323
rect 1916 3137 1928 3193
rect 1984 3137 1996 3193
rect 1916 3037 1996 3137
rect -480 1825 -468 1881
rect -412 1825 -400 1881
rect -480 1813 -400 1825
rect 2056 1881 2136 4547
rect 2056 1825 2068 1881
rect 2124 1825 2136 1881
rect 2056 1813 2136 1825
<< labels >>
rlabel metal3 1916 3037 1996 3391 0 a
port 1 nsew
rlabel metal3 1776 3037 1856 3391 0 b
port 2 nsew
rlabel metal3 2056 1813 2136 4615 0 g
port 3 nsew
rlabel metal1 -658 -58 2314 0 0 body
port 4 nsew
rlabel metal1 -778 -178 2434 -120 0 vdd
port 5 nsew
<< end >>
