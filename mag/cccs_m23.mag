magic
tech sky130A
magscale 1 2
timestamp 0
<< nmos >>
rect 58 3600 458 4080
rect 516 3600 916 4080
rect 1086 3600 1486 4080
rect 1544 3600 1944 4080
rect 2114 3600 2514 4080
rect 2572 3600 2972 4080
rect 3142 3600 3542 4080
rect 3600 3600 4000 4080
rect 4170 3600 4570 4080
rect 4628 3600 5028 4080
rect 5198 3600 5598 4080
rect 5656 3600 6056 4080
rect 58 2476 458 2956
rect 516 2476 916 2956
rect 1086 2476 1486 2956
rect 1544 2476 1944 2956
rect 2114 2468 2514 2964
rect 2572 2468 2972 2964
rect 3142 2468 3542 2964
rect 3600 2468 4000 2964
rect 4170 2476 4570 2956
rect 4628 2476 5028 2956
rect 5198 2476 5598 2956
rect 5656 2476 6056 2956
rect 58 1352 458 1832
rect 516 1352 916 1832
rect 1086 1344 1486 1840
rect 1544 1344 1944 1840
rect 2114 1352 2514 1832
rect 2572 1352 2972 1832
rect 3142 1352 3542 1832
rect 3600 1352 4000 1832
rect 4170 1344 4570 1840
rect 4628 1344 5028 1840
rect 5198 1352 5598 1832
rect 5656 1352 6056 1832
rect 58 228 458 708
rect 516 228 916 708
rect 1086 228 1486 708
rect 1544 228 1944 708
rect 2114 228 2514 708
rect 2572 228 2972 708
rect 3142 228 3542 708
rect 3600 228 4000 708
rect 4170 228 4570 708
rect 4628 228 5028 708
rect 5198 228 5598 708
rect 5656 228 6056 708
<< ndiff >>
rect 0 4068 58 4080
rect 0 3612 12 4068
rect 46 3612 58 4068
rect 0 3600 58 3612
rect 458 4068 516 4080
rect 458 3612 470 4068
rect 504 3612 516 4068
rect 458 3600 516 3612
rect 916 4068 974 4080
rect 916 3612 928 4068
rect 962 3612 974 4068
rect 916 3600 974 3612
rect 1028 4068 1086 4080
rect 1028 3612 1040 4068
rect 1074 3612 1086 4068
rect 1028 3600 1086 3612
rect 1486 4068 1544 4080
rect 1486 3612 1498 4068
rect 1532 3612 1544 4068
rect 1486 3600 1544 3612
rect 1944 4068 2002 4080
rect 1944 3612 1956 4068
rect 1990 3612 2002 4068
rect 1944 3600 2002 3612
rect 2056 4068 2114 4080
rect 2056 3612 2068 4068
rect 2102 3612 2114 4068
rect 2056 3600 2114 3612
rect 2514 4068 2572 4080
rect 2514 3612 2526 4068
rect 2560 3612 2572 4068
rect 2514 3600 2572 3612
rect 2972 4068 3030 4080
rect 2972 3612 2984 4068
rect 3018 3612 3030 4068
rect 2972 3600 3030 3612
rect 3084 4068 3142 4080
rect 3084 3612 3096 4068
rect 3130 3612 3142 4068
rect 3084 3600 3142 3612
rect 3542 4068 3600 4080
rect 3542 3612 3554 4068
rect 3588 3612 3600 4068
rect 3542 3600 3600 3612
rect 4000 4068 4058 4080
rect 4000 3612 4012 4068
rect 4046 3612 4058 4068
rect 4000 3600 4058 3612
rect 4112 4068 4170 4080
rect 4112 3612 4124 4068
rect 4158 3612 4170 4068
rect 4112 3600 4170 3612
rect 4570 4068 4628 4080
rect 4570 3612 4582 4068
rect 4616 3612 4628 4068
rect 4570 3600 4628 3612
rect 5028 4068 5086 4080
rect 5028 3612 5040 4068
rect 5074 3612 5086 4068
rect 5028 3600 5086 3612
rect 5140 4068 5198 4080
rect 5140 3612 5152 4068
rect 5186 3612 5198 4068
rect 5140 3600 5198 3612
rect 5598 4068 5656 4080
rect 5598 3612 5610 4068
rect 5644 3612 5656 4068
rect 5598 3600 5656 3612
rect 6056 4068 6114 4080
rect 6056 3612 6068 4068
rect 6102 3612 6114 4068
rect 6056 3600 6114 3612
rect 0 2944 58 2956
rect 0 2488 12 2944
rect 46 2488 58 2944
rect 0 2476 58 2488
rect 458 2944 516 2956
rect 458 2488 470 2944
rect 504 2488 516 2944
rect 458 2476 516 2488
rect 916 2944 974 2956
rect 916 2488 928 2944
rect 962 2488 974 2944
rect 916 2476 974 2488
rect 1028 2944 1086 2956
rect 1028 2488 1040 2944
rect 1074 2488 1086 2944
rect 1028 2476 1086 2488
rect 1486 2944 1544 2956
rect 1486 2488 1498 2944
rect 1532 2488 1544 2944
rect 1486 2476 1544 2488
rect 1944 2944 2002 2956
rect 1944 2488 1956 2944
rect 1990 2488 2002 2944
rect 1944 2476 2002 2488
rect 2056 2952 2114 2964
rect 2056 2480 2068 2952
rect 2102 2480 2114 2952
rect 2056 2468 2114 2480
rect 2514 2952 2572 2964
rect 2514 2480 2526 2952
rect 2560 2480 2572 2952
rect 2514 2468 2572 2480
rect 2972 2952 3030 2964
rect 2972 2480 2984 2952
rect 3018 2480 3030 2952
rect 2972 2468 3030 2480
rect 3084 2952 3142 2964
rect 3084 2480 3096 2952
rect 3130 2480 3142 2952
rect 3084 2468 3142 2480
rect 3542 2952 3600 2964
rect 3542 2480 3554 2952
rect 3588 2480 3600 2952
rect 3542 2468 3600 2480
rect 4000 2952 4058 2964
rect 4000 2480 4012 2952
rect 4046 2480 4058 2952
rect 4000 2468 4058 2480
rect 4112 2944 4170 2956
rect 4112 2488 4124 2944
rect 4158 2488 4170 2944
rect 4112 2476 4170 2488
rect 4570 2944 4628 2956
rect 4570 2488 4582 2944
rect 4616 2488 4628 2944
rect 4570 2476 4628 2488
rect 5028 2944 5086 2956
rect 5028 2488 5040 2944
rect 5074 2488 5086 2944
rect 5028 2476 5086 2488
rect 5140 2944 5198 2956
rect 5140 2488 5152 2944
rect 5186 2488 5198 2944
rect 5140 2476 5198 2488
rect 5598 2944 5656 2956
rect 5598 2488 5610 2944
rect 5644 2488 5656 2944
rect 5598 2476 5656 2488
rect 6056 2944 6114 2956
rect 6056 2488 6068 2944
rect 6102 2488 6114 2944
rect 6056 2476 6114 2488
rect 0 1820 58 1832
rect 0 1364 12 1820
rect 46 1364 58 1820
rect 0 1352 58 1364
rect 458 1820 516 1832
rect 458 1364 470 1820
rect 504 1364 516 1820
rect 458 1352 516 1364
rect 916 1820 974 1832
rect 916 1364 928 1820
rect 962 1364 974 1820
rect 916 1352 974 1364
rect 1028 1828 1086 1840
rect 1028 1356 1040 1828
rect 1074 1356 1086 1828
rect 1028 1344 1086 1356
rect 1486 1828 1544 1840
rect 1486 1356 1498 1828
rect 1532 1356 1544 1828
rect 1486 1344 1544 1356
rect 1944 1828 2002 1840
rect 1944 1356 1956 1828
rect 1990 1356 2002 1828
rect 1944 1344 2002 1356
rect 2056 1820 2114 1832
rect 2056 1364 2068 1820
rect 2102 1364 2114 1820
rect 2056 1352 2114 1364
rect 2514 1820 2572 1832
rect 2514 1364 2526 1820
rect 2560 1364 2572 1820
rect 2514 1352 2572 1364
rect 2972 1820 3030 1832
rect 2972 1364 2984 1820
rect 3018 1364 3030 1820
rect 2972 1352 3030 1364
rect 3084 1820 3142 1832
rect 3084 1364 3096 1820
rect 3130 1364 3142 1820
rect 3084 1352 3142 1364
rect 3542 1820 3600 1832
rect 3542 1364 3554 1820
rect 3588 1364 3600 1820
rect 3542 1352 3600 1364
rect 4000 1820 4058 1832
rect 4000 1364 4012 1820
rect 4046 1364 4058 1820
rect 4000 1352 4058 1364
rect 4112 1828 4170 1840
rect 4112 1356 4124 1828
rect 4158 1356 4170 1828
rect 4112 1344 4170 1356
rect 4570 1828 4628 1840
rect 4570 1356 4582 1828
rect 4616 1356 4628 1828
rect 4570 1344 4628 1356
rect 5028 1828 5086 1840
rect 5028 1356 5040 1828
rect 5074 1356 5086 1828
rect 5028 1344 5086 1356
rect 5140 1820 5198 1832
rect 5140 1364 5152 1820
rect 5186 1364 5198 1820
rect 5140 1352 5198 1364
rect 5598 1820 5656 1832
rect 5598 1364 5610 1820
rect 5644 1364 5656 1820
rect 5598 1352 5656 1364
rect 6056 1820 6114 1832
rect 6056 1364 6068 1820
rect 6102 1364 6114 1820
rect 6056 1352 6114 1364
rect 0 696 58 708
rect 0 240 12 696
rect 46 240 58 696
rect 0 228 58 240
rect 458 696 516 708
rect 458 240 470 696
rect 504 240 516 696
rect 458 228 516 240
rect 916 696 974 708
rect 916 240 928 696
rect 962 240 974 696
rect 916 228 974 240
rect 1028 696 1086 708
rect 1028 240 1040 696
rect 1074 240 1086 696
rect 1028 228 1086 240
rect 1486 696 1544 708
rect 1486 240 1498 696
rect 1532 240 1544 696
rect 1486 228 1544 240
rect 1944 696 2002 708
rect 1944 240 1956 696
rect 1990 240 2002 696
rect 1944 228 2002 240
rect 2056 696 2114 708
rect 2056 240 2068 696
rect 2102 240 2114 696
rect 2056 228 2114 240
rect 2514 696 2572 708
rect 2514 240 2526 696
rect 2560 240 2572 696
rect 2514 228 2572 240
rect 2972 696 3030 708
rect 2972 240 2984 696
rect 3018 240 3030 696
rect 2972 228 3030 240
rect 3084 696 3142 708
rect 3084 240 3096 696
rect 3130 240 3142 696
rect 3084 228 3142 240
rect 3542 696 3600 708
rect 3542 240 3554 696
rect 3588 240 3600 696
rect 3542 228 3600 240
rect 4000 696 4058 708
rect 4000 240 4012 696
rect 4046 240 4058 696
rect 4000 228 4058 240
rect 4112 696 4170 708
rect 4112 240 4124 696
rect 4158 240 4170 696
rect 4112 228 4170 240
rect 4570 696 4628 708
rect 4570 240 4582 696
rect 4616 240 4628 696
rect 4570 228 4628 240
rect 5028 696 5086 708
rect 5028 240 5040 696
rect 5074 240 5086 696
rect 5028 228 5086 240
rect 5140 696 5198 708
rect 5140 240 5152 696
rect 5186 240 5198 696
rect 5140 228 5198 240
rect 5598 696 5656 708
rect 5598 240 5610 696
rect 5644 240 5656 696
rect 5598 228 5656 240
rect 6056 696 6114 708
rect 6056 240 6068 696
rect 6102 240 6114 696
rect 6056 228 6114 240
<< ndiffc >>
rect 12 3612 46 4068
rect 470 3612 504 4068
rect 928 3612 962 4068
rect 1040 3612 1074 4068
rect 1498 3612 1532 4068
rect 1956 3612 1990 4068
rect 2068 3612 2102 4068
rect 2526 3612 2560 4068
rect 2984 3612 3018 4068
rect 3096 3612 3130 4068
rect 3554 3612 3588 4068
rect 4012 3612 4046 4068
rect 4124 3612 4158 4068
rect 4582 3612 4616 4068
rect 5040 3612 5074 4068
rect 5152 3612 5186 4068
rect 5610 3612 5644 4068
rect 6068 3612 6102 4068
rect 12 2488 46 2944
rect 470 2488 504 2944
rect 928 2488 962 2944
rect 1040 2488 1074 2944
rect 1498 2488 1532 2944
rect 1956 2488 1990 2944
rect 2068 2480 2102 2952
rect 2526 2480 2560 2952
rect 2984 2480 3018 2952
rect 3096 2480 3130 2952
rect 3554 2480 3588 2952
rect 4012 2480 4046 2952
rect 4124 2488 4158 2944
rect 4582 2488 4616 2944
rect 5040 2488 5074 2944
rect 5152 2488 5186 2944
rect 5610 2488 5644 2944
rect 6068 2488 6102 2944
rect 12 1364 46 1820
rect 470 1364 504 1820
rect 928 1364 962 1820
rect 1040 1356 1074 1828
rect 1498 1356 1532 1828
rect 1956 1356 1990 1828
rect 2068 1364 2102 1820
rect 2526 1364 2560 1820
rect 2984 1364 3018 1820
rect 3096 1364 3130 1820
rect 3554 1364 3588 1820
rect 4012 1364 4046 1820
rect 4124 1356 4158 1828
rect 4582 1356 4616 1828
rect 5040 1356 5074 1828
rect 5152 1364 5186 1820
rect 5610 1364 5644 1820
rect 6068 1364 6102 1820
rect 12 240 46 696
rect 470 240 504 696
rect 928 240 962 696
rect 1040 240 1074 696
rect 1498 240 1532 696
rect 1956 240 1990 696
rect 2068 240 2102 696
rect 2526 240 2560 696
rect 2984 240 3018 696
rect 3096 240 3130 696
rect 3554 240 3588 696
rect 4012 240 4046 696
rect 4124 240 4158 696
rect 4582 240 4616 696
rect 5040 240 5074 696
rect 5152 240 5186 696
rect 5610 240 5644 696
rect 6068 240 6102 696
<< psubdiff >>
rect -658 4354 6772 4366
rect -658 4320 -588 4354
rect 6702 4320 6772 4354
rect -658 4308 6772 4320
rect -658 4268 -600 4308
rect -658 40 -646 4268
rect -612 40 -600 4268
rect 6714 4268 6772 4308
rect -658 0 -600 40
rect 6714 40 6726 4268
rect 6760 40 6772 4268
rect 6714 0 6772 40
rect -658 -12 6772 0
rect -658 -46 -588 -12
rect 6702 -46 6772 -12
rect -658 -58 6772 -46
<< psubdiffcont >>
rect -588 4320 6702 4354
rect -646 40 -612 4268
rect 6726 40 6760 4268
rect -588 -46 6702 -12
<< poly >>
rect 0 4170 6114 4188
rect 0 4136 16 4170
rect 6098 4136 6114 4170
rect 0 4118 6114 4136
rect 58 4080 458 4118
rect 516 4080 916 4118
rect 1086 4080 1486 4118
rect 1544 4080 1944 4118
rect 2114 4080 2514 4118
rect 2572 4080 2972 4118
rect 3142 4080 3542 4118
rect 3600 4080 4000 4118
rect 4170 4080 4570 4118
rect 4628 4080 5028 4118
rect 5198 4080 5598 4118
rect 5656 4080 6056 4118
rect 58 3574 458 3600
rect 516 3574 916 3600
rect 1086 3574 1486 3600
rect 1544 3574 1944 3600
rect 2114 3574 2514 3600
rect 2572 3574 2972 3600
rect 3142 3574 3542 3600
rect 3600 3574 4000 3600
rect 4170 3574 4570 3600
rect 4628 3574 5028 3600
rect 5198 3574 5598 3600
rect 5656 3574 6056 3600
rect 0 3046 974 3064
rect 0 3012 16 3046
rect 958 3012 974 3046
rect 0 2994 974 3012
rect 1028 3046 5086 3064
rect 1028 3012 1044 3046
rect 5070 3012 5086 3046
rect 1028 2994 5086 3012
rect 5140 3046 6114 3064
rect 5140 3012 5156 3046
rect 6098 3012 6114 3046
rect 5140 2994 6114 3012
rect 58 2956 458 2994
rect 516 2956 916 2994
rect 1086 2956 1486 2994
rect 1544 2956 1944 2994
rect 2114 2964 2514 2994
rect 2572 2964 2972 2994
rect 3142 2964 3542 2994
rect 3600 2964 4000 2994
rect 58 2450 458 2476
rect 516 2450 916 2476
rect 1086 2450 1486 2476
rect 1544 2450 1944 2476
rect 4170 2956 4570 2994
rect 4628 2956 5028 2994
rect 5198 2956 5598 2994
rect 5656 2956 6056 2994
rect 2114 2442 2514 2468
rect 2572 2442 2972 2468
rect 3142 2442 3542 2468
rect 3600 2442 4000 2468
rect 4170 2450 4570 2476
rect 4628 2450 5028 2476
rect 5198 2450 5598 2476
rect 5656 2450 6056 2476
rect 58 1832 458 1858
rect 516 1832 916 1858
rect 1086 1840 1486 1866
rect 1544 1840 1944 1866
rect 58 1314 458 1352
rect 516 1314 916 1352
rect 2114 1832 2514 1858
rect 2572 1832 2972 1858
rect 3142 1832 3542 1858
rect 3600 1832 4000 1858
rect 4170 1840 4570 1866
rect 4628 1840 5028 1866
rect 1086 1314 1486 1344
rect 1544 1314 1944 1344
rect 2114 1314 2514 1352
rect 2572 1314 2972 1352
rect 3142 1314 3542 1352
rect 3600 1314 4000 1352
rect 5198 1832 5598 1858
rect 5656 1832 6056 1858
rect 4170 1314 4570 1344
rect 4628 1314 5028 1344
rect 5198 1314 5598 1352
rect 5656 1314 6056 1352
rect 0 1296 974 1314
rect 0 1262 16 1296
rect 958 1262 974 1296
rect 0 1244 974 1262
rect 1028 1296 5086 1314
rect 1028 1262 1044 1296
rect 5070 1262 5086 1296
rect 1028 1244 5086 1262
rect 5140 1296 6114 1314
rect 5140 1262 5156 1296
rect 6098 1262 6114 1296
rect 5140 1244 6114 1262
rect 58 708 458 734
rect 516 708 916 734
rect 1086 708 1486 734
rect 1544 708 1944 734
rect 2114 708 2514 734
rect 2572 708 2972 734
rect 3142 708 3542 734
rect 3600 708 4000 734
rect 4170 708 4570 734
rect 4628 708 5028 734
rect 5198 708 5598 734
rect 5656 708 6056 734
rect 58 190 458 228
rect 516 190 916 228
rect 1086 190 1486 228
rect 1544 190 1944 228
rect 2114 190 2514 228
rect 2572 190 2972 228
rect 3142 190 3542 228
rect 3600 190 4000 228
rect 4170 190 4570 228
rect 4628 190 5028 228
rect 5198 190 5598 228
rect 5656 190 6056 228
rect 0 172 6114 190
rect 0 138 16 172
rect 6098 138 6114 172
rect 0 120 6114 138
<< polycont >>
rect 16 4136 6098 4170
rect 16 3012 958 3046
rect 1044 3012 5070 3046
rect 5156 3012 6098 3046
rect 16 1262 958 1296
rect 1044 1262 5070 1296
rect 5156 1262 6098 1296
rect 16 138 6098 172
<< locali >>
rect -646 4320 -588 4354
rect 6702 4320 6760 4354
rect -646 4268 -612 4320
rect 6726 4268 6760 4320
rect 0 4136 16 4170
rect 6098 4136 6114 4170
rect 12 4068 46 4084
rect 12 3596 46 3612
rect 470 4068 504 4084
rect 470 3596 504 3612
rect 928 4068 962 4084
rect 928 3596 962 3612
rect 1040 4068 1074 4084
rect 1040 3596 1074 3612
rect 1498 4068 1532 4084
rect 1498 3596 1532 3612
rect 1956 4068 1990 4084
rect 1956 3596 1990 3612
rect 2068 4068 2102 4084
rect 2068 3596 2102 3612
rect 2526 4068 2560 4084
rect 2526 3596 2560 3612
rect 2984 4068 3018 4084
rect 2984 3596 3018 3612
rect 3096 4068 3130 4084
rect 3096 3596 3130 3612
rect 3554 4068 3588 4084
rect 3554 3596 3588 3612
rect 4012 4068 4046 4084
rect 4012 3596 4046 3612
rect 4124 4068 4158 4084
rect 4124 3596 4158 3612
rect 4582 4068 4616 4084
rect 4582 3596 4616 3612
rect 5040 4068 5074 4084
rect 5040 3596 5074 3612
rect 5152 4068 5186 4084
rect 5152 3596 5186 3612
rect 5610 4068 5644 4084
rect 5610 3596 5644 3612
rect 6068 4068 6102 4084
rect 6068 3596 6102 3612
rect 0 3012 16 3046
rect 958 3012 974 3046
rect 1028 3012 1044 3046
rect 5070 3012 5086 3046
rect 5140 3012 5156 3046
rect 6098 3012 6114 3046
rect 12 2944 46 2960
rect 12 2472 46 2488
rect 470 2944 504 2960
rect 470 2472 504 2488
rect 928 2944 962 2960
rect 928 2472 962 2488
rect 1040 2944 1074 2960
rect 1040 2472 1074 2488
rect 1498 2944 1532 2960
rect 1498 2472 1532 2488
rect 1956 2944 1990 2960
rect 1956 2472 1990 2488
rect 2068 2952 2102 2968
rect 2068 2464 2102 2480
rect 2526 2952 2560 2968
rect 2526 2464 2560 2480
rect 2984 2952 3018 2968
rect 2984 2464 3018 2480
rect 3096 2952 3130 2968
rect 3096 2464 3130 2480
rect 3554 2952 3588 2968
rect 3554 2464 3588 2480
rect 4012 2952 4046 2968
rect 4012 2464 4046 2480
rect 4124 2944 4158 2960
rect 4124 2472 4158 2488
rect 4582 2944 4616 2960
rect 4582 2472 4616 2488
rect 5040 2944 5074 2960
rect 5040 2472 5074 2488
rect 5152 2944 5186 2960
rect 5152 2472 5186 2488
rect 5610 2944 5644 2960
rect 5610 2472 5644 2488
rect 6068 2944 6102 2960
rect 6068 2472 6102 2488
rect 12 1820 46 1836
rect 12 1348 46 1364
rect 470 1820 504 1836
rect 470 1348 504 1364
rect 928 1820 962 1836
rect 928 1348 962 1364
rect 1040 1828 1074 1844
rect 1040 1340 1074 1356
rect 1498 1828 1532 1844
rect 1498 1340 1532 1356
rect 1956 1828 1990 1844
rect 1956 1340 1990 1356
rect 2068 1820 2102 1836
rect 2068 1348 2102 1364
rect 2526 1820 2560 1836
rect 2526 1348 2560 1364
rect 2984 1820 3018 1836
rect 2984 1348 3018 1364
rect 3096 1820 3130 1836
rect 3096 1348 3130 1364
rect 3554 1820 3588 1836
rect 3554 1348 3588 1364
rect 4012 1820 4046 1836
rect 4012 1348 4046 1364
rect 4124 1828 4158 1844
rect 4124 1340 4158 1356
rect 4582 1828 4616 1844
rect 4582 1340 4616 1356
rect 5040 1828 5074 1844
rect 5040 1340 5074 1356
rect 5152 1820 5186 1836
rect 5152 1348 5186 1364
rect 5610 1820 5644 1836
rect 5610 1348 5644 1364
rect 6068 1820 6102 1836
rect 6068 1348 6102 1364
rect 0 1262 16 1296
rect 958 1262 974 1296
rect 1028 1262 1044 1296
rect 5070 1262 5086 1296
rect 5140 1262 5156 1296
rect 6098 1262 6114 1296
rect 12 696 46 712
rect 12 224 46 240
rect 470 696 504 712
rect 470 224 504 240
rect 928 696 962 712
rect 928 224 962 240
rect 1040 696 1074 712
rect 1040 224 1074 240
rect 1498 696 1532 712
rect 1498 224 1532 240
rect 1956 696 1990 712
rect 1956 224 1990 240
rect 2068 696 2102 712
rect 2068 224 2102 240
rect 2526 696 2560 712
rect 2526 224 2560 240
rect 2984 696 3018 712
rect 2984 224 3018 240
rect 3096 696 3130 712
rect 3096 224 3130 240
rect 3554 696 3588 712
rect 3554 224 3588 240
rect 4012 696 4046 712
rect 4012 224 4046 240
rect 4124 696 4158 712
rect 4124 224 4158 240
rect 4582 696 4616 712
rect 4582 224 4616 240
rect 5040 696 5074 712
rect 5040 224 5074 240
rect 5152 696 5186 712
rect 5152 224 5186 240
rect 5610 696 5644 712
rect 5610 224 5644 240
rect 6068 696 6102 712
rect 6068 224 6102 240
rect 0 138 16 172
rect 6098 138 6114 172
rect -646 -12 -612 40
rect 6726 -12 6760 40
rect -646 -46 -588 -12
rect 6702 -46 6760 -12
<< viali >>
rect -588 4320 6702 4354
rect -646 40 -612 4268
rect 16 4136 6098 4170
rect 12 3612 46 4068
rect 470 3612 504 4068
rect 928 3612 962 4068
rect 1040 3612 1074 4068
rect 1498 3612 1532 4068
rect 1956 3612 1990 4068
rect 2068 3612 2102 4068
rect 2526 3612 2560 4068
rect 2984 3612 3018 4068
rect 3096 3612 3130 4068
rect 3554 3612 3588 4068
rect 4012 3612 4046 4068
rect 4124 3612 4158 4068
rect 4582 3612 4616 4068
rect 5040 3612 5074 4068
rect 5152 3612 5186 4068
rect 5610 3612 5644 4068
rect 6068 3612 6102 4068
rect 16 3012 958 3046
rect 1044 3012 5070 3046
rect 5156 3012 6098 3046
rect 12 2488 46 2944
rect 470 2488 504 2944
rect 928 2488 962 2944
rect 1040 2488 1074 2944
rect 1498 2488 1532 2944
rect 1956 2488 1990 2944
rect 2068 2480 2102 2952
rect 2526 2480 2560 2952
rect 2984 2480 3018 2952
rect 3096 2480 3130 2952
rect 3554 2480 3588 2952
rect 4012 2480 4046 2952
rect 4124 2488 4158 2944
rect 4582 2488 4616 2944
rect 5040 2488 5074 2944
rect 5152 2488 5186 2944
rect 5610 2488 5644 2944
rect 6068 2488 6102 2944
rect 12 1364 46 1820
rect 470 1364 504 1820
rect 928 1364 962 1820
rect 1040 1356 1074 1828
rect 1498 1356 1532 1828
rect 1956 1356 1990 1828
rect 2068 1364 2102 1820
rect 2526 1364 2560 1820
rect 2984 1364 3018 1820
rect 3096 1364 3130 1820
rect 3554 1364 3588 1820
rect 4012 1364 4046 1820
rect 4124 1356 4158 1828
rect 4582 1356 4616 1828
rect 5040 1356 5074 1828
rect 5152 1364 5186 1820
rect 5610 1364 5644 1820
rect 6068 1364 6102 1820
rect 16 1262 958 1296
rect 1044 1262 5070 1296
rect 5156 1262 6098 1296
rect 12 240 46 696
rect 470 240 504 696
rect 928 240 962 696
rect 1040 240 1074 696
rect 1498 240 1532 696
rect 1956 240 1990 696
rect 2068 240 2102 696
rect 2526 240 2560 696
rect 2984 240 3018 696
rect 3096 240 3130 696
rect 3554 240 3588 696
rect 4012 240 4046 696
rect 4124 240 4158 696
rect 4582 240 4616 696
rect 5040 240 5074 696
rect 5152 240 5186 696
rect 5610 240 5644 696
rect 6068 240 6102 696
rect 16 138 6098 172
rect 6726 40 6760 4268
rect -588 -46 6702 -12
<< metal1 >>
rect -658 4354 6772 4366
rect -658 4320 -588 4354
rect 6702 4320 6772 4354
rect -658 4308 6772 4320
rect -658 4268 -600 4308
rect -658 40 -646 4268
rect -612 4182 -600 4268
rect 6714 4268 6772 4308
rect 6714 4182 6726 4268
rect -612 4170 6726 4182
rect -612 4136 16 4170
rect 6098 4136 6726 4170
rect -612 4124 6726 4136
rect -612 3058 -600 4124
rect 0 4068 58 4124
rect 0 3612 12 4068
rect 46 3612 58 4068
rect 0 3600 58 3612
rect 458 4068 516 4124
rect 458 3612 470 4068
rect 504 3612 516 4068
rect 458 3600 516 3612
rect 916 4068 974 4124
rect 916 3612 928 4068
rect 962 3612 974 4068
rect 916 3600 974 3612
rect 1028 4068 1086 4124
rect 1028 3612 1040 4068
rect 1074 3612 1086 4068
rect 1028 3600 1086 3612
rect 1486 4068 1544 4124
rect 1486 3612 1498 4068
rect 1532 3612 1544 4068
rect 1486 3600 1544 3612
rect 1944 4068 2002 4124
rect 1944 3612 1956 4068
rect 1990 3612 2002 4068
rect 1944 3600 2002 3612
rect 2056 4068 2114 4124
rect 2056 3612 2068 4068
rect 2102 3612 2114 4068
rect 2056 3600 2114 3612
rect 2514 4068 2572 4124
rect 2514 3612 2526 4068
rect 2560 3612 2572 4068
rect 2514 3600 2572 3612
rect 2972 4068 3030 4124
rect 2972 3612 2984 4068
rect 3018 3612 3030 4068
rect 2972 3600 3030 3612
rect 3084 4068 3142 4124
rect 3084 3612 3096 4068
rect 3130 3612 3142 4068
rect 3084 3600 3142 3612
rect 3542 4068 3600 4124
rect 3542 3612 3554 4068
rect 3588 3612 3600 4068
rect 3542 3600 3600 3612
rect 4000 4068 4058 4124
rect 4000 3612 4012 4068
rect 4046 3612 4058 4068
rect 4000 3600 4058 3612
rect 4112 4068 4170 4124
rect 4112 3612 4124 4068
rect 4158 3612 4170 4068
rect 4112 3600 4170 3612
rect 4570 4068 4628 4124
rect 4570 3612 4582 4068
rect 4616 3612 4628 4068
rect 4570 3600 4628 3612
rect 5028 4068 5086 4124
rect 5028 3612 5040 4068
rect 5074 3612 5086 4068
rect 5028 3600 5086 3612
rect 5140 4068 5198 4124
rect 5140 3612 5152 4068
rect 5186 3612 5198 4068
rect 5140 3600 5198 3612
rect 5598 4068 5656 4124
rect 5598 3612 5610 4068
rect 5644 3612 5656 4068
rect 5598 3600 5656 3612
rect 6056 4068 6114 4124
rect 6056 3612 6068 4068
rect 6102 3612 6114 4068
rect 6056 3600 6114 3612
rect 6714 3058 6726 4124
rect -612 3046 970 3058
rect -612 3012 16 3046
rect 958 3029 970 3046
rect 1032 3055 5082 3058
rect 958 3012 974 3029
rect -612 3000 974 3012
rect 1032 3003 1038 3055
rect 1090 3046 5024 3055
rect 1090 3003 5024 3012
rect 5076 3003 5082 3055
rect 5144 3046 6726 3058
rect 5144 3029 5156 3046
rect 1032 3000 5082 3003
rect 5140 3012 5156 3029
rect 6098 3012 6726 3046
rect 5140 3000 6726 3012
rect -612 1308 -600 3000
rect 0 2944 58 3000
rect 0 2488 12 2944
rect 46 2488 58 2944
rect 0 2476 58 2488
rect 458 2944 516 3000
rect 458 2488 470 2944
rect 504 2488 516 2944
rect 458 2476 516 2488
rect 916 2944 974 3000
rect 916 2488 928 2944
rect 962 2488 974 2944
rect 916 2476 974 2488
rect 1028 2944 1086 2956
rect 1028 2488 1040 2944
rect 1074 2488 1086 2944
rect 1028 2229 1086 2488
rect 1486 2944 1544 2956
rect 1486 2488 1498 2944
rect 1532 2488 1544 2944
rect 1486 2405 1544 2488
rect 1486 2353 1489 2405
rect 1541 2353 1544 2405
rect 1486 2347 1544 2353
rect 1944 2944 2002 2956
rect 1944 2488 1956 2944
rect 1990 2488 2002 2944
rect 1028 2177 1031 2229
rect 1083 2177 1086 2229
rect 1028 2171 1086 2177
rect 1944 2229 2002 2488
rect 1944 2177 1947 2229
rect 1999 2177 2002 2229
rect 1944 2171 2002 2177
rect 2056 2952 2114 2964
rect 2056 2480 2068 2952
rect 2102 2480 2114 2952
rect 2056 2229 2114 2480
rect 2514 2952 2572 2964
rect 2514 2480 2526 2952
rect 2560 2480 2572 2952
rect 2514 2317 2572 2480
rect 2514 2265 2517 2317
rect 2569 2265 2572 2317
rect 2514 2259 2572 2265
rect 2972 2952 3030 2964
rect 2972 2480 2984 2952
rect 3018 2480 3030 2952
rect 2056 2177 2059 2229
rect 2111 2177 2114 2229
rect 2056 2171 2114 2177
rect 2972 2229 3030 2480
rect 2972 2177 2975 2229
rect 3027 2177 3030 2229
rect 2972 2171 3030 2177
rect 3084 2952 3142 2964
rect 3084 2480 3096 2952
rect 3130 2480 3142 2952
rect 3084 2229 3142 2480
rect 3542 2952 3600 2964
rect 3542 2480 3554 2952
rect 3588 2480 3600 2952
rect 3542 2317 3600 2480
rect 3542 2265 3545 2317
rect 3597 2265 3600 2317
rect 3542 2259 3600 2265
rect 4000 2952 4058 2964
rect 4000 2480 4012 2952
rect 4046 2480 4058 2952
rect 3084 2177 3087 2229
rect 3139 2177 3142 2229
rect 3084 2171 3142 2177
rect 4000 2229 4058 2480
rect 4000 2177 4003 2229
rect 4055 2177 4058 2229
rect 4000 2171 4058 2177
rect 4112 2944 4170 2956
rect 4112 2488 4124 2944
rect 4158 2488 4170 2944
rect 4112 2229 4170 2488
rect 4570 2944 4628 2956
rect 4570 2488 4582 2944
rect 4616 2488 4628 2944
rect 4570 2405 4628 2488
rect 4570 2353 4573 2405
rect 4625 2353 4628 2405
rect 4570 2347 4628 2353
rect 5028 2944 5086 2956
rect 5028 2488 5040 2944
rect 5074 2488 5086 2944
rect 4112 2177 4115 2229
rect 4167 2177 4170 2229
rect 4112 2171 4170 2177
rect 5028 2229 5086 2488
rect 5140 2944 5198 3000
rect 5140 2488 5152 2944
rect 5186 2488 5198 2944
rect 5140 2476 5198 2488
rect 5598 2944 5656 3000
rect 5598 2488 5610 2944
rect 5644 2488 5656 2944
rect 5598 2476 5656 2488
rect 6056 2944 6114 3000
rect 6056 2488 6068 2944
rect 6102 2488 6114 2944
rect 6056 2476 6114 2488
rect 5028 2177 5031 2229
rect 5083 2177 5086 2229
rect 5028 2171 5086 2177
rect 1028 2131 1086 2137
rect 1028 2079 1031 2131
rect 1083 2079 1086 2131
rect 0 1820 58 1832
rect 0 1364 12 1820
rect 46 1364 58 1820
rect 0 1308 58 1364
rect 458 1820 516 1832
rect 458 1364 470 1820
rect 504 1364 516 1820
rect 458 1308 516 1364
rect 916 1820 974 1832
rect 916 1364 928 1820
rect 962 1364 974 1820
rect 916 1308 974 1364
rect 1028 1828 1086 2079
rect 1944 2131 2002 2137
rect 1944 2079 1947 2131
rect 1999 2079 2002 2131
rect 1028 1356 1040 1828
rect 1074 1356 1086 1828
rect 1028 1344 1086 1356
rect 1486 1955 1544 1961
rect 1486 1903 1489 1955
rect 1541 1903 1544 1955
rect 1486 1828 1544 1903
rect 1486 1356 1498 1828
rect 1532 1356 1544 1828
rect 1486 1344 1544 1356
rect 1944 1828 2002 2079
rect 1944 1356 1956 1828
rect 1990 1356 2002 1828
rect 1944 1344 2002 1356
rect 2056 2131 2114 2137
rect 2056 2079 2059 2131
rect 2111 2079 2114 2131
rect 2056 1820 2114 2079
rect 2972 2131 3030 2137
rect 2972 2079 2975 2131
rect 3027 2079 3030 2131
rect 2056 1364 2068 1820
rect 2102 1364 2114 1820
rect 2056 1352 2114 1364
rect 2514 2043 2572 2049
rect 2514 1991 2517 2043
rect 2569 1991 2572 2043
rect 2514 1820 2572 1991
rect 2514 1364 2526 1820
rect 2560 1364 2572 1820
rect 2514 1352 2572 1364
rect 2972 1820 3030 2079
rect 2972 1364 2984 1820
rect 3018 1364 3030 1820
rect 2972 1352 3030 1364
rect 3084 2131 3142 2137
rect 3084 2079 3087 2131
rect 3139 2079 3142 2131
rect 3084 1820 3142 2079
rect 4000 2131 4058 2137
rect 4000 2079 4003 2131
rect 4055 2079 4058 2131
rect 3084 1364 3096 1820
rect 3130 1364 3142 1820
rect 3084 1352 3142 1364
rect 3542 2043 3600 2049
rect 3542 1991 3545 2043
rect 3597 1991 3600 2043
rect 3542 1820 3600 1991
rect 3542 1364 3554 1820
rect 3588 1364 3600 1820
rect 3542 1352 3600 1364
rect 4000 1820 4058 2079
rect 4000 1364 4012 1820
rect 4046 1364 4058 1820
rect 4000 1352 4058 1364
rect 4112 2131 4170 2137
rect 4112 2079 4115 2131
rect 4167 2079 4170 2131
rect 4112 1828 4170 2079
rect 5028 2131 5086 2137
rect 5028 2079 5031 2131
rect 5083 2079 5086 2131
rect 4112 1356 4124 1828
rect 4158 1356 4170 1828
rect 4112 1344 4170 1356
rect 4570 1955 4628 1961
rect 4570 1903 4573 1955
rect 4625 1903 4628 1955
rect 4570 1828 4628 1903
rect 4570 1356 4582 1828
rect 4616 1356 4628 1828
rect 4570 1344 4628 1356
rect 5028 1828 5086 2079
rect 5028 1356 5040 1828
rect 5074 1356 5086 1828
rect 5028 1344 5086 1356
rect 5140 1820 5198 1832
rect 5140 1364 5152 1820
rect 5186 1364 5198 1820
rect 5140 1308 5198 1364
rect 5598 1820 5656 1832
rect 5598 1364 5610 1820
rect 5644 1364 5656 1820
rect 5598 1308 5656 1364
rect 6056 1820 6114 1832
rect 6056 1364 6068 1820
rect 6102 1364 6114 1820
rect 6056 1308 6114 1364
rect 6714 1308 6726 3000
rect -612 1296 974 1308
rect -612 1262 16 1296
rect 958 1279 974 1296
rect 1032 1305 5082 1308
rect 958 1262 970 1279
rect -612 1250 970 1262
rect 1032 1253 1038 1305
rect 1090 1296 5024 1305
rect 1090 1253 5024 1262
rect 5076 1253 5082 1305
rect 5140 1296 6726 1308
rect 5140 1279 5156 1296
rect 1032 1250 5082 1253
rect 5144 1262 5156 1279
rect 6098 1262 6726 1296
rect 5144 1250 6726 1262
rect -612 184 -600 1250
rect 0 696 58 708
rect 0 240 12 696
rect 46 240 58 696
rect 0 184 58 240
rect 458 696 516 708
rect 458 240 470 696
rect 504 240 516 696
rect 458 184 516 240
rect 916 696 974 708
rect 916 240 928 696
rect 962 240 974 696
rect 916 184 974 240
rect 1028 696 1086 708
rect 1028 240 1040 696
rect 1074 240 1086 696
rect 1028 184 1086 240
rect 1486 696 1544 708
rect 1486 240 1498 696
rect 1532 240 1544 696
rect 1486 184 1544 240
rect 1944 696 2002 708
rect 1944 240 1956 696
rect 1990 240 2002 696
rect 1944 184 2002 240
rect 2056 696 2114 708
rect 2056 240 2068 696
rect 2102 240 2114 696
rect 2056 184 2114 240
rect 2514 696 2572 708
rect 2514 240 2526 696
rect 2560 240 2572 696
rect 2514 184 2572 240
rect 2972 696 3030 708
rect 2972 240 2984 696
rect 3018 240 3030 696
rect 2972 184 3030 240
rect 3084 696 3142 708
rect 3084 240 3096 696
rect 3130 240 3142 696
rect 3084 184 3142 240
rect 3542 696 3600 708
rect 3542 240 3554 696
rect 3588 240 3600 696
rect 3542 184 3600 240
rect 4000 696 4058 708
rect 4000 240 4012 696
rect 4046 240 4058 696
rect 4000 184 4058 240
rect 4112 696 4170 708
rect 4112 240 4124 696
rect 4158 240 4170 696
rect 4112 184 4170 240
rect 4570 696 4628 708
rect 4570 240 4582 696
rect 4616 240 4628 696
rect 4570 184 4628 240
rect 5028 696 5086 708
rect 5028 240 5040 696
rect 5074 240 5086 696
rect 5028 184 5086 240
rect 5140 696 5198 708
rect 5140 240 5152 696
rect 5186 240 5198 696
rect 5140 184 5198 240
rect 5598 696 5656 708
rect 5598 240 5610 696
rect 5644 240 5656 696
rect 5598 184 5656 240
rect 6056 696 6114 708
rect 6056 240 6068 696
rect 6102 240 6114 696
rect 6056 184 6114 240
rect 6714 184 6726 1250
rect -612 172 6726 184
rect -612 138 16 172
rect 6098 138 6726 172
rect -612 126 6726 138
rect -612 40 -600 126
rect -658 0 -600 40
rect 6714 40 6726 126
rect 6760 40 6772 4268
rect 6714 0 6772 40
rect -658 -12 6772 0
rect -658 -46 -588 -12
rect 6702 -46 6772 -12
rect -658 -58 6772 -46
<< via1 >>
rect 1038 3046 1090 3055
rect 5024 3046 5076 3055
rect 1038 3012 1044 3046
rect 1044 3012 1090 3046
rect 5024 3012 5070 3046
rect 5070 3012 5076 3046
rect 1038 3003 1090 3012
rect 5024 3003 5076 3012
rect 1489 2353 1541 2405
rect 1031 2177 1083 2229
rect 1947 2177 1999 2229
rect 2517 2265 2569 2317
rect 2059 2177 2111 2229
rect 2975 2177 3027 2229
rect 3545 2265 3597 2317
rect 3087 2177 3139 2229
rect 4003 2177 4055 2229
rect 4573 2353 4625 2405
rect 4115 2177 4167 2229
rect 5031 2177 5083 2229
rect 1031 2079 1083 2131
rect 1947 2079 1999 2131
rect 1489 1903 1541 1955
rect 2059 2079 2111 2131
rect 2975 2079 3027 2131
rect 2517 1991 2569 2043
rect 3087 2079 3139 2131
rect 4003 2079 4055 2131
rect 3545 1991 3597 2043
rect 4115 2079 4167 2131
rect 5031 2079 5083 2131
rect 4573 1903 4625 1955
rect 1038 1296 1090 1305
rect 5024 1296 5076 1305
rect 1038 1262 1044 1296
rect 1044 1262 1090 1296
rect 5024 1262 5070 1296
rect 5070 1262 5076 1296
rect 1038 1253 1090 1262
rect 5024 1253 5076 1262
<< metal2 >>
rect -480 3057 1102 3058
rect -480 3001 -468 3057
rect -412 3055 1102 3057
rect -412 3003 1038 3055
rect 1090 3003 1102 3055
rect -412 3001 1102 3003
rect -480 3000 1102 3001
rect 5012 3057 6594 3058
rect 5012 3055 6526 3057
rect 5012 3003 5024 3055
rect 5076 3003 6526 3055
rect 5012 3001 6526 3003
rect 6582 3001 6594 3057
rect 5012 3000 6594 3001
rect -12 2407 6314 2408
rect -12 2405 6246 2407
rect -12 2353 1489 2405
rect 1541 2353 4573 2405
rect 4625 2353 6246 2405
rect -12 2351 6246 2353
rect 6302 2351 6314 2407
rect -12 2350 6314 2351
rect -200 2319 6126 2320
rect -200 2263 -188 2319
rect -132 2317 6126 2319
rect -132 2265 2517 2317
rect 2569 2265 3545 2317
rect 3597 2265 6126 2317
rect -132 2263 6126 2265
rect -200 2262 6126 2263
rect -340 2231 6454 2232
rect -340 2175 -328 2231
rect -272 2229 6386 2231
rect -272 2177 1031 2229
rect 1083 2177 1947 2229
rect 1999 2177 2059 2229
rect 2111 2177 2975 2229
rect 3027 2177 3087 2229
rect 3139 2177 4003 2229
rect 4055 2177 4115 2229
rect 4167 2177 5031 2229
rect 5083 2177 6386 2229
rect -272 2175 6386 2177
rect 6442 2175 6454 2231
rect -340 2174 6454 2175
rect -340 2133 6454 2134
rect -340 2077 -328 2133
rect -272 2131 6386 2133
rect -272 2079 1031 2131
rect 1083 2079 1947 2131
rect 1999 2079 2059 2131
rect 2111 2079 2975 2131
rect 3027 2079 3087 2131
rect 3139 2079 4003 2131
rect 4055 2079 4115 2131
rect 4167 2079 5031 2131
rect 5083 2079 6386 2131
rect -272 2077 6386 2079
rect 6442 2077 6454 2133
rect -340 2076 6454 2077
rect -12 2045 6314 2046
rect -12 2043 6246 2045
rect -12 1991 2517 2043
rect 2569 1991 3545 2043
rect 3597 1991 6246 2043
rect -12 1989 6246 1991
rect 6302 1989 6314 2045
rect -12 1988 6314 1989
rect -200 1957 6126 1958
rect -200 1901 -188 1957
rect -132 1955 6126 1957
rect -132 1903 1489 1955
rect 1541 1903 4573 1955
rect 4625 1903 6126 1955
rect -132 1901 6126 1903
rect -200 1900 6126 1901
rect -480 1307 1102 1308
rect -480 1251 -468 1307
rect -412 1305 1102 1307
rect -412 1253 1038 1305
rect 1090 1253 1102 1305
rect -412 1251 1102 1253
rect -480 1250 1102 1251
rect 5012 1307 6594 1308
rect 5012 1305 6526 1307
rect 5012 1253 5024 1305
rect 5076 1253 6526 1305
rect 5012 1251 6526 1253
rect 6582 1251 6594 1307
rect 5012 1250 6594 1251
<< via2 >>
rect -468 3001 -412 3057
rect 6526 3001 6582 3057
rect 6246 2351 6302 2407
rect -188 2263 -132 2319
rect -328 2175 -272 2231
rect 6386 2175 6442 2231
rect -328 2077 -272 2133
rect 6386 2077 6442 2133
rect 6246 1989 6302 2045
rect -188 1901 -132 1957
rect -468 1251 -412 1307
rect 6526 1251 6582 1307
<< metal3 >>
rect -480 3057 -400 3069
rect -480 3001 -468 3057
rect -412 3001 -400 3057
rect -480 1307 -400 3001
rect 6514 3057 6594 3069
rect 6514 3001 6526 3057
rect 6582 3001 6594 3057
rect -200 2319 -120 2419
rect -200 2263 -188 2319
rect -132 2263 -120 2319
rect -340 2231 -260 2243
rect -340 2175 -328 2231
rect -272 2175 -260 2231
rect -340 2133 -260 2175
rect -340 2077 -328 2133
rect -272 2077 -260 2133
rect -340 2065 -260 2077
rect -200 1957 -120 2263
rect -200 1901 -188 1957
rect -132 1901 -120 1957
rect -200 1889 -120 1901
rect 6234 2407 6314 2419
rect 6234 2351 6246 2407
rect 6302 2351 6314 2407
rect 6234 2045 6314 2351
rect 6374 2231 6454 2243
rect 6374 2175 6386 2231
rect 6442 2175 6454 2231
rect 6374 2133 6454 2175
rect 6374 2077 6386 2133
rect 6442 2077 6454 2133
rect 6374 2065 6454 2077
rect 6234 1989 6246 2045
rect 6302 1989 6314 2045
rect 6234 1889 6314 1989
rect -480 1251 -468 1307
rect -412 1251 -400 1307
rect -480 1239 -400 1251
rect 6514 1307 6594 3001
rect 6514 1251 6526 1307
rect 6582 1251 6594 1307
rect 6514 1239 6594 1251
<< labels >>
rlabel metal3 6234 1889 6314 2419 0 da
port 1 nsew
rlabel metal3 -200 1889 -120 2419 0 db
port 2 nsew
rlabel metal3 6514 1239 6594 3069 0 g
port 3 nsew
rlabel metal3 6374 2065 6454 2243 0 s
port 4 nsew
rlabel metal1 -658 -58 6772 0 0 vss
port 5 nsew
<< end >>
