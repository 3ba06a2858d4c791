magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect 3880 1435 7374 4581
<< nmos >>
rect 58 3967 458 4567
rect 516 3967 916 4567
rect 1086 3967 1486 4567
rect 1544 3967 1944 4567
rect 2114 3967 2514 4567
rect 2572 3967 2972 4567
rect 3142 3967 3542 4567
rect 3600 3967 4000 4567
rect 4170 3967 4570 4567
rect 4628 3967 5028 4567
rect 5198 3967 5598 4567
rect 5656 3967 6056 4567
rect 58 2721 458 3321
rect 516 2721 916 3321
rect 1086 2721 1486 3321
rect 1544 2721 1944 3321
rect 2114 2712 2514 3330
rect 2572 2712 2972 3330
rect 3142 2712 3542 3330
rect 3600 2712 4000 3330
rect 4170 2721 4570 3321
rect 4628 2721 5028 3321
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
rect 5198 1475 5598 2075
rect 5656 1475 6056 2075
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
rect 0 4555 58 4567
rect 0 3979 12 4555
rect 46 3979 58 4555
rect 0 3967 58 3979
rect 458 4555 516 4567
rect 458 3979 470 4555
rect 504 3979 516 4555
rect 458 3967 516 3979
rect 916 4555 974 4567
rect 916 3979 928 4555
rect 962 3979 974 4555
rect 916 3967 974 3979
rect 1028 4555 1086 4567
rect 1028 3979 1040 4555
rect 1074 3979 1086 4555
rect 1028 3967 1086 3979
rect 1486 4555 1544 4567
rect 1486 3979 1498 4555
rect 1532 3979 1544 4555
rect 1486 3967 1544 3979
rect 1944 4555 2002 4567
rect 1944 3979 1956 4555
rect 1990 3979 2002 4555
rect 1944 3967 2002 3979
rect 2056 4555 2114 4567
rect 2056 3979 2068 4555
rect 2102 3979 2114 4555
rect 2056 3967 2114 3979
rect 2514 4555 2572 4567
rect 2514 3979 2526 4555
rect 2560 3979 2572 4555
rect 2514 3967 2572 3979
rect 2972 4555 3030 4567
rect 2972 3979 2984 4555
rect 3018 3979 3030 4555
rect 2972 3967 3030 3979
rect 3084 4555 3142 4567
rect 3084 3979 3096 4555
rect 3130 3979 3142 4555
rect 3084 3967 3142 3979
rect 3542 4555 3600 4567
rect 3542 3979 3554 4555
rect 3588 3979 3600 4555
rect 3542 3967 3600 3979
rect 4000 4555 4058 4567
rect 4000 3979 4012 4555
rect 4046 3979 4058 4555
rect 4000 3967 4058 3979
rect 4112 4555 4170 4567
rect 4112 3979 4124 4555
rect 4158 3979 4170 4555
rect 4112 3967 4170 3979
rect 4570 4555 4628 4567
rect 4570 3979 4582 4555
rect 4616 3979 4628 4555
rect 4570 3967 4628 3979
rect 5028 4555 5086 4567
rect 5028 3979 5040 4555
rect 5074 3979 5086 4555
rect 5028 3967 5086 3979
rect 5140 4555 5198 4567
rect 5140 3979 5152 4555
rect 5186 3979 5198 4555
rect 5140 3967 5198 3979
rect 5598 4555 5656 4567
rect 5598 3979 5610 4555
rect 5644 3979 5656 4555
rect 5598 3967 5656 3979
rect 6056 4555 6114 4567
rect 6056 3979 6068 4555
rect 6102 3979 6114 4555
rect 6056 3967 6114 3979
rect 0 3309 58 3321
rect 0 2733 12 3309
rect 46 2733 58 3309
rect 0 2721 58 2733
rect 458 3309 516 3321
rect 458 2733 470 3309
rect 504 2733 516 3309
rect 458 2721 516 2733
rect 916 3309 974 3321
rect 916 2733 928 3309
rect 962 2733 974 3309
rect 916 2721 974 2733
rect 1028 3309 1086 3321
rect 1028 2733 1040 3309
rect 1074 2733 1086 3309
rect 1028 2721 1086 2733
rect 1486 3309 1544 3321
rect 1486 2733 1498 3309
rect 1532 2733 1544 3309
rect 1486 2721 1544 2733
rect 1944 3309 2002 3321
rect 1944 2733 1956 3309
rect 1990 2733 2002 3309
rect 1944 2721 2002 2733
rect 2056 3318 2114 3330
rect 2056 2724 2068 3318
rect 2102 2724 2114 3318
rect 2056 2712 2114 2724
rect 2514 3318 2572 3330
rect 2514 2724 2526 3318
rect 2560 2724 2572 3318
rect 2514 2712 2572 2724
rect 2972 3318 3030 3330
rect 2972 2724 2984 3318
rect 3018 2724 3030 3318
rect 2972 2712 3030 2724
rect 3084 3318 3142 3330
rect 3084 2724 3096 3318
rect 3130 2724 3142 3318
rect 3084 2712 3142 2724
rect 3542 3318 3600 3330
rect 3542 2724 3554 3318
rect 3588 2724 3600 3318
rect 3542 2712 3600 2724
rect 4000 3318 4058 3330
rect 4000 2724 4012 3318
rect 4046 2724 4058 3318
rect 4000 2712 4058 2724
rect 4112 3309 4170 3321
rect 4112 2733 4124 3309
rect 4158 2733 4170 3309
rect 4112 2721 4170 2733
rect 4570 3309 4628 3321
rect 4570 2733 4582 3309
rect 4616 2733 4628 3309
rect 4570 2721 4628 2733
rect 5028 3309 5086 3321
rect 5028 2733 5040 3309
rect 5074 2733 5086 3309
rect 5028 2721 5086 2733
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
rect 5140 2063 5198 2075
rect 5140 1487 5152 2063
rect 5186 1487 5198 2063
rect 5140 1475 5198 1487
rect 5598 2063 5656 2075
rect 5598 1487 5610 2063
rect 5644 1487 5656 2063
rect 5598 1475 5656 1487
rect 6056 2063 6114 2075
rect 6056 1487 6068 2063
rect 6102 1487 6114 2063
rect 6056 1475 6114 1487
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
rect 12 3979 46 4555
rect 470 3979 504 4555
rect 928 3979 962 4555
rect 1040 3979 1074 4555
rect 1498 3979 1532 4555
rect 1956 3979 1990 4555
rect 2068 3979 2102 4555
rect 2526 3979 2560 4555
rect 2984 3979 3018 4555
rect 3096 3979 3130 4555
rect 3554 3979 3588 4555
rect 4012 3979 4046 4555
rect 4124 3979 4158 4555
rect 4582 3979 4616 4555
rect 5040 3979 5074 4555
rect 5152 3979 5186 4555
rect 5610 3979 5644 4555
rect 6068 3979 6102 4555
rect 12 2733 46 3309
rect 470 2733 504 3309
rect 928 2733 962 3309
rect 1040 2733 1074 3309
rect 1498 2733 1532 3309
rect 1956 2733 1990 3309
rect 2068 2724 2102 3318
rect 2526 2724 2560 3318
rect 2984 2724 3018 3318
rect 3096 2724 3130 3318
rect 3554 2724 3588 3318
rect 4012 2724 4046 3318
rect 4124 2733 4158 3309
rect 4582 2733 4616 3309
rect 5040 2733 5074 3309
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
rect 5152 1487 5186 2063
rect 5610 1487 5644 2063
rect 6068 1487 6102 2063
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
rect -658 4842 6772 4854
rect -658 4808 -588 4842
rect 6702 4808 6772 4842
rect -658 4796 6772 4808
rect -658 4756 -600 4796
rect -658 40 -646 4756
rect -612 40 -600 4756
rect 6714 4756 6772 4796
rect -658 0 -600 40
rect 6714 40 6726 4756
rect 6760 40 6772 4756
rect 6714 0 6772 40
rect -658 -12 6772 0
rect -658 -46 -588 -12
rect 6702 -46 6772 -12
rect -658 -58 6772 -46
<< psubdiffcont >>
rect -588 4808 6702 4842
rect -646 40 -612 4756
rect 6726 40 6760 4756
rect -588 -46 6702 -12
<< poly >>
rect 0 4658 6114 4676
rect 0 4624 16 4658
rect 6098 4624 6114 4658
rect 0 4606 6114 4624
rect 58 4567 458 4606
rect 516 4567 916 4606
rect 1086 4567 1486 4606
rect 1544 4567 1944 4606
rect 2114 4567 2514 4606
rect 2572 4567 2972 4606
rect 3142 4567 3542 4606
rect 3600 4567 4000 4606
rect 4170 4567 4570 4606
rect 4628 4567 5028 4606
rect 5198 4567 5598 4606
rect 5656 4567 6056 4606
rect 58 3941 458 3967
rect 516 3941 916 3967
rect 1086 3941 1486 3967
rect 1544 3941 1944 3967
rect 2114 3941 2514 3967
rect 2572 3941 2972 3967
rect 3142 3941 3542 3967
rect 3600 3941 4000 3967
rect 4170 3941 4570 3967
rect 4628 3941 5028 3967
rect 5198 3941 5598 3967
rect 5656 3941 6056 3967
rect 0 3412 974 3430
rect 0 3378 16 3412
rect 958 3378 974 3412
rect 0 3360 974 3378
rect 1028 3412 5086 3430
rect 1028 3378 1044 3412
rect 5070 3378 5086 3412
rect 1028 3360 5086 3378
rect 5140 3412 6114 3430
rect 5140 3378 5156 3412
rect 6098 3378 6114 3412
rect 5140 3360 6114 3378
rect 58 3321 458 3360
rect 516 3321 916 3360
rect 1086 3321 1486 3360
rect 1544 3321 1944 3360
rect 2114 3330 2514 3360
rect 2572 3330 2972 3360
rect 3142 3330 3542 3360
rect 3600 3330 4000 3360
rect 58 2695 458 2721
rect 516 2695 916 2721
rect 1086 2695 1486 2721
rect 1544 2695 1944 2721
rect 4170 3321 4570 3360
rect 4628 3321 5028 3360
rect 5198 3321 5598 3360
rect 5656 3321 6056 3360
rect 2114 2686 2514 2712
rect 2572 2686 2972 2712
rect 3142 2686 3542 2712
rect 3600 2686 4000 2712
rect 4170 2695 4570 2721
rect 4628 2695 5028 2721
rect 58 2075 458 2101
rect 516 2075 916 2101
rect 1086 2084 1486 2110
rect 1544 2084 1944 2110
rect 58 1436 458 1475
rect 516 1436 916 1475
rect 2114 2075 2514 2101
rect 2572 2075 2972 2101
rect 3142 2075 3542 2101
rect 3600 2075 4000 2101
rect 4170 2084 4570 2110
rect 4628 2084 5028 2110
rect 1086 1436 1486 1466
rect 1544 1436 1944 1466
rect 2114 1436 2514 1475
rect 2572 1436 2972 1475
rect 3142 1436 3542 1475
rect 3600 1436 4000 1475
rect 5198 2075 5598 2101
rect 5656 2075 6056 2101
rect 4170 1436 4570 1466
rect 4628 1436 5028 1466
rect 5198 1436 5598 1475
rect 5656 1436 6056 1475
rect 0 1418 974 1436
rect 0 1384 16 1418
rect 958 1384 974 1418
rect 0 1366 974 1384
rect 1028 1418 5086 1436
rect 1028 1384 1044 1418
rect 5070 1384 5086 1418
rect 1028 1366 5086 1384
rect 5140 1418 6114 1436
rect 5140 1384 5156 1418
rect 6098 1384 6114 1418
rect 5140 1366 6114 1384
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
rect 16 4624 6098 4658
rect 16 3378 958 3412
rect 1044 3378 5070 3412
rect 5156 3378 6098 3412
rect 16 1384 958 1418
rect 1044 1384 5070 1418
rect 5156 1384 6098 1418
rect 16 138 6098 172
<< locali >>
rect -646 4808 -588 4842
rect 6702 4808 6760 4842
rect -646 4756 -612 4808
rect 6726 4756 6760 4808
rect 0 4624 16 4658
rect 6098 4624 6114 4658
rect 12 4555 46 4571
rect 12 3963 46 3979
rect 470 4555 504 4571
rect 470 3963 504 3979
rect 928 4555 962 4571
rect 928 3963 962 3979
rect 1040 4555 1074 4571
rect 1040 3963 1074 3979
rect 1498 4555 1532 4571
rect 1498 3963 1532 3979
rect 1956 4555 1990 4571
rect 1956 3963 1990 3979
rect 2068 4555 2102 4571
rect 2068 3963 2102 3979
rect 2526 4555 2560 4571
rect 2526 3963 2560 3979
rect 2984 4555 3018 4571
rect 2984 3963 3018 3979
rect 3096 4555 3130 4571
rect 3096 3963 3130 3979
rect 3554 4555 3588 4571
rect 3554 3963 3588 3979
rect 4012 4555 4046 4571
rect 4012 3963 4046 3979
rect 4124 4555 4158 4571
rect 4124 3963 4158 3979
rect 4582 4555 4616 4571
rect 4582 3963 4616 3979
rect 5040 4555 5074 4571
rect 5040 3963 5074 3979
rect 5152 4555 5186 4571
rect 5152 3963 5186 3979
rect 5610 4555 5644 4571
rect 5610 3963 5644 3979
rect 6068 4555 6102 4571
rect 6068 3963 6102 3979
rect 0 3378 16 3412
rect 958 3378 974 3412
rect 1028 3378 1044 3412
rect 5070 3378 5086 3412
rect 5140 3378 5156 3412
rect 6098 3378 6114 3412
rect 12 3309 46 3325
rect 12 2717 46 2733
rect 470 3309 504 3325
rect 470 2717 504 2733
rect 928 3309 962 3325
rect 928 2717 962 2733
rect 1040 3309 1074 3325
rect 1040 2717 1074 2733
rect 1498 3309 1532 3325
rect 1498 2717 1532 2733
rect 1956 3309 1990 3325
rect 1956 2717 1990 2733
rect 2068 3318 2102 3334
rect 2068 2708 2102 2724
rect 2526 3318 2560 3334
rect 2526 2708 2560 2724
rect 2984 3318 3018 3334
rect 2984 2708 3018 2724
rect 3096 3318 3130 3334
rect 3096 2708 3130 2724
rect 3554 3318 3588 3334
rect 3554 2708 3588 2724
rect 4012 3318 4046 3334
rect 4012 2708 4046 2724
rect 4124 3309 4158 3325
rect 4124 2717 4158 2733
rect 4582 3309 4616 3325
rect 4582 2717 4616 2733
rect 5040 3309 5074 3325
rect 5040 2717 5074 2733
rect 5152 3309 5186 3325
rect 5152 2717 5186 2733
rect 5610 3309 5644 3325
rect 5610 2717 5644 2733
rect 6068 3309 6102 3325
rect 6068 2717 6102 2733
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
rect 5152 2063 5186 2079
rect 5152 1471 5186 1487
rect 5610 2063 5644 2079
rect 5610 1471 5644 1487
rect 6068 2063 6102 2079
rect 6068 1471 6102 1487
rect 0 1384 16 1418
rect 958 1384 974 1418
rect 1028 1384 1044 1418
rect 5070 1384 5086 1418
rect 5140 1384 5156 1418
rect 6098 1384 6114 1418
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
rect -588 4808 6702 4842
rect -646 40 -612 4756
rect 16 4624 6098 4658
rect 12 3979 46 4555
rect 470 3979 504 4555
rect 928 3979 962 4555
rect 1040 3979 1074 4555
rect 1498 3979 1532 4555
rect 1956 3979 1990 4555
rect 2068 3979 2102 4555
rect 2526 3979 2560 4555
rect 2984 3979 3018 4555
rect 3096 3979 3130 4555
rect 3554 3979 3588 4555
rect 4012 3979 4046 4555
rect 4124 3979 4158 4555
rect 4582 3979 4616 4555
rect 5040 3979 5074 4555
rect 5152 3979 5186 4555
rect 5610 3979 5644 4555
rect 6068 3979 6102 4555
rect 16 3378 958 3412
rect 1044 3378 5070 3412
rect 5156 3378 6098 3412
rect 12 2733 46 3309
rect 470 2733 504 3309
rect 928 2733 962 3309
rect 1040 2733 1074 3309
rect 1498 2733 1532 3309
rect 1956 2733 1990 3309
rect 2068 2724 2102 3318
rect 2526 2724 2560 3318
rect 2984 2724 3018 3318
rect 3096 2724 3130 3318
rect 3554 2724 3588 3318
rect 4012 2724 4046 3318
rect 4124 2733 4158 3309
rect 4582 2733 4616 3309
rect 5040 2733 5074 3309
rect 5152 2733 5186 3309
rect 5610 2733 5644 3309
rect 6068 2733 6102 3309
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
rect 5152 1487 5186 2063
rect 5610 1487 5644 2063
rect 6068 1487 6102 2063
rect 16 1384 958 1418
rect 1044 1384 5070 1418
rect 5156 1384 6098 1418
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
rect 6726 40 6760 4756
rect -588 -46 6702 -12
<< metal1 >>
rect -658 4842 6772 4854
rect -658 4808 -588 4842
rect 6702 4808 6772 4842
rect -658 4796 6772 4808
rect -658 4756 -600 4796
rect -658 40 -646 4756
rect -612 4670 -600 4756
rect 6714 4756 6772 4796
rect 6714 4670 6726 4756
rect -612 4658 6726 4670
rect -612 4624 16 4658
rect 6098 4624 6726 4658
rect -612 4612 6726 4624
rect -612 3424 -600 4612
rect 0 4555 58 4612
rect 0 3979 12 4555
rect 46 3979 58 4555
rect 0 3967 58 3979
rect 458 4555 516 4612
rect 458 3979 470 4555
rect 504 3979 516 4555
rect 458 3967 516 3979
rect 916 4555 974 4612
rect 916 3979 928 4555
rect 962 3979 974 4555
rect 916 3967 974 3979
rect 1028 4555 1086 4612
rect 1028 3979 1040 4555
rect 1074 3979 1086 4555
rect 1028 3967 1086 3979
rect 1486 4555 1544 4612
rect 1486 3979 1498 4555
rect 1532 3979 1544 4555
rect 1486 3967 1544 3979
rect 1944 4555 2002 4612
rect 1944 3979 1956 4555
rect 1990 3979 2002 4555
rect 1944 3967 2002 3979
rect 2056 4555 2114 4612
rect 2056 3979 2068 4555
rect 2102 3979 2114 4555
rect 2056 3967 2114 3979
rect 2514 4555 2572 4612
rect 2514 3979 2526 4555
rect 2560 3979 2572 4555
rect 2514 3967 2572 3979
rect 2972 4555 3030 4612
rect 2972 3979 2984 4555
rect 3018 3979 3030 4555
rect 2972 3967 3030 3979
rect 3084 4555 3142 4612
rect 3084 3979 3096 4555
rect 3130 3979 3142 4555
rect 3084 3967 3142 3979
rect 3542 4555 3600 4612
rect 3542 3979 3554 4555
rect 3588 3979 3600 4555
rect 3542 3967 3600 3979
rect 4000 4555 4058 4612
rect 4000 3979 4012 4555
rect 4046 3979 4058 4555
rect 4000 3967 4058 3979
rect 4112 4555 4170 4612
rect 4112 3979 4124 4555
rect 4158 3979 4170 4555
rect 4112 3967 4170 3979
rect 4570 4555 4628 4612
rect 4570 3979 4582 4555
rect 4616 3979 4628 4555
rect 4570 3967 4628 3979
rect 5028 4555 5086 4612
rect 5028 3979 5040 4555
rect 5074 3979 5086 4555
rect 5028 3967 5086 3979
rect 5140 4555 5198 4612
rect 5140 3979 5152 4555
rect 5186 3979 5198 4555
rect 5140 3967 5198 3979
rect 5598 4555 5656 4612
rect 5598 3979 5610 4555
rect 5644 3979 5656 4555
rect 5598 3967 5656 3979
rect 6056 4555 6114 4612
rect 6056 3979 6068 4555
rect 6102 3979 6114 4555
rect 6056 3967 6114 3979
rect 6714 3424 6726 4612
rect -612 3412 970 3424
rect -612 3378 16 3412
rect 958 3395 970 3412
rect 1032 3421 5082 3424
rect 958 3378 974 3395
rect -612 3366 974 3378
rect 1032 3369 1038 3421
rect 1090 3412 5024 3421
rect 1090 3369 5024 3378
rect 5076 3369 5082 3421
rect 5144 3412 6726 3424
rect 5144 3395 5156 3412
rect 1032 3366 5082 3369
rect 5140 3378 5156 3395
rect 6098 3378 6726 3412
rect 5140 3366 6726 3378
rect -612 1430 -600 3366
rect 0 3309 58 3366
rect 0 2733 12 3309
rect 46 2733 58 3309
rect 0 2721 58 2733
rect 458 3309 516 3366
rect 458 2733 470 3309
rect 504 2733 516 3309
rect 458 2721 516 2733
rect 916 3309 974 3366
rect 916 2733 928 3309
rect 962 2733 974 3309
rect 916 2721 974 2733
rect 1028 3309 1086 3321
rect 1028 2733 1040 3309
rect 1074 2733 1086 3309
rect 1028 2473 1086 2733
rect 1486 3309 1544 3321
rect 1486 2733 1498 3309
rect 1532 2733 1544 3309
rect 1486 2649 1544 2733
rect 1486 2597 1489 2649
rect 1541 2597 1544 2649
rect 1486 2591 1544 2597
rect 1944 3309 2002 3321
rect 1944 2733 1956 3309
rect 1990 2733 2002 3309
rect 1028 2421 1031 2473
rect 1083 2421 1086 2473
rect 1028 2415 1086 2421
rect 1944 2473 2002 2733
rect 1944 2421 1947 2473
rect 1999 2421 2002 2473
rect 1944 2415 2002 2421
rect 2056 3318 2114 3330
rect 2056 2724 2068 3318
rect 2102 2724 2114 3318
rect 2056 2473 2114 2724
rect 2514 3318 2572 3330
rect 2514 2724 2526 3318
rect 2560 2724 2572 3318
rect 2514 2561 2572 2724
rect 2514 2509 2517 2561
rect 2569 2509 2572 2561
rect 2514 2503 2572 2509
rect 2972 3318 3030 3330
rect 2972 2724 2984 3318
rect 3018 2724 3030 3318
rect 2056 2421 2059 2473
rect 2111 2421 2114 2473
rect 2056 2415 2114 2421
rect 2972 2473 3030 2724
rect 2972 2421 2975 2473
rect 3027 2421 3030 2473
rect 2972 2415 3030 2421
rect 3084 3318 3142 3330
rect 3084 2724 3096 3318
rect 3130 2724 3142 3318
rect 3084 2473 3142 2724
rect 3542 3318 3600 3330
rect 3542 2724 3554 3318
rect 3588 2724 3600 3318
rect 3542 2561 3600 2724
rect 3542 2509 3545 2561
rect 3597 2509 3600 2561
rect 3542 2503 3600 2509
rect 4000 3318 4058 3330
rect 4000 2724 4012 3318
rect 4046 2724 4058 3318
rect 3084 2421 3087 2473
rect 3139 2421 3142 2473
rect 3084 2415 3142 2421
rect 4000 2473 4058 2724
rect 4000 2421 4003 2473
rect 4055 2421 4058 2473
rect 4000 2415 4058 2421
rect 4112 3309 4170 3321
rect 4112 2733 4124 3309
rect 4158 2733 4170 3309
rect 4112 2473 4170 2733
rect 4570 3309 4628 3321
rect 4570 2733 4582 3309
rect 4616 2733 4628 3309
rect 4570 2649 4628 2733
rect 4570 2597 4573 2649
rect 4625 2597 4628 2649
rect 4570 2591 4628 2597
rect 5028 3309 5086 3321
rect 5028 2733 5040 3309
rect 5074 2733 5086 3309
rect 4112 2421 4115 2473
rect 4167 2421 4170 2473
rect 4112 2415 4170 2421
rect 5028 2473 5086 2733
rect 5140 3309 5198 3366
rect 5140 2733 5152 3309
rect 5186 2733 5198 3309
rect 5140 2721 5198 2733
rect 5598 3309 5656 3366
rect 5598 2733 5610 3309
rect 5644 2733 5656 3309
rect 5598 2721 5656 2733
rect 6056 3309 6114 3366
rect 6056 2733 6068 3309
rect 6102 2733 6114 3309
rect 6056 2721 6114 2733
rect 5028 2421 5031 2473
rect 5083 2421 5086 2473
rect 5028 2415 5086 2421
rect 1028 2375 1086 2381
rect 1028 2323 1031 2375
rect 1083 2323 1086 2375
rect 0 2063 58 2075
rect 0 1487 12 2063
rect 46 1487 58 2063
rect 0 1430 58 1487
rect 458 2063 516 2075
rect 458 1487 470 2063
rect 504 1487 516 2063
rect 458 1430 516 1487
rect 916 2063 974 2075
rect 916 1487 928 2063
rect 962 1487 974 2063
rect 916 1430 974 1487
rect 1028 2072 1086 2323
rect 1944 2375 2002 2381
rect 1944 2323 1947 2375
rect 1999 2323 2002 2375
rect 1028 1478 1040 2072
rect 1074 1478 1086 2072
rect 1028 1466 1086 1478
rect 1486 2199 1544 2205
rect 1486 2147 1489 2199
rect 1541 2147 1544 2199
rect 1486 2072 1544 2147
rect 1486 1478 1498 2072
rect 1532 1478 1544 2072
rect 1486 1466 1544 1478
rect 1944 2072 2002 2323
rect 1944 1478 1956 2072
rect 1990 1478 2002 2072
rect 1944 1466 2002 1478
rect 2056 2375 2114 2381
rect 2056 2323 2059 2375
rect 2111 2323 2114 2375
rect 2056 2063 2114 2323
rect 2972 2375 3030 2381
rect 2972 2323 2975 2375
rect 3027 2323 3030 2375
rect 2056 1487 2068 2063
rect 2102 1487 2114 2063
rect 2056 1475 2114 1487
rect 2514 2287 2572 2293
rect 2514 2235 2517 2287
rect 2569 2235 2572 2287
rect 2514 2063 2572 2235
rect 2514 1487 2526 2063
rect 2560 1487 2572 2063
rect 2514 1475 2572 1487
rect 2972 2063 3030 2323
rect 2972 1487 2984 2063
rect 3018 1487 3030 2063
rect 2972 1475 3030 1487
rect 3084 2375 3142 2381
rect 3084 2323 3087 2375
rect 3139 2323 3142 2375
rect 3084 2063 3142 2323
rect 4000 2375 4058 2381
rect 4000 2323 4003 2375
rect 4055 2323 4058 2375
rect 3084 1487 3096 2063
rect 3130 1487 3142 2063
rect 3084 1475 3142 1487
rect 3542 2287 3600 2293
rect 3542 2235 3545 2287
rect 3597 2235 3600 2287
rect 3542 2063 3600 2235
rect 3542 1487 3554 2063
rect 3588 1487 3600 2063
rect 3542 1475 3600 1487
rect 4000 2063 4058 2323
rect 4000 1487 4012 2063
rect 4046 1487 4058 2063
rect 4000 1475 4058 1487
rect 4112 2375 4170 2381
rect 4112 2323 4115 2375
rect 4167 2323 4170 2375
rect 4112 2072 4170 2323
rect 5028 2375 5086 2381
rect 5028 2323 5031 2375
rect 5083 2323 5086 2375
rect 4112 1478 4124 2072
rect 4158 1478 4170 2072
rect 4112 1466 4170 1478
rect 4570 2199 4628 2205
rect 4570 2147 4573 2199
rect 4625 2147 4628 2199
rect 4570 2072 4628 2147
rect 4570 1478 4582 2072
rect 4616 1478 4628 2072
rect 4570 1466 4628 1478
rect 5028 2072 5086 2323
rect 5028 1478 5040 2072
rect 5074 1478 5086 2072
rect 5028 1466 5086 1478
rect 5140 2063 5198 2075
rect 5140 1487 5152 2063
rect 5186 1487 5198 2063
rect 5140 1430 5198 1487
rect 5598 2063 5656 2075
rect 5598 1487 5610 2063
rect 5644 1487 5656 2063
rect 5598 1430 5656 1487
rect 6056 2063 6114 2075
rect 6056 1487 6068 2063
rect 6102 1487 6114 2063
rect 6056 1430 6114 1487
rect 6714 1430 6726 3366
rect -612 1418 974 1430
rect -612 1384 16 1418
rect 958 1401 974 1418
rect 1032 1427 5082 1430
rect 958 1384 970 1401
rect -612 1372 970 1384
rect 1032 1375 1038 1427
rect 1090 1418 5024 1427
rect 1090 1375 5024 1384
rect 5076 1375 5082 1427
rect 5140 1418 6726 1430
rect 5140 1401 5156 1418
rect 1032 1372 5082 1375
rect 5144 1384 5156 1401
rect 6098 1384 6726 1418
rect 5144 1372 6726 1384
rect -612 184 -600 1372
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
rect 6714 184 6726 1372
rect -612 172 6726 184
rect -612 138 16 172
rect 6098 138 6726 172
rect -612 126 6726 138
rect -612 40 -600 126
rect -658 0 -600 40
rect 6714 40 6726 126
rect 6760 40 6772 4756
rect 6714 0 6772 40
rect -658 -12 6772 0
rect -658 -46 -588 -12
rect 6702 -46 6772 -12
rect -658 -58 6772 -46
<< via1 >>
rect 1038 3412 1090 3421
rect 5024 3412 5076 3421
rect 1038 3378 1044 3412
rect 1044 3378 1090 3412
rect 5024 3378 5070 3412
rect 5070 3378 5076 3412
rect 1038 3369 1090 3378
rect 5024 3369 5076 3378
rect 1489 2597 1541 2649
rect 1031 2421 1083 2473
rect 1947 2421 1999 2473
rect 2517 2509 2569 2561
rect 2059 2421 2111 2473
rect 2975 2421 3027 2473
rect 3545 2509 3597 2561
rect 3087 2421 3139 2473
rect 4003 2421 4055 2473
rect 4573 2597 4625 2649
rect 4115 2421 4167 2473
rect 5031 2421 5083 2473
rect 1031 2323 1083 2375
rect 1947 2323 1999 2375
rect 1489 2147 1541 2199
rect 2059 2323 2111 2375
rect 2975 2323 3027 2375
rect 2517 2235 2569 2287
rect 3087 2323 3139 2375
rect 4003 2323 4055 2375
rect 3545 2235 3597 2287
rect 4115 2323 4167 2375
rect 5031 2323 5083 2375
rect 4573 2147 4625 2199
rect 1038 1418 1090 1427
rect 5024 1418 5076 1427
rect 1038 1384 1044 1418
rect 1044 1384 1090 1418
rect 5024 1384 5070 1418
rect 5070 1384 5076 1418
rect 1038 1375 1090 1384
rect 5024 1375 5076 1384
<< metal2 >>
rect -480 3423 1102 3424
rect -480 3367 -468 3423
rect -412 3421 1102 3423
rect -412 3369 1038 3421
rect 1090 3369 1102 3421
rect -412 3367 1102 3369
rect -480 3366 1102 3367
rect 5012 3423 6594 3424
rect 5012 3421 6526 3423
rect 5012 3369 5024 3421
rect 5076 3369 6526 3421
rect 5012 3367 6526 3369
rect 6582 3367 6594 3423
rect 5012 3366 6594 3367
rect -12 2651 6314 2652
rect -12 2649 6246 2651
rect -12 2597 1489 2649
rect 1541 2597 4573 2649
rect 4625 2597 6246 2649
rect -12 2595 6246 2597
rect 6302 2595 6314 2651
rect -12 2594 6314 2595
rect -200 2563 6126 2564
rect -200 2507 -188 2563
rect -132 2561 6126 2563
rect -132 2509 2517 2561
rect 2569 2509 3545 2561
rect 3597 2509 6126 2561
rect -132 2507 6126 2509
rect -200 2506 6126 2507
rect -340 2475 6454 2476
rect -340 2419 -328 2475
rect -272 2473 6386 2475
rect -272 2421 1031 2473
rect 1083 2421 1947 2473
rect 1999 2421 2059 2473
rect 2111 2421 2975 2473
rect 3027 2421 3087 2473
rect 3139 2421 4003 2473
rect 4055 2421 4115 2473
rect 4167 2421 5031 2473
rect 5083 2421 6386 2473
rect -272 2419 6386 2421
rect 6442 2419 6454 2475
rect -340 2418 6454 2419
rect -340 2377 6454 2378
rect -340 2321 -328 2377
rect -272 2375 6386 2377
rect -272 2323 1031 2375
rect 1083 2323 1947 2375
rect 1999 2323 2059 2375
rect 2111 2323 2975 2375
rect 3027 2323 3087 2375
rect 3139 2323 4003 2375
rect 4055 2323 4115 2375
rect 4167 2323 5031 2375
rect 5083 2323 6386 2375
rect -272 2321 6386 2323
rect 6442 2321 6454 2377
rect -340 2320 6454 2321
rect -12 2289 6314 2290
rect -12 2287 6246 2289
rect -12 2235 2517 2287
rect 2569 2235 3545 2287
rect 3597 2235 6246 2287
rect -12 2233 6246 2235
rect 6302 2233 6314 2289
rect -12 2232 6314 2233
rect -200 2201 6126 2202
rect -200 2145 -188 2201
rect -132 2199 6126 2201
rect -132 2147 1489 2199
rect 1541 2147 4573 2199
rect 4625 2147 6126 2199
rect -132 2145 6126 2147
rect -200 2144 6126 2145
rect -480 1429 1102 1430
rect -480 1373 -468 1429
rect -412 1427 1102 1429
rect -412 1375 1038 1427
rect 1090 1375 1102 1427
rect -412 1373 1102 1375
rect -480 1372 1102 1373
rect 5012 1429 6594 1430
rect 5012 1427 6526 1429
rect 5012 1375 5024 1427
rect 5076 1375 6526 1427
rect 5012 1373 6526 1375
rect 6582 1373 6594 1429
rect 5012 1372 6594 1373
<< via2 >>
rect -468 3367 -412 3423
rect 6526 3367 6582 3423
rect 6246 2595 6302 2651
rect -188 2507 -132 2563
rect -328 2419 -272 2475
rect 6386 2419 6442 2475
rect -328 2321 -272 2377
rect 6386 2321 6442 2377
rect 6246 2233 6302 2289
rect -188 2145 -132 2201
rect -468 1373 -412 1429
rect 6526 1373 6582 1429
<< metal3 >>
rect -480 3423 -400 3435
rect -480 3367 -468 3423
rect -412 3367 -400 3423
rect -480 1429 -400 3367
rect 6514 3423 6594 3435
rect 6514 3367 6526 3423
rect 6582 3367 6594 3423
rect -200 2563 -120 2663
rect -200 2507 -188 2563
rect -132 2507 -120 2563
rect -340 2475 -260 2487
rect -340 2419 -328 2475
rect -272 2419 -260 2475
rect -340 2377 -260 2419
rect -340 2321 -328 2377
rect -272 2321 -260 2377
rect -340 2309 -260 2321
rect -200 2201 -120 2507
rect -200 2145 -188 2201
rect -132 2145 -120 2201
rect -200 2133 -120 2145
rect 6234 2651 6314 2663
rect 6234 2595 6246 2651
rect 6302 2595 6314 2651
rect 6234 2289 6314 2595
rect 6374 2475 6454 2487
rect 6374 2419 6386 2475
rect 6442 2419 6454 2475
rect 6374 2377 6454 2419
rect 6374 2321 6386 2377
rect 6442 2321 6454 2377
rect 6374 2309 6454 2321
rect 6234 2233 6246 2289
rect 6302 2233 6314 2289
rect 6234 2133 6314 2233
rect -480 1373 -468 1429
rect -412 1373 -400 1429
rect -480 1361 -400 1373
rect 6514 1429 6594 3367
rect 6514 1373 6526 1429
rect 6582 1373 6594 1429
rect 6514 1361 6594 1373
<< labels >>
rlabel metal3 6234 2133 6314 2663 0 da
port 1 nsew
rlabel metal3 -200 2133 -120 2663 0 db
port 2 nsew
rlabel metal3 6514 1361 6594 3435 0 g
port 3 nsew
rlabel metal3 6374 2309 6454 2487 0 s
port 4 nsew
rlabel metal1 -658 -58 6772 0 0 vss
port 5 nsew
<< end >>
