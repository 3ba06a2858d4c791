magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -214 -94 4880 1240
<< pmoslvt >>
rect 58 326 258 926
rect 316 326 516 926
rect 574 326 774 926
rect 832 326 1032 926
rect 1090 326 1290 926
rect 1348 326 1548 926
rect 1606 326 1806 926
rect 1864 326 2064 926
rect 2122 326 2322 926
rect 2380 326 2580 926
rect 2638 326 2838 926
rect 2896 326 3096 926
rect 3154 326 3354 926
rect 3412 326 3612 926
rect 3670 326 3870 926
rect 3928 326 4128 926
<< pdiff >>
rect 0 914 58 926
rect 0 338 12 914
rect 46 338 58 914
rect 0 326 58 338
rect 258 914 316 926
rect 258 338 270 914
rect 304 338 316 914
rect 258 326 316 338
rect 516 914 574 926
rect 516 338 528 914
rect 562 338 574 914
rect 516 326 574 338
rect 774 914 832 926
rect 774 338 786 914
rect 820 338 832 914
rect 774 326 832 338
rect 1032 914 1090 926
rect 1032 338 1044 914
rect 1078 338 1090 914
rect 1032 326 1090 338
rect 1290 914 1348 926
rect 1290 338 1302 914
rect 1336 338 1348 914
rect 1290 326 1348 338
rect 1548 914 1606 926
rect 1548 338 1560 914
rect 1594 338 1606 914
rect 1548 326 1606 338
rect 1806 914 1864 926
rect 1806 338 1818 914
rect 1852 338 1864 914
rect 1806 326 1864 338
rect 2064 914 2122 926
rect 2064 338 2076 914
rect 2110 338 2122 914
rect 2064 326 2122 338
rect 2322 914 2380 926
rect 2322 338 2334 914
rect 2368 338 2380 914
rect 2322 326 2380 338
rect 2580 914 2638 926
rect 2580 338 2592 914
rect 2626 338 2638 914
rect 2580 326 2638 338
rect 2838 914 2896 926
rect 2838 338 2850 914
rect 2884 338 2896 914
rect 2838 326 2896 338
rect 3096 914 3154 926
rect 3096 338 3108 914
rect 3142 338 3154 914
rect 3096 326 3154 338
rect 3354 914 3412 926
rect 3354 338 3366 914
rect 3400 338 3412 914
rect 3354 326 3412 338
rect 3612 914 3670 926
rect 3612 338 3624 914
rect 3658 338 3670 914
rect 3612 326 3670 338
rect 3870 914 3928 926
rect 3870 338 3882 914
rect 3916 338 3928 914
rect 3870 326 3928 338
rect 4128 914 4186 926
rect 4128 338 4140 914
rect 4174 338 4186 914
rect 4128 326 4186 338
<< pdiffc >>
rect 12 338 46 914
rect 270 338 304 914
rect 528 338 562 914
rect 786 338 820 914
rect 1044 338 1078 914
rect 1302 338 1336 914
rect 1560 338 1594 914
rect 1818 338 1852 914
rect 2076 338 2110 914
rect 2334 338 2368 914
rect 2592 338 2626 914
rect 2850 338 2884 914
rect 3108 338 3142 914
rect 3366 338 3400 914
rect 3624 338 3658 914
rect 3882 338 3916 914
rect 4140 338 4174 914
<< nsubdiff >>
rect -178 1192 4844 1204
rect -178 1158 -108 1192
rect 4774 1158 4844 1192
rect -178 1146 4844 1158
rect -178 1106 -120 1146
rect -178 40 -166 1106
rect -132 40 -120 1106
rect 4786 1106 4844 1146
rect -178 0 -120 40
rect 4786 40 4798 1106
rect 4832 40 4844 1106
rect 4786 0 4844 40
rect -178 -12 4844 0
rect -178 -46 -108 -12
rect 4774 -46 4844 -12
rect -178 -58 4844 -46
<< nsubdiffcont >>
rect -108 1158 4774 1192
rect -166 40 -132 1106
rect 4798 40 4832 1106
rect -108 -46 4774 -12
<< poly >>
rect 0 1008 4186 1026
rect 0 974 16 1008
rect 4170 974 4186 1008
rect 0 956 4186 974
rect 58 926 258 956
rect 316 926 516 956
rect 574 926 774 956
rect 832 926 1032 956
rect 1090 926 1290 956
rect 1348 926 1548 956
rect 1606 926 1806 956
rect 1864 926 2064 956
rect 2122 926 2322 956
rect 2380 926 2580 956
rect 2638 926 2838 956
rect 2896 926 3096 956
rect 3154 926 3354 956
rect 3412 926 3612 956
rect 3670 926 3870 956
rect 3928 926 4128 956
rect 58 300 258 326
rect 316 300 516 326
rect 574 300 774 326
rect 832 300 1032 326
rect 1090 300 1290 326
rect 1348 300 1548 326
rect 1606 300 1806 326
rect 1864 300 2064 326
rect 2122 300 2322 326
rect 2380 300 2580 326
rect 2638 300 2838 326
rect 2896 300 3096 326
rect 3154 300 3354 326
rect 3412 300 3612 326
rect 3670 300 3870 326
rect 3928 300 4128 326
<< polycont >>
rect 16 974 4170 1008
<< locali >>
rect -166 1158 -108 1192
rect 4774 1158 4832 1192
rect -166 1106 -132 1158
rect 4798 1106 4832 1158
rect 0 974 16 1008
rect 4170 974 4186 1008
rect 12 914 46 930
rect 12 322 46 338
rect 270 914 304 930
rect 270 322 304 338
rect 528 914 562 930
rect 528 322 562 338
rect 786 914 820 930
rect 786 322 820 338
rect 1044 914 1078 930
rect 1044 322 1078 338
rect 1302 914 1336 930
rect 1302 322 1336 338
rect 1560 914 1594 930
rect 1560 322 1594 338
rect 1818 914 1852 930
rect 1818 322 1852 338
rect 2076 914 2110 930
rect 2076 322 2110 338
rect 2334 914 2368 930
rect 2334 322 2368 338
rect 2592 914 2626 930
rect 2592 322 2626 338
rect 2850 914 2884 930
rect 2850 322 2884 338
rect 3108 914 3142 930
rect 3108 322 3142 338
rect 3366 914 3400 930
rect 3366 322 3400 338
rect 3624 914 3658 930
rect 3624 322 3658 338
rect 3882 914 3916 930
rect 3882 322 3916 338
rect 4140 914 4174 930
rect 4140 322 4174 338
rect -166 -12 -132 40
rect 4798 -12 4832 40
rect -166 -46 -108 -12
rect 4774 -46 4832 -12
<< viali >>
rect -108 1158 4774 1192
rect -166 40 -132 1106
rect 16 974 4170 1008
rect 12 338 46 914
rect 270 338 304 914
rect 528 338 562 914
rect 786 338 820 914
rect 1044 338 1078 914
rect 1302 338 1336 914
rect 1560 338 1594 914
rect 1818 338 1852 914
rect 2076 338 2110 914
rect 2334 338 2368 914
rect 2592 338 2626 914
rect 2850 338 2884 914
rect 3108 338 3142 914
rect 3366 338 3400 914
rect 3624 338 3658 914
rect 3882 338 3916 914
rect 4140 338 4174 914
rect 4798 40 4832 1106
rect -108 -46 4774 -12
<< metal1 >>
rect -178 1192 4844 1204
rect -178 1158 -108 1192
rect 4774 1158 4844 1192
rect -178 1146 4844 1158
rect -178 1106 -120 1146
rect -178 40 -166 1106
rect -132 40 -120 1106
rect 4786 1106 4844 1146
rect 4 1017 4182 1020
rect 4 1008 4124 1017
rect 4 974 16 1008
rect 4 965 4124 974
rect 4176 965 4182 1017
rect 4 962 4182 965
rect 0 914 58 926
rect 0 338 12 914
rect 46 338 58 914
rect 0 175 58 338
rect 258 914 316 926
rect 258 338 270 914
rect 304 338 316 914
rect 258 263 316 338
rect 258 211 261 263
rect 313 211 316 263
rect 258 205 316 211
rect 516 914 574 926
rect 516 338 528 914
rect 562 338 574 914
rect 0 123 3 175
rect 55 123 58 175
rect 0 117 58 123
rect 516 175 574 338
rect 774 914 832 926
rect 774 338 786 914
rect 820 338 832 914
rect 774 263 832 338
rect 774 211 777 263
rect 829 211 832 263
rect 774 205 832 211
rect 1032 914 1090 926
rect 1032 338 1044 914
rect 1078 338 1090 914
rect 516 123 519 175
rect 571 123 574 175
rect 516 117 574 123
rect 1032 175 1090 338
rect 1290 914 1348 926
rect 1290 338 1302 914
rect 1336 338 1348 914
rect 1290 263 1348 338
rect 1290 211 1293 263
rect 1345 211 1348 263
rect 1290 205 1348 211
rect 1548 914 1606 926
rect 1548 338 1560 914
rect 1594 338 1606 914
rect 1032 123 1035 175
rect 1087 123 1090 175
rect 1032 117 1090 123
rect 1548 175 1606 338
rect 1806 914 1864 926
rect 1806 338 1818 914
rect 1852 338 1864 914
rect 1806 263 1864 338
rect 1806 211 1809 263
rect 1861 211 1864 263
rect 1806 205 1864 211
rect 2064 914 2122 926
rect 2064 338 2076 914
rect 2110 338 2122 914
rect 1548 123 1551 175
rect 1603 123 1606 175
rect 1548 117 1606 123
rect 2064 175 2122 338
rect 2322 914 2380 926
rect 2322 338 2334 914
rect 2368 338 2380 914
rect 2322 263 2380 338
rect 2322 211 2325 263
rect 2377 211 2380 263
rect 2322 205 2380 211
rect 2580 914 2638 926
rect 2580 338 2592 914
rect 2626 338 2638 914
rect 2064 123 2067 175
rect 2119 123 2122 175
rect 2064 117 2122 123
rect 2580 175 2638 338
rect 2838 914 2896 926
rect 2838 338 2850 914
rect 2884 338 2896 914
rect 2838 263 2896 338
rect 2838 211 2841 263
rect 2893 211 2896 263
rect 2838 205 2896 211
rect 3096 914 3154 926
rect 3096 338 3108 914
rect 3142 338 3154 914
rect 2580 123 2583 175
rect 2635 123 2638 175
rect 2580 117 2638 123
rect 3096 175 3154 338
rect 3354 914 3412 926
rect 3354 338 3366 914
rect 3400 338 3412 914
rect 3354 263 3412 338
rect 3354 211 3357 263
rect 3409 211 3412 263
rect 3354 205 3412 211
rect 3612 914 3670 926
rect 3612 338 3624 914
rect 3658 338 3670 914
rect 3096 123 3099 175
rect 3151 123 3154 175
rect 3096 117 3154 123
rect 3612 175 3670 338
rect 3870 914 3928 926
rect 3870 338 3882 914
rect 3916 338 3928 914
rect 3870 263 3928 338
rect 3870 211 3873 263
rect 3925 211 3928 263
rect 3870 205 3928 211
rect 4128 914 4186 926
rect 4128 338 4140 914
rect 4174 338 4186 914
rect 3612 123 3615 175
rect 3667 123 3670 175
rect 3612 117 3670 123
rect 4128 175 4186 338
rect 4128 123 4131 175
rect 4183 123 4186 175
rect 4128 117 4186 123
rect -178 0 -120 40
rect 4786 40 4798 1106
rect 4832 40 4844 1106
rect 4786 0 4844 40
rect -178 -12 4844 0
rect -178 -46 -108 -12
rect 4774 -46 4844 -12
rect -178 -58 4844 -46
<< via1 >>
rect 4124 1008 4176 1017
rect 4124 974 4170 1008
rect 4170 974 4176 1008
rect 4124 965 4176 974
rect 261 211 313 263
rect 3 123 55 175
rect 777 211 829 263
rect 519 123 571 175
rect 1293 211 1345 263
rect 1035 123 1087 175
rect 1809 211 1861 263
rect 1551 123 1603 175
rect 2325 211 2377 263
rect 2067 123 2119 175
rect 2841 211 2893 263
rect 2583 123 2635 175
rect 3357 211 3409 263
rect 3099 123 3151 175
rect 3873 211 3925 263
rect 3615 123 3667 175
rect 4131 123 4183 175
<< metal2 >>
rect 4112 1019 4666 1020
rect 4112 1017 4598 1019
rect 4112 965 4124 1017
rect 4176 965 4598 1017
rect 4112 963 4598 965
rect 4654 963 4666 1019
rect 4112 962 4666 963
rect -12 265 4386 266
rect -12 263 4318 265
rect -12 211 261 263
rect 313 211 777 263
rect 829 211 1293 263
rect 1345 211 1809 263
rect 1861 211 2325 263
rect 2377 211 2841 263
rect 2893 211 3357 263
rect 3409 211 3873 263
rect 3925 211 4318 263
rect -12 209 4318 211
rect 4374 209 4386 265
rect -12 208 4386 209
rect -12 177 4526 178
rect -12 175 4458 177
rect -12 123 3 175
rect 55 123 519 175
rect 571 123 1035 175
rect 1087 123 1551 175
rect 1603 123 2067 175
rect 2119 123 2583 175
rect 2635 123 3099 175
rect 3151 123 3615 175
rect 3667 123 4131 175
rect 4183 123 4458 175
rect -12 121 4458 123
rect 4514 121 4526 177
rect -12 120 4526 121
<< via2 >>
rect 4598 963 4654 1019
rect 4318 209 4374 265
rect 4458 121 4514 177
<< metal3 >>
rect 4586 1019 4666 1052
rect 4586 963 4598 1019
rect 4654 963 4666 1019
rect 4586 930 4666 963
rect 4306 265 4386 298
rect 4306 209 4318 265
rect 4374 209 4386 265
rect 4306 176 4386 209
rect 4446 177 4526 210
rect 4446 121 4458 177
rect 4514 121 4526 177
rect 4446 88 4526 121
<< labels >>
rlabel metal3 4306 176 4386 298 0 d
port 1 nsew
rlabel metal3 4586 930 4666 1052 0 g
port 2 nsew
rlabel metal3 4446 88 4526 210 0 s
port 3 nsew
rlabel metal1 -178 -58 4844 0 0 vdd
port 4 nsew
<< end >>
