magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1261 1 2234 3167
<< nmos >>
rect 58 3579 458 4179
rect 516 3579 916 4179
rect 1086 3579 1486 4179
rect 1544 3579 1944 4179
rect 2114 3579 2514 4179
rect 2572 3579 2972 4179
rect 3142 3579 3542 4179
rect 3600 3579 4000 4179
rect 4170 3579 4570 4179
rect 4628 3579 5028 4179
rect 5198 3579 5598 4179
rect 5656 3579 6056 4179
rect 58 2527 458 3127
rect 516 2527 916 3127
rect 1086 2527 1486 3127
rect 1544 2527 1944 3127
rect 2114 2518 2514 3136
rect 2572 2518 2972 3136
rect 3142 2518 3542 3136
rect 3600 2518 4000 3136
rect 4170 2527 4570 3127
rect 4628 2527 5028 3127
rect 5198 2527 5598 3127
rect 5656 2527 6056 3127
rect 57 1281 457 1881
rect 515 1281 915 1881
rect 1086 1272 1486 1890
rect 1544 1272 1944 1890
rect 2114 1281 2514 1881
rect 2572 1281 2972 1881
rect 3142 1281 3542 1881
rect 3600 1281 4000 1881
rect 4170 1272 4570 1890
rect 4628 1272 5028 1890
rect 5198 1281 5598 1881
rect 5656 1281 6056 1881
rect 58 229 458 829
rect 516 229 916 829
rect 1086 229 1486 829
rect 1544 229 1944 829
rect 2114 229 2514 829
rect 2572 229 2972 829
rect 3142 229 3542 829
rect 3600 229 4000 829
rect 4170 229 4570 829
rect 4628 229 5028 829
rect 5198 229 5598 829
rect 5656 229 6056 829
<< ndiff >>
rect 0 4167 58 4179
rect 0 3591 12 4167
rect 46 3591 58 4167
rect 0 3579 58 3591
rect 458 4167 516 4179
rect 458 3591 470 4167
rect 504 3591 516 4167
rect 458 3579 516 3591
rect 916 4167 974 4179
rect 916 3591 928 4167
rect 962 3591 974 4167
rect 916 3579 974 3591
rect 1028 4167 1086 4179
rect 1028 3591 1040 4167
rect 1074 3591 1086 4167
rect 1028 3579 1086 3591
rect 1486 4167 1544 4179
rect 1486 3591 1498 4167
rect 1532 3591 1544 4167
rect 1486 3579 1544 3591
rect 1944 4167 2002 4179
rect 1944 3591 1956 4167
rect 1990 3591 2002 4167
rect 1944 3579 2002 3591
rect 2056 4167 2114 4179
rect 2056 3591 2068 4167
rect 2102 3591 2114 4167
rect 2056 3579 2114 3591
rect 2514 4167 2572 4179
rect 2514 3591 2526 4167
rect 2560 3591 2572 4167
rect 2514 3579 2572 3591
rect 2972 4167 3030 4179
rect 2972 3591 2984 4167
rect 3018 3591 3030 4167
rect 2972 3579 3030 3591
rect 3084 4167 3142 4179
rect 3084 3591 3096 4167
rect 3130 3591 3142 4167
rect 3084 3579 3142 3591
rect 3542 4167 3600 4179
rect 3542 3591 3554 4167
rect 3588 3591 3600 4167
rect 3542 3579 3600 3591
rect 4000 4167 4058 4179
rect 4000 3591 4012 4167
rect 4046 3591 4058 4167
rect 4000 3579 4058 3591
rect 4112 4167 4170 4179
rect 4112 3591 4124 4167
rect 4158 3591 4170 4167
rect 4112 3579 4170 3591
rect 4570 4167 4628 4179
rect 4570 3591 4582 4167
rect 4616 3591 4628 4167
rect 4570 3579 4628 3591
rect 5028 4167 5086 4179
rect 5028 3591 5040 4167
rect 5074 3591 5086 4167
rect 5028 3579 5086 3591
rect 5140 4167 5198 4179
rect 5140 3591 5152 4167
rect 5186 3591 5198 4167
rect 5140 3579 5198 3591
rect 5598 4167 5656 4179
rect 5598 3591 5610 4167
rect 5644 3591 5656 4167
rect 5598 3579 5656 3591
rect 6056 4167 6114 4179
rect 6056 3591 6068 4167
rect 6102 3591 6114 4167
rect 6056 3579 6114 3591
rect 0 3115 58 3127
rect 0 2539 12 3115
rect 46 2539 58 3115
rect 0 2527 58 2539
rect 458 3115 516 3127
rect 458 2539 470 3115
rect 504 2539 516 3115
rect 458 2527 516 2539
rect 916 3115 974 3127
rect 916 2539 928 3115
rect 962 2539 974 3115
rect 916 2527 974 2539
rect 1028 3115 1086 3127
rect 1028 2539 1040 3115
rect 1074 2539 1086 3115
rect 1028 2527 1086 2539
rect 1486 3115 1544 3127
rect 1486 2539 1498 3115
rect 1532 2539 1544 3115
rect 1486 2527 1544 2539
rect 1944 3115 2002 3127
rect 1944 2539 1956 3115
rect 1990 2539 2002 3115
rect 1944 2527 2002 2539
rect 2056 3124 2114 3136
rect 2056 2530 2068 3124
rect 2102 2530 2114 3124
rect 2056 2518 2114 2530
rect 2514 3124 2572 3136
rect 2514 2530 2526 3124
rect 2560 2530 2572 3124
rect 2514 2518 2572 2530
rect 2972 3124 3030 3136
rect 2972 2530 2984 3124
rect 3018 2530 3030 3124
rect 2972 2518 3030 2530
rect 3084 3124 3142 3136
rect 3084 2530 3096 3124
rect 3130 2530 3142 3124
rect 3084 2518 3142 2530
rect 3542 3124 3600 3136
rect 3542 2530 3554 3124
rect 3588 2530 3600 3124
rect 3542 2518 3600 2530
rect 4000 3124 4058 3136
rect 4000 2530 4012 3124
rect 4046 2530 4058 3124
rect 4000 2518 4058 2530
rect 4112 3115 4170 3127
rect 4112 2539 4124 3115
rect 4158 2539 4170 3115
rect 4112 2527 4170 2539
rect 4570 3115 4628 3127
rect 4570 2539 4582 3115
rect 4616 2539 4628 3115
rect 4570 2527 4628 2539
rect 5028 3115 5086 3127
rect 5028 2539 5040 3115
rect 5074 2539 5086 3115
rect 5028 2527 5086 2539
rect 5140 3115 5198 3127
rect 5140 2539 5152 3115
rect 5186 2539 5198 3115
rect 5140 2527 5198 2539
rect 5598 3115 5656 3127
rect 5598 2539 5610 3115
rect 5644 2539 5656 3115
rect 5598 2527 5656 2539
rect 6056 3115 6114 3127
rect 6056 2539 6068 3115
rect 6102 2539 6114 3115
rect 6056 2527 6114 2539
rect -1 1869 57 1881
rect -1 1293 11 1869
rect 45 1293 57 1869
rect -1 1281 57 1293
rect 457 1869 515 1881
rect 457 1293 469 1869
rect 503 1293 515 1869
rect 457 1281 515 1293
rect 915 1869 973 1881
rect 915 1293 927 1869
rect 961 1293 973 1869
rect 915 1281 973 1293
rect 1028 1878 1086 1890
rect 1028 1284 1040 1878
rect 1074 1284 1086 1878
rect 1028 1272 1086 1284
rect 1486 1878 1544 1890
rect 1486 1284 1498 1878
rect 1532 1284 1544 1878
rect 1486 1272 1544 1284
rect 1944 1878 2002 1890
rect 1944 1284 1956 1878
rect 1990 1284 2002 1878
rect 1944 1272 2002 1284
rect 2056 1869 2114 1881
rect 2056 1293 2068 1869
rect 2102 1293 2114 1869
rect 2056 1281 2114 1293
rect 2514 1869 2572 1881
rect 2514 1293 2526 1869
rect 2560 1293 2572 1869
rect 2514 1281 2572 1293
rect 2972 1869 3030 1881
rect 2972 1293 2984 1869
rect 3018 1293 3030 1869
rect 2972 1281 3030 1293
rect 3084 1869 3142 1881
rect 3084 1293 3096 1869
rect 3130 1293 3142 1869
rect 3084 1281 3142 1293
rect 3542 1869 3600 1881
rect 3542 1293 3554 1869
rect 3588 1293 3600 1869
rect 3542 1281 3600 1293
rect 4000 1869 4058 1881
rect 4000 1293 4012 1869
rect 4046 1293 4058 1869
rect 4000 1281 4058 1293
rect 4112 1878 4170 1890
rect 4112 1284 4124 1878
rect 4158 1284 4170 1878
rect 4112 1272 4170 1284
rect 4570 1878 4628 1890
rect 4570 1284 4582 1878
rect 4616 1284 4628 1878
rect 4570 1272 4628 1284
rect 5028 1878 5086 1890
rect 5028 1284 5040 1878
rect 5074 1284 5086 1878
rect 5028 1272 5086 1284
rect 5140 1869 5198 1881
rect 5140 1293 5152 1869
rect 5186 1293 5198 1869
rect 5140 1281 5198 1293
rect 5598 1869 5656 1881
rect 5598 1293 5610 1869
rect 5644 1293 5656 1869
rect 5598 1281 5656 1293
rect 6056 1869 6114 1881
rect 6056 1293 6068 1869
rect 6102 1293 6114 1869
rect 6056 1281 6114 1293
rect 0 817 58 829
rect 0 241 12 817
rect 46 241 58 817
rect 0 229 58 241
rect 458 817 516 829
rect 458 241 470 817
rect 504 241 516 817
rect 458 229 516 241
rect 916 817 974 829
rect 916 241 928 817
rect 962 241 974 817
rect 916 229 974 241
rect 1028 817 1086 829
rect 1028 241 1040 817
rect 1074 241 1086 817
rect 1028 229 1086 241
rect 1486 817 1544 829
rect 1486 241 1498 817
rect 1532 241 1544 817
rect 1486 229 1544 241
rect 1944 817 2002 829
rect 1944 241 1956 817
rect 1990 241 2002 817
rect 1944 229 2002 241
rect 2056 817 2114 829
rect 2056 241 2068 817
rect 2102 241 2114 817
rect 2056 229 2114 241
rect 2514 817 2572 829
rect 2514 241 2526 817
rect 2560 241 2572 817
rect 2514 229 2572 241
rect 2972 817 3030 829
rect 2972 241 2984 817
rect 3018 241 3030 817
rect 2972 229 3030 241
rect 3084 817 3142 829
rect 3084 241 3096 817
rect 3130 241 3142 817
rect 3084 229 3142 241
rect 3542 817 3600 829
rect 3542 241 3554 817
rect 3588 241 3600 817
rect 3542 229 3600 241
rect 4000 817 4058 829
rect 4000 241 4012 817
rect 4046 241 4058 817
rect 4000 229 4058 241
rect 4112 817 4170 829
rect 4112 241 4124 817
rect 4158 241 4170 817
rect 4112 229 4170 241
rect 4570 817 4628 829
rect 4570 241 4582 817
rect 4616 241 4628 817
rect 4570 229 4628 241
rect 5028 817 5086 829
rect 5028 241 5040 817
rect 5074 241 5086 817
rect 5028 229 5086 241
rect 5140 817 5198 829
rect 5140 241 5152 817
rect 5186 241 5198 817
rect 5140 229 5198 241
rect 5598 817 5656 829
rect 5598 241 5610 817
rect 5644 241 5656 817
rect 5598 229 5656 241
rect 6056 817 6114 829
rect 6056 241 6068 817
rect 6102 241 6114 817
rect 6056 229 6114 241
<< ndiffc >>
rect 12 3591 46 4167
rect 470 3591 504 4167
rect 928 3591 962 4167
rect 1040 3591 1074 4167
rect 1498 3591 1532 4167
rect 1956 3591 1990 4167
rect 2068 3591 2102 4167
rect 2526 3591 2560 4167
rect 2984 3591 3018 4167
rect 3096 3591 3130 4167
rect 3554 3591 3588 4167
rect 4012 3591 4046 4167
rect 4124 3591 4158 4167
rect 4582 3591 4616 4167
rect 5040 3591 5074 4167
rect 5152 3591 5186 4167
rect 5610 3591 5644 4167
rect 6068 3591 6102 4167
rect 12 2539 46 3115
rect 470 2539 504 3115
rect 928 2539 962 3115
rect 1040 2539 1074 3115
rect 1498 2539 1532 3115
rect 1956 2539 1990 3115
rect 2068 2530 2102 3124
rect 2526 2530 2560 3124
rect 2984 2530 3018 3124
rect 3096 2530 3130 3124
rect 3554 2530 3588 3124
rect 4012 2530 4046 3124
rect 4124 2539 4158 3115
rect 4582 2539 4616 3115
rect 5040 2539 5074 3115
rect 5152 2539 5186 3115
rect 5610 2539 5644 3115
rect 6068 2539 6102 3115
rect 11 1293 45 1869
rect 469 1293 503 1869
rect 927 1293 961 1869
rect 1040 1284 1074 1878
rect 1498 1284 1532 1878
rect 1956 1284 1990 1878
rect 2068 1293 2102 1869
rect 2526 1293 2560 1869
rect 2984 1293 3018 1869
rect 3096 1293 3130 1869
rect 3554 1293 3588 1869
rect 4012 1293 4046 1869
rect 4124 1284 4158 1878
rect 4582 1284 4616 1878
rect 5040 1284 5074 1878
rect 5152 1293 5186 1869
rect 5610 1293 5644 1869
rect 6068 1293 6102 1869
rect 12 241 46 817
rect 470 241 504 817
rect 928 241 962 817
rect 1040 241 1074 817
rect 1498 241 1532 817
rect 1956 241 1990 817
rect 2068 241 2102 817
rect 2526 241 2560 817
rect 2984 241 3018 817
rect 3096 241 3130 817
rect 3554 241 3588 817
rect 4012 241 4046 817
rect 4124 241 4158 817
rect 4582 241 4616 817
rect 5040 241 5074 817
rect 5152 241 5186 817
rect 5610 241 5644 817
rect 6068 241 6102 817
<< psubdiff >>
rect -658 4454 6772 4466
rect -658 4420 -588 4454
rect 6702 4420 6772 4454
rect -658 4408 6772 4420
rect -658 4368 -600 4408
rect -658 40 -646 4368
rect -612 40 -600 4368
rect 6714 4368 6772 4408
rect -658 0 -600 40
rect 6714 40 6726 4368
rect 6760 40 6772 4368
rect 6714 0 6772 40
rect -658 -12 6772 0
rect -658 -46 -588 -12
rect 6702 -46 6772 -12
rect -658 -58 6772 -46
<< psubdiffcont >>
rect -588 4420 6702 4454
rect -646 40 -612 4368
rect 6726 40 6760 4368
rect -588 -46 6702 -12
<< poly >>
rect 0 4270 6114 4288
rect 0 4236 16 4270
rect 6098 4236 6114 4270
rect 0 4218 6114 4236
rect 58 4179 458 4218
rect 516 4179 916 4218
rect 1086 4179 1486 4218
rect 1544 4179 1944 4218
rect 2114 4179 2514 4218
rect 2572 4179 2972 4218
rect 3142 4179 3542 4218
rect 3600 4179 4000 4218
rect 4170 4179 4570 4218
rect 4628 4179 5028 4218
rect 5198 4179 5598 4218
rect 5656 4179 6056 4218
rect 58 3553 458 3579
rect 516 3553 916 3579
rect 1086 3553 1486 3579
rect 1544 3553 1944 3579
rect 2114 3553 2514 3579
rect 2572 3553 2972 3579
rect 3142 3553 3542 3579
rect 3600 3553 4000 3579
rect 4170 3553 4570 3579
rect 4628 3553 5028 3579
rect 5198 3553 5598 3579
rect 5656 3553 6056 3579
rect 0 3218 974 3236
rect 0 3184 16 3218
rect 958 3184 974 3218
rect 0 3166 974 3184
rect 1028 3218 5086 3236
rect 1028 3184 1044 3218
rect 5070 3184 5086 3218
rect 1028 3166 5086 3184
rect 5140 3218 6114 3236
rect 5140 3184 5156 3218
rect 6098 3184 6114 3218
rect 5140 3166 6114 3184
rect 58 3127 458 3166
rect 516 3127 916 3166
rect 1086 3127 1486 3166
rect 1544 3127 1944 3166
rect 2114 3136 2514 3166
rect 2572 3136 2972 3166
rect 3142 3136 3542 3166
rect 3600 3136 4000 3166
rect 58 2501 458 2527
rect 516 2501 916 2527
rect 1086 2501 1486 2527
rect 1544 2501 1944 2527
rect 4170 3127 4570 3166
rect 4628 3127 5028 3166
rect 5198 3127 5598 3166
rect 5656 3127 6056 3166
rect 2114 2492 2514 2518
rect 2572 2492 2972 2518
rect 3142 2492 3542 2518
rect 3600 2492 4000 2518
rect 4170 2501 4570 2527
rect 4628 2501 5028 2527
rect 5198 2501 5598 2527
rect 5656 2501 6056 2527
rect 57 1881 457 1907
rect 515 1881 915 1907
rect 1086 1890 1486 1916
rect 1544 1890 1944 1916
rect 57 1261 457 1281
rect 515 1261 915 1281
rect 2114 1881 2514 1907
rect 2572 1881 2972 1907
rect 3142 1881 3542 1907
rect 3600 1881 4000 1907
rect 4170 1890 4570 1916
rect 4628 1890 5028 1916
rect 58 1242 458 1261
rect 516 1242 916 1261
rect 1086 1242 1486 1272
rect 1544 1242 1944 1272
rect 2114 1242 2514 1281
rect 2572 1242 2972 1281
rect 3142 1242 3542 1281
rect 3600 1242 4000 1281
rect 5198 1881 5598 1907
rect 5656 1881 6056 1907
rect 4170 1242 4570 1272
rect 4628 1242 5028 1272
rect 5198 1242 5598 1281
rect 5656 1242 6056 1281
rect 0 1224 974 1242
rect 0 1190 16 1224
rect 958 1190 974 1224
rect 0 1172 974 1190
rect 1028 1224 5086 1242
rect 1028 1190 1044 1224
rect 5070 1190 5086 1224
rect 1028 1172 5086 1190
rect 5140 1224 6114 1242
rect 5140 1190 5156 1224
rect 6098 1190 6114 1224
rect 5140 1172 6114 1190
rect 58 829 458 855
rect 516 829 916 855
rect 1086 829 1486 855
rect 1544 829 1944 855
rect 2114 829 2514 855
rect 2572 829 2972 855
rect 3142 829 3542 855
rect 3600 829 4000 855
rect 4170 829 4570 855
rect 4628 829 5028 855
rect 5198 829 5598 855
rect 5656 829 6056 855
rect 58 190 458 229
rect 516 190 916 229
rect 1086 190 1486 229
rect 1544 190 1944 229
rect 2114 190 2514 229
rect 2572 190 2972 229
rect 3142 190 3542 229
rect 3600 190 4000 229
rect 4170 190 4570 229
rect 4628 190 5028 229
rect 5198 190 5598 229
rect 5656 190 6056 229
rect 0 172 6114 190
rect 0 138 16 172
rect 6098 138 6114 172
rect 0 120 6114 138
<< polycont >>
rect 16 4236 6098 4270
rect 16 3184 958 3218
rect 1044 3184 5070 3218
rect 5156 3184 6098 3218
rect 16 1190 958 1224
rect 1044 1190 5070 1224
rect 5156 1190 6098 1224
rect 16 138 6098 172
<< locali >>
rect -646 4420 -588 4454
rect 6702 4420 6760 4454
rect -646 4368 -612 4420
rect 6726 4368 6760 4420
rect 0 4236 16 4270
rect 6098 4236 6114 4270
rect 12 4167 46 4183
rect 12 3575 46 3591
rect 470 4167 504 4183
rect 470 3575 504 3591
rect 928 4167 962 4183
rect 928 3575 962 3591
rect 1040 4167 1074 4183
rect 1040 3575 1074 3591
rect 1498 4167 1532 4183
rect 1498 3575 1532 3591
rect 1956 4167 1990 4183
rect 1956 3575 1990 3591
rect 2068 4167 2102 4183
rect 2068 3575 2102 3591
rect 2526 4167 2560 4183
rect 2526 3575 2560 3591
rect 2984 4167 3018 4183
rect 2984 3575 3018 3591
rect 3096 4167 3130 4183
rect 3096 3575 3130 3591
rect 3554 4167 3588 4183
rect 3554 3575 3588 3591
rect 4012 4167 4046 4183
rect 4012 3575 4046 3591
rect 4124 4167 4158 4183
rect 4124 3575 4158 3591
rect 4582 4167 4616 4183
rect 4582 3575 4616 3591
rect 5040 4167 5074 4183
rect 5040 3575 5074 3591
rect 5152 4167 5186 4183
rect 5152 3575 5186 3591
rect 5610 4167 5644 4183
rect 5610 3575 5644 3591
rect 6068 4167 6102 4183
rect 6068 3575 6102 3591
rect 0 3184 16 3218
rect 958 3184 974 3218
rect 1028 3184 1044 3218
rect 5070 3184 5086 3218
rect 5140 3184 5156 3218
rect 6098 3184 6114 3218
rect 12 3115 46 3131
rect 12 2523 46 2539
rect 470 3115 504 3131
rect 470 2523 504 2539
rect 928 3115 962 3131
rect 928 2523 962 2539
rect 1040 3115 1074 3131
rect 1040 2523 1074 2539
rect 1498 3115 1532 3131
rect 1498 2523 1532 2539
rect 1956 3115 1990 3131
rect 1956 2523 1990 2539
rect 2068 3124 2102 3140
rect 2068 2514 2102 2530
rect 2526 3124 2560 3140
rect 2526 2514 2560 2530
rect 2984 3124 3018 3140
rect 2984 2514 3018 2530
rect 3096 3124 3130 3140
rect 3096 2514 3130 2530
rect 3554 3124 3588 3140
rect 3554 2514 3588 2530
rect 4012 3124 4046 3140
rect 4012 2514 4046 2530
rect 4124 3115 4158 3131
rect 4124 2523 4158 2539
rect 4582 3115 4616 3131
rect 4582 2523 4616 2539
rect 5040 3115 5074 3131
rect 5040 2523 5074 2539
rect 5152 3115 5186 3131
rect 5152 2523 5186 2539
rect 5610 3115 5644 3131
rect 5610 2523 5644 2539
rect 6068 3115 6102 3131
rect 6068 2523 6102 2539
rect 11 1869 45 1885
rect 11 1277 45 1293
rect 469 1869 503 1885
rect 469 1277 503 1293
rect 927 1869 961 1885
rect 927 1277 961 1293
rect 1040 1878 1074 1894
rect 1040 1268 1074 1284
rect 1498 1878 1532 1894
rect 1498 1268 1532 1284
rect 1956 1878 1990 1894
rect 1956 1268 1990 1284
rect 2068 1869 2102 1885
rect 2068 1277 2102 1293
rect 2526 1869 2560 1885
rect 2526 1277 2560 1293
rect 2984 1869 3018 1885
rect 2984 1277 3018 1293
rect 3096 1869 3130 1885
rect 3096 1277 3130 1293
rect 3554 1869 3588 1885
rect 3554 1277 3588 1293
rect 4012 1869 4046 1885
rect 4012 1277 4046 1293
rect 4124 1878 4158 1894
rect 4124 1268 4158 1284
rect 4582 1878 4616 1894
rect 4582 1268 4616 1284
rect 5040 1878 5074 1894
rect 5040 1268 5074 1284
rect 5152 1869 5186 1885
rect 5152 1277 5186 1293
rect 5610 1869 5644 1885
rect 5610 1277 5644 1293
rect 6068 1869 6102 1885
rect 6068 1277 6102 1293
rect 0 1190 16 1224
rect 958 1190 974 1224
rect 1028 1190 1044 1224
rect 5070 1190 5086 1224
rect 5140 1190 5156 1224
rect 6098 1190 6114 1224
rect 12 817 46 833
rect 12 225 46 241
rect 470 817 504 833
rect 470 225 504 241
rect 928 817 962 833
rect 928 225 962 241
rect 1040 817 1074 833
rect 1040 225 1074 241
rect 1498 817 1532 833
rect 1498 225 1532 241
rect 1956 817 1990 833
rect 1956 225 1990 241
rect 2068 817 2102 833
rect 2068 225 2102 241
rect 2526 817 2560 833
rect 2526 225 2560 241
rect 2984 817 3018 833
rect 2984 225 3018 241
rect 3096 817 3130 833
rect 3096 225 3130 241
rect 3554 817 3588 833
rect 3554 225 3588 241
rect 4012 817 4046 833
rect 4012 225 4046 241
rect 4124 817 4158 833
rect 4124 225 4158 241
rect 4582 817 4616 833
rect 4582 225 4616 241
rect 5040 817 5074 833
rect 5040 225 5074 241
rect 5152 817 5186 833
rect 5152 225 5186 241
rect 5610 817 5644 833
rect 5610 225 5644 241
rect 6068 817 6102 833
rect 6068 225 6102 241
rect 0 138 16 172
rect 6098 138 6114 172
rect -646 -12 -612 40
rect 6726 -12 6760 40
rect -646 -46 -588 -12
rect 6702 -46 6760 -12
<< viali >>
rect -588 4420 6702 4454
rect -646 40 -612 4368
rect 16 4236 6098 4270
rect 12 3591 46 4167
rect 470 3591 504 4167
rect 928 3591 962 4167
rect 1040 3591 1074 4167
rect 1498 3591 1532 4167
rect 1956 3591 1990 4167
rect 2068 3591 2102 4167
rect 2526 3591 2560 4167
rect 2984 3591 3018 4167
rect 3096 3591 3130 4167
rect 3554 3591 3588 4167
rect 4012 3591 4046 4167
rect 4124 3591 4158 4167
rect 4582 3591 4616 4167
rect 5040 3591 5074 4167
rect 5152 3591 5186 4167
rect 5610 3591 5644 4167
rect 6068 3591 6102 4167
rect 16 3184 958 3218
rect 1044 3184 5070 3218
rect 5156 3184 6098 3218
rect 12 2539 46 3115
rect 470 2539 504 3115
rect 928 2539 962 3115
rect 1040 2539 1074 3115
rect 1498 2539 1532 3115
rect 1956 2539 1990 3115
rect 2068 2530 2102 3124
rect 2526 2530 2560 3124
rect 2984 2530 3018 3124
rect 3096 2530 3130 3124
rect 3554 2530 3588 3124
rect 4012 2530 4046 3124
rect 4124 2539 4158 3115
rect 4582 2539 4616 3115
rect 5040 2539 5074 3115
rect 5152 2539 5186 3115
rect 5610 2539 5644 3115
rect 6068 2539 6102 3115
rect 11 1293 45 1869
rect 469 1293 503 1869
rect 927 1293 961 1869
rect 1040 1284 1074 1878
rect 1498 1284 1532 1878
rect 1956 1284 1990 1878
rect 2068 1293 2102 1869
rect 2526 1293 2560 1869
rect 2984 1293 3018 1869
rect 3096 1293 3130 1869
rect 3554 1293 3588 1869
rect 4012 1293 4046 1869
rect 4124 1284 4158 1878
rect 4582 1284 4616 1878
rect 5040 1284 5074 1878
rect 5152 1293 5186 1869
rect 5610 1293 5644 1869
rect 6068 1293 6102 1869
rect 16 1190 958 1224
rect 1044 1190 5070 1224
rect 5156 1190 6098 1224
rect 12 241 46 817
rect 470 241 504 817
rect 928 241 962 817
rect 1040 241 1074 817
rect 1498 241 1532 817
rect 1956 241 1990 817
rect 2068 241 2102 817
rect 2526 241 2560 817
rect 2984 241 3018 817
rect 3096 241 3130 817
rect 3554 241 3588 817
rect 4012 241 4046 817
rect 4124 241 4158 817
rect 4582 241 4616 817
rect 5040 241 5074 817
rect 5152 241 5186 817
rect 5610 241 5644 817
rect 6068 241 6102 817
rect 16 138 6098 172
rect 6726 40 6760 4368
rect -588 -46 6702 -12
<< metal1 >>
rect -658 4454 6772 4466
rect -658 4420 -588 4454
rect 6702 4420 6772 4454
rect -658 4408 6772 4420
rect -658 4368 -600 4408
rect -658 40 -646 4368
rect -612 4282 -600 4368
rect 6714 4368 6772 4408
rect 6714 4282 6726 4368
rect -612 4270 6726 4282
rect -612 4236 16 4270
rect 6098 4236 6726 4270
rect -612 4224 6726 4236
rect -612 3230 -600 4224
rect 0 4167 58 4224
rect 0 3591 12 4167
rect 46 3591 58 4167
rect 0 3579 58 3591
rect 458 4167 516 4224
rect 458 3591 470 4167
rect 504 3591 516 4167
rect 458 3579 516 3591
rect 916 4167 974 4224
rect 916 3591 928 4167
rect 962 3591 974 4167
rect 916 3579 974 3591
rect 1028 4167 1086 4224
rect 1028 3591 1040 4167
rect 1074 3591 1086 4167
rect 1028 3579 1086 3591
rect 1486 4167 1544 4224
rect 1486 3591 1498 4167
rect 1532 3591 1544 4167
rect 1486 3579 1544 3591
rect 1944 4167 2002 4224
rect 1944 3591 1956 4167
rect 1990 3591 2002 4167
rect 1944 3579 2002 3591
rect 2056 4167 2114 4224
rect 2056 3591 2068 4167
rect 2102 3591 2114 4167
rect 2056 3579 2114 3591
rect 2514 4167 2572 4224
rect 2514 3591 2526 4167
rect 2560 3591 2572 4167
rect 2514 3579 2572 3591
rect 2972 4167 3030 4224
rect 2972 3591 2984 4167
rect 3018 3591 3030 4167
rect 2972 3579 3030 3591
rect 3084 4167 3142 4224
rect 3084 3591 3096 4167
rect 3130 3591 3142 4167
rect 3084 3579 3142 3591
rect 3542 4167 3600 4224
rect 3542 3591 3554 4167
rect 3588 3591 3600 4167
rect 3542 3579 3600 3591
rect 4000 4167 4058 4224
rect 4000 3591 4012 4167
rect 4046 3591 4058 4167
rect 4000 3579 4058 3591
rect 4112 4167 4170 4224
rect 4112 3591 4124 4167
rect 4158 3591 4170 4167
rect 4112 3579 4170 3591
rect 4570 4167 4628 4224
rect 4570 3591 4582 4167
rect 4616 3591 4628 4167
rect 4570 3579 4628 3591
rect 5028 4167 5086 4224
rect 5028 3591 5040 4167
rect 5074 3591 5086 4167
rect 5028 3579 5086 3591
rect 5140 4167 5198 4224
rect 5140 3591 5152 4167
rect 5186 3591 5198 4167
rect 5140 3579 5198 3591
rect 5598 4167 5656 4224
rect 5598 3591 5610 4167
rect 5644 3591 5656 4167
rect 5598 3579 5656 3591
rect 6056 4167 6114 4224
rect 6056 3591 6068 4167
rect 6102 3591 6114 4167
rect 6056 3579 6114 3591
rect 6714 3230 6726 4224
rect -612 3218 970 3230
rect -612 3184 16 3218
rect 958 3201 970 3218
rect 1032 3227 5082 3230
rect 958 3184 974 3201
rect -612 3172 974 3184
rect 1032 3175 1038 3227
rect 1090 3218 5024 3227
rect 1090 3175 5024 3184
rect 5076 3175 5082 3227
rect 5144 3218 6726 3230
rect 5144 3201 5156 3218
rect 1032 3172 5082 3175
rect 5140 3184 5156 3201
rect 6098 3184 6726 3218
rect 5140 3172 6726 3184
rect -612 1236 -600 3172
rect 0 3115 58 3172
rect 0 2539 12 3115
rect 46 2539 58 3115
rect 0 2527 58 2539
rect 458 3115 516 3172
rect 458 2539 470 3115
rect 504 2539 516 3115
rect 458 2527 516 2539
rect 916 3115 974 3172
rect 916 2539 928 3115
rect 962 2539 974 3115
rect 916 2527 974 2539
rect 1028 3115 1086 3127
rect 1028 2539 1040 3115
rect 1074 2539 1086 3115
rect 1028 2279 1086 2539
rect 1486 3115 1544 3127
rect 1486 2539 1498 3115
rect 1532 2539 1544 3115
rect 1486 2455 1544 2539
rect 1486 2403 1489 2455
rect 1541 2403 1544 2455
rect 1486 2397 1544 2403
rect 1944 3115 2002 3127
rect 1944 2539 1956 3115
rect 1990 2539 2002 3115
rect 1028 2227 1031 2279
rect 1083 2227 1086 2279
rect 1028 2221 1086 2227
rect 1944 2279 2002 2539
rect 1944 2227 1947 2279
rect 1999 2227 2002 2279
rect 1944 2221 2002 2227
rect 2056 3124 2114 3136
rect 2056 2530 2068 3124
rect 2102 2530 2114 3124
rect 2056 2279 2114 2530
rect 2514 3124 2572 3136
rect 2514 2530 2526 3124
rect 2560 2530 2572 3124
rect 2514 2367 2572 2530
rect 2514 2315 2517 2367
rect 2569 2315 2572 2367
rect 2514 2309 2572 2315
rect 2972 3124 3030 3136
rect 2972 2530 2984 3124
rect 3018 2530 3030 3124
rect 2056 2227 2059 2279
rect 2111 2227 2114 2279
rect 2056 2221 2114 2227
rect 2972 2279 3030 2530
rect 2972 2227 2975 2279
rect 3027 2227 3030 2279
rect 2972 2221 3030 2227
rect 3084 3124 3142 3136
rect 3084 2530 3096 3124
rect 3130 2530 3142 3124
rect 3084 2279 3142 2530
rect 3542 3124 3600 3136
rect 3542 2530 3554 3124
rect 3588 2530 3600 3124
rect 3542 2367 3600 2530
rect 3542 2315 3545 2367
rect 3597 2315 3600 2367
rect 3542 2309 3600 2315
rect 4000 3124 4058 3136
rect 4000 2530 4012 3124
rect 4046 2530 4058 3124
rect 3084 2227 3087 2279
rect 3139 2227 3142 2279
rect 3084 2221 3142 2227
rect 4000 2279 4058 2530
rect 4000 2227 4003 2279
rect 4055 2227 4058 2279
rect 4000 2221 4058 2227
rect 4112 3115 4170 3127
rect 4112 2539 4124 3115
rect 4158 2539 4170 3115
rect 4112 2279 4170 2539
rect 4570 3115 4628 3127
rect 4570 2539 4582 3115
rect 4616 2539 4628 3115
rect 4570 2455 4628 2539
rect 4570 2403 4573 2455
rect 4625 2403 4628 2455
rect 4570 2397 4628 2403
rect 5028 3115 5086 3127
rect 5028 2539 5040 3115
rect 5074 2539 5086 3115
rect 4112 2227 4115 2279
rect 4167 2227 4170 2279
rect 4112 2221 4170 2227
rect 5028 2279 5086 2539
rect 5140 3115 5198 3172
rect 5140 2539 5152 3115
rect 5186 2539 5198 3115
rect 5140 2527 5198 2539
rect 5598 3115 5656 3172
rect 5598 2539 5610 3115
rect 5644 2539 5656 3115
rect 5598 2527 5656 2539
rect 6056 3115 6114 3172
rect 6056 2539 6068 3115
rect 6102 2539 6114 3115
rect 6056 2527 6114 2539
rect 5028 2227 5031 2279
rect 5083 2227 5086 2279
rect 5028 2221 5086 2227
rect 1028 2181 1086 2187
rect 1028 2129 1031 2181
rect 1083 2129 1086 2181
rect -1 1869 57 1881
rect -1 1293 11 1869
rect 45 1293 57 1869
rect -1 1261 57 1293
rect 457 1869 515 1881
rect 457 1293 469 1869
rect 503 1293 515 1869
rect 457 1261 515 1293
rect 915 1869 973 1881
rect 915 1293 927 1869
rect 961 1293 973 1869
rect 915 1261 973 1293
rect 1028 1878 1086 2129
rect 1944 2181 2002 2187
rect 1944 2129 1947 2181
rect 1999 2129 2002 2181
rect 1028 1284 1040 1878
rect 1074 1284 1086 1878
rect 1028 1272 1086 1284
rect 1486 2005 1544 2011
rect 1486 1953 1489 2005
rect 1541 1953 1544 2005
rect 1486 1878 1544 1953
rect 1486 1284 1498 1878
rect 1532 1284 1544 1878
rect 1486 1272 1544 1284
rect 1944 1878 2002 2129
rect 1944 1284 1956 1878
rect 1990 1284 2002 1878
rect 1944 1272 2002 1284
rect 2056 2181 2114 2187
rect 2056 2129 2059 2181
rect 2111 2129 2114 2181
rect 2056 1869 2114 2129
rect 2972 2181 3030 2187
rect 2972 2129 2975 2181
rect 3027 2129 3030 2181
rect 2056 1293 2068 1869
rect 2102 1293 2114 1869
rect 2056 1281 2114 1293
rect 2514 2093 2572 2099
rect 2514 2041 2517 2093
rect 2569 2041 2572 2093
rect 2514 1869 2572 2041
rect 2514 1293 2526 1869
rect 2560 1293 2572 1869
rect 2514 1281 2572 1293
rect 2972 1869 3030 2129
rect 2972 1293 2984 1869
rect 3018 1293 3030 1869
rect 2972 1281 3030 1293
rect 3084 2181 3142 2187
rect 3084 2129 3087 2181
rect 3139 2129 3142 2181
rect 3084 1869 3142 2129
rect 4000 2181 4058 2187
rect 4000 2129 4003 2181
rect 4055 2129 4058 2181
rect 3084 1293 3096 1869
rect 3130 1293 3142 1869
rect 3084 1281 3142 1293
rect 3542 2093 3600 2099
rect 3542 2041 3545 2093
rect 3597 2041 3600 2093
rect 3542 1869 3600 2041
rect 3542 1293 3554 1869
rect 3588 1293 3600 1869
rect 3542 1281 3600 1293
rect 4000 1869 4058 2129
rect 4000 1293 4012 1869
rect 4046 1293 4058 1869
rect 4000 1281 4058 1293
rect 4112 2181 4170 2187
rect 4112 2129 4115 2181
rect 4167 2129 4170 2181
rect 4112 1878 4170 2129
rect 5028 2181 5086 2187
rect 5028 2129 5031 2181
rect 5083 2129 5086 2181
rect 4112 1284 4124 1878
rect 4158 1284 4170 1878
rect 4112 1272 4170 1284
rect 4570 2005 4628 2011
rect 4570 1953 4573 2005
rect 4625 1953 4628 2005
rect 4570 1878 4628 1953
rect 4570 1284 4582 1878
rect 4616 1284 4628 1878
rect 4570 1272 4628 1284
rect 5028 1878 5086 2129
rect 5028 1284 5040 1878
rect 5074 1284 5086 1878
rect 5028 1272 5086 1284
rect 5140 1869 5198 1881
rect 5140 1293 5152 1869
rect 5186 1293 5198 1869
rect 0 1236 58 1261
rect 458 1236 516 1261
rect 916 1236 974 1261
rect 5140 1236 5198 1293
rect 5598 1869 5656 1881
rect 5598 1293 5610 1869
rect 5644 1293 5656 1869
rect 5598 1236 5656 1293
rect 6056 1869 6114 1881
rect 6056 1293 6068 1869
rect 6102 1293 6114 1869
rect 6056 1236 6114 1293
rect 6714 1236 6726 3172
rect -612 1224 974 1236
rect -612 1190 16 1224
rect 958 1207 974 1224
rect 1032 1233 5082 1236
rect 958 1190 970 1207
rect -612 1178 970 1190
rect 1032 1181 1038 1233
rect 1090 1224 5024 1233
rect 1090 1181 5024 1190
rect 5076 1181 5082 1233
rect 5140 1224 6726 1236
rect 5140 1207 5156 1224
rect 1032 1178 5082 1181
rect 5144 1190 5156 1207
rect 6098 1190 6726 1224
rect 5144 1178 6726 1190
rect -612 184 -600 1178
rect 0 817 58 829
rect 0 241 12 817
rect 46 241 58 817
rect 0 184 58 241
rect 458 817 516 829
rect 458 241 470 817
rect 504 241 516 817
rect 458 184 516 241
rect 916 817 974 829
rect 916 241 928 817
rect 962 241 974 817
rect 916 184 974 241
rect 1028 817 1086 829
rect 1028 241 1040 817
rect 1074 241 1086 817
rect 1028 184 1086 241
rect 1486 817 1544 829
rect 1486 241 1498 817
rect 1532 241 1544 817
rect 1486 184 1544 241
rect 1944 817 2002 829
rect 1944 241 1956 817
rect 1990 241 2002 817
rect 1944 184 2002 241
rect 2056 817 2114 829
rect 2056 241 2068 817
rect 2102 241 2114 817
rect 2056 184 2114 241
rect 2514 817 2572 829
rect 2514 241 2526 817
rect 2560 241 2572 817
rect 2514 184 2572 241
rect 2972 817 3030 829
rect 2972 241 2984 817
rect 3018 241 3030 817
rect 2972 184 3030 241
rect 3084 817 3142 829
rect 3084 241 3096 817
rect 3130 241 3142 817
rect 3084 184 3142 241
rect 3542 817 3600 829
rect 3542 241 3554 817
rect 3588 241 3600 817
rect 3542 184 3600 241
rect 4000 817 4058 829
rect 4000 241 4012 817
rect 4046 241 4058 817
rect 4000 184 4058 241
rect 4112 817 4170 829
rect 4112 241 4124 817
rect 4158 241 4170 817
rect 4112 184 4170 241
rect 4570 817 4628 829
rect 4570 241 4582 817
rect 4616 241 4628 817
rect 4570 184 4628 241
rect 5028 817 5086 829
rect 5028 241 5040 817
rect 5074 241 5086 817
rect 5028 184 5086 241
rect 5140 817 5198 829
rect 5140 241 5152 817
rect 5186 241 5198 817
rect 5140 184 5198 241
rect 5598 817 5656 829
rect 5598 241 5610 817
rect 5644 241 5656 817
rect 5598 184 5656 241
rect 6056 817 6114 829
rect 6056 241 6068 817
rect 6102 241 6114 817
rect 6056 184 6114 241
rect 6714 184 6726 1178
rect -612 172 6726 184
rect -612 138 16 172
rect 6098 138 6726 172
rect -612 126 6726 138
rect -612 40 -600 126
rect -658 0 -600 40
rect 6714 40 6726 126
rect 6760 40 6772 4368
rect 6714 0 6772 40
rect -658 -12 6772 0
rect -658 -46 -588 -12
rect 6702 -46 6772 -12
rect -658 -58 6772 -46
<< via1 >>
rect 1038 3218 1090 3227
rect 5024 3218 5076 3227
rect 1038 3184 1044 3218
rect 1044 3184 1090 3218
rect 5024 3184 5070 3218
rect 5070 3184 5076 3218
rect 1038 3175 1090 3184
rect 5024 3175 5076 3184
rect 1489 2403 1541 2455
rect 1031 2227 1083 2279
rect 1947 2227 1999 2279
rect 2517 2315 2569 2367
rect 2059 2227 2111 2279
rect 2975 2227 3027 2279
rect 3545 2315 3597 2367
rect 3087 2227 3139 2279
rect 4003 2227 4055 2279
rect 4573 2403 4625 2455
rect 4115 2227 4167 2279
rect 5031 2227 5083 2279
rect 1031 2129 1083 2181
rect 1947 2129 1999 2181
rect 1489 1953 1541 2005
rect 2059 2129 2111 2181
rect 2975 2129 3027 2181
rect 2517 2041 2569 2093
rect 3087 2129 3139 2181
rect 4003 2129 4055 2181
rect 3545 2041 3597 2093
rect 4115 2129 4167 2181
rect 5031 2129 5083 2181
rect 4573 1953 4625 2005
rect 1038 1224 1090 1233
rect 5024 1224 5076 1233
rect 1038 1190 1044 1224
rect 1044 1190 1090 1224
rect 5024 1190 5070 1224
rect 5070 1190 5076 1224
rect 1038 1181 1090 1190
rect 5024 1181 5076 1190
<< metal2 >>
rect -480 3229 1102 3230
rect -480 3173 -468 3229
rect -412 3227 1102 3229
rect -412 3175 1038 3227
rect 1090 3175 1102 3227
rect -412 3173 1102 3175
rect -480 3172 1102 3173
rect 5012 3229 6594 3230
rect 5012 3227 6526 3229
rect 5012 3175 5024 3227
rect 5076 3175 6526 3227
rect 5012 3173 6526 3175
rect 6582 3173 6594 3229
rect 5012 3172 6594 3173
rect -12 2457 6314 2458
rect -12 2455 6246 2457
rect -12 2403 1489 2455
rect 1541 2403 4573 2455
rect 4625 2403 6246 2455
rect -12 2401 6246 2403
rect 6302 2401 6314 2457
rect -12 2400 6314 2401
rect -200 2369 6126 2370
rect -200 2313 -188 2369
rect -132 2367 6126 2369
rect -132 2315 2517 2367
rect 2569 2315 3545 2367
rect 3597 2315 6126 2367
rect -132 2313 6126 2315
rect -200 2312 6126 2313
rect -340 2281 6454 2282
rect -340 2225 -328 2281
rect -272 2279 6386 2281
rect -272 2227 1031 2279
rect 1083 2227 1947 2279
rect 1999 2227 2059 2279
rect 2111 2227 2975 2279
rect 3027 2227 3087 2279
rect 3139 2227 4003 2279
rect 4055 2227 4115 2279
rect 4167 2227 5031 2279
rect 5083 2227 6386 2279
rect -272 2225 6386 2227
rect 6442 2225 6454 2281
rect -340 2224 6454 2225
rect -340 2183 6454 2184
rect -340 2127 -328 2183
rect -272 2181 6386 2183
rect -272 2129 1031 2181
rect 1083 2129 1947 2181
rect 1999 2129 2059 2181
rect 2111 2129 2975 2181
rect 3027 2129 3087 2181
rect 3139 2129 4003 2181
rect 4055 2129 4115 2181
rect 4167 2129 5031 2181
rect 5083 2129 6386 2181
rect -272 2127 6386 2129
rect 6442 2127 6454 2183
rect -340 2126 6454 2127
rect -12 2095 6314 2096
rect -12 2093 6246 2095
rect -12 2041 2517 2093
rect 2569 2041 3545 2093
rect 3597 2041 6246 2093
rect -12 2039 6246 2041
rect 6302 2039 6314 2095
rect -12 2038 6314 2039
rect -200 2007 6126 2008
rect -200 1951 -188 2007
rect -132 2005 6126 2007
rect -132 1953 1489 2005
rect 1541 1953 4573 2005
rect 4625 1953 6126 2005
rect -132 1951 6126 1953
rect -200 1950 6126 1951
rect -480 1235 1102 1236
rect -480 1179 -468 1235
rect -412 1233 1102 1235
rect -412 1181 1038 1233
rect 1090 1181 1102 1233
rect -412 1179 1102 1181
rect -480 1178 1102 1179
rect 5012 1235 6594 1236
rect 5012 1233 6526 1235
rect 5012 1181 5024 1233
rect 5076 1181 6526 1233
rect 5012 1179 6526 1181
rect 6582 1179 6594 1235
rect 5012 1178 6594 1179
<< via2 >>
rect -468 3173 -412 3229
rect 6526 3173 6582 3229
rect 6246 2401 6302 2457
rect -188 2313 -132 2369
rect -328 2225 -272 2281
rect 6386 2225 6442 2281
rect -328 2127 -272 2183
rect 6386 2127 6442 2183
rect 6246 2039 6302 2095
rect -188 1951 -132 2007
rect -468 1179 -412 1235
rect 6526 1179 6582 1235
<< metal3 >>
rect -480 3229 -400 3241
rect -480 3173 -468 3229
rect -412 3173 -400 3229
rect -480 1235 -400 3173
rect 6514 3229 6594 3241
rect 6514 3173 6526 3229
rect 6582 3173 6594 3229
rect -200 2369 -120 2469
rect -200 2313 -188 2369
rect -132 2313 -120 2369
rect -340 2281 -260 2293
rect -340 2225 -328 2281
rect -272 2225 -260 2281
rect -340 2183 -260 2225
rect -340 2127 -328 2183
rect -272 2127 -260 2183
rect -340 2115 -260 2127
rect -200 2007 -120 2313
rect -200 1951 -188 2007
rect -132 1951 -120 2007
rect -200 1939 -120 1951
rect 6234 2457 6314 2469
rect 6234 2401 6246 2457
rect 6302 2401 6314 2457
rect 6234 2095 6314 2401
rect 6374 2281 6454 2293
rect 6374 2225 6386 2281
rect 6442 2225 6454 2281
rect 6374 2183 6454 2225
rect 6374 2127 6386 2183
rect 6442 2127 6454 2183
rect 6374 2115 6454 2127
rect 6234 2039 6246 2095
rect 6302 2039 6314 2095
rect 6234 1939 6314 2039
rect -480 1179 -468 1235
rect -412 1179 -400 1235
rect -480 1167 -400 1179
rect 6514 1235 6594 3173
rect 6514 1179 6526 1235
rect 6582 1179 6594 1235
rect 6514 1167 6594 1179
<< labels >>
rlabel metal3 6234 1939 6314 2469 0 da
port 1 nsew
rlabel metal3 -200 1939 -120 2469 0 db
port 2 nsew
rlabel metal3 6514 1167 6594 3241 0 g
port 3 nsew
rlabel metal3 6374 2115 6454 2293 0 s
port 4 nsew
rlabel metal1 -658 -58 6772 0 0 vss
port 5 nsew
<< end >>
