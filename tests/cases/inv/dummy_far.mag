magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect 3880 189 7774 3444
rect 3880 175 7374 189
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
rect 58 1475 458 2075
rect 516 1475 916 2075
rect 1086 1466 1486 2084
rect 1544 1466 1944 2084
rect 2114 1475 2514 2075
rect 2572 1475 2972 2075
rect 3142 1475 3542 2075
rect 3600 1475 4000 2075
rect 4170 1466 4570 2084
rect 4628 1466 5028 2084
rect 5598 1475 5998 2075
rect 6056 1475 6456 2075
rect 58 423 458 1023
rect 516 423 916 1023
rect 1086 423 1486 1023
rect 1544 423 1944 1023
rect 2114 423 2514 1023
rect 2572 423 2972 1023
rect 3142 423 3542 1023
rect 3600 423 4000 1023
rect 4170 423 4570 1023
rect 4628 423 5028 1023
rect 5198 423 5598 1023
rect 5656 423 6056 1023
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
rect 0 2063 58 2075
rect 0 1487 12 2063
rect 46 1487 58 2063
rect 0 1475 58 1487
rect 458 2063 516 2075
rect 458 1487 470 2063
rect 504 1487 516 2063
rect 458 1475 516 1487
rect 916 2063 974 2075
rect 916 1487 928 2063
rect 962 1487 974 2063
rect 916 1475 974 1487
rect 1028 2072 1086 2084
rect 1028 1478 1040 2072
rect 1074 1478 1086 2072
rect 1028 1466 1086 1478
rect 1486 2072 1544 2084
rect 1486 1478 1498 2072
rect 1532 1478 1544 2072
rect 1486 1466 1544 1478
rect 1944 2072 2002 2084
rect 1944 1478 1956 2072
rect 1990 1478 2002 2072
rect 1944 1466 2002 1478
rect 2056 2063 2114 2075
rect 2056 1487 2068 2063
rect 2102 1487 2114 2063
rect 2056 1475 2114 1487
rect 2514 2063 2572 2075
rect 2514 1487 2526 2063
rect 2560 1487 2572 2063
rect 2514 1475 2572 1487
rect 2972 2063 3030 2075
rect 2972 1487 2984 2063
rect 3018 1487 3030 2063
rect 2972 1475 3030 1487
rect 3084 2063 3142 2075
rect 3084 1487 3096 2063
rect 3130 1487 3142 2063
rect 3084 1475 3142 1487
rect 3542 2063 3600 2075
rect 3542 1487 3554 2063
rect 3588 1487 3600 2063
rect 3542 1475 3600 1487
rect 4000 2063 4058 2075
rect 4000 1487 4012 2063
rect 4046 1487 4058 2063
rect 4000 1475 4058 1487
rect 4112 2072 4170 2084
rect 4112 1478 4124 2072
rect 4158 1478 4170 2072
rect 4112 1466 4170 1478
rect 4570 2072 4628 2084
rect 4570 1478 4582 2072
rect 4616 1478 4628 2072
rect 4570 1466 4628 1478
rect 5028 2072 5086 2084
rect 5028 1478 5040 2072
rect 5074 1478 5086 2072
rect 5028 1466 5086 1478
rect 5540 2063 5598 2075
rect 5540 1487 5552 2063
rect 5586 1487 5598 2063
rect 5540 1475 5598 1487
rect 5998 2063 6056 2075
rect 5998 1487 6010 2063
rect 6044 1487 6056 2063
rect 5998 1475 6056 1487
rect 6456 2063 6514 2075
rect 6456 1487 6468 2063
rect 6502 1487 6514 2063
rect 6456 1475 6514 1487
rect 0 1011 58 1023
rect 0 435 12 1011
rect 46 435 58 1011
rect 0 423 58 435
rect 458 1011 516 1023
rect 458 435 470 1011
rect 504 435 516 1011
rect 458 423 516 435
rect 916 1011 974 1023
rect 916 435 928 1011
rect 962 435 974 1011
rect 916 423 974 435
rect 1028 1011 1086 1023
rect 1028 435 1040 1011
rect 1074 435 1086 1011
rect 1028 423 1086 435
rect 1486 1011 1544 1023
rect 1486 435 1498 1011
rect 1532 435 1544 1011
rect 1486 423 1544 435
rect 1944 1011 2002 1023
rect 1944 435 1956 1011
rect 1990 435 2002 1011
rect 1944 423 2002 435
rect 2056 1011 2114 1023
rect 2056 435 2068 1011
rect 2102 435 2114 1011
rect 2056 423 2114 435
rect 2514 1011 2572 1023
rect 2514 435 2526 1011
rect 2560 435 2572 1011
rect 2514 423 2572 435
rect 2972 1011 3030 1023
rect 2972 435 2984 1011
rect 3018 435 3030 1011
rect 2972 423 3030 435
rect 3084 1011 3142 1023
rect 3084 435 3096 1011
rect 3130 435 3142 1011
rect 3084 423 3142 435
rect 3542 1011 3600 1023
rect 3542 435 3554 1011
rect 3588 435 3600 1011
rect 3542 423 3600 435
rect 4000 1011 4058 1023
rect 4000 435 4012 1011
rect 4046 435 4058 1011
rect 4000 423 4058 435
rect 4112 1011 4170 1023
rect 4112 435 4124 1011
rect 4158 435 4170 1011
rect 4112 423 4170 435
rect 4570 1011 4628 1023
rect 4570 435 4582 1011
rect 4616 435 4628 1011
rect 4570 423 4628 435
rect 5028 1011 5086 1023
rect 5028 435 5040 1011
rect 5074 435 5086 1011
rect 5028 423 5086 435
rect 5140 1011 5198 1023
rect 5140 435 5152 1011
rect 5186 435 5198 1011
rect 5140 423 5198 435
rect 5598 1011 5656 1023
rect 5598 435 5610 1011
rect 5644 435 5656 1011
rect 5598 423 5656 435
rect 6056 1011 6114 1023
rect 6056 435 6068 1011
rect 6102 435 6114 1011
rect 6056 423 6114 435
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
rect 12 1487 46 2063
rect 470 1487 504 2063
rect 928 1487 962 2063
rect 1040 1478 1074 2072
rect 1498 1478 1532 2072
rect 1956 1478 1990 2072
rect 2068 1487 2102 2063
rect 2526 1487 2560 2063
rect 2984 1487 3018 2063
rect 3096 1487 3130 2063
rect 3554 1487 3588 2063
rect 4012 1487 4046 2063
rect 4124 1478 4158 2072
rect 4582 1478 4616 2072
rect 5040 1478 5074 2072
rect 5552 1487 5586 2063
rect 6010 1487 6044 2063
rect 6468 1487 6502 2063
rect 12 435 46 1011
rect 470 435 504 1011
rect 928 435 962 1011
rect 1040 435 1074 1011
rect 1498 435 1532 1011
rect 1956 435 1990 1011
rect 2068 435 2102 1011
rect 2526 435 2560 1011
rect 2984 435 3018 1011
rect 3096 435 3130 1011
rect 3554 435 3588 1011
rect 4012 435 4046 1011
rect 4124 435 4158 1011
rect 4582 435 4616 1011
rect 5040 435 5074 1011
rect 5152 435 5186 1011
rect 5610 435 5644 1011
rect 6068 435 6102 1011
<< psubdiff >>
rect -178 4454 6912 4466
rect -178 4420 -108 4454
rect 6842 4420 6912 4454
rect -178 4408 6912 4420
rect -178 4368 -120 4408
rect -178 40 -166 4368
rect -132 40 -120 4368
rect 6854 4368 6912 4408
rect -178 0 -120 40
rect 6854 40 6866 4368
rect 6900 40 6912 4368
rect 6854 0 6912 40
rect -178 -12 6912 0
rect -178 -46 -108 -12
rect 6842 -46 6912 -12
rect -178 -58 6912 -46
<< psubdiffcont >>
rect -108 4420 6842 4454
rect -166 40 -132 4368
rect 6866 40 6900 4368
rect -108 -46 6842 -12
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
rect 0 2166 974 2184
rect 0 2132 16 2166
rect 958 2132 974 2166
rect 0 2114 974 2132
rect 1028 2166 5086 2184
rect 1028 2132 1044 2166
rect 5070 2132 5086 2166
rect 1028 2114 5086 2132
rect 5540 2166 6514 2184
rect 5540 2132 5556 2166
rect 6498 2132 6514 2166
rect 5540 2114 6514 2132
rect 58 2075 458 2114
rect 516 2075 916 2114
rect 1086 2084 1486 2114
rect 1544 2084 1944 2114
rect 58 1449 458 1475
rect 516 1449 916 1475
rect 2114 2075 2514 2114
rect 2572 2075 2972 2114
rect 3142 2075 3542 2114
rect 3600 2075 4000 2114
rect 4170 2084 4570 2114
rect 4628 2084 5028 2114
rect 1086 1440 1486 1466
rect 1544 1440 1944 1466
rect 2114 1449 2514 1475
rect 2572 1449 2972 1475
rect 3142 1449 3542 1475
rect 3600 1449 4000 1475
rect 5598 2075 5998 2114
rect 6056 2075 6456 2114
rect 4170 1440 4570 1466
rect 4628 1440 5028 1466
rect 5598 1449 5998 1475
rect 6056 1449 6456 1475
rect 0 1114 6114 1132
rect 0 1080 16 1114
rect 6098 1080 6114 1114
rect 0 1062 6114 1080
rect 58 1023 458 1062
rect 516 1023 916 1062
rect 1086 1023 1486 1062
rect 1544 1023 1944 1062
rect 2114 1023 2514 1062
rect 2572 1023 2972 1062
rect 3142 1023 3542 1062
rect 3600 1023 4000 1062
rect 4170 1023 4570 1062
rect 4628 1023 5028 1062
rect 5198 1023 5598 1062
rect 5656 1023 6056 1062
rect 58 397 458 423
rect 516 397 916 423
rect 1086 397 1486 423
rect 1544 397 1944 423
rect 2114 397 2514 423
rect 2572 397 2972 423
rect 3142 397 3542 423
rect 3600 397 4000 423
rect 4170 397 4570 423
rect 4628 397 5028 423
rect 5198 397 5598 423
rect 5656 397 6056 423
<< polycont >>
rect 16 4236 6098 4270
rect 16 3184 958 3218
rect 1044 3184 5070 3218
rect 5156 3184 6098 3218
rect 16 2132 958 2166
rect 1044 2132 5070 2166
rect 5556 2132 6498 2166
rect 16 1080 6098 1114
<< locali >>
rect -166 4420 -108 4454
rect 6842 4420 6900 4454
rect -166 4368 -132 4420
rect 6866 4368 6900 4420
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
rect 0 2132 16 2166
rect 958 2132 974 2166
rect 1028 2132 1044 2166
rect 5070 2132 5086 2166
rect 5540 2132 5556 2166
rect 6498 2132 6514 2166
rect 12 2063 46 2079
rect 12 1471 46 1487
rect 470 2063 504 2079
rect 470 1471 504 1487
rect 928 2063 962 2079
rect 928 1471 962 1487
rect 1040 2072 1074 2088
rect 1040 1462 1074 1478
rect 1498 2072 1532 2088
rect 1498 1462 1532 1478
rect 1956 2072 1990 2088
rect 1956 1462 1990 1478
rect 2068 2063 2102 2079
rect 2068 1471 2102 1487
rect 2526 2063 2560 2079
rect 2526 1471 2560 1487
rect 2984 2063 3018 2079
rect 2984 1471 3018 1487
rect 3096 2063 3130 2079
rect 3096 1471 3130 1487
rect 3554 2063 3588 2079
rect 3554 1471 3588 1487
rect 4012 2063 4046 2079
rect 4012 1471 4046 1487
rect 4124 2072 4158 2088
rect 4124 1462 4158 1478
rect 4582 2072 4616 2088
rect 4582 1462 4616 1478
rect 5040 2072 5074 2088
rect 5040 1462 5074 1478
rect 5552 2063 5586 2079
rect 5552 1471 5586 1487
rect 6010 2063 6044 2079
rect 6010 1471 6044 1487
rect 6468 2063 6502 2079
rect 6468 1471 6502 1487
rect 0 1080 16 1114
rect 6098 1080 6114 1114
rect 12 1011 46 1027
rect 12 419 46 435
rect 470 1011 504 1027
rect 470 419 504 435
rect 928 1011 962 1027
rect 928 419 962 435
rect 1040 1011 1074 1027
rect 1040 419 1074 435
rect 1498 1011 1532 1027
rect 1498 419 1532 435
rect 1956 1011 1990 1027
rect 1956 419 1990 435
rect 2068 1011 2102 1027
rect 2068 419 2102 435
rect 2526 1011 2560 1027
rect 2526 419 2560 435
rect 2984 1011 3018 1027
rect 2984 419 3018 435
rect 3096 1011 3130 1027
rect 3096 419 3130 435
rect 3554 1011 3588 1027
rect 3554 419 3588 435
rect 4012 1011 4046 1027
rect 4012 419 4046 435
rect 4124 1011 4158 1027
rect 4124 419 4158 435
rect 4582 1011 4616 1027
rect 4582 419 4616 435
rect 5040 1011 5074 1027
rect 5040 419 5074 435
rect 5152 1011 5186 1027
rect 5152 419 5186 435
rect 5610 1011 5644 1027
rect 5610 419 5644 435
rect 6068 1011 6102 1027
rect 6068 419 6102 435
rect -166 -12 -132 40
rect 6866 -12 6900 40
rect -166 -46 -108 -12
rect 6842 -46 6900 -12
<< viali >>
rect -108 4420 6842 4454
rect -166 40 -132 4368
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
rect 16 2132 958 2166
rect 1044 2132 5070 2166
rect 5556 2132 6498 2166
rect 12 1487 46 2063
rect 470 1487 504 2063
rect 928 1487 962 2063
rect 1040 1478 1074 2072
rect 1498 1478 1532 2072
rect 1956 1478 1990 2072
rect 2068 1487 2102 2063
rect 2526 1487 2560 2063
rect 2984 1487 3018 2063
rect 3096 1487 3130 2063
rect 3554 1487 3588 2063
rect 4012 1487 4046 2063
rect 4124 1478 4158 2072
rect 4582 1478 4616 2072
rect 5040 1478 5074 2072
rect 5552 1487 5586 2063
rect 6010 1487 6044 2063
rect 6468 1487 6502 2063
rect 16 1080 6098 1114
rect 12 435 46 1011
rect 470 435 504 1011
rect 928 435 962 1011
rect 1040 435 1074 1011
rect 1498 435 1532 1011
rect 1956 435 1990 1011
rect 2068 435 2102 1011
rect 2526 435 2560 1011
rect 2984 435 3018 1011
rect 3096 435 3130 1011
rect 3554 435 3588 1011
rect 4012 435 4046 1011
rect 4124 435 4158 1011
rect 4582 435 4616 1011
rect 5040 435 5074 1011
rect 5152 435 5186 1011
rect 5610 435 5644 1011
rect 6068 435 6102 1011
rect 6866 40 6900 4368
rect -108 -46 6842 -12
<< metal1 >>
rect -178 4454 6912 4466
rect -178 4420 -108 4454
rect 6842 4420 6912 4454
rect -178 4408 6912 4420
rect -178 4368 -120 4408
rect -178 40 -166 4368
rect -132 4282 -120 4368
rect 6854 4368 6912 4408
rect -132 4270 6110 4282
rect -132 4236 16 4270
rect 6098 4253 6110 4270
rect 6098 4236 6114 4253
rect -132 4224 6114 4236
rect -132 3230 -120 4224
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
rect 6854 3230 6866 4368
rect -132 3218 970 3230
rect -132 3184 16 3218
rect 958 3201 970 3218
rect 1032 3227 5082 3230
rect 1032 3218 5024 3227
rect 958 3184 974 3201
rect -132 3172 974 3184
rect 1032 3184 1044 3218
rect 1032 3175 5024 3184
rect 5076 3175 5082 3227
rect 5144 3218 6866 3230
rect 5144 3201 5156 3218
rect 1032 3172 5082 3175
rect 5140 3184 5156 3201
rect 6098 3184 6866 3218
rect 5140 3172 6866 3184
rect -132 2178 -120 3172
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
rect 1028 2455 1086 2539
rect 1028 2403 1031 2455
rect 1083 2403 1086 2455
rect 1028 2397 1086 2403
rect 1486 3115 1544 3127
rect 1486 2539 1498 3115
rect 1532 2539 1544 3115
rect 1486 2279 1544 2539
rect 1944 3115 2002 3127
rect 1944 2539 1956 3115
rect 1990 2539 2002 3115
rect 1944 2455 2002 2539
rect 1944 2403 1947 2455
rect 1999 2403 2002 2455
rect 1944 2397 2002 2403
rect 2056 3124 2114 3136
rect 2056 2530 2068 3124
rect 2102 2530 2114 3124
rect 2056 2455 2114 2530
rect 2056 2403 2059 2455
rect 2111 2403 2114 2455
rect 2056 2397 2114 2403
rect 2514 3124 2572 3136
rect 2514 2530 2526 3124
rect 2560 2530 2572 3124
rect 2514 2367 2572 2530
rect 2972 3124 3030 3136
rect 2972 2530 2984 3124
rect 3018 2530 3030 3124
rect 2972 2455 3030 2530
rect 2972 2403 2975 2455
rect 3027 2403 3030 2455
rect 2972 2397 3030 2403
rect 3084 3124 3142 3136
rect 3084 2530 3096 3124
rect 3130 2530 3142 3124
rect 3084 2455 3142 2530
rect 3084 2403 3087 2455
rect 3139 2403 3142 2455
rect 3084 2397 3142 2403
rect 3542 3124 3600 3136
rect 3542 2530 3554 3124
rect 3588 2530 3600 3124
rect 2514 2315 2517 2367
rect 2569 2315 2572 2367
rect 2514 2309 2572 2315
rect 3542 2367 3600 2530
rect 4000 3124 4058 3136
rect 4000 2530 4012 3124
rect 4046 2530 4058 3124
rect 4000 2455 4058 2530
rect 4000 2403 4003 2455
rect 4055 2403 4058 2455
rect 4000 2397 4058 2403
rect 4112 3115 4170 3127
rect 4112 2539 4124 3115
rect 4158 2539 4170 3115
rect 4112 2455 4170 2539
rect 4112 2403 4115 2455
rect 4167 2403 4170 2455
rect 4112 2397 4170 2403
rect 4570 3115 4628 3127
rect 4570 2539 4582 3115
rect 4616 2539 4628 3115
rect 3542 2315 3545 2367
rect 3597 2315 3600 2367
rect 3542 2309 3600 2315
rect 1486 2227 1489 2279
rect 1541 2227 1544 2279
rect 1486 2221 1544 2227
rect 4570 2279 4628 2539
rect 5028 3115 5086 3127
rect 5028 2539 5040 3115
rect 5074 2539 5086 3115
rect 5028 2455 5086 2539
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
rect 5028 2403 5031 2455
rect 5083 2403 5086 2455
rect 5028 2397 5086 2403
rect 4570 2227 4573 2279
rect 4625 2227 4628 2279
rect 4570 2221 4628 2227
rect 6854 2178 6866 3172
rect -132 2166 970 2178
rect -132 2132 16 2166
rect 958 2149 970 2166
rect 1032 2175 5082 2178
rect 1032 2166 5024 2175
rect 958 2132 974 2149
rect -132 2120 974 2132
rect 1032 2132 1044 2166
rect 1032 2123 5024 2132
rect 5076 2123 5082 2175
rect 5544 2166 6866 2178
rect 5544 2149 5556 2166
rect 1032 2120 5082 2123
rect 5540 2132 5556 2149
rect 6498 2132 6866 2166
rect 5540 2120 6866 2132
rect -132 1126 -120 2120
rect 0 2063 58 2120
rect 0 1487 12 2063
rect 46 1487 58 2063
rect 0 1475 58 1487
rect 458 2063 516 2120
rect 458 1487 470 2063
rect 504 1487 516 2063
rect 458 1475 516 1487
rect 916 2063 974 2120
rect 916 1487 928 2063
rect 962 1487 974 2063
rect 916 1475 974 1487
rect 1028 2072 1086 2084
rect 1028 1478 1040 2072
rect 1074 1478 1086 2072
rect 1028 1403 1086 1478
rect 1028 1351 1031 1403
rect 1083 1351 1086 1403
rect 1028 1345 1086 1351
rect 1486 2072 1544 2084
rect 1486 1478 1498 2072
rect 1532 1478 1544 2072
rect 1486 1315 1544 1478
rect 1944 2072 2002 2084
rect 1944 1478 1956 2072
rect 1990 1478 2002 2072
rect 1944 1403 2002 1478
rect 1944 1351 1947 1403
rect 1999 1351 2002 1403
rect 1944 1345 2002 1351
rect 2056 2063 2114 2075
rect 2056 1487 2068 2063
rect 2102 1487 2114 2063
rect 2056 1403 2114 1487
rect 2056 1351 2059 1403
rect 2111 1351 2114 1403
rect 2056 1345 2114 1351
rect 2514 2063 2572 2075
rect 2514 1487 2526 2063
rect 2560 1487 2572 2063
rect 1486 1263 1489 1315
rect 1541 1263 1544 1315
rect 1486 1257 1544 1263
rect 2514 1227 2572 1487
rect 2972 2063 3030 2075
rect 2972 1487 2984 2063
rect 3018 1487 3030 2063
rect 2972 1403 3030 1487
rect 2972 1351 2975 1403
rect 3027 1351 3030 1403
rect 2972 1345 3030 1351
rect 3084 2063 3142 2075
rect 3084 1487 3096 2063
rect 3130 1487 3142 2063
rect 3084 1403 3142 1487
rect 3084 1351 3087 1403
rect 3139 1351 3142 1403
rect 3084 1345 3142 1351
rect 3542 2063 3600 2075
rect 3542 1487 3554 2063
rect 3588 1487 3600 2063
rect 2514 1175 2517 1227
rect 2569 1175 2572 1227
rect 2514 1169 2572 1175
rect 3542 1227 3600 1487
rect 4000 2063 4058 2075
rect 4000 1487 4012 2063
rect 4046 1487 4058 2063
rect 4000 1403 4058 1487
rect 4000 1351 4003 1403
rect 4055 1351 4058 1403
rect 4000 1345 4058 1351
rect 4112 2072 4170 2084
rect 4112 1478 4124 2072
rect 4158 1478 4170 2072
rect 4112 1403 4170 1478
rect 4112 1351 4115 1403
rect 4167 1351 4170 1403
rect 4112 1345 4170 1351
rect 4570 2072 4628 2084
rect 4570 1478 4582 2072
rect 4616 1478 4628 2072
rect 4570 1315 4628 1478
rect 5028 2072 5086 2084
rect 5028 1478 5040 2072
rect 5074 1478 5086 2072
rect 5028 1403 5086 1478
rect 5540 2063 5598 2120
rect 5540 1487 5552 2063
rect 5586 1487 5598 2063
rect 5540 1475 5598 1487
rect 5998 2063 6056 2120
rect 5998 1487 6010 2063
rect 6044 1487 6056 2063
rect 5998 1475 6056 1487
rect 6456 2063 6514 2120
rect 6456 1487 6468 2063
rect 6502 1487 6514 2063
rect 6456 1475 6514 1487
rect 5028 1351 5031 1403
rect 5083 1351 5086 1403
rect 5028 1345 5086 1351
rect 4570 1263 4573 1315
rect 4625 1263 4628 1315
rect 4570 1257 4628 1263
rect 3542 1175 3545 1227
rect 3597 1175 3600 1227
rect 3542 1169 3600 1175
rect -132 1114 6110 1126
rect -132 1080 16 1114
rect 6098 1097 6110 1114
rect 6098 1080 6114 1097
rect -132 1068 6114 1080
rect -132 40 -120 1068
rect 0 1011 58 1068
rect 0 435 12 1011
rect 46 435 58 1011
rect 0 423 58 435
rect 458 1011 516 1068
rect 458 435 470 1011
rect 504 435 516 1011
rect 458 423 516 435
rect 916 1011 974 1068
rect 916 435 928 1011
rect 962 435 974 1011
rect 916 423 974 435
rect 1028 1011 1086 1068
rect 1028 435 1040 1011
rect 1074 435 1086 1011
rect 1028 423 1086 435
rect 1486 1011 1544 1068
rect 1486 435 1498 1011
rect 1532 435 1544 1011
rect 1486 423 1544 435
rect 1944 1011 2002 1068
rect 1944 435 1956 1011
rect 1990 435 2002 1011
rect 1944 423 2002 435
rect 2056 1011 2114 1068
rect 2056 435 2068 1011
rect 2102 435 2114 1011
rect 2056 423 2114 435
rect 2514 1011 2572 1068
rect 2514 435 2526 1011
rect 2560 435 2572 1011
rect 2514 423 2572 435
rect 2972 1011 3030 1068
rect 2972 435 2984 1011
rect 3018 435 3030 1011
rect 2972 423 3030 435
rect 3084 1011 3142 1068
rect 3084 435 3096 1011
rect 3130 435 3142 1011
rect 3084 423 3142 435
rect 3542 1011 3600 1068
rect 3542 435 3554 1011
rect 3588 435 3600 1011
rect 3542 423 3600 435
rect 4000 1011 4058 1068
rect 4000 435 4012 1011
rect 4046 435 4058 1011
rect 4000 423 4058 435
rect 4112 1011 4170 1068
rect 4112 435 4124 1011
rect 4158 435 4170 1011
rect 4112 423 4170 435
rect 4570 1011 4628 1068
rect 4570 435 4582 1011
rect 4616 435 4628 1011
rect 4570 423 4628 435
rect 5028 1011 5086 1068
rect 5028 435 5040 1011
rect 5074 435 5086 1011
rect 5028 423 5086 435
rect 5140 1011 5198 1068
rect 5140 435 5152 1011
rect 5186 435 5198 1011
rect 5140 423 5198 435
rect 5598 1011 5656 1068
rect 5598 435 5610 1011
rect 5644 435 5656 1011
rect 5598 423 5656 435
rect 6056 1011 6114 1068
rect 6056 435 6068 1011
rect 6102 435 6114 1011
rect 6056 423 6114 435
rect -178 0 -120 40
rect 6854 40 6866 2120
rect 6900 40 6912 4368
rect 6854 0 6912 40
rect -178 -12 6912 0
rect -178 -46 -108 -12
rect 6842 -46 6912 -12
rect -178 -58 6912 -46
<< via1 >>
rect 5024 3218 5076 3227
rect 5024 3184 5070 3218
rect 5070 3184 5076 3218
rect 5024 3175 5076 3184
rect 1031 2403 1083 2455
rect 1947 2403 1999 2455
rect 2059 2403 2111 2455
rect 2975 2403 3027 2455
rect 3087 2403 3139 2455
rect 2517 2315 2569 2367
rect 4003 2403 4055 2455
rect 4115 2403 4167 2455
rect 3545 2315 3597 2367
rect 1489 2227 1541 2279
rect 5031 2403 5083 2455
rect 4573 2227 4625 2279
rect 5024 2166 5076 2175
rect 5024 2132 5070 2166
rect 5070 2132 5076 2166
rect 5024 2123 5076 2132
rect 1031 1351 1083 1403
rect 1947 1351 1999 1403
rect 2059 1351 2111 1403
rect 1489 1263 1541 1315
rect 2975 1351 3027 1403
rect 3087 1351 3139 1403
rect 2517 1175 2569 1227
rect 4003 1351 4055 1403
rect 4115 1351 4167 1403
rect 5031 1351 5083 1403
rect 4573 1263 4625 1315
rect 3545 1175 3597 1227
<< metal2 >>
rect 5012 3229 6314 3230
rect 5012 3227 6246 3229
rect 5012 3175 5024 3227
rect 5076 3175 6246 3227
rect 5012 3173 6246 3175
rect 6302 3173 6314 3229
rect 5012 3172 6314 3173
rect -12 2457 6454 2458
rect -12 2455 6386 2457
rect -12 2403 1031 2455
rect 1083 2403 1947 2455
rect 1999 2403 2059 2455
rect 2111 2403 2975 2455
rect 3027 2403 3087 2455
rect 3139 2403 4003 2455
rect 4055 2403 4115 2455
rect 4167 2403 5031 2455
rect 5083 2403 6386 2455
rect -12 2401 6386 2403
rect 6442 2401 6454 2457
rect -12 2400 6454 2401
rect -12 2369 6734 2370
rect -12 2367 6666 2369
rect -12 2315 2517 2367
rect 2569 2315 3545 2367
rect 3597 2315 6666 2367
rect -12 2313 6666 2315
rect 6722 2313 6734 2369
rect -12 2312 6734 2313
rect -12 2281 6594 2282
rect -12 2279 6526 2281
rect -12 2227 1489 2279
rect 1541 2227 4573 2279
rect 4625 2227 6526 2279
rect -12 2225 6526 2227
rect 6582 2225 6594 2281
rect -12 2224 6594 2225
rect 5012 2177 6314 2178
rect 5012 2175 6246 2177
rect 5012 2123 5024 2175
rect 5076 2123 6246 2175
rect 5012 2121 6246 2123
rect 6302 2121 6314 2177
rect 5012 2120 6314 2121
rect -12 1405 6454 1406
rect -12 1403 6386 1405
rect -12 1351 1031 1403
rect 1083 1351 1947 1403
rect 1999 1351 2059 1403
rect 2111 1351 2975 1403
rect 3027 1351 3087 1403
rect 3139 1351 4003 1403
rect 4055 1351 4115 1403
rect 4167 1351 5031 1403
rect 5083 1351 6386 1403
rect -12 1349 6386 1351
rect 6442 1349 6454 1405
rect -12 1348 6454 1349
rect -12 1317 6734 1318
rect -12 1315 6666 1317
rect -12 1263 1489 1315
rect 1541 1263 4573 1315
rect 4625 1263 6666 1315
rect -12 1261 6666 1263
rect 6722 1261 6734 1317
rect -12 1260 6734 1261
rect -12 1229 6594 1230
rect -12 1227 6526 1229
rect -12 1175 2517 1227
rect 2569 1175 3545 1227
rect 3597 1175 6526 1227
rect -12 1173 6526 1175
rect 6582 1173 6594 1229
rect -12 1172 6594 1173
<< via2 >>
rect 6246 3173 6302 3229
rect 6386 2401 6442 2457
rect 6666 2313 6722 2369
rect 6526 2225 6582 2281
rect 6246 2121 6302 2177
rect 6386 1349 6442 1405
rect 6666 1261 6722 1317
rect 6526 1173 6582 1229
<< metal3 >>
rect 6234 3229 6314 3241
rect 6234 3173 6246 3229
rect 6302 3173 6314 3229
rect 6234 2177 6314 3173
rect 6234 2121 6246 2177
rect 6302 2121 6314 2177
rect 6234 2109 6314 2121
rect 6374 2457 6454 2469
rect 6374 2401 6386 2457
rect 6442 2401 6454 2457
rect 6374 1405 6454 2401
rect 6654 2369 6734 2381
rect 6654 2313 6666 2369
rect 6722 2313 6734 2369
rect 6374 1349 6386 1405
rect 6442 1349 6454 1405
rect 6374 1337 6454 1349
rect 6514 2281 6594 2293
rect 6514 2225 6526 2281
rect 6582 2225 6594 2281
rect 6514 1229 6594 2225
rect 6654 1317 6734 2313
rect 6654 1261 6666 1317
rect 6722 1261 6734 1317
rect 6654 1249 6734 1261
rect 6514 1173 6526 1229
rect 6582 1173 6594 1229
rect 6514 1161 6594 1173
<< labels >>
rlabel metal3 6514 1161 6594 2293 0 da
port 1 nsew
rlabel metal3 6654 1249 6734 2381 0 db
port 2 nsew
rlabel metal3 6234 2109 6314 3241 0 g
port 3 nsew
rlabel metal3 6374 1337 6454 2469 0 s
port 4 nsew
rlabel metal1 -178 -58 6912 0 0 vss
port 5 nsew
<< end >>
