magic
tech sky130A
magscale 1 2
timestamp 0
<< nmos >>
rect 58 326 458 926
rect 516 326 916 926
rect 974 326 1374 926
rect 1432 326 1832 926
rect 1890 326 2290 926
rect 2348 326 2748 926
rect 2806 326 3206 926
rect 3264 326 3664 926
rect 3722 326 4122 926
rect 4180 326 4580 926
rect 4638 326 5038 926
rect 5096 326 5496 926
rect 5554 326 5954 926
rect 6012 326 6412 926
rect 6470 326 6870 926
rect 6928 326 7328 926
rect 7386 326 7786 926
rect 7844 326 8244 926
rect 8302 326 8702 926
rect 8760 326 9160 926
rect 9218 326 9618 926
rect 9676 326 10076 926
rect 10134 326 10534 926
rect 10592 326 10992 926
rect 11050 326 11450 926
rect 11508 326 11908 926
rect 11966 326 12366 926
rect 12424 326 12824 926
rect 12882 326 13282 926
rect 13340 326 13740 926
rect 13798 326 14198 926
rect 14256 326 14656 926
rect 14714 326 15114 926
rect 15172 326 15572 926
rect 15630 326 16030 926
rect 16088 326 16488 926
rect 16546 326 16946 926
rect 17004 326 17404 926
rect 17462 326 17862 926
rect 17920 326 18320 926
rect 18378 326 18778 926
rect 18836 326 19236 926
rect 19294 326 19694 926
rect 19752 326 20152 926
rect 20210 326 20610 926
rect 20668 326 21068 926
rect 21126 326 21526 926
rect 21584 326 21984 926
<< ndiff >>
rect 0 914 58 926
rect 0 338 12 914
rect 46 338 58 914
rect 0 326 58 338
rect 458 914 516 926
rect 458 338 470 914
rect 504 338 516 914
rect 458 326 516 338
rect 916 914 974 926
rect 916 338 928 914
rect 962 338 974 914
rect 916 326 974 338
rect 1374 914 1432 926
rect 1374 338 1386 914
rect 1420 338 1432 914
rect 1374 326 1432 338
rect 1832 914 1890 926
rect 1832 338 1844 914
rect 1878 338 1890 914
rect 1832 326 1890 338
rect 2290 914 2348 926
rect 2290 338 2302 914
rect 2336 338 2348 914
rect 2290 326 2348 338
rect 2748 914 2806 926
rect 2748 338 2760 914
rect 2794 338 2806 914
rect 2748 326 2806 338
rect 3206 914 3264 926
rect 3206 338 3218 914
rect 3252 338 3264 914
rect 3206 326 3264 338
rect 3664 914 3722 926
rect 3664 338 3676 914
rect 3710 338 3722 914
rect 3664 326 3722 338
rect 4122 914 4180 926
rect 4122 338 4134 914
rect 4168 338 4180 914
rect 4122 326 4180 338
rect 4580 914 4638 926
rect 4580 338 4592 914
rect 4626 338 4638 914
rect 4580 326 4638 338
rect 5038 914 5096 926
rect 5038 338 5050 914
rect 5084 338 5096 914
rect 5038 326 5096 338
rect 5496 914 5554 926
rect 5496 338 5508 914
rect 5542 338 5554 914
rect 5496 326 5554 338
rect 5954 914 6012 926
rect 5954 338 5966 914
rect 6000 338 6012 914
rect 5954 326 6012 338
rect 6412 914 6470 926
rect 6412 338 6424 914
rect 6458 338 6470 914
rect 6412 326 6470 338
rect 6870 914 6928 926
rect 6870 338 6882 914
rect 6916 338 6928 914
rect 6870 326 6928 338
rect 7328 914 7386 926
rect 7328 338 7340 914
rect 7374 338 7386 914
rect 7328 326 7386 338
rect 7786 914 7844 926
rect 7786 338 7798 914
rect 7832 338 7844 914
rect 7786 326 7844 338
rect 8244 914 8302 926
rect 8244 338 8256 914
rect 8290 338 8302 914
rect 8244 326 8302 338
rect 8702 914 8760 926
rect 8702 338 8714 914
rect 8748 338 8760 914
rect 8702 326 8760 338
rect 9160 914 9218 926
rect 9160 338 9172 914
rect 9206 338 9218 914
rect 9160 326 9218 338
rect 9618 914 9676 926
rect 9618 338 9630 914
rect 9664 338 9676 914
rect 9618 326 9676 338
rect 10076 914 10134 926
rect 10076 338 10088 914
rect 10122 338 10134 914
rect 10076 326 10134 338
rect 10534 914 10592 926
rect 10534 338 10546 914
rect 10580 338 10592 914
rect 10534 326 10592 338
rect 10992 914 11050 926
rect 10992 338 11004 914
rect 11038 338 11050 914
rect 10992 326 11050 338
rect 11450 914 11508 926
rect 11450 338 11462 914
rect 11496 338 11508 914
rect 11450 326 11508 338
rect 11908 914 11966 926
rect 11908 338 11920 914
rect 11954 338 11966 914
rect 11908 326 11966 338
rect 12366 914 12424 926
rect 12366 338 12378 914
rect 12412 338 12424 914
rect 12366 326 12424 338
rect 12824 914 12882 926
rect 12824 338 12836 914
rect 12870 338 12882 914
rect 12824 326 12882 338
rect 13282 914 13340 926
rect 13282 338 13294 914
rect 13328 338 13340 914
rect 13282 326 13340 338
rect 13740 914 13798 926
rect 13740 338 13752 914
rect 13786 338 13798 914
rect 13740 326 13798 338
rect 14198 914 14256 926
rect 14198 338 14210 914
rect 14244 338 14256 914
rect 14198 326 14256 338
rect 14656 914 14714 926
rect 14656 338 14668 914
rect 14702 338 14714 914
rect 14656 326 14714 338
rect 15114 914 15172 926
rect 15114 338 15126 914
rect 15160 338 15172 914
rect 15114 326 15172 338
rect 15572 914 15630 926
rect 15572 338 15584 914
rect 15618 338 15630 914
rect 15572 326 15630 338
rect 16030 914 16088 926
rect 16030 338 16042 914
rect 16076 338 16088 914
rect 16030 326 16088 338
rect 16488 914 16546 926
rect 16488 338 16500 914
rect 16534 338 16546 914
rect 16488 326 16546 338
rect 16946 914 17004 926
rect 16946 338 16958 914
rect 16992 338 17004 914
rect 16946 326 17004 338
rect 17404 914 17462 926
rect 17404 338 17416 914
rect 17450 338 17462 914
rect 17404 326 17462 338
rect 17862 914 17920 926
rect 17862 338 17874 914
rect 17908 338 17920 914
rect 17862 326 17920 338
rect 18320 914 18378 926
rect 18320 338 18332 914
rect 18366 338 18378 914
rect 18320 326 18378 338
rect 18778 914 18836 926
rect 18778 338 18790 914
rect 18824 338 18836 914
rect 18778 326 18836 338
rect 19236 914 19294 926
rect 19236 338 19248 914
rect 19282 338 19294 914
rect 19236 326 19294 338
rect 19694 914 19752 926
rect 19694 338 19706 914
rect 19740 338 19752 914
rect 19694 326 19752 338
rect 20152 914 20210 926
rect 20152 338 20164 914
rect 20198 338 20210 914
rect 20152 326 20210 338
rect 20610 914 20668 926
rect 20610 338 20622 914
rect 20656 338 20668 914
rect 20610 326 20668 338
rect 21068 914 21126 926
rect 21068 338 21080 914
rect 21114 338 21126 914
rect 21068 326 21126 338
rect 21526 914 21584 926
rect 21526 338 21538 914
rect 21572 338 21584 914
rect 21526 326 21584 338
rect 21984 914 22042 926
rect 21984 338 21996 914
rect 22030 338 22042 914
rect 21984 326 22042 338
<< ndiffc >>
rect 12 338 46 914
rect 470 338 504 914
rect 928 338 962 914
rect 1386 338 1420 914
rect 1844 338 1878 914
rect 2302 338 2336 914
rect 2760 338 2794 914
rect 3218 338 3252 914
rect 3676 338 3710 914
rect 4134 338 4168 914
rect 4592 338 4626 914
rect 5050 338 5084 914
rect 5508 338 5542 914
rect 5966 338 6000 914
rect 6424 338 6458 914
rect 6882 338 6916 914
rect 7340 338 7374 914
rect 7798 338 7832 914
rect 8256 338 8290 914
rect 8714 338 8748 914
rect 9172 338 9206 914
rect 9630 338 9664 914
rect 10088 338 10122 914
rect 10546 338 10580 914
rect 11004 338 11038 914
rect 11462 338 11496 914
rect 11920 338 11954 914
rect 12378 338 12412 914
rect 12836 338 12870 914
rect 13294 338 13328 914
rect 13752 338 13786 914
rect 14210 338 14244 914
rect 14668 338 14702 914
rect 15126 338 15160 914
rect 15584 338 15618 914
rect 16042 338 16076 914
rect 16500 338 16534 914
rect 16958 338 16992 914
rect 17416 338 17450 914
rect 17874 338 17908 914
rect 18332 338 18366 914
rect 18790 338 18824 914
rect 19248 338 19282 914
rect 19706 338 19740 914
rect 20164 338 20198 914
rect 20622 338 20656 914
rect 21080 338 21114 914
rect 21538 338 21572 914
rect 21996 338 22030 914
<< psubdiff >>
rect -178 1192 22700 1204
rect -178 1158 -108 1192
rect 22630 1158 22700 1192
rect -178 1146 22700 1158
rect -178 1106 -120 1146
rect -178 40 -166 1106
rect -132 40 -120 1106
rect 22642 1106 22700 1146
rect -178 0 -120 40
rect 22642 40 22654 1106
rect 22688 40 22700 1106
rect 22642 0 22700 40
rect -178 -12 22700 0
rect -178 -46 -108 -12
rect 22630 -46 22700 -12
rect -178 -58 22700 -46
<< psubdiffcont >>
rect -108 1158 22630 1192
rect -166 40 -132 1106
rect 22654 40 22688 1106
rect -108 -46 22630 -12
<< poly >>
rect 0 1008 22042 1026
rect 0 974 16 1008
rect 22026 974 22042 1008
rect 0 956 22042 974
rect 58 926 458 956
rect 516 926 916 956
rect 974 926 1374 956
rect 1432 926 1832 956
rect 1890 926 2290 956
rect 2348 926 2748 956
rect 2806 926 3206 956
rect 3264 926 3664 956
rect 3722 926 4122 956
rect 4180 926 4580 956
rect 4638 926 5038 956
rect 5096 926 5496 956
rect 5554 926 5954 956
rect 6012 926 6412 956
rect 6470 926 6870 956
rect 6928 926 7328 956
rect 7386 926 7786 956
rect 7844 926 8244 956
rect 8302 926 8702 956
rect 8760 926 9160 956
rect 9218 926 9618 956
rect 9676 926 10076 956
rect 10134 926 10534 956
rect 10592 926 10992 956
rect 11050 926 11450 956
rect 11508 926 11908 956
rect 11966 926 12366 956
rect 12424 926 12824 956
rect 12882 926 13282 956
rect 13340 926 13740 956
rect 13798 926 14198 956
rect 14256 926 14656 956
rect 14714 926 15114 956
rect 15172 926 15572 956
rect 15630 926 16030 956
rect 16088 926 16488 956
rect 16546 926 16946 956
rect 17004 926 17404 956
rect 17462 926 17862 956
rect 17920 926 18320 956
rect 18378 926 18778 956
rect 18836 926 19236 956
rect 19294 926 19694 956
rect 19752 926 20152 956
rect 20210 926 20610 956
rect 20668 926 21068 956
rect 21126 926 21526 956
rect 21584 926 21984 956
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
rect 13798 300 14198 326
rect 14256 300 14656 326
rect 14714 300 15114 326
rect 15172 300 15572 326
rect 15630 300 16030 326
rect 16088 300 16488 326
rect 16546 300 16946 326
rect 17004 300 17404 326
rect 17462 300 17862 326
rect 17920 300 18320 326
rect 18378 300 18778 326
rect 18836 300 19236 326
rect 19294 300 19694 326
rect 19752 300 20152 326
rect 20210 300 20610 326
rect 20668 300 21068 326
rect 21126 300 21526 326
rect 21584 300 21984 326
<< polycont >>
rect 16 974 22026 1008
<< locali >>
rect -166 1158 -108 1192
rect 22630 1158 22688 1192
rect -166 1106 -132 1158
rect 22654 1106 22688 1158
rect 0 974 16 1008
rect 22026 974 22042 1008
rect 12 914 46 930
rect 12 322 46 338
rect 470 914 504 930
rect 470 322 504 338
rect 928 914 962 930
rect 928 322 962 338
rect 1386 914 1420 930
rect 1386 322 1420 338
rect 1844 914 1878 930
rect 1844 322 1878 338
rect 2302 914 2336 930
rect 2302 322 2336 338
rect 2760 914 2794 930
rect 2760 322 2794 338
rect 3218 914 3252 930
rect 3218 322 3252 338
rect 3676 914 3710 930
rect 3676 322 3710 338
rect 4134 914 4168 930
rect 4134 322 4168 338
rect 4592 914 4626 930
rect 4592 322 4626 338
rect 5050 914 5084 930
rect 5050 322 5084 338
rect 5508 914 5542 930
rect 5508 322 5542 338
rect 5966 914 6000 930
rect 5966 322 6000 338
rect 6424 914 6458 930
rect 6424 322 6458 338
rect 6882 914 6916 930
rect 6882 322 6916 338
rect 7340 914 7374 930
rect 7340 322 7374 338
rect 7798 914 7832 930
rect 7798 322 7832 338
rect 8256 914 8290 930
rect 8256 322 8290 338
rect 8714 914 8748 930
rect 8714 322 8748 338
rect 9172 914 9206 930
rect 9172 322 9206 338
rect 9630 914 9664 930
rect 9630 322 9664 338
rect 10088 914 10122 930
rect 10088 322 10122 338
rect 10546 914 10580 930
rect 10546 322 10580 338
rect 11004 914 11038 930
rect 11004 322 11038 338
rect 11462 914 11496 930
rect 11462 322 11496 338
rect 11920 914 11954 930
rect 11920 322 11954 338
rect 12378 914 12412 930
rect 12378 322 12412 338
rect 12836 914 12870 930
rect 12836 322 12870 338
rect 13294 914 13328 930
rect 13294 322 13328 338
rect 13752 914 13786 930
rect 13752 322 13786 338
rect 14210 914 14244 930
rect 14210 322 14244 338
rect 14668 914 14702 930
rect 14668 322 14702 338
rect 15126 914 15160 930
rect 15126 322 15160 338
rect 15584 914 15618 930
rect 15584 322 15618 338
rect 16042 914 16076 930
rect 16042 322 16076 338
rect 16500 914 16534 930
rect 16500 322 16534 338
rect 16958 914 16992 930
rect 16958 322 16992 338
rect 17416 914 17450 930
rect 17416 322 17450 338
rect 17874 914 17908 930
rect 17874 322 17908 338
rect 18332 914 18366 930
rect 18332 322 18366 338
rect 18790 914 18824 930
rect 18790 322 18824 338
rect 19248 914 19282 930
rect 19248 322 19282 338
rect 19706 914 19740 930
rect 19706 322 19740 338
rect 20164 914 20198 930
rect 20164 322 20198 338
rect 20622 914 20656 930
rect 20622 322 20656 338
rect 21080 914 21114 930
rect 21080 322 21114 338
rect 21538 914 21572 930
rect 21538 322 21572 338
rect 21996 914 22030 930
rect 21996 322 22030 338
rect -166 -12 -132 40
rect 22654 -12 22688 40
rect -166 -46 -108 -12
rect 22630 -46 22688 -12
<< viali >>
rect -108 1158 22630 1192
rect -166 40 -132 1106
rect 16 974 22026 1008
rect 12 338 46 914
rect 470 338 504 914
rect 928 338 962 914
rect 1386 338 1420 914
rect 1844 338 1878 914
rect 2302 338 2336 914
rect 2760 338 2794 914
rect 3218 338 3252 914
rect 3676 338 3710 914
rect 4134 338 4168 914
rect 4592 338 4626 914
rect 5050 338 5084 914
rect 5508 338 5542 914
rect 5966 338 6000 914
rect 6424 338 6458 914
rect 6882 338 6916 914
rect 7340 338 7374 914
rect 7798 338 7832 914
rect 8256 338 8290 914
rect 8714 338 8748 914
rect 9172 338 9206 914
rect 9630 338 9664 914
rect 10088 338 10122 914
rect 10546 338 10580 914
rect 11004 338 11038 914
rect 11462 338 11496 914
rect 11920 338 11954 914
rect 12378 338 12412 914
rect 12836 338 12870 914
rect 13294 338 13328 914
rect 13752 338 13786 914
rect 14210 338 14244 914
rect 14668 338 14702 914
rect 15126 338 15160 914
rect 15584 338 15618 914
rect 16042 338 16076 914
rect 16500 338 16534 914
rect 16958 338 16992 914
rect 17416 338 17450 914
rect 17874 338 17908 914
rect 18332 338 18366 914
rect 18790 338 18824 914
rect 19248 338 19282 914
rect 19706 338 19740 914
rect 20164 338 20198 914
rect 20622 338 20656 914
rect 21080 338 21114 914
rect 21538 338 21572 914
rect 21996 338 22030 914
rect 22654 40 22688 1106
rect -108 -46 22630 -12
<< metal1 >>
rect -178 1192 22700 1204
rect -178 1158 -108 1192
rect 22630 1158 22700 1192
rect -178 1146 22700 1158
rect -178 1106 -120 1146
rect -178 40 -166 1106
rect -132 40 -120 1106
rect 22642 1106 22700 1146
rect 4 1017 22038 1020
rect 4 1008 21980 1017
rect 4 974 16 1008
rect 4 965 21980 974
rect 22032 965 22038 1017
rect 4 962 22038 965
rect 0 914 58 926
rect 0 338 12 914
rect 46 338 58 914
rect 0 175 58 338
rect 458 914 516 926
rect 458 338 470 914
rect 504 338 516 914
rect 458 263 516 338
rect 458 211 461 263
rect 513 211 516 263
rect 458 205 516 211
rect 916 914 974 926
rect 916 338 928 914
rect 962 338 974 914
rect 0 123 3 175
rect 55 123 58 175
rect 0 117 58 123
rect 916 175 974 338
rect 1374 914 1432 926
rect 1374 338 1386 914
rect 1420 338 1432 914
rect 1374 263 1432 338
rect 1374 211 1377 263
rect 1429 211 1432 263
rect 1374 205 1432 211
rect 1832 914 1890 926
rect 1832 338 1844 914
rect 1878 338 1890 914
rect 916 123 919 175
rect 971 123 974 175
rect 916 117 974 123
rect 1832 175 1890 338
rect 2290 914 2348 926
rect 2290 338 2302 914
rect 2336 338 2348 914
rect 2290 263 2348 338
rect 2290 211 2293 263
rect 2345 211 2348 263
rect 2290 205 2348 211
rect 2748 914 2806 926
rect 2748 338 2760 914
rect 2794 338 2806 914
rect 1832 123 1835 175
rect 1887 123 1890 175
rect 1832 117 1890 123
rect 2748 175 2806 338
rect 3206 914 3264 926
rect 3206 338 3218 914
rect 3252 338 3264 914
rect 3206 263 3264 338
rect 3206 211 3209 263
rect 3261 211 3264 263
rect 3206 205 3264 211
rect 3664 914 3722 926
rect 3664 338 3676 914
rect 3710 338 3722 914
rect 2748 123 2751 175
rect 2803 123 2806 175
rect 2748 117 2806 123
rect 3664 175 3722 338
rect 4122 914 4180 926
rect 4122 338 4134 914
rect 4168 338 4180 914
rect 4122 263 4180 338
rect 4122 211 4125 263
rect 4177 211 4180 263
rect 4122 205 4180 211
rect 4580 914 4638 926
rect 4580 338 4592 914
rect 4626 338 4638 914
rect 3664 123 3667 175
rect 3719 123 3722 175
rect 3664 117 3722 123
rect 4580 175 4638 338
rect 5038 914 5096 926
rect 5038 338 5050 914
rect 5084 338 5096 914
rect 5038 263 5096 338
rect 5038 211 5041 263
rect 5093 211 5096 263
rect 5038 205 5096 211
rect 5496 914 5554 926
rect 5496 338 5508 914
rect 5542 338 5554 914
rect 4580 123 4583 175
rect 4635 123 4638 175
rect 4580 117 4638 123
rect 5496 175 5554 338
rect 5954 914 6012 926
rect 5954 338 5966 914
rect 6000 338 6012 914
rect 5954 263 6012 338
rect 5954 211 5957 263
rect 6009 211 6012 263
rect 5954 205 6012 211
rect 6412 914 6470 926
rect 6412 338 6424 914
rect 6458 338 6470 914
rect 5496 123 5499 175
rect 5551 123 5554 175
rect 5496 117 5554 123
rect 6412 175 6470 338
rect 6870 914 6928 926
rect 6870 338 6882 914
rect 6916 338 6928 914
rect 6870 263 6928 338
rect 6870 211 6873 263
rect 6925 211 6928 263
rect 6870 205 6928 211
rect 7328 914 7386 926
rect 7328 338 7340 914
rect 7374 338 7386 914
rect 6412 123 6415 175
rect 6467 123 6470 175
rect 6412 117 6470 123
rect 7328 175 7386 338
rect 7786 914 7844 926
rect 7786 338 7798 914
rect 7832 338 7844 914
rect 7786 263 7844 338
rect 7786 211 7789 263
rect 7841 211 7844 263
rect 7786 205 7844 211
rect 8244 914 8302 926
rect 8244 338 8256 914
rect 8290 338 8302 914
rect 7328 123 7331 175
rect 7383 123 7386 175
rect 7328 117 7386 123
rect 8244 175 8302 338
rect 8702 914 8760 926
rect 8702 338 8714 914
rect 8748 338 8760 914
rect 8702 263 8760 338
rect 8702 211 8705 263
rect 8757 211 8760 263
rect 8702 205 8760 211
rect 9160 914 9218 926
rect 9160 338 9172 914
rect 9206 338 9218 914
rect 8244 123 8247 175
rect 8299 123 8302 175
rect 8244 117 8302 123
rect 9160 175 9218 338
rect 9618 914 9676 926
rect 9618 338 9630 914
rect 9664 338 9676 914
rect 9618 263 9676 338
rect 9618 211 9621 263
rect 9673 211 9676 263
rect 9618 205 9676 211
rect 10076 914 10134 926
rect 10076 338 10088 914
rect 10122 338 10134 914
rect 9160 123 9163 175
rect 9215 123 9218 175
rect 9160 117 9218 123
rect 10076 175 10134 338
rect 10534 914 10592 926
rect 10534 338 10546 914
rect 10580 338 10592 914
rect 10534 263 10592 338
rect 10534 211 10537 263
rect 10589 211 10592 263
rect 10534 205 10592 211
rect 10992 914 11050 926
rect 10992 338 11004 914
rect 11038 338 11050 914
rect 10076 123 10079 175
rect 10131 123 10134 175
rect 10076 117 10134 123
rect 10992 175 11050 338
rect 11450 914 11508 926
rect 11450 338 11462 914
rect 11496 338 11508 914
rect 11450 263 11508 338
rect 11450 211 11453 263
rect 11505 211 11508 263
rect 11450 205 11508 211
rect 11908 914 11966 926
rect 11908 338 11920 914
rect 11954 338 11966 914
rect 10992 123 10995 175
rect 11047 123 11050 175
rect 10992 117 11050 123
rect 11908 175 11966 338
rect 12366 914 12424 926
rect 12366 338 12378 914
rect 12412 338 12424 914
rect 12366 263 12424 338
rect 12366 211 12369 263
rect 12421 211 12424 263
rect 12366 205 12424 211
rect 12824 914 12882 926
rect 12824 338 12836 914
rect 12870 338 12882 914
rect 11908 123 11911 175
rect 11963 123 11966 175
rect 11908 117 11966 123
rect 12824 175 12882 338
rect 13282 914 13340 926
rect 13282 338 13294 914
rect 13328 338 13340 914
rect 13282 263 13340 338
rect 13282 211 13285 263
rect 13337 211 13340 263
rect 13282 205 13340 211
rect 13740 914 13798 926
rect 13740 338 13752 914
rect 13786 338 13798 914
rect 12824 123 12827 175
rect 12879 123 12882 175
rect 12824 117 12882 123
rect 13740 175 13798 338
rect 14198 914 14256 926
rect 14198 338 14210 914
rect 14244 338 14256 914
rect 14198 263 14256 338
rect 14198 211 14201 263
rect 14253 211 14256 263
rect 14198 205 14256 211
rect 14656 914 14714 926
rect 14656 338 14668 914
rect 14702 338 14714 914
rect 13740 123 13743 175
rect 13795 123 13798 175
rect 13740 117 13798 123
rect 14656 175 14714 338
rect 15114 914 15172 926
rect 15114 338 15126 914
rect 15160 338 15172 914
rect 15114 263 15172 338
rect 15114 211 15117 263
rect 15169 211 15172 263
rect 15114 205 15172 211
rect 15572 914 15630 926
rect 15572 338 15584 914
rect 15618 338 15630 914
rect 14656 123 14659 175
rect 14711 123 14714 175
rect 14656 117 14714 123
rect 15572 175 15630 338
rect 16030 914 16088 926
rect 16030 338 16042 914
rect 16076 338 16088 914
rect 16030 263 16088 338
rect 16030 211 16033 263
rect 16085 211 16088 263
rect 16030 205 16088 211
rect 16488 914 16546 926
rect 16488 338 16500 914
rect 16534 338 16546 914
rect 15572 123 15575 175
rect 15627 123 15630 175
rect 15572 117 15630 123
rect 16488 175 16546 338
rect 16946 914 17004 926
rect 16946 338 16958 914
rect 16992 338 17004 914
rect 16946 263 17004 338
rect 16946 211 16949 263
rect 17001 211 17004 263
rect 16946 205 17004 211
rect 17404 914 17462 926
rect 17404 338 17416 914
rect 17450 338 17462 914
rect 16488 123 16491 175
rect 16543 123 16546 175
rect 16488 117 16546 123
rect 17404 175 17462 338
rect 17862 914 17920 926
rect 17862 338 17874 914
rect 17908 338 17920 914
rect 17862 263 17920 338
rect 17862 211 17865 263
rect 17917 211 17920 263
rect 17862 205 17920 211
rect 18320 914 18378 926
rect 18320 338 18332 914
rect 18366 338 18378 914
rect 17404 123 17407 175
rect 17459 123 17462 175
rect 17404 117 17462 123
rect 18320 175 18378 338
rect 18778 914 18836 926
rect 18778 338 18790 914
rect 18824 338 18836 914
rect 18778 263 18836 338
rect 18778 211 18781 263
rect 18833 211 18836 263
rect 18778 205 18836 211
rect 19236 914 19294 926
rect 19236 338 19248 914
rect 19282 338 19294 914
rect 18320 123 18323 175
rect 18375 123 18378 175
rect 18320 117 18378 123
rect 19236 175 19294 338
rect 19694 914 19752 926
rect 19694 338 19706 914
rect 19740 338 19752 914
rect 19694 263 19752 338
rect 19694 211 19697 263
rect 19749 211 19752 263
rect 19694 205 19752 211
rect 20152 914 20210 926
rect 20152 338 20164 914
rect 20198 338 20210 914
rect 19236 123 19239 175
rect 19291 123 19294 175
rect 19236 117 19294 123
rect 20152 175 20210 338
rect 20610 914 20668 926
rect 20610 338 20622 914
rect 20656 338 20668 914
rect 20610 263 20668 338
rect 20610 211 20613 263
rect 20665 211 20668 263
rect 20610 205 20668 211
rect 21068 914 21126 926
rect 21068 338 21080 914
rect 21114 338 21126 914
rect 20152 123 20155 175
rect 20207 123 20210 175
rect 20152 117 20210 123
rect 21068 175 21126 338
rect 21526 914 21584 926
rect 21526 338 21538 914
rect 21572 338 21584 914
rect 21526 263 21584 338
rect 21526 211 21529 263
rect 21581 211 21584 263
rect 21526 205 21584 211
rect 21984 914 22042 926
rect 21984 338 21996 914
rect 22030 338 22042 914
rect 21068 123 21071 175
rect 21123 123 21126 175
rect 21068 117 21126 123
rect 21984 175 22042 338
rect 21984 123 21987 175
rect 22039 123 22042 175
rect 21984 117 22042 123
rect -178 0 -120 40
rect 22642 40 22654 1106
rect 22688 40 22700 1106
rect 22642 0 22700 40
rect -178 -12 22700 0
rect -178 -46 -108 -12
rect 22630 -46 22700 -12
rect -178 -58 22700 -46
<< via1 >>
rect 21980 1008 22032 1017
rect 21980 974 22026 1008
rect 22026 974 22032 1008
rect 21980 965 22032 974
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
rect 14201 211 14253 263
rect 13743 123 13795 175
rect 15117 211 15169 263
rect 14659 123 14711 175
rect 16033 211 16085 263
rect 15575 123 15627 175
rect 16949 211 17001 263
rect 16491 123 16543 175
rect 17865 211 17917 263
rect 17407 123 17459 175
rect 18781 211 18833 263
rect 18323 123 18375 175
rect 19697 211 19749 263
rect 19239 123 19291 175
rect 20613 211 20665 263
rect 20155 123 20207 175
rect 21529 211 21581 263
rect 21071 123 21123 175
rect 21987 123 22039 175
<< metal2 >>
rect 21968 1019 22522 1020
rect 21968 1017 22454 1019
rect 21968 965 21980 1017
rect 22032 965 22454 1017
rect 21968 963 22454 965
rect 22510 963 22522 1019
rect 21968 962 22522 963
rect -12 265 22242 266
rect -12 263 22174 265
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
rect 13337 211 14201 263
rect 14253 211 15117 263
rect 15169 211 16033 263
rect 16085 211 16949 263
rect 17001 211 17865 263
rect 17917 211 18781 263
rect 18833 211 19697 263
rect 19749 211 20613 263
rect 20665 211 21529 263
rect 21581 211 22174 263
rect -12 209 22174 211
rect 22230 209 22242 265
rect -12 208 22242 209
rect -12 177 22382 178
rect -12 175 22314 177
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
rect 13795 123 14659 175
rect 14711 123 15575 175
rect 15627 123 16491 175
rect 16543 123 17407 175
rect 17459 123 18323 175
rect 18375 123 19239 175
rect 19291 123 20155 175
rect 20207 123 21071 175
rect 21123 123 21987 175
rect 22039 123 22314 175
rect -12 121 22314 123
rect 22370 121 22382 177
rect -12 120 22382 121
<< via2 >>
rect 22454 963 22510 1019
rect 22174 209 22230 265
rect 22314 121 22370 177
<< metal3 >>
rect 22442 1019 22522 1052
rect 22442 963 22454 1019
rect 22510 963 22522 1019
rect 22442 930 22522 963
rect 22162 265 22242 298
rect 22162 209 22174 265
rect 22230 209 22242 265
rect 22162 176 22242 209
rect 22302 177 22382 210
rect 22302 121 22314 177
rect 22370 121 22382 177
rect 22302 88 22382 121
<< labels >>
rlabel metal3 22162 176 22242 298 0 d
port 1 nsew
rlabel metal3 22442 930 22522 1052 0 g
port 2 nsew
rlabel metal3 22302 88 22382 210 0 s
port 3 nsew
rlabel metal1 -178 -58 22700 0 0 vss
port 4 nsew
<< end >>
