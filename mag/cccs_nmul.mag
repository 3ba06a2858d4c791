magic
tech sky130A
magscale 1 2
timestamp 0
<< nmos >>
rect 58 326 458 926
rect 516 326 916 926
rect 974 326 1374 926
rect 1432 326 1832 926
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
<< ndiffc >>
rect 12 338 46 914
rect 470 338 504 914
rect 928 338 962 914
rect 1386 338 1420 914
rect 1844 338 1878 914
<< psubdiff >>
rect -178 1192 2548 1204
rect -178 1158 -108 1192
rect 2478 1158 2548 1192
rect -178 1146 2548 1158
rect -178 1106 -120 1146
rect -178 40 -166 1106
rect -132 40 -120 1106
rect 2490 1106 2548 1146
rect -178 0 -120 40
rect 2490 40 2502 1106
rect 2536 40 2548 1106
rect 2490 0 2548 40
rect -178 -12 2548 0
rect -178 -46 -108 -12
rect 2478 -46 2548 -12
rect -178 -58 2548 -46
<< psubdiffcont >>
rect -108 1158 2478 1192
rect -166 40 -132 1106
rect 2502 40 2536 1106
rect -108 -46 2478 -12
<< poly >>
rect 0 1008 1890 1026
rect 0 974 16 1008
rect 1874 974 1890 1008
rect 0 956 1890 974
rect 58 926 458 956
rect 516 926 916 956
rect 974 926 1374 956
rect 1432 926 1832 956
rect 58 300 458 326
rect 516 300 916 326
rect 974 300 1374 326
rect 1432 300 1832 326
<< polycont >>
rect 16 974 1874 1008
<< locali >>
rect -166 1158 -108 1192
rect 2478 1158 2536 1192
rect -166 1106 -132 1158
rect 2502 1106 2536 1158
rect 0 974 16 1008
rect 1874 974 1890 1008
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
rect -166 -12 -132 40
rect 2502 -12 2536 40
rect -166 -46 -108 -12
rect 2478 -46 2536 -12
<< viali >>
rect -108 1158 2478 1192
rect -166 40 -132 1106
rect 16 974 1874 1008
rect 12 338 46 914
rect 470 338 504 914
rect 928 338 962 914
rect 1386 338 1420 914
rect 1844 338 1878 914
rect 2502 40 2536 1106
rect -108 -46 2478 -12
<< metal1 >>
rect -178 1192 2548 1204
rect -178 1158 -108 1192
rect 2478 1158 2548 1192
rect -178 1146 2548 1158
rect -178 1106 -120 1146
rect -178 40 -166 1106
rect -132 40 -120 1106
rect 2490 1106 2548 1146
rect 4 1017 1886 1020
rect 4 1008 1828 1017
rect 4 974 16 1008
rect 4 965 1828 974
rect 1880 965 1886 1017
rect 4 962 1886 965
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
rect 1832 123 1835 175
rect 1887 123 1890 175
rect 1832 117 1890 123
rect -178 0 -120 40
rect 2490 40 2502 1106
rect 2536 40 2548 1106
rect 2490 0 2548 40
rect -178 -12 2548 0
rect -178 -46 -108 -12
rect 2478 -46 2548 -12
rect -178 -58 2548 -46
<< via1 >>
rect 1828 1008 1880 1017
rect 1828 974 1874 1008
rect 1874 974 1880 1008
rect 1828 965 1880 974
rect 461 211 513 263
rect 3 123 55 175
rect 1377 211 1429 263
rect 919 123 971 175
rect 1835 123 1887 175
<< metal2 >>
rect 1816 1019 2370 1020
rect 1816 1017 2302 1019
rect 1816 965 1828 1017
rect 1880 965 2302 1017
rect 1816 963 2302 965
rect 2358 963 2370 1019
rect 1816 962 2370 963
rect -12 265 2090 266
rect -12 263 2022 265
rect -12 211 461 263
rect 513 211 1377 263
rect 1429 211 2022 263
rect -12 209 2022 211
rect 2078 209 2090 265
rect -12 208 2090 209
rect -12 177 2230 178
rect -12 175 2162 177
rect -12 123 3 175
rect 55 123 919 175
rect 971 123 1835 175
rect 1887 123 2162 175
rect -12 121 2162 123
rect 2218 121 2230 177
rect -12 120 2230 121
<< via2 >>
rect 2302 963 2358 1019
rect 2022 209 2078 265
rect 2162 121 2218 177
<< metal3 >>
rect 2290 1019 2370 1052
rect 2290 963 2302 1019
rect 2358 963 2370 1019
rect 2290 930 2370 963
rect 2010 265 2090 298
rect 2010 209 2022 265
rect 2078 209 2090 265
rect 2010 176 2090 209
rect 2150 177 2230 210
rect 2150 121 2162 177
rect 2218 121 2230 177
rect 2150 88 2230 121
<< labels >>
rlabel metal3 2010 176 2090 298 0 d
port 1 nsew
rlabel metal3 2290 930 2370 1052 0 g
port 2 nsew
rlabel metal3 2150 88 2230 210 0 s
port 3 nsew
rlabel metal1 -178 -58 2548 0 0 vss
port 4 nsew
<< end >>
