magic
tech sky130A
magscale 1 2
timestamp 0
<< nmos >>
rect 58 326 458 926
<< ndiff >>
rect 0 914 58 926
rect 0 338 12 914
rect 46 338 58 914
rect 0 326 58 338
rect 458 914 516 926
rect 458 338 470 914
rect 504 338 516 914
rect 458 326 516 338
<< ndiffc >>
rect 12 338 46 914
rect 470 338 504 914
<< psubdiff >>
rect -178 1192 1174 1204
rect -178 1158 -108 1192
rect 1104 1158 1174 1192
rect -178 1146 1174 1158
rect -178 1106 -120 1146
rect -178 40 -166 1106
rect -132 40 -120 1106
rect 1116 1106 1174 1146
rect -178 0 -120 40
rect 1116 40 1128 1106
rect 1162 40 1174 1106
rect 1116 0 1174 40
rect -178 -12 1174 0
rect -178 -46 -108 -12
rect 1104 -46 1174 -12
rect -178 -58 1174 -46
<< psubdiffcont >>
rect -108 1158 1104 1192
rect -166 40 -132 1106
rect 1128 40 1162 1106
rect -108 -46 1104 -12
<< poly >>
rect 0 1008 516 1026
rect 0 974 16 1008
rect 500 974 516 1008
rect 0 956 516 974
rect 58 926 458 956
rect 58 300 458 326
<< polycont >>
rect 16 974 500 1008
<< locali >>
rect -166 1158 -108 1192
rect 1104 1158 1162 1192
rect -166 1106 -132 1158
rect 1128 1106 1162 1158
rect 0 974 16 1008
rect 500 974 516 1008
rect 12 914 46 930
rect 12 322 46 338
rect 470 914 504 930
rect 470 322 504 338
rect -166 -12 -132 40
rect 1128 -12 1162 40
rect -166 -46 -108 -12
rect 1104 -46 1162 -12
<< viali >>
rect -108 1158 1104 1192
rect -166 40 -132 1106
rect 16 974 500 1008
rect 12 338 46 914
rect 470 338 504 914
rect 1128 40 1162 1106
rect -108 -46 1104 -12
<< metal1 >>
rect -178 1192 1174 1204
rect -178 1158 -108 1192
rect 1104 1158 1174 1192
rect -178 1146 1174 1158
rect -178 1106 -120 1146
rect -178 40 -166 1106
rect -132 40 -120 1106
rect 1116 1106 1174 1146
rect 4 1017 512 1020
rect 4 1008 454 1017
rect 4 974 16 1008
rect 4 965 454 974
rect 506 965 512 1017
rect 4 962 512 965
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
rect 0 123 3 175
rect 55 123 58 175
rect 0 117 58 123
rect -178 0 -120 40
rect 1116 40 1128 1106
rect 1162 40 1174 1106
rect 1116 0 1174 40
rect -178 -12 1174 0
rect -178 -46 -108 -12
rect 1104 -46 1174 -12
rect -178 -58 1174 -46
<< via1 >>
rect 454 1008 506 1017
rect 454 974 500 1008
rect 500 974 506 1008
rect 454 965 506 974
rect 461 211 513 263
rect 3 123 55 175
<< metal2 >>
rect 442 1019 996 1020
rect 442 1017 928 1019
rect 442 965 454 1017
rect 506 965 928 1017
rect 442 963 928 965
rect 984 963 996 1019
rect 442 962 996 963
rect -12 265 716 266
rect -12 263 648 265
rect -12 211 461 263
rect 513 211 648 263
rect -12 209 648 211
rect 704 209 716 265
rect -12 208 716 209
rect -12 177 856 178
rect -12 175 788 177
rect -12 123 3 175
rect 55 123 788 175
rect -12 121 788 123
rect 844 121 856 177
rect -12 120 856 121
<< via2 >>
rect 928 963 984 1019
rect 648 209 704 265
rect 788 121 844 177
<< metal3 >>
rect 916 1019 996 1052
rect 916 963 928 1019
rect 984 963 996 1019
rect 916 930 996 963
rect 636 265 716 298
rect 636 209 648 265
rect 704 209 716 265
rect 636 176 716 209
rect 776 177 856 210
rect 776 121 788 177
rect 844 121 856 177
rect 776 88 856 121
<< labels >>
rlabel metal3 636 176 716 298 0 d
port 1 nsew
rlabel metal3 916 930 996 1052 0 g
port 2 nsew
rlabel metal3 776 88 856 210 0 s
port 3 nsew
rlabel metal1 -178 -58 1174 0 0 vss
port 4 nsew
<< end >>
