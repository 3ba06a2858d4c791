magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -214 -94 1268 1240
<< pmoslvt >>
rect 58 326 258 926
rect 316 326 516 926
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
<< pdiffc >>
rect 12 338 46 914
rect 270 338 304 914
rect 528 338 562 914
<< nsubdiff >>
rect -178 1192 1232 1204
rect -178 1158 -108 1192
rect 1162 1158 1232 1192
rect -178 1146 1232 1158
rect -178 1106 -120 1146
rect -178 40 -166 1106
rect -132 40 -120 1106
rect 1174 1106 1232 1146
rect -178 0 -120 40
rect 1174 40 1186 1106
rect 1220 40 1232 1106
rect 1174 0 1232 40
rect -178 -12 1232 0
rect -178 -46 -108 -12
rect 1162 -46 1232 -12
rect -178 -58 1232 -46
<< nsubdiffcont >>
rect -108 1158 1162 1192
rect -166 40 -132 1106
rect 1186 40 1220 1106
rect -108 -46 1162 -12
<< poly >>
rect 0 1008 574 1026
rect 0 974 16 1008
rect 558 974 574 1008
rect 0 956 574 974
rect 58 926 258 956
rect 316 926 516 956
rect 58 300 258 326
rect 316 300 516 326
<< polycont >>
rect 16 974 558 1008
<< locali >>
rect -166 1158 -108 1192
rect 1162 1158 1220 1192
rect -166 1106 -132 1158
rect 1186 1106 1220 1158
rect 0 974 16 1008
rect 558 974 574 1008
rect 12 914 46 930
rect 12 322 46 338
rect 270 914 304 930
rect 270 322 304 338
rect 528 914 562 930
rect 528 322 562 338
rect -166 -12 -132 40
rect 1186 -12 1220 40
rect -166 -46 -108 -12
rect 1162 -46 1220 -12
<< viali >>
rect -108 1158 1162 1192
rect -166 40 -132 1106
rect 16 974 558 1008
rect 12 338 46 914
rect 270 338 304 914
rect 528 338 562 914
rect 1186 40 1220 1106
rect -108 -46 1162 -12
<< metal1 >>
rect -178 1192 1232 1204
rect -178 1158 -108 1192
rect 1162 1158 1232 1192
rect -178 1146 1232 1158
rect -178 1106 -120 1146
rect -178 40 -166 1106
rect -132 40 -120 1106
rect 1174 1106 1232 1146
rect 4 1017 570 1020
rect 4 1008 512 1017
rect 4 974 16 1008
rect 4 965 512 974
rect 564 965 570 1017
rect 4 962 570 965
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
rect 516 123 519 175
rect 571 123 574 175
rect 516 117 574 123
rect -178 0 -120 40
rect 1174 40 1186 1106
rect 1220 40 1232 1106
rect 1174 0 1232 40
rect -178 -12 1232 0
rect -178 -46 -108 -12
rect 1162 -46 1232 -12
rect -178 -58 1232 -46
<< via1 >>
rect 512 1008 564 1017
rect 512 974 558 1008
rect 558 974 564 1008
rect 512 965 564 974
rect 261 211 313 263
rect 3 123 55 175
rect 519 123 571 175
<< metal2 >>
rect 500 1019 1054 1020
rect 500 1017 986 1019
rect 500 965 512 1017
rect 564 965 986 1017
rect 500 963 986 965
rect 1042 963 1054 1019
rect 500 962 1054 963
rect -12 265 774 266
rect -12 263 706 265
rect -12 211 261 263
rect 313 211 706 263
rect -12 209 706 211
rect 762 209 774 265
rect -12 208 774 209
rect -12 177 914 178
rect -12 175 846 177
rect -12 123 3 175
rect 55 123 519 175
rect 571 123 846 175
rect -12 121 846 123
rect 902 121 914 177
rect -12 120 914 121
<< via2 >>
rect 986 963 1042 1019
rect 706 209 762 265
rect 846 121 902 177
<< metal3 >>
rect 974 1019 1054 1052
rect 974 963 986 1019
rect 1042 963 1054 1019
rect 974 930 1054 963
rect 694 265 774 298
rect 694 209 706 265
rect 762 209 774 265
rect 694 176 774 209
rect 834 177 914 210
rect 834 121 846 177
rect 902 121 914 177
rect 834 88 914 121
<< labels >>
rlabel metal3 694 176 774 298 0 d
port 1 nsew
rlabel metal3 974 930 1054 1052 0 g
port 2 nsew
rlabel metal3 834 88 914 210 0 s
port 3 nsew
rlabel metal1 -178 -58 1232 0 0 vdd
port 4 nsew
<< end >>
