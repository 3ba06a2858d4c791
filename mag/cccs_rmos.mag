magic
tech sky130A
magscale 1 2
timestamp 0
<< dnwell >>
rect -890 -290 2546 6622
<< nwell >>
rect -970 6416 2626 6702
rect -970 -84 -684 6416
rect 2340 -84 2626 6416
rect -970 -370 2626 -84
<< nmoslvt >>
rect 58 5242 458 6112
rect 628 5242 1028 6112
rect 1198 5242 1598 6112
rect 58 3568 458 4438
rect 628 3568 1028 4438
rect 1198 3568 1598 4438
rect 58 1894 458 2764
rect 628 1894 1028 2764
rect 1198 1894 1598 2764
rect 58 220 458 1090
rect 628 220 1028 1090
rect 1198 220 1598 1090
<< ndiff >>
rect 0 6100 58 6112
rect 0 5254 12 6100
rect 46 5254 58 6100
rect 0 5242 58 5254
rect 458 6100 516 6112
rect 458 5254 470 6100
rect 504 5254 516 6100
rect 458 5242 516 5254
rect 570 6100 628 6112
rect 570 5254 582 6100
rect 616 5254 628 6100
rect 570 5242 628 5254
rect 1028 6100 1086 6112
rect 1028 5254 1040 6100
rect 1074 5254 1086 6100
rect 1028 5242 1086 5254
rect 1140 6100 1198 6112
rect 1140 5254 1152 6100
rect 1186 5254 1198 6100
rect 1140 5242 1198 5254
rect 1598 6100 1656 6112
rect 1598 5254 1610 6100
rect 1644 5254 1656 6100
rect 1598 5242 1656 5254
rect 0 4426 58 4438
rect 0 3580 12 4426
rect 46 3580 58 4426
rect 0 3568 58 3580
rect 458 4426 516 4438
rect 458 3580 470 4426
rect 504 3580 516 4426
rect 458 3568 516 3580
rect 570 4426 628 4438
rect 570 3580 582 4426
rect 616 3580 628 4426
rect 570 3568 628 3580
rect 1028 4426 1086 4438
rect 1028 3580 1040 4426
rect 1074 3580 1086 4426
rect 1028 3568 1086 3580
rect 1140 4426 1198 4438
rect 1140 3580 1152 4426
rect 1186 3580 1198 4426
rect 1140 3568 1198 3580
rect 1598 4426 1656 4438
rect 1598 3580 1610 4426
rect 1644 3580 1656 4426
rect 1598 3568 1656 3580
rect 0 2752 58 2764
rect 0 1906 12 2752
rect 46 1906 58 2752
rect 0 1894 58 1906
rect 458 2752 516 2764
rect 458 1906 470 2752
rect 504 1906 516 2752
rect 458 1894 516 1906
rect 570 2752 628 2764
rect 570 1906 582 2752
rect 616 1906 628 2752
rect 570 1894 628 1906
rect 1028 2752 1086 2764
rect 1028 1906 1040 2752
rect 1074 1906 1086 2752
rect 1028 1894 1086 1906
rect 1140 2752 1198 2764
rect 1140 1906 1152 2752
rect 1186 1906 1198 2752
rect 1140 1894 1198 1906
rect 1598 2752 1656 2764
rect 1598 1906 1610 2752
rect 1644 1906 1656 2752
rect 1598 1894 1656 1906
rect 0 1078 58 1090
rect 0 232 12 1078
rect 46 232 58 1078
rect 0 220 58 232
rect 458 1078 516 1090
rect 458 232 470 1078
rect 504 232 516 1078
rect 458 220 516 232
rect 570 1078 628 1090
rect 570 232 582 1078
rect 616 232 628 1078
rect 570 220 628 232
rect 1028 1078 1086 1090
rect 1028 232 1040 1078
rect 1074 232 1086 1078
rect 1028 220 1086 232
rect 1140 1078 1198 1090
rect 1140 232 1152 1078
rect 1186 232 1198 1078
rect 1140 220 1198 232
rect 1598 1078 1656 1090
rect 1598 232 1610 1078
rect 1644 232 1656 1078
rect 1598 220 1656 232
<< ndiffc >>
rect 12 5254 46 6100
rect 470 5254 504 6100
rect 582 5254 616 6100
rect 1040 5254 1074 6100
rect 1152 5254 1186 6100
rect 1610 5254 1644 6100
rect 12 3580 46 4426
rect 470 3580 504 4426
rect 582 3580 616 4426
rect 1040 3580 1074 4426
rect 1152 3580 1186 4426
rect 1610 3580 1644 4426
rect 12 1906 46 2752
rect 470 1906 504 2752
rect 582 1906 616 2752
rect 1040 1906 1074 2752
rect 1152 1906 1186 2752
rect 1610 1906 1644 2752
rect 12 232 46 1078
rect 470 232 504 1078
rect 582 232 616 1078
rect 1040 232 1074 1078
rect 1152 232 1186 1078
rect 1610 232 1644 1078
<< psubdiff >>
rect -658 6378 2314 6390
rect -658 6344 -588 6378
rect 2244 6344 2314 6378
rect -658 6332 2314 6344
rect -658 6292 -600 6332
rect -658 40 -646 6292
rect -612 40 -600 6292
rect 2256 6292 2314 6332
rect -658 0 -600 40
rect 2256 40 2268 6292
rect 2302 40 2314 6292
rect 2256 0 2314 40
rect -658 -12 2314 0
rect -658 -46 -588 -12
rect 2244 -46 2314 -12
rect -658 -58 2314 -46
<< nsubdiff >>
rect -778 6498 2434 6510
rect -778 6464 -708 6498
rect 2364 6464 2434 6498
rect -778 6452 2434 6464
rect -778 6412 -720 6452
rect -778 -80 -766 6412
rect -732 -80 -720 6412
rect 2376 6412 2434 6452
rect -778 -120 -720 -80
rect 2376 -80 2388 6412
rect 2422 -80 2434 6412
rect 2376 -120 2434 -80
rect -778 -132 2434 -120
rect -778 -166 -708 -132
rect 2364 -166 2434 -132
rect -778 -178 2434 -166
<< psubdiffcont >>
rect -588 6344 2244 6378
rect -646 40 -612 6292
rect 2268 40 2302 6292
rect -588 -46 2244 -12
<< nsubdiffcont >>
rect -708 6464 2364 6498
rect -766 -80 -732 6412
rect 2388 -80 2422 6412
rect -708 -166 2364 -132
<< poly >>
rect 0 6194 1656 6212
rect 0 6160 16 6194
rect 1640 6160 1656 6194
rect 0 6142 1656 6160
rect 58 6112 458 6142
rect 628 6112 1028 6142
rect 1198 6112 1598 6142
rect 58 5216 458 5242
rect 628 5216 1028 5242
rect 1198 5216 1598 5242
rect 0 4520 516 4538
rect 0 4486 16 4520
rect 500 4486 516 4520
rect 0 4468 516 4486
rect 570 4520 1086 4538
rect 570 4486 586 4520
rect 1070 4486 1086 4520
rect 570 4468 1086 4486
rect 1140 4520 1656 4538
rect 1140 4486 1156 4520
rect 1640 4486 1656 4520
rect 1140 4468 1656 4486
rect 58 4438 458 4468
rect 628 4438 1028 4468
rect 1198 4438 1598 4468
rect 58 3542 458 3568
rect 628 3542 1028 3568
rect 1198 3542 1598 3568
rect 58 2764 458 2790
rect 628 2764 1028 2790
rect 1198 2764 1598 2790
rect 58 1864 458 1894
rect 628 1864 1028 1894
rect 1198 1864 1598 1894
rect 0 1846 516 1864
rect 0 1812 16 1846
rect 500 1812 516 1846
rect 0 1794 516 1812
rect 570 1846 1086 1864
rect 570 1812 586 1846
rect 1070 1812 1086 1846
rect 570 1794 1086 1812
rect 1140 1846 1656 1864
rect 1140 1812 1156 1846
rect 1640 1812 1656 1846
rect 1140 1794 1656 1812
rect 58 1090 458 1116
rect 628 1090 1028 1116
rect 1198 1090 1598 1116
rect 58 190 458 220
rect 628 190 1028 220
rect 1198 190 1598 220
rect 0 172 1656 190
rect 0 138 16 172
rect 1640 138 1656 172
rect 0 120 1656 138
<< polycont >>
rect 16 6160 1640 6194
rect 16 4486 500 4520
rect 586 4486 1070 4520
rect 1156 4486 1640 4520
rect 16 1812 500 1846
rect 586 1812 1070 1846
rect 1156 1812 1640 1846
rect 16 138 1640 172
<< locali >>
rect -766 6464 -708 6498
rect 2364 6464 2422 6498
rect -766 6412 -732 6464
rect 2388 6412 2422 6464
rect -646 6344 -588 6378
rect 2244 6344 2302 6378
rect -646 6292 -612 6344
rect 2268 6292 2302 6344
rect 0 6160 16 6194
rect 1640 6160 1656 6194
rect 12 6100 46 6116
rect 12 5238 46 5254
rect 470 6100 504 6116
rect 470 5238 504 5254
rect 582 6100 616 6116
rect 582 5238 616 5254
rect 1040 6100 1074 6116
rect 1040 5238 1074 5254
rect 1152 6100 1186 6116
rect 1152 5238 1186 5254
rect 1610 6100 1644 6116
rect 1610 5238 1644 5254
rect 0 4486 16 4520
rect 500 4486 516 4520
rect 570 4486 586 4520
rect 1070 4486 1086 4520
rect 1140 4486 1156 4520
rect 1640 4486 1656 4520
rect 12 4426 46 4442
rect 12 3564 46 3580
rect 470 4426 504 4442
rect 470 3564 504 3580
rect 582 4426 616 4442
rect 582 3564 616 3580
rect 1040 4426 1074 4442
rect 1040 3564 1074 3580
rect 1152 4426 1186 4442
rect 1152 3564 1186 3580
rect 1610 4426 1644 4442
rect 1610 3564 1644 3580
rect 12 2752 46 2768
rect 12 1890 46 1906
rect 470 2752 504 2768
rect 470 1890 504 1906
rect 582 2752 616 2768
rect 582 1890 616 1906
rect 1040 2752 1074 2768
rect 1040 1890 1074 1906
rect 1152 2752 1186 2768
rect 1152 1890 1186 1906
rect 1610 2752 1644 2768
rect 1610 1890 1644 1906
rect 0 1812 16 1846
rect 500 1812 516 1846
rect 570 1812 586 1846
rect 1070 1812 1086 1846
rect 1140 1812 1156 1846
rect 1640 1812 1656 1846
rect 12 1078 46 1094
rect 12 216 46 232
rect 470 1078 504 1094
rect 470 216 504 232
rect 582 1078 616 1094
rect 582 216 616 232
rect 1040 1078 1074 1094
rect 1040 216 1074 232
rect 1152 1078 1186 1094
rect 1152 216 1186 232
rect 1610 1078 1644 1094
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
rect -708 6464 2364 6498
rect -766 -80 -732 6412
rect -588 6344 2244 6378
rect -646 40 -612 6292
rect 16 6160 1640 6194
rect 12 5254 46 6100
rect 470 5254 504 6100
rect 582 5254 616 6100
rect 1040 5254 1074 6100
rect 1152 5254 1186 6100
rect 1610 5254 1644 6100
rect 16 4486 500 4520
rect 586 4486 1070 4520
rect 1156 4486 1640 4520
rect 12 3580 46 4426
rect 470 3580 504 4426
rect 582 3580 616 4426
rect 1040 3580 1074 4426
rect 1152 3580 1186 4426
rect 1610 3580 1644 4426
rect 12 1906 46 2752
rect 470 1906 504 2752
rect 582 1906 616 2752
rect 1040 1906 1074 2752
rect 1152 1906 1186 2752
rect 1610 1906 1644 2752
rect 16 1812 500 1846
rect 586 1812 1070 1846
rect 1156 1812 1640 1846
rect 12 232 46 1078
rect 470 232 504 1078
rect 582 232 616 1078
rect 1040 232 1074 1078
rect 1152 232 1186 1078
rect 1610 232 1644 1078
rect 16 138 1640 172
rect 2268 40 2302 6292
rect -588 -46 2244 -12
rect 2388 -80 2422 6412
rect -708 -166 2364 -132
<< metal1 >>
rect -778 6498 2434 6510
rect -778 6464 -708 6498
rect 2364 6464 2434 6498
rect -778 6452 2434 6464
rect -778 6412 -720 6452
rect -778 -80 -766 6412
rect -732 -80 -720 6412
rect 2376 6412 2434 6452
rect -658 6378 2314 6390
rect -658 6344 -588 6378
rect 2244 6344 2314 6378
rect -658 6332 2314 6344
rect -658 6292 -600 6332
rect -658 40 -646 6292
rect -612 6206 -600 6292
rect 2256 6292 2314 6332
rect 2256 6206 2268 6292
rect -612 6194 2268 6206
rect -612 6160 16 6194
rect 1640 6160 2268 6194
rect -612 6148 2268 6160
rect -612 4532 -600 6148
rect 0 6100 58 6148
rect 0 5254 12 6100
rect 46 5254 58 6100
rect 0 5242 58 5254
rect 458 6100 516 6148
rect 458 5254 470 6100
rect 504 5254 516 6100
rect 458 5242 516 5254
rect 570 6100 628 6148
rect 570 5254 582 6100
rect 616 5254 628 6100
rect 570 5242 628 5254
rect 1028 6100 1086 6148
rect 1028 5254 1040 6100
rect 1074 5254 1086 6100
rect 1028 5242 1086 5254
rect 1140 6100 1198 6148
rect 1140 5254 1152 6100
rect 1186 5254 1198 6100
rect 1140 5242 1198 5254
rect 1598 6100 1656 6148
rect 1598 5254 1610 6100
rect 1644 5254 1656 6100
rect 1598 5242 1656 5254
rect 2256 4532 2268 6148
rect -612 4520 512 4532
rect -612 4486 16 4520
rect 500 4503 512 4520
rect 574 4529 1082 4532
rect 500 4486 516 4503
rect -612 4474 516 4486
rect 574 4477 580 4529
rect 632 4520 1024 4529
rect 632 4477 1024 4486
rect 1076 4477 1082 4529
rect 1144 4520 2268 4532
rect 1144 4503 1156 4520
rect 574 4474 1082 4477
rect 1140 4486 1156 4503
rect 1640 4486 2268 4520
rect 1140 4474 2268 4486
rect -612 1858 -600 4474
rect 0 4426 58 4474
rect 0 3580 12 4426
rect 46 3580 58 4426
rect 0 3568 58 3580
rect 458 4426 516 4474
rect 458 3580 470 4426
rect 504 3580 516 4426
rect 458 3568 516 3580
rect 570 4426 628 4438
rect 570 3580 582 4426
rect 616 3580 628 4426
rect 570 3329 628 3580
rect 570 3277 573 3329
rect 625 3277 628 3329
rect 570 3271 628 3277
rect 1028 4426 1086 4438
rect 1028 3580 1040 4426
rect 1074 3580 1086 4426
rect 1028 3241 1086 3580
rect 1140 4426 1198 4474
rect 1140 3580 1152 4426
rect 1186 3580 1198 4426
rect 1140 3568 1198 3580
rect 1598 4426 1656 4474
rect 1598 3580 1610 4426
rect 1644 3580 1656 4426
rect 1598 3568 1656 3580
rect 1028 3189 1031 3241
rect 1083 3189 1086 3241
rect 1028 3183 1086 3189
rect 1028 3143 1086 3149
rect 1028 3091 1031 3143
rect 1083 3091 1086 3143
rect 570 3055 628 3061
rect 570 3003 573 3055
rect 625 3003 628 3055
rect 0 2752 58 2764
rect 0 1906 12 2752
rect 46 1906 58 2752
rect 0 1858 58 1906
rect 458 2752 516 2764
rect 458 1906 470 2752
rect 504 1906 516 2752
rect 458 1858 516 1906
rect 570 2752 628 3003
rect 570 1906 582 2752
rect 616 1906 628 2752
rect 570 1894 628 1906
rect 1028 2752 1086 3091
rect 1028 1906 1040 2752
rect 1074 1906 1086 2752
rect 1028 1894 1086 1906
rect 1140 2752 1198 2764
rect 1140 1906 1152 2752
rect 1186 1906 1198 2752
rect 1140 1858 1198 1906
rect 1598 2752 1656 2764
rect 1598 1906 1610 2752
rect 1644 1906 1656 2752
rect 1598 1858 1656 1906
rect 2256 1858 2268 4474
rect -612 1846 516 1858
rect -612 1812 16 1846
rect 500 1829 516 1846
rect 574 1855 1082 1858
rect 500 1812 512 1829
rect -612 1800 512 1812
rect 574 1803 580 1855
rect 632 1846 1024 1855
rect 632 1803 1024 1812
rect 1076 1803 1082 1855
rect 1140 1846 2268 1858
rect 1140 1829 1156 1846
rect 574 1800 1082 1803
rect 1144 1812 1156 1829
rect 1640 1812 2268 1846
rect 1144 1800 2268 1812
rect -612 184 -600 1800
rect 0 1078 58 1090
rect 0 232 12 1078
rect 46 232 58 1078
rect 0 184 58 232
rect 458 1078 516 1090
rect 458 232 470 1078
rect 504 232 516 1078
rect 458 184 516 232
rect 570 1078 628 1090
rect 570 232 582 1078
rect 616 232 628 1078
rect 570 184 628 232
rect 1028 1078 1086 1090
rect 1028 232 1040 1078
rect 1074 232 1086 1078
rect 1028 184 1086 232
rect 1140 1078 1198 1090
rect 1140 232 1152 1078
rect 1186 232 1198 1078
rect 1140 184 1198 232
rect 1598 1078 1656 1090
rect 1598 232 1610 1078
rect 1644 232 1656 1078
rect 1598 184 1656 232
rect 2256 184 2268 1800
rect -612 172 2268 184
rect -612 138 16 172
rect 1640 138 2268 172
rect -612 126 2268 138
rect -612 40 -600 126
rect -658 0 -600 40
rect 2256 40 2268 126
rect 2302 40 2314 6292
rect 2256 0 2314 40
rect -658 -12 2314 0
rect -658 -46 -588 -12
rect 2244 -46 2314 -12
rect -658 -58 2314 -46
rect -778 -120 -720 -80
rect 2376 -80 2388 6412
rect 2422 -80 2434 6412
rect 2376 -120 2434 -80
rect -778 -132 2434 -120
rect -778 -166 -708 -132
rect 2364 -166 2434 -132
rect -778 -178 2434 -166
<< via1 >>
rect 580 4520 632 4529
rect 1024 4520 1076 4529
rect 580 4486 586 4520
rect 586 4486 632 4520
rect 1024 4486 1070 4520
rect 1070 4486 1076 4520
rect 580 4477 632 4486
rect 1024 4477 1076 4486
rect 573 3277 625 3329
rect 1031 3189 1083 3241
rect 1031 3091 1083 3143
rect 573 3003 625 3055
rect 580 1846 632 1855
rect 1024 1846 1076 1855
rect 580 1812 586 1846
rect 586 1812 632 1846
rect 1024 1812 1070 1846
rect 1070 1812 1076 1846
rect 580 1803 632 1812
rect 1024 1803 1076 1812
<< metal2 >>
rect -480 4531 644 4532
rect -480 4475 -468 4531
rect -412 4529 644 4531
rect -412 4477 580 4529
rect 632 4477 644 4529
rect -412 4475 644 4477
rect -480 4474 644 4475
rect 1012 4531 2136 4532
rect 1012 4529 2068 4531
rect 1012 4477 1024 4529
rect 1076 4477 2068 4529
rect 1012 4475 2068 4477
rect 2124 4475 2136 4531
rect 1012 4474 2136 4475
rect -200 3331 1996 3332
rect -200 3275 -188 3331
rect -132 3329 1928 3331
rect -132 3277 573 3329
rect 625 3277 1928 3329
rect -132 3275 1928 3277
rect 1984 3275 1996 3331
rect -200 3274 1996 3275
rect -340 3243 1856 3244
rect -340 3187 -328 3243
rect -272 3241 1788 3243
rect -272 3189 1031 3241
rect 1083 3189 1788 3241
rect -272 3187 1788 3189
rect 1844 3187 1856 3243
rect -340 3186 1856 3187
rect -200 3145 1996 3146
rect -200 3089 -188 3145
rect -132 3143 1928 3145
rect -132 3091 1031 3143
rect 1083 3091 1928 3143
rect -132 3089 1928 3091
rect 1984 3089 1996 3145
rect -200 3088 1996 3089
rect -340 3057 1856 3058
rect -340 3001 -328 3057
rect -272 3055 1788 3057
rect -272 3003 573 3055
rect 625 3003 1788 3055
rect -272 3001 1788 3003
rect 1844 3001 1856 3057
rect -340 3000 1856 3001
rect -480 1857 644 1858
rect -480 1801 -468 1857
rect -412 1855 644 1857
rect -412 1803 580 1855
rect 632 1803 644 1855
rect -412 1801 644 1803
rect -480 1800 644 1801
rect 1012 1857 2136 1858
rect 1012 1855 2068 1857
rect 1012 1803 1024 1855
rect 1076 1803 2068 1855
rect 1012 1801 2068 1803
rect 2124 1801 2136 1857
rect 1012 1800 2136 1801
<< via2 >>
rect -468 4475 -412 4531
rect 2068 4475 2124 4531
rect -188 3275 -132 3331
rect 1928 3275 1984 3331
rect -328 3187 -272 3243
rect 1788 3187 1844 3243
rect -188 3089 -132 3145
rect 1928 3089 1984 3145
rect -328 3001 -272 3057
rect 1788 3001 1844 3057
rect -468 1801 -412 1857
rect 2068 1801 2124 1857
<< metal3 >>
rect -480 4531 -400 4543
rect -480 4475 -468 4531
rect -412 4475 -400 4531
rect -480 1857 -400 4475
rect 2056 4531 2136 4543
rect 2056 4475 2068 4531
rect 2124 4475 2136 4531
rect -340 3243 -260 3343
rect -340 3187 -328 3243
rect -272 3187 -260 3243
rect -340 3057 -260 3187
rect -340 3001 -328 3057
rect -272 3001 -260 3057
rect -340 2989 -260 3001
rect -200 3331 -120 3343
rect -200 3275 -188 3331
rect -132 3275 -120 3331
rect -200 3145 -120 3275
rect -200 3089 -188 3145
rect -132 3089 -120 3145
rect -200 2989 -120 3089
rect 1776 3243 1856 3343
rect 1776 3187 1788 3243
rect 1844 3187 1856 3243
rect 1776 3057 1856 3187
rect 1776 3001 1788 3057
rect 1844 3001 1856 3057
rect 1776 2989 1856 3001
rect 1916 3331 1996 3343
rect 1916 3275 1928 3331
rect 1984 3275 1996 3331
rect 1916 3145 1996 3275
rect 1916 3089 1928 3145
rect 1984 3089 1996 3145
rect 1916 2989 1996 3089
rect -480 1801 -468 1857
rect -412 1801 -400 1857
rect -480 1789 -400 1801
rect 2056 1857 2136 4475
rect 2056 1801 2068 1857
rect 2124 1801 2136 1857
rect 2056 1789 2136 1801
<< labels >>
rlabel metal3 1916 2989 1996 3343 0 a
port 1 nsew
rlabel metal3 1776 2989 1856 3343 0 b
port 2 nsew
rlabel metal3 2056 1789 2136 4543 0 g
port 3 nsew
rlabel metal1 -658 -58 2314 0 0 body
port 4 nsew
rlabel metal1 -778 -178 2434 -120 0 vdd
port 5 nsew
<< end >>
