magic
tech sky130A
magscale 1 2
timestamp 0
<< nmos >>
rect 58 3780 458 4320
rect 516 3780 916 4320
rect 1086 3780 1486 4320
rect 1544 3780 1944 4320
rect 2114 3780 2514 4320
rect 2572 3780 2972 4320
rect 3142 3780 3542 4320
rect 3600 3780 4000 4320
rect 4170 3780 4570 4320
rect 4628 3780 5028 4320
rect 5198 3780 5598 4320
rect 5656 3780 6056 4320
rect 58 2596 458 3136
rect 516 2596 916 3136
rect 1086 2596 1486 3136
rect 1544 2596 1944 3136
rect 2114 2588 2514 3144
rect 2572 2588 2972 3144
rect 3142 2588 3542 3144
rect 3600 2588 4000 3144
rect 4170 2596 4570 3136
rect 4628 2596 5028 3136
rect 5198 2596 5598 3136
rect 5656 2596 6056 3136
rect 58 1412 458 1952
rect 516 1412 916 1952
rect 1086 1404 1486 1960
rect 1544 1404 1944 1960
rect 2114 1412 2514 1952
rect 2572 1412 2972 1952
rect 3142 1412 3542 1952
rect 3600 1412 4000 1952
rect 4170 1404 4570 1960
rect 4628 1404 5028 1960
rect 5198 1412 5598 1952
rect 5656 1412 6056 1952
rect 58 228 458 768
rect 516 228 916 768
rect 1086 228 1486 768
rect 1544 228 1944 768
rect 2114 228 2514 768
rect 2572 228 2972 768
rect 3142 228 3542 768
rect 3600 228 4000 768
rect 4170 228 4570 768
rect 4628 228 5028 768
rect 5198 228 5598 768
rect 5656 228 6056 768
<< ndiff >>
rect 0 4308 58 4320
rect 0 3792 12 4308
rect 46 3792 58 4308
rect 0 3780 58 3792
rect 458 4308 516 4320
rect 458 3792 470 4308
rect 504 3792 516 4308
rect 458 3780 516 3792
rect 916 4308 974 4320
rect 916 3792 928 4308
rect 962 3792 974 4308
rect 916 3780 974 3792
rect 1028 4308 1086 4320
rect 1028 3792 1040 4308
rect 1074 3792 1086 4308
rect 1028 3780 1086 3792
rect 1486 4308 1544 4320
rect 1486 3792 1498 4308
rect 1532 3792 1544 4308
rect 1486 3780 1544 3792
rect 1944 4308 2002 4320
rect 1944 3792 1956 4308
rect 1990 3792 2002 4308
rect 1944 3780 2002 3792
rect 2056 4308 2114 4320
rect 2056 3792 2068 4308
rect 2102 3792 2114 4308
rect 2056 3780 2114 3792
rect 2514 4308 2572 4320
rect 2514 3792 2526 4308
rect 2560 3792 2572 4308
rect 2514 3780 2572 3792
rect 2972 4308 3030 4320
rect 2972 3792 2984 4308
rect 3018 3792 3030 4308
rect 2972 3780 3030 3792
rect 3084 4308 3142 4320
rect 3084 3792 3096 4308
rect 3130 3792 3142 4308
rect 3084 3780 3142 3792
rect 3542 4308 3600 4320
rect 3542 3792 3554 4308
rect 3588 3792 3600 4308
rect 3542 3780 3600 3792
rect 4000 4308 4058 4320
rect 4000 3792 4012 4308
rect 4046 3792 4058 4308
rect 4000 3780 4058 3792
rect 4112 4308 4170 4320
rect 4112 3792 4124 4308
rect 4158 3792 4170 4308
rect 4112 3780 4170 3792
rect 4570 4308 4628 4320
rect 4570 3792 4582 4308
rect 4616 3792 4628 4308
rect 4570 3780 4628 3792
rect 5028 4308 5086 4320
rect 5028 3792 5040 4308
rect 5074 3792 5086 4308
rect 5028 3780 5086 3792
rect 5140 4308 5198 4320
rect 5140 3792 5152 4308
rect 5186 3792 5198 4308
rect 5140 3780 5198 3792
rect 5598 4308 5656 4320
rect 5598 3792 5610 4308
rect 5644 3792 5656 4308
rect 5598 3780 5656 3792
rect 6056 4308 6114 4320
rect 6056 3792 6068 4308
rect 6102 3792 6114 4308
rect 6056 3780 6114 3792
rect 0 3124 58 3136
rect 0 2608 12 3124
rect 46 2608 58 3124
rect 0 2596 58 2608
rect 458 3124 516 3136
rect 458 2608 470 3124
rect 504 2608 516 3124
rect 458 2596 516 2608
rect 916 3124 974 3136
rect 916 2608 928 3124
rect 962 2608 974 3124
rect 916 2596 974 2608
rect 1028 3124 1086 3136
rect 1028 2608 1040 3124
rect 1074 2608 1086 3124
rect 1028 2596 1086 2608
rect 1486 3124 1544 3136
rect 1486 2608 1498 3124
rect 1532 2608 1544 3124
rect 1486 2596 1544 2608
rect 1944 3124 2002 3136
rect 1944 2608 1956 3124
rect 1990 2608 2002 3124
rect 1944 2596 2002 2608
rect 2056 3132 2114 3144
rect 2056 2600 2068 3132
rect 2102 2600 2114 3132
rect 2056 2588 2114 2600
rect 2514 3132 2572 3144
rect 2514 2600 2526 3132
rect 2560 2600 2572 3132
rect 2514 2588 2572 2600
rect 2972 3132 3030 3144
rect 2972 2600 2984 3132
rect 3018 2600 3030 3132
rect 2972 2588 3030 2600
rect 3084 3132 3142 3144
rect 3084 2600 3096 3132
rect 3130 2600 3142 3132
rect 3084 2588 3142 2600
rect 3542 3132 3600 3144
rect 3542 2600 3554 3132
rect 3588 2600 3600 3132
rect 3542 2588 3600 2600
rect 4000 3132 4058 3144
rect 4000 2600 4012 3132
rect 4046 2600 4058 3132
rect 4000 2588 4058 2600
rect 4112 3124 4170 3136
rect 4112 2608 4124 3124
rect 4158 2608 4170 3124
rect 4112 2596 4170 2608
rect 4570 3124 4628 3136
rect 4570 2608 4582 3124
rect 4616 2608 4628 3124
rect 4570 2596 4628 2608
rect 5028 3124 5086 3136
rect 5028 2608 5040 3124
rect 5074 2608 5086 3124
rect 5028 2596 5086 2608
rect 5140 3124 5198 3136
rect 5140 2608 5152 3124
rect 5186 2608 5198 3124
rect 5140 2596 5198 2608
rect 5598 3124 5656 3136
rect 5598 2608 5610 3124
rect 5644 2608 5656 3124
rect 5598 2596 5656 2608
rect 6056 3124 6114 3136
rect 6056 2608 6068 3124
rect 6102 2608 6114 3124
rect 6056 2596 6114 2608
rect 0 1940 58 1952
rect 0 1424 12 1940
rect 46 1424 58 1940
rect 0 1412 58 1424
rect 458 1940 516 1952
rect 458 1424 470 1940
rect 504 1424 516 1940
rect 458 1412 516 1424
rect 916 1940 974 1952
rect 916 1424 928 1940
rect 962 1424 974 1940
rect 916 1412 974 1424
rect 1028 1948 1086 1960
rect 1028 1416 1040 1948
rect 1074 1416 1086 1948
rect 1028 1404 1086 1416
rect 1486 1948 1544 1960
rect 1486 1416 1498 1948
rect 1532 1416 1544 1948
rect 1486 1404 1544 1416
rect 1944 1948 2002 1960
rect 1944 1416 1956 1948
rect 1990 1416 2002 1948
rect 1944 1404 2002 1416
rect 2056 1940 2114 1952
rect 2056 1424 2068 1940
rect 2102 1424 2114 1940
rect 2056 1412 2114 1424
rect 2514 1940 2572 1952
rect 2514 1424 2526 1940
rect 2560 1424 2572 1940
rect 2514 1412 2572 1424
rect 2972 1940 3030 1952
rect 2972 1424 2984 1940
rect 3018 1424 3030 1940
rect 2972 1412 3030 1424
rect 3084 1940 3142 1952
rect 3084 1424 3096 1940
rect 3130 1424 3142 1940
rect 3084 1412 3142 1424
rect 3542 1940 3600 1952
rect 3542 1424 3554 1940
rect 3588 1424 3600 1940
rect 3542 1412 3600 1424
rect 4000 1940 4058 1952
rect 4000 1424 4012 1940
rect 4046 1424 4058 1940
rect 4000 1412 4058 1424
rect 4112 1948 4170 1960
rect 4112 1416 4124 1948
rect 4158 1416 4170 1948
rect 4112 1404 4170 1416
rect 4570 1948 4628 1960
rect 4570 1416 4582 1948
rect 4616 1416 4628 1948
rect 4570 1404 4628 1416
rect 5028 1948 5086 1960
rect 5028 1416 5040 1948
rect 5074 1416 5086 1948
rect 5028 1404 5086 1416
rect 5140 1940 5198 1952
rect 5140 1424 5152 1940
rect 5186 1424 5198 1940
rect 5140 1412 5198 1424
rect 5598 1940 5656 1952
rect 5598 1424 5610 1940
rect 5644 1424 5656 1940
rect 5598 1412 5656 1424
rect 6056 1940 6114 1952
rect 6056 1424 6068 1940
rect 6102 1424 6114 1940
rect 6056 1412 6114 1424
rect 0 756 58 768
rect 0 240 12 756
rect 46 240 58 756
rect 0 228 58 240
rect 458 756 516 768
rect 458 240 470 756
rect 504 240 516 756
rect 458 228 516 240
rect 916 756 974 768
rect 916 240 928 756
rect 962 240 974 756
rect 916 228 974 240
rect 1028 756 1086 768
rect 1028 240 1040 756
rect 1074 240 1086 756
rect 1028 228 1086 240
rect 1486 756 1544 768
rect 1486 240 1498 756
rect 1532 240 1544 756
rect 1486 228 1544 240
rect 1944 756 2002 768
rect 1944 240 1956 756
rect 1990 240 2002 756
rect 1944 228 2002 240
rect 2056 756 2114 768
rect 2056 240 2068 756
rect 2102 240 2114 756
rect 2056 228 2114 240
rect 2514 756 2572 768
rect 2514 240 2526 756
rect 2560 240 2572 756
rect 2514 228 2572 240
rect 2972 756 3030 768
rect 2972 240 2984 756
rect 3018 240 3030 756
rect 2972 228 3030 240
rect 3084 756 3142 768
rect 3084 240 3096 756
rect 3130 240 3142 756
rect 3084 228 3142 240
rect 3542 756 3600 768
rect 3542 240 3554 756
rect 3588 240 3600 756
rect 3542 228 3600 240
rect 4000 756 4058 768
rect 4000 240 4012 756
rect 4046 240 4058 756
rect 4000 228 4058 240
rect 4112 756 4170 768
rect 4112 240 4124 756
rect 4158 240 4170 756
rect 4112 228 4170 240
rect 4570 756 4628 768
rect 4570 240 4582 756
rect 4616 240 4628 756
rect 4570 228 4628 240
rect 5028 756 5086 768
rect 5028 240 5040 756
rect 5074 240 5086 756
rect 5028 228 5086 240
rect 5140 756 5198 768
rect 5140 240 5152 756
rect 5186 240 5198 756
rect 5140 228 5198 240
rect 5598 756 5656 768
rect 5598 240 5610 756
rect 5644 240 5656 756
rect 5598 228 5656 240
rect 6056 756 6114 768
rect 6056 240 6068 756
rect 6102 240 6114 756
rect 6056 228 6114 240
<< ndiffc >>
rect 12 3792 46 4308
rect 470 3792 504 4308
rect 928 3792 962 4308
rect 1040 3792 1074 4308
rect 1498 3792 1532 4308
rect 1956 3792 1990 4308
rect 2068 3792 2102 4308
rect 2526 3792 2560 4308
rect 2984 3792 3018 4308
rect 3096 3792 3130 4308
rect 3554 3792 3588 4308
rect 4012 3792 4046 4308
rect 4124 3792 4158 4308
rect 4582 3792 4616 4308
rect 5040 3792 5074 4308
rect 5152 3792 5186 4308
rect 5610 3792 5644 4308
rect 6068 3792 6102 4308
rect 12 2608 46 3124
rect 470 2608 504 3124
rect 928 2608 962 3124
rect 1040 2608 1074 3124
rect 1498 2608 1532 3124
rect 1956 2608 1990 3124
rect 2068 2600 2102 3132
rect 2526 2600 2560 3132
rect 2984 2600 3018 3132
rect 3096 2600 3130 3132
rect 3554 2600 3588 3132
rect 4012 2600 4046 3132
rect 4124 2608 4158 3124
rect 4582 2608 4616 3124
rect 5040 2608 5074 3124
rect 5152 2608 5186 3124
rect 5610 2608 5644 3124
rect 6068 2608 6102 3124
rect 12 1424 46 1940
rect 470 1424 504 1940
rect 928 1424 962 1940
rect 1040 1416 1074 1948
rect 1498 1416 1532 1948
rect 1956 1416 1990 1948
rect 2068 1424 2102 1940
rect 2526 1424 2560 1940
rect 2984 1424 3018 1940
rect 3096 1424 3130 1940
rect 3554 1424 3588 1940
rect 4012 1424 4046 1940
rect 4124 1416 4158 1948
rect 4582 1416 4616 1948
rect 5040 1416 5074 1948
rect 5152 1424 5186 1940
rect 5610 1424 5644 1940
rect 6068 1424 6102 1940
rect 12 240 46 756
rect 470 240 504 756
rect 928 240 962 756
rect 1040 240 1074 756
rect 1498 240 1532 756
rect 1956 240 1990 756
rect 2068 240 2102 756
rect 2526 240 2560 756
rect 2984 240 3018 756
rect 3096 240 3130 756
rect 3554 240 3588 756
rect 4012 240 4046 756
rect 4124 240 4158 756
rect 4582 240 4616 756
rect 5040 240 5074 756
rect 5152 240 5186 756
rect 5610 240 5644 756
rect 6068 240 6102 756
<< psubdiff >>
rect -658 4594 6772 4606
rect -658 4560 -588 4594
rect 6702 4560 6772 4594
rect -658 4548 6772 4560
rect -658 4508 -600 4548
rect -658 40 -646 4508
rect -612 40 -600 4508
rect 6714 4508 6772 4548
rect -658 0 -600 40
rect 6714 40 6726 4508
rect 6760 40 6772 4508
rect 6714 0 6772 40
rect -658 -12 6772 0
rect -658 -46 -588 -12
rect 6702 -46 6772 -12
rect -658 -58 6772 -46
<< psubdiffcont >>
rect -588 4560 6702 4594
rect -646 40 -612 4508
rect 6726 40 6760 4508
rect -588 -46 6702 -12
<< poly >>
rect 0 4410 6114 4428
rect 0 4376 16 4410
rect 6098 4376 6114 4410
rect 0 4358 6114 4376
rect 58 4320 458 4358
rect 516 4320 916 4358
rect 1086 4320 1486 4358
rect 1544 4320 1944 4358
rect 2114 4320 2514 4358
rect 2572 4320 2972 4358
rect 3142 4320 3542 4358
rect 3600 4320 4000 4358
rect 4170 4320 4570 4358
rect 4628 4320 5028 4358
rect 5198 4320 5598 4358
rect 5656 4320 6056 4358
rect 58 3754 458 3780
rect 516 3754 916 3780
rect 1086 3754 1486 3780
rect 1544 3754 1944 3780
rect 2114 3754 2514 3780
rect 2572 3754 2972 3780
rect 3142 3754 3542 3780
rect 3600 3754 4000 3780
rect 4170 3754 4570 3780
rect 4628 3754 5028 3780
rect 5198 3754 5598 3780
rect 5656 3754 6056 3780
rect 0 3226 974 3244
rect 0 3192 16 3226
rect 958 3192 974 3226
rect 0 3174 974 3192
rect 1028 3226 5086 3244
rect 1028 3192 1044 3226
rect 5070 3192 5086 3226
rect 1028 3174 5086 3192
rect 5140 3226 6114 3244
rect 5140 3192 5156 3226
rect 6098 3192 6114 3226
rect 5140 3174 6114 3192
rect 58 3136 458 3174
rect 516 3136 916 3174
rect 1086 3136 1486 3174
rect 1544 3136 1944 3174
rect 2114 3144 2514 3174
rect 2572 3144 2972 3174
rect 3142 3144 3542 3174
rect 3600 3144 4000 3174
rect 58 2570 458 2596
rect 516 2570 916 2596
rect 1086 2570 1486 2596
rect 1544 2570 1944 2596
rect 4170 3136 4570 3174
rect 4628 3136 5028 3174
rect 5198 3136 5598 3174
rect 5656 3136 6056 3174
rect 2114 2562 2514 2588
rect 2572 2562 2972 2588
rect 3142 2562 3542 2588
rect 3600 2562 4000 2588
rect 4170 2570 4570 2596
rect 4628 2570 5028 2596
rect 5198 2570 5598 2596
rect 5656 2570 6056 2596
rect 58 1952 458 1978
rect 516 1952 916 1978
rect 1086 1960 1486 1986
rect 1544 1960 1944 1986
rect 58 1374 458 1412
rect 516 1374 916 1412
rect 2114 1952 2514 1978
rect 2572 1952 2972 1978
rect 3142 1952 3542 1978
rect 3600 1952 4000 1978
rect 4170 1960 4570 1986
rect 4628 1960 5028 1986
rect 1086 1374 1486 1404
rect 1544 1374 1944 1404
rect 2114 1374 2514 1412
rect 2572 1374 2972 1412
rect 3142 1374 3542 1412
rect 3600 1374 4000 1412
rect 5198 1952 5598 1978
rect 5656 1952 6056 1978
rect 4170 1374 4570 1404
rect 4628 1374 5028 1404
rect 5198 1374 5598 1412
rect 5656 1374 6056 1412
rect 0 1356 974 1374
rect 0 1322 16 1356
rect 958 1322 974 1356
rect 0 1304 974 1322
rect 1028 1356 5086 1374
rect 1028 1322 1044 1356
rect 5070 1322 5086 1356
rect 1028 1304 5086 1322
rect 5140 1356 6114 1374
rect 5140 1322 5156 1356
rect 6098 1322 6114 1356
rect 5140 1304 6114 1322
rect 58 768 458 794
rect 516 768 916 794
rect 1086 768 1486 794
rect 1544 768 1944 794
rect 2114 768 2514 794
rect 2572 768 2972 794
rect 3142 768 3542 794
rect 3600 768 4000 794
rect 4170 768 4570 794
rect 4628 768 5028 794
rect 5198 768 5598 794
rect 5656 768 6056 794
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
rect 16 4376 6098 4410
rect 16 3192 958 3226
rect 1044 3192 5070 3226
rect 5156 3192 6098 3226
rect 16 1322 958 1356
rect 1044 1322 5070 1356
rect 5156 1322 6098 1356
rect 16 138 6098 172
<< locali >>
rect -646 4560 -588 4594
rect 6702 4560 6760 4594
rect -646 4508 -612 4560
rect 6726 4508 6760 4560
rect 0 4376 16 4410
rect 6098 4376 6114 4410
rect 12 4308 46 4324
rect 12 3776 46 3792
rect 470 4308 504 4324
rect 470 3776 504 3792
rect 928 4308 962 4324
rect 928 3776 962 3792
rect 1040 4308 1074 4324
rect 1040 3776 1074 3792
rect 1498 4308 1532 4324
rect 1498 3776 1532 3792
rect 1956 4308 1990 4324
rect 1956 3776 1990 3792
rect 2068 4308 2102 4324
rect 2068 3776 2102 3792
rect 2526 4308 2560 4324
rect 2526 3776 2560 3792
rect 2984 4308 3018 4324
rect 2984 3776 3018 3792
rect 3096 4308 3130 4324
rect 3096 3776 3130 3792
rect 3554 4308 3588 4324
rect 3554 3776 3588 3792
rect 4012 4308 4046 4324
rect 4012 3776 4046 3792
rect 4124 4308 4158 4324
rect 4124 3776 4158 3792
rect 4582 4308 4616 4324
rect 4582 3776 4616 3792
rect 5040 4308 5074 4324
rect 5040 3776 5074 3792
rect 5152 4308 5186 4324
rect 5152 3776 5186 3792
rect 5610 4308 5644 4324
rect 5610 3776 5644 3792
rect 6068 4308 6102 4324
rect 6068 3776 6102 3792
rect 0 3192 16 3226
rect 958 3192 974 3226
rect 1028 3192 1044 3226
rect 5070 3192 5086 3226
rect 5140 3192 5156 3226
rect 6098 3192 6114 3226
rect 12 3124 46 3140
rect 12 2592 46 2608
rect 470 3124 504 3140
rect 470 2592 504 2608
rect 928 3124 962 3140
rect 928 2592 962 2608
rect 1040 3124 1074 3140
rect 1040 2592 1074 2608
rect 1498 3124 1532 3140
rect 1498 2592 1532 2608
rect 1956 3124 1990 3140
rect 1956 2592 1990 2608
rect 2068 3132 2102 3148
rect 2068 2584 2102 2600
rect 2526 3132 2560 3148
rect 2526 2584 2560 2600
rect 2984 3132 3018 3148
rect 2984 2584 3018 2600
rect 3096 3132 3130 3148
rect 3096 2584 3130 2600
rect 3554 3132 3588 3148
rect 3554 2584 3588 2600
rect 4012 3132 4046 3148
rect 4012 2584 4046 2600
rect 4124 3124 4158 3140
rect 4124 2592 4158 2608
rect 4582 3124 4616 3140
rect 4582 2592 4616 2608
rect 5040 3124 5074 3140
rect 5040 2592 5074 2608
rect 5152 3124 5186 3140
rect 5152 2592 5186 2608
rect 5610 3124 5644 3140
rect 5610 2592 5644 2608
rect 6068 3124 6102 3140
rect 6068 2592 6102 2608
rect 12 1940 46 1956
rect 12 1408 46 1424
rect 470 1940 504 1956
rect 470 1408 504 1424
rect 928 1940 962 1956
rect 928 1408 962 1424
rect 1040 1948 1074 1964
rect 1040 1400 1074 1416
rect 1498 1948 1532 1964
rect 1498 1400 1532 1416
rect 1956 1948 1990 1964
rect 1956 1400 1990 1416
rect 2068 1940 2102 1956
rect 2068 1408 2102 1424
rect 2526 1940 2560 1956
rect 2526 1408 2560 1424
rect 2984 1940 3018 1956
rect 2984 1408 3018 1424
rect 3096 1940 3130 1956
rect 3096 1408 3130 1424
rect 3554 1940 3588 1956
rect 3554 1408 3588 1424
rect 4012 1940 4046 1956
rect 4012 1408 4046 1424
rect 4124 1948 4158 1964
rect 4124 1400 4158 1416
rect 4582 1948 4616 1964
rect 4582 1400 4616 1416
rect 5040 1948 5074 1964
rect 5040 1400 5074 1416
rect 5152 1940 5186 1956
rect 5152 1408 5186 1424
rect 5610 1940 5644 1956
rect 5610 1408 5644 1424
rect 6068 1940 6102 1956
rect 6068 1408 6102 1424
rect 0 1322 16 1356
rect 958 1322 974 1356
rect 1028 1322 1044 1356
rect 5070 1322 5086 1356
rect 5140 1322 5156 1356
rect 6098 1322 6114 1356
rect 12 756 46 772
rect 12 224 46 240
rect 470 756 504 772
rect 470 224 504 240
rect 928 756 962 772
rect 928 224 962 240
rect 1040 756 1074 772
rect 1040 224 1074 240
rect 1498 756 1532 772
rect 1498 224 1532 240
rect 1956 756 1990 772
rect 1956 224 1990 240
rect 2068 756 2102 772
rect 2068 224 2102 240
rect 2526 756 2560 772
rect 2526 224 2560 240
rect 2984 756 3018 772
rect 2984 224 3018 240
rect 3096 756 3130 772
rect 3096 224 3130 240
rect 3554 756 3588 772
rect 3554 224 3588 240
rect 4012 756 4046 772
rect 4012 224 4046 240
rect 4124 756 4158 772
rect 4124 224 4158 240
rect 4582 756 4616 772
rect 4582 224 4616 240
rect 5040 756 5074 772
rect 5040 224 5074 240
rect 5152 756 5186 772
rect 5152 224 5186 240
rect 5610 756 5644 772
rect 5610 224 5644 240
rect 6068 756 6102 772
rect 6068 224 6102 240
rect 0 138 16 172
rect 6098 138 6114 172
rect -646 -12 -612 40
rect 6726 -12 6760 40
rect -646 -46 -588 -12
rect 6702 -46 6760 -12
<< viali >>
rect -588 4560 6702 4594
rect -646 40 -612 4508
rect 16 4376 6098 4410
rect 12 3792 46 4308
rect 470 3792 504 4308
rect 928 3792 962 4308
rect 1040 3792 1074 4308
rect 1498 3792 1532 4308
rect 1956 3792 1990 4308
rect 2068 3792 2102 4308
rect 2526 3792 2560 4308
rect 2984 3792 3018 4308
rect 3096 3792 3130 4308
rect 3554 3792 3588 4308
rect 4012 3792 4046 4308
rect 4124 3792 4158 4308
rect 4582 3792 4616 4308
rect 5040 3792 5074 4308
rect 5152 3792 5186 4308
rect 5610 3792 5644 4308
rect 6068 3792 6102 4308
rect 16 3192 958 3226
rect 1044 3192 5070 3226
rect 5156 3192 6098 3226
rect 12 2608 46 3124
rect 470 2608 504 3124
rect 928 2608 962 3124
rect 1040 2608 1074 3124
rect 1498 2608 1532 3124
rect 1956 2608 1990 3124
rect 2068 2600 2102 3132
rect 2526 2600 2560 3132
rect 2984 2600 3018 3132
rect 3096 2600 3130 3132
rect 3554 2600 3588 3132
rect 4012 2600 4046 3132
rect 4124 2608 4158 3124
rect 4582 2608 4616 3124
rect 5040 2608 5074 3124
rect 5152 2608 5186 3124
rect 5610 2608 5644 3124
rect 6068 2608 6102 3124
rect 12 1424 46 1940
rect 470 1424 504 1940
rect 928 1424 962 1940
rect 1040 1416 1074 1948
rect 1498 1416 1532 1948
rect 1956 1416 1990 1948
rect 2068 1424 2102 1940
rect 2526 1424 2560 1940
rect 2984 1424 3018 1940
rect 3096 1424 3130 1940
rect 3554 1424 3588 1940
rect 4012 1424 4046 1940
rect 4124 1416 4158 1948
rect 4582 1416 4616 1948
rect 5040 1416 5074 1948
rect 5152 1424 5186 1940
rect 5610 1424 5644 1940
rect 6068 1424 6102 1940
rect 16 1322 958 1356
rect 1044 1322 5070 1356
rect 5156 1322 6098 1356
rect 12 240 46 756
rect 470 240 504 756
rect 928 240 962 756
rect 1040 240 1074 756
rect 1498 240 1532 756
rect 1956 240 1990 756
rect 2068 240 2102 756
rect 2526 240 2560 756
rect 2984 240 3018 756
rect 3096 240 3130 756
rect 3554 240 3588 756
rect 4012 240 4046 756
rect 4124 240 4158 756
rect 4582 240 4616 756
rect 5040 240 5074 756
rect 5152 240 5186 756
rect 5610 240 5644 756
rect 6068 240 6102 756
rect 16 138 6098 172
rect 6726 40 6760 4508
rect -588 -46 6702 -12
<< metal1 >>
rect -658 4594 6772 4606
rect -658 4560 -588 4594
rect 6702 4560 6772 4594
rect -658 4548 6772 4560
rect -658 4508 -600 4548
rect -658 40 -646 4508
rect -612 4422 -600 4508
rect 6714 4508 6772 4548
rect 6714 4422 6726 4508
rect -612 4410 6726 4422
rect -612 4376 16 4410
rect 6098 4376 6726 4410
rect -612 4364 6726 4376
rect -612 3238 -600 4364
rect 0 4308 58 4364
rect 0 3792 12 4308
rect 46 3792 58 4308
rect 0 3780 58 3792
rect 458 4308 516 4364
rect 458 3792 470 4308
rect 504 3792 516 4308
rect 458 3780 516 3792
rect 916 4308 974 4364
rect 916 3792 928 4308
rect 962 3792 974 4308
rect 916 3780 974 3792
rect 1028 4308 1086 4364
rect 1028 3792 1040 4308
rect 1074 3792 1086 4308
rect 1028 3780 1086 3792
rect 1486 4308 1544 4364
rect 1486 3792 1498 4308
rect 1532 3792 1544 4308
rect 1486 3780 1544 3792
rect 1944 4308 2002 4364
rect 1944 3792 1956 4308
rect 1990 3792 2002 4308
rect 1944 3780 2002 3792
rect 2056 4308 2114 4364
rect 2056 3792 2068 4308
rect 2102 3792 2114 4308
rect 2056 3780 2114 3792
rect 2514 4308 2572 4364
rect 2514 3792 2526 4308
rect 2560 3792 2572 4308
rect 2514 3780 2572 3792
rect 2972 4308 3030 4364
rect 2972 3792 2984 4308
rect 3018 3792 3030 4308
rect 2972 3780 3030 3792
rect 3084 4308 3142 4364
rect 3084 3792 3096 4308
rect 3130 3792 3142 4308
rect 3084 3780 3142 3792
rect 3542 4308 3600 4364
rect 3542 3792 3554 4308
rect 3588 3792 3600 4308
rect 3542 3780 3600 3792
rect 4000 4308 4058 4364
rect 4000 3792 4012 4308
rect 4046 3792 4058 4308
rect 4000 3780 4058 3792
rect 4112 4308 4170 4364
rect 4112 3792 4124 4308
rect 4158 3792 4170 4308
rect 4112 3780 4170 3792
rect 4570 4308 4628 4364
rect 4570 3792 4582 4308
rect 4616 3792 4628 4308
rect 4570 3780 4628 3792
rect 5028 4308 5086 4364
rect 5028 3792 5040 4308
rect 5074 3792 5086 4308
rect 5028 3780 5086 3792
rect 5140 4308 5198 4364
rect 5140 3792 5152 4308
rect 5186 3792 5198 4308
rect 5140 3780 5198 3792
rect 5598 4308 5656 4364
rect 5598 3792 5610 4308
rect 5644 3792 5656 4308
rect 5598 3780 5656 3792
rect 6056 4308 6114 4364
rect 6056 3792 6068 4308
rect 6102 3792 6114 4308
rect 6056 3780 6114 3792
rect 6714 3238 6726 4364
rect -612 3226 970 3238
rect -612 3192 16 3226
rect 958 3209 970 3226
rect 1032 3235 5082 3238
rect 958 3192 974 3209
rect -612 3180 974 3192
rect 1032 3183 1038 3235
rect 1090 3226 5024 3235
rect 1090 3183 5024 3192
rect 5076 3183 5082 3235
rect 5144 3226 6726 3238
rect 5144 3209 5156 3226
rect 1032 3180 5082 3183
rect 5140 3192 5156 3209
rect 6098 3192 6726 3226
rect 5140 3180 6726 3192
rect -612 1368 -600 3180
rect 0 3124 58 3180
rect 0 2608 12 3124
rect 46 2608 58 3124
rect 0 2596 58 2608
rect 458 3124 516 3180
rect 458 2608 470 3124
rect 504 2608 516 3124
rect 458 2596 516 2608
rect 916 3124 974 3180
rect 916 2608 928 3124
rect 962 2608 974 3124
rect 916 2596 974 2608
rect 1028 3124 1086 3136
rect 1028 2608 1040 3124
rect 1074 2608 1086 3124
rect 1028 2349 1086 2608
rect 1486 3124 1544 3136
rect 1486 2608 1498 3124
rect 1532 2608 1544 3124
rect 1486 2525 1544 2608
rect 1486 2473 1489 2525
rect 1541 2473 1544 2525
rect 1486 2467 1544 2473
rect 1944 3124 2002 3136
rect 1944 2608 1956 3124
rect 1990 2608 2002 3124
rect 1028 2297 1031 2349
rect 1083 2297 1086 2349
rect 1028 2291 1086 2297
rect 1944 2349 2002 2608
rect 1944 2297 1947 2349
rect 1999 2297 2002 2349
rect 1944 2291 2002 2297
rect 2056 3132 2114 3144
rect 2056 2600 2068 3132
rect 2102 2600 2114 3132
rect 2056 2349 2114 2600
rect 2514 3132 2572 3144
rect 2514 2600 2526 3132
rect 2560 2600 2572 3132
rect 2514 2437 2572 2600
rect 2514 2385 2517 2437
rect 2569 2385 2572 2437
rect 2514 2379 2572 2385
rect 2972 3132 3030 3144
rect 2972 2600 2984 3132
rect 3018 2600 3030 3132
rect 2056 2297 2059 2349
rect 2111 2297 2114 2349
rect 2056 2291 2114 2297
rect 2972 2349 3030 2600
rect 2972 2297 2975 2349
rect 3027 2297 3030 2349
rect 2972 2291 3030 2297
rect 3084 3132 3142 3144
rect 3084 2600 3096 3132
rect 3130 2600 3142 3132
rect 3084 2349 3142 2600
rect 3542 3132 3600 3144
rect 3542 2600 3554 3132
rect 3588 2600 3600 3132
rect 3542 2437 3600 2600
rect 3542 2385 3545 2437
rect 3597 2385 3600 2437
rect 3542 2379 3600 2385
rect 4000 3132 4058 3144
rect 4000 2600 4012 3132
rect 4046 2600 4058 3132
rect 3084 2297 3087 2349
rect 3139 2297 3142 2349
rect 3084 2291 3142 2297
rect 4000 2349 4058 2600
rect 4000 2297 4003 2349
rect 4055 2297 4058 2349
rect 4000 2291 4058 2297
rect 4112 3124 4170 3136
rect 4112 2608 4124 3124
rect 4158 2608 4170 3124
rect 4112 2349 4170 2608
rect 4570 3124 4628 3136
rect 4570 2608 4582 3124
rect 4616 2608 4628 3124
rect 4570 2525 4628 2608
rect 4570 2473 4573 2525
rect 4625 2473 4628 2525
rect 4570 2467 4628 2473
rect 5028 3124 5086 3136
rect 5028 2608 5040 3124
rect 5074 2608 5086 3124
rect 4112 2297 4115 2349
rect 4167 2297 4170 2349
rect 4112 2291 4170 2297
rect 5028 2349 5086 2608
rect 5140 3124 5198 3180
rect 5140 2608 5152 3124
rect 5186 2608 5198 3124
rect 5140 2596 5198 2608
rect 5598 3124 5656 3180
rect 5598 2608 5610 3124
rect 5644 2608 5656 3124
rect 5598 2596 5656 2608
rect 6056 3124 6114 3180
rect 6056 2608 6068 3124
rect 6102 2608 6114 3124
rect 6056 2596 6114 2608
rect 5028 2297 5031 2349
rect 5083 2297 5086 2349
rect 5028 2291 5086 2297
rect 1028 2251 1086 2257
rect 1028 2199 1031 2251
rect 1083 2199 1086 2251
rect 0 1940 58 1952
rect 0 1424 12 1940
rect 46 1424 58 1940
rect 0 1368 58 1424
rect 458 1940 516 1952
rect 458 1424 470 1940
rect 504 1424 516 1940
rect 458 1368 516 1424
rect 916 1940 974 1952
rect 916 1424 928 1940
rect 962 1424 974 1940
rect 916 1368 974 1424
rect 1028 1948 1086 2199
rect 1944 2251 2002 2257
rect 1944 2199 1947 2251
rect 1999 2199 2002 2251
rect 1028 1416 1040 1948
rect 1074 1416 1086 1948
rect 1028 1404 1086 1416
rect 1486 2075 1544 2081
rect 1486 2023 1489 2075
rect 1541 2023 1544 2075
rect 1486 1948 1544 2023
rect 1486 1416 1498 1948
rect 1532 1416 1544 1948
rect 1486 1404 1544 1416
rect 1944 1948 2002 2199
rect 1944 1416 1956 1948
rect 1990 1416 2002 1948
rect 1944 1404 2002 1416
rect 2056 2251 2114 2257
rect 2056 2199 2059 2251
rect 2111 2199 2114 2251
rect 2056 1940 2114 2199
rect 2972 2251 3030 2257
rect 2972 2199 2975 2251
rect 3027 2199 3030 2251
rect 2056 1424 2068 1940
rect 2102 1424 2114 1940
rect 2056 1412 2114 1424
rect 2514 2163 2572 2169
rect 2514 2111 2517 2163
rect 2569 2111 2572 2163
rect 2514 1940 2572 2111
rect 2514 1424 2526 1940
rect 2560 1424 2572 1940
rect 2514 1412 2572 1424
rect 2972 1940 3030 2199
rect 2972 1424 2984 1940
rect 3018 1424 3030 1940
rect 2972 1412 3030 1424
rect 3084 2251 3142 2257
rect 3084 2199 3087 2251
rect 3139 2199 3142 2251
rect 3084 1940 3142 2199
rect 4000 2251 4058 2257
rect 4000 2199 4003 2251
rect 4055 2199 4058 2251
rect 3084 1424 3096 1940
rect 3130 1424 3142 1940
rect 3084 1412 3142 1424
rect 3542 2163 3600 2169
rect 3542 2111 3545 2163
rect 3597 2111 3600 2163
rect 3542 1940 3600 2111
rect 3542 1424 3554 1940
rect 3588 1424 3600 1940
rect 3542 1412 3600 1424
rect 4000 1940 4058 2199
rect 4000 1424 4012 1940
rect 4046 1424 4058 1940
rect 4000 1412 4058 1424
rect 4112 2251 4170 2257
rect 4112 2199 4115 2251
rect 4167 2199 4170 2251
rect 4112 1948 4170 2199
rect 5028 2251 5086 2257
rect 5028 2199 5031 2251
rect 5083 2199 5086 2251
rect 4112 1416 4124 1948
rect 4158 1416 4170 1948
rect 4112 1404 4170 1416
rect 4570 2075 4628 2081
rect 4570 2023 4573 2075
rect 4625 2023 4628 2075
rect 4570 1948 4628 2023
rect 4570 1416 4582 1948
rect 4616 1416 4628 1948
rect 4570 1404 4628 1416
rect 5028 1948 5086 2199
rect 5028 1416 5040 1948
rect 5074 1416 5086 1948
rect 5028 1404 5086 1416
rect 5140 1940 5198 1952
rect 5140 1424 5152 1940
rect 5186 1424 5198 1940
rect 5140 1368 5198 1424
rect 5598 1940 5656 1952
rect 5598 1424 5610 1940
rect 5644 1424 5656 1940
rect 5598 1368 5656 1424
rect 6056 1940 6114 1952
rect 6056 1424 6068 1940
rect 6102 1424 6114 1940
rect 6056 1368 6114 1424
rect 6714 1368 6726 3180
rect -612 1356 974 1368
rect -612 1322 16 1356
rect 958 1339 974 1356
rect 1032 1365 5082 1368
rect 958 1322 970 1339
rect -612 1310 970 1322
rect 1032 1313 1038 1365
rect 1090 1356 5024 1365
rect 1090 1313 5024 1322
rect 5076 1313 5082 1365
rect 5140 1356 6726 1368
rect 5140 1339 5156 1356
rect 1032 1310 5082 1313
rect 5144 1322 5156 1339
rect 6098 1322 6726 1356
rect 5144 1310 6726 1322
rect -612 184 -600 1310
rect 0 756 58 768
rect 0 240 12 756
rect 46 240 58 756
rect 0 184 58 240
rect 458 756 516 768
rect 458 240 470 756
rect 504 240 516 756
rect 458 184 516 240
rect 916 756 974 768
rect 916 240 928 756
rect 962 240 974 756
rect 916 184 974 240
rect 1028 756 1086 768
rect 1028 240 1040 756
rect 1074 240 1086 756
rect 1028 184 1086 240
rect 1486 756 1544 768
rect 1486 240 1498 756
rect 1532 240 1544 756
rect 1486 184 1544 240
rect 1944 756 2002 768
rect 1944 240 1956 756
rect 1990 240 2002 756
rect 1944 184 2002 240
rect 2056 756 2114 768
rect 2056 240 2068 756
rect 2102 240 2114 756
rect 2056 184 2114 240
rect 2514 756 2572 768
rect 2514 240 2526 756
rect 2560 240 2572 756
rect 2514 184 2572 240
rect 2972 756 3030 768
rect 2972 240 2984 756
rect 3018 240 3030 756
rect 2972 184 3030 240
rect 3084 756 3142 768
rect 3084 240 3096 756
rect 3130 240 3142 756
rect 3084 184 3142 240
rect 3542 756 3600 768
rect 3542 240 3554 756
rect 3588 240 3600 756
rect 3542 184 3600 240
rect 4000 756 4058 768
rect 4000 240 4012 756
rect 4046 240 4058 756
rect 4000 184 4058 240
rect 4112 756 4170 768
rect 4112 240 4124 756
rect 4158 240 4170 756
rect 4112 184 4170 240
rect 4570 756 4628 768
rect 4570 240 4582 756
rect 4616 240 4628 756
rect 4570 184 4628 240
rect 5028 756 5086 768
rect 5028 240 5040 756
rect 5074 240 5086 756
rect 5028 184 5086 240
rect 5140 756 5198 768
rect 5140 240 5152 756
rect 5186 240 5198 756
rect 5140 184 5198 240
rect 5598 756 5656 768
rect 5598 240 5610 756
rect 5644 240 5656 756
rect 5598 184 5656 240
rect 6056 756 6114 768
rect 6056 240 6068 756
rect 6102 240 6114 756
rect 6056 184 6114 240
rect 6714 184 6726 1310
rect -612 172 6726 184
rect -612 138 16 172
rect 6098 138 6726 172
rect -612 126 6726 138
rect -612 40 -600 126
rect -658 0 -600 40
rect 6714 40 6726 126
rect 6760 40 6772 4508
rect 6714 0 6772 40
rect -658 -12 6772 0
rect -658 -46 -588 -12
rect 6702 -46 6772 -12
rect -658 -58 6772 -46
<< via1 >>
rect 1038 3226 1090 3235
rect 5024 3226 5076 3235
rect 1038 3192 1044 3226
rect 1044 3192 1090 3226
rect 5024 3192 5070 3226
rect 5070 3192 5076 3226
rect 1038 3183 1090 3192
rect 5024 3183 5076 3192
rect 1489 2473 1541 2525
rect 1031 2297 1083 2349
rect 1947 2297 1999 2349
rect 2517 2385 2569 2437
rect 2059 2297 2111 2349
rect 2975 2297 3027 2349
rect 3545 2385 3597 2437
rect 3087 2297 3139 2349
rect 4003 2297 4055 2349
rect 4573 2473 4625 2525
rect 4115 2297 4167 2349
rect 5031 2297 5083 2349
rect 1031 2199 1083 2251
rect 1947 2199 1999 2251
rect 1489 2023 1541 2075
rect 2059 2199 2111 2251
rect 2975 2199 3027 2251
rect 2517 2111 2569 2163
rect 3087 2199 3139 2251
rect 4003 2199 4055 2251
rect 3545 2111 3597 2163
rect 4115 2199 4167 2251
rect 5031 2199 5083 2251
rect 4573 2023 4625 2075
rect 1038 1356 1090 1365
rect 5024 1356 5076 1365
rect 1038 1322 1044 1356
rect 1044 1322 1090 1356
rect 5024 1322 5070 1356
rect 5070 1322 5076 1356
rect 1038 1313 1090 1322
rect 5024 1313 5076 1322
<< metal2 >>
rect -480 3237 1102 3238
rect -480 3181 -468 3237
rect -412 3235 1102 3237
rect -412 3183 1038 3235
rect 1090 3183 1102 3235
rect -412 3181 1102 3183
rect -480 3180 1102 3181
rect 5012 3237 6594 3238
rect 5012 3235 6526 3237
rect 5012 3183 5024 3235
rect 5076 3183 6526 3235
rect 5012 3181 6526 3183
rect 6582 3181 6594 3237
rect 5012 3180 6594 3181
rect -12 2527 6314 2528
rect -12 2525 6246 2527
rect -12 2473 1489 2525
rect 1541 2473 4573 2525
rect 4625 2473 6246 2525
rect -12 2471 6246 2473
rect 6302 2471 6314 2527
rect -12 2470 6314 2471
rect -200 2439 6126 2440
rect -200 2383 -188 2439
rect -132 2437 6126 2439
rect -132 2385 2517 2437
rect 2569 2385 3545 2437
rect 3597 2385 6126 2437
rect -132 2383 6126 2385
rect -200 2382 6126 2383
rect -340 2351 6454 2352
rect -340 2295 -328 2351
rect -272 2349 6386 2351
rect -272 2297 1031 2349
rect 1083 2297 1947 2349
rect 1999 2297 2059 2349
rect 2111 2297 2975 2349
rect 3027 2297 3087 2349
rect 3139 2297 4003 2349
rect 4055 2297 4115 2349
rect 4167 2297 5031 2349
rect 5083 2297 6386 2349
rect -272 2295 6386 2297
rect 6442 2295 6454 2351
rect -340 2294 6454 2295
rect -340 2253 6454 2254
rect -340 2197 -328 2253
rect -272 2251 6386 2253
rect -272 2199 1031 2251
rect 1083 2199 1947 2251
rect 1999 2199 2059 2251
rect 2111 2199 2975 2251
rect 3027 2199 3087 2251
rect 3139 2199 4003 2251
rect 4055 2199 4115 2251
rect 4167 2199 5031 2251
rect 5083 2199 6386 2251
rect -272 2197 6386 2199
rect 6442 2197 6454 2253
rect -340 2196 6454 2197
rect -12 2165 6314 2166
rect -12 2163 6246 2165
rect -12 2111 2517 2163
rect 2569 2111 3545 2163
rect 3597 2111 6246 2163
rect -12 2109 6246 2111
rect 6302 2109 6314 2165
rect -12 2108 6314 2109
rect -200 2077 6126 2078
rect -200 2021 -188 2077
rect -132 2075 6126 2077
rect -132 2023 1489 2075
rect 1541 2023 4573 2075
rect 4625 2023 6126 2075
rect -132 2021 6126 2023
rect -200 2020 6126 2021
rect -480 1367 1102 1368
rect -480 1311 -468 1367
rect -412 1365 1102 1367
rect -412 1313 1038 1365
rect 1090 1313 1102 1365
rect -412 1311 1102 1313
rect -480 1310 1102 1311
rect 5012 1367 6594 1368
rect 5012 1365 6526 1367
rect 5012 1313 5024 1365
rect 5076 1313 6526 1365
rect 5012 1311 6526 1313
rect 6582 1311 6594 1367
rect 5012 1310 6594 1311
<< via2 >>
rect -468 3181 -412 3237
rect 6526 3181 6582 3237
rect 6246 2471 6302 2527
rect -188 2383 -132 2439
rect -328 2295 -272 2351
rect 6386 2295 6442 2351
rect -328 2197 -272 2253
rect 6386 2197 6442 2253
rect 6246 2109 6302 2165
rect -188 2021 -132 2077
rect -468 1311 -412 1367
rect 6526 1311 6582 1367
<< metal3 >>
rect -480 3237 -400 3249
rect -480 3181 -468 3237
rect -412 3181 -400 3237
rect -480 1367 -400 3181
rect 6514 3237 6594 3249
rect 6514 3181 6526 3237
rect 6582 3181 6594 3237
rect -200 2439 -120 2539
rect -200 2383 -188 2439
rect -132 2383 -120 2439
rect -340 2351 -260 2363
rect -340 2295 -328 2351
rect -272 2295 -260 2351
rect -340 2253 -260 2295
rect -340 2197 -328 2253
rect -272 2197 -260 2253
rect -340 2185 -260 2197
rect -200 2077 -120 2383
rect -200 2021 -188 2077
rect -132 2021 -120 2077
rect -200 2009 -120 2021
rect 6234 2527 6314 2539
rect 6234 2471 6246 2527
rect 6302 2471 6314 2527
rect 6234 2165 6314 2471
rect 6374 2351 6454 2363
rect 6374 2295 6386 2351
rect 6442 2295 6454 2351
rect 6374 2253 6454 2295
rect 6374 2197 6386 2253
rect 6442 2197 6454 2253
rect 6374 2185 6454 2197
rect 6234 2109 6246 2165
rect 6302 2109 6314 2165
rect 6234 2009 6314 2109
rect -480 1311 -468 1367
rect -412 1311 -400 1367
rect -480 1299 -400 1311
rect 6514 1367 6594 3181
rect 6514 1311 6526 1367
rect 6582 1311 6594 1367
rect 6514 1299 6594 1311
<< labels >>
rlabel metal3 6234 2009 6314 2539 0 da
port 1 nsew
rlabel metal3 -200 2009 -120 2539 0 db
port 2 nsew
rlabel metal3 6514 1299 6594 3249 0 g
port 3 nsew
rlabel metal3 6374 2185 6454 2363 0 s
port 4 nsew
rlabel metal1 -658 -58 6772 0 0 vss
port 5 nsew
<< end >>
