magic
tech sky130A
magscale 1 2
timestamp 0
<< nmos >>
rect 58 326 458 926
rect 516 326 916 926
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
<< ndiffc >>
rect 12 338 46 914
rect 470 338 504 914
rect 928 338 962 914
<< psubdiff >>
rect -178 1192 1632 1204
rect -178 1158 -108 1192
rect 1562 1158 1632 1192
rect -178 1146 1632 1158
rect -178 1106 -120 1146
rect -178 40 -166 1106
rect -132 40 -120 1106
rect 1574 1106 1632 1146
rect -178 0 -120 40
rect 1574 40 1586 1106
rect 1620 40 1632 1106
rect 1574 0 1632 40
rect -178 -12 1632 0
rect -178 -46 -108 -12
rect 1562 -46 1632 -12
rect -178 -58 1632 -46
<< psubdiffcont >>
rect -108 1158 1562 1192
rect -166 40 -132 1106
rect 1586 40 1620 1106
rect -108 -46 1562 -12
<< poly >>
rect 0 1008 974 1026
rect 0 974 16 1008
rect 958 974 974 1008
rect 0 956 974 974
rect 58 926 458 956
rect 516 926 916 956
rect 58 300 458 326
rect 516 300 916 326
<< polycont >>
rect 16 974 958 1008
<< locali >>
rect -166 1158 -108 1192
rect 1562 1158 1620 1192
rect -166 1106 -132 1158
rect 1586 1106 1620 1158
rect 0 974 16 1008
rect 958 974 974 1008
rect 12 914 46 930
rect 12 322 46 338
rect 470 914 504 930
rect 470 322 504 338
rect 928 914 962 930
rect 928 322 962 338
rect -166 -12 -132 40
rect 1586 -12 1620 40
rect -166 -46 -108 -12
rect 1562 -46 1620 -12
<< viali >>
rect -108 1158 1562 1192
rect -166 40 -132 1106
rect 16 974 958 1008
rect 12 338 46 914
rect 470 338 504 914
rect 928 338 962 914
rect 1586 40 1620 1106
rect -108 -46 1562 -12
<< metal1 >>
rect -178 1192 1632 1204
rect -178 1158 -108 1192
rect 1562 1158 1632 1192
rect -178 1146 1632 1158
rect -178 1106 -120 1146
rect -178 40 -166 1106
rect -132 40 -120 1106
rect 1574 1106 1632 1146
rect 4 1017 970 1020
rect 4 1008 912 1017
rect 4 974 16 1008
rect 4 965 912 974
rect 964 965 970 1017
rect 4 962 970 965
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
rect 916 123 919 175
rect 971 123 974 175
rect 916 117 974 123
rect -178 0 -120 40
rect 1574 40 1586 1106
rect 1620 40 1632 1106
rect 1574 0 1632 40
rect -178 -12 1632 0
rect -178 -46 -108 -12
rect 1562 -46 1632 -12
rect -178 -58 1632 -46
<< via1 >>
rect 912 1008 964 1017
rect 912 974 958 1008
rect 958 974 964 1008
rect 912 965 964 974
rect 461 211 513 263
rect 3 123 55 175
rect 919 123 971 175
<< metal2 >>
rect 900 1019 1454 1020
rect 900 1017 1386 1019
rect 900 965 912 1017
rect 964 965 1386 1017
rect 900 963 1386 965
rect 1442 963 1454 1019
rect 900 962 1454 963
rect -12 265 1174 266
rect -12 263 1106 265
rect -12 211 461 263
rect 513 211 1106 263
rect -12 209 1106 211
rect 1162 209 1174 265
rect -12 208 1174 209
rect -12 177 1314 178
rect -12 175 1246 177
rect -12 123 3 175
rect 55 123 919 175
rect 971 123 1246 175
rect -12 121 1246 123
rect 1302 121 1314 177
rect -12 120 1314 121
<< via2 >>
rect 1386 963 1442 1019
rect 1106 209 1162 265
rect 1246 121 1302 177
<< metal3 >>
rect 1374 1019 1454 1052
rect 1374 963 1386 1019
rect 1442 963 1454 1019
rect 1374 930 1454 963
rect 1094 265 1174 298
rect 1094 209 1106 265
rect 1162 209 1174 265
rect 1094 176 1174 209
rect 1234 177 1314 210
rect 1234 121 1246 177
rect 1302 121 1314 177
rect 1234 88 1314 121
<< labels >>
rlabel metal3 1094 176 1174 298 0 d
port 1 nsew
rlabel metal3 1374 930 1454 1052 0 g
port 2 nsew
rlabel metal3 1234 88 1314 210 0 s
port 3 nsew
rlabel metal1 -178 -58 1632 0 0 vss
port 4 nsew
<< end >>
