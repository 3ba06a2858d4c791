magic
tech sky130A
magscale 1 2
timestamp 0
<< nmos >>
rect 58 326 458 2126
rect 516 326 916 2126
rect 974 326 1374 2126
rect 1432 326 1832 2126
rect 1890 326 2290 2126
rect 2348 326 2748 2126
rect 2806 326 3206 2126
rect 3264 326 3664 2126
rect 3722 326 4122 2126
rect 4180 326 4580 2126
rect 4638 326 5038 2126
rect 5096 326 5496 2126
rect 5554 326 5954 2126
rect 6012 326 6412 2126
rect 6470 326 6870 2126
rect 6928 326 7328 2126
<< ndiff >>
rect 0 2114 58 2126
rect 0 338 12 2114
rect 46 338 58 2114
rect 0 326 58 338
rect 458 2114 516 2126
rect 458 338 470 2114
rect 504 338 516 2114
rect 458 326 516 338
rect 916 2114 974 2126
rect 916 338 928 2114
rect 962 338 974 2114
rect 916 326 974 338
rect 1374 2114 1432 2126
rect 1374 338 1386 2114
rect 1420 338 1432 2114
rect 1374 326 1432 338
rect 1832 2114 1890 2126
rect 1832 338 1844 2114
rect 1878 338 1890 2114
rect 1832 326 1890 338
rect 2290 2114 2348 2126
rect 2290 338 2302 2114
rect 2336 338 2348 2114
rect 2290 326 2348 338
rect 2748 2114 2806 2126
rect 2748 338 2760 2114
rect 2794 338 2806 2114
rect 2748 326 2806 338
rect 3206 2114 3264 2126
rect 3206 338 3218 2114
rect 3252 338 3264 2114
rect 3206 326 3264 338
rect 3664 2114 3722 2126
rect 3664 338 3676 2114
rect 3710 338 3722 2114
rect 3664 326 3722 338
rect 4122 2114 4180 2126
rect 4122 338 4134 2114
rect 4168 338 4180 2114
rect 4122 326 4180 338
rect 4580 2114 4638 2126
rect 4580 338 4592 2114
rect 4626 338 4638 2114
rect 4580 326 4638 338
rect 5038 2114 5096 2126
rect 5038 338 5050 2114
rect 5084 338 5096 2114
rect 5038 326 5096 338
rect 5496 2114 5554 2126
rect 5496 338 5508 2114
rect 5542 338 5554 2114
rect 5496 326 5554 338
rect 5954 2114 6012 2126
rect 5954 338 5966 2114
rect 6000 338 6012 2114
rect 5954 326 6012 338
rect 6412 2114 6470 2126
rect 6412 338 6424 2114
rect 6458 338 6470 2114
rect 6412 326 6470 338
rect 6870 2114 6928 2126
rect 6870 338 6882 2114
rect 6916 338 6928 2114
rect 6870 326 6928 338
rect 7328 2114 7386 2126
rect 7328 338 7340 2114
rect 7374 338 7386 2114
rect 7328 326 7386 338
<< ndiffc >>
rect 12 338 46 2114
rect 470 338 504 2114
rect 928 338 962 2114
rect 1386 338 1420 2114
rect 1844 338 1878 2114
rect 2302 338 2336 2114
rect 2760 338 2794 2114
rect 3218 338 3252 2114
rect 3676 338 3710 2114
rect 4134 338 4168 2114
rect 4592 338 4626 2114
rect 5050 338 5084 2114
rect 5508 338 5542 2114
rect 5966 338 6000 2114
rect 6424 338 6458 2114
rect 6882 338 6916 2114
rect 7340 338 7374 2114
<< psubdiff >>
rect -178 2392 8044 2404
rect -178 2358 -108 2392
rect 7974 2358 8044 2392
rect -178 2346 8044 2358
rect -178 2306 -120 2346
rect -178 40 -166 2306
rect -132 40 -120 2306
rect 7986 2306 8044 2346
rect -178 0 -120 40
rect 7986 40 7998 2306
rect 8032 40 8044 2306
rect 7986 0 8044 40
rect -178 -12 8044 0
rect -178 -46 -108 -12
rect 7974 -46 8044 -12
rect -178 -58 8044 -46
<< psubdiffcont >>
rect -108 2358 7974 2392
rect -166 40 -132 2306
rect 7998 40 8032 2306
rect -108 -46 7974 -12
<< poly >>
rect 0 2208 7386 2226
rect 0 2174 16 2208
rect 7370 2174 7386 2208
rect 0 2156 7386 2174
rect 58 2126 458 2156
rect 516 2126 916 2156
rect 974 2126 1374 2156
rect 1432 2126 1832 2156
rect 1890 2126 2290 2156
rect 2348 2126 2748 2156
rect 2806 2126 3206 2156
rect 3264 2126 3664 2156
rect 3722 2126 4122 2156
rect 4180 2126 4580 2156
rect 4638 2126 5038 2156
rect 5096 2126 5496 2156
rect 5554 2126 5954 2156
rect 6012 2126 6412 2156
rect 6470 2126 6870 2156
rect 6928 2126 7328 2156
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
<< polycont >>
rect 16 2174 7370 2208
<< locali >>
rect -166 2358 -108 2392
rect 7974 2358 8032 2392
rect -166 2306 -132 2358
rect 7998 2306 8032 2358
rect 0 2174 16 2208
rect 7370 2174 7386 2208
rect 12 2114 46 2130
rect 12 322 46 338
rect 470 2114 504 2130
rect 470 322 504 338
rect 928 2114 962 2130
rect 928 322 962 338
rect 1386 2114 1420 2130
rect 1386 322 1420 338
rect 1844 2114 1878 2130
rect 1844 322 1878 338
rect 2302 2114 2336 2130
rect 2302 322 2336 338
rect 2760 2114 2794 2130
rect 2760 322 2794 338
rect 3218 2114 3252 2130
rect 3218 322 3252 338
rect 3676 2114 3710 2130
rect 3676 322 3710 338
rect 4134 2114 4168 2130
rect 4134 322 4168 338
rect 4592 2114 4626 2130
rect 4592 322 4626 338
rect 5050 2114 5084 2130
rect 5050 322 5084 338
rect 5508 2114 5542 2130
rect 5508 322 5542 338
rect 5966 2114 6000 2130
rect 5966 322 6000 338
rect 6424 2114 6458 2130
rect 6424 322 6458 338
rect 6882 2114 6916 2130
rect 6882 322 6916 338
rect 7340 2114 7374 2130
rect 7340 322 7374 338
rect -166 -12 -132 40
rect 7998 -12 8032 40
rect -166 -46 -108 -12
rect 7974 -46 8032 -12
<< viali >>
rect -108 2358 7974 2392
rect -166 40 -132 2306
rect 16 2174 7370 2208
rect 12 338 46 2114
rect 470 338 504 2114
rect 928 338 962 2114
rect 1386 338 1420 2114
rect 1844 338 1878 2114
rect 2302 338 2336 2114
rect 2760 338 2794 2114
rect 3218 338 3252 2114
rect 3676 338 3710 2114
rect 4134 338 4168 2114
rect 4592 338 4626 2114
rect 5050 338 5084 2114
rect 5508 338 5542 2114
rect 5966 338 6000 2114
rect 6424 338 6458 2114
rect 6882 338 6916 2114
rect 7340 338 7374 2114
rect 7998 40 8032 2306
rect -108 -46 7974 -12
<< metal1 >>
rect -178 2392 8044 2404
rect -178 2358 -108 2392
rect 7974 2358 8044 2392
rect -178 2346 8044 2358
rect -178 2306 -120 2346
rect -178 40 -166 2306
rect -132 40 -120 2306
rect 7986 2306 8044 2346
rect 4 2217 7382 2220
rect 4 2208 7324 2217
rect 4 2174 16 2208
rect 4 2165 7324 2174
rect 7376 2165 7382 2217
rect 4 2162 7382 2165
rect 0 2114 58 2126
rect 0 338 12 2114
rect 46 338 58 2114
rect 0 175 58 338
rect 458 2114 516 2126
rect 458 338 470 2114
rect 504 338 516 2114
rect 458 263 516 338
rect 458 211 461 263
rect 513 211 516 263
rect 458 205 516 211
rect 916 2114 974 2126
rect 916 338 928 2114
rect 962 338 974 2114
rect 0 123 3 175
rect 55 123 58 175
rect 0 117 58 123
rect 916 175 974 338
rect 1374 2114 1432 2126
rect 1374 338 1386 2114
rect 1420 338 1432 2114
rect 1374 263 1432 338
rect 1374 211 1377 263
rect 1429 211 1432 263
rect 1374 205 1432 211
rect 1832 2114 1890 2126
rect 1832 338 1844 2114
rect 1878 338 1890 2114
rect 916 123 919 175
rect 971 123 974 175
rect 916 117 974 123
rect 1832 175 1890 338
rect 2290 2114 2348 2126
rect 2290 338 2302 2114
rect 2336 338 2348 2114
rect 2290 263 2348 338
rect 2290 211 2293 263
rect 2345 211 2348 263
rect 2290 205 2348 211
rect 2748 2114 2806 2126
rect 2748 338 2760 2114
rect 2794 338 2806 2114
rect 1832 123 1835 175
rect 1887 123 1890 175
rect 1832 117 1890 123
rect 2748 175 2806 338
rect 3206 2114 3264 2126
rect 3206 338 3218 2114
rect 3252 338 3264 2114
rect 3206 263 3264 338
rect 3206 211 3209 263
rect 3261 211 3264 263
rect 3206 205 3264 211
rect 3664 2114 3722 2126
rect 3664 338 3676 2114
rect 3710 338 3722 2114
rect 2748 123 2751 175
rect 2803 123 2806 175
rect 2748 117 2806 123
rect 3664 175 3722 338
rect 4122 2114 4180 2126
rect 4122 338 4134 2114
rect 4168 338 4180 2114
rect 4122 263 4180 338
rect 4122 211 4125 263
rect 4177 211 4180 263
rect 4122 205 4180 211
rect 4580 2114 4638 2126
rect 4580 338 4592 2114
rect 4626 338 4638 2114
rect 3664 123 3667 175
rect 3719 123 3722 175
rect 3664 117 3722 123
rect 4580 175 4638 338
rect 5038 2114 5096 2126
rect 5038 338 5050 2114
rect 5084 338 5096 2114
rect 5038 263 5096 338
rect 5038 211 5041 263
rect 5093 211 5096 263
rect 5038 205 5096 211
rect 5496 2114 5554 2126
rect 5496 338 5508 2114
rect 5542 338 5554 2114
rect 4580 123 4583 175
rect 4635 123 4638 175
rect 4580 117 4638 123
rect 5496 175 5554 338
rect 5954 2114 6012 2126
rect 5954 338 5966 2114
rect 6000 338 6012 2114
rect 5954 263 6012 338
rect 5954 211 5957 263
rect 6009 211 6012 263
rect 5954 205 6012 211
rect 6412 2114 6470 2126
rect 6412 338 6424 2114
rect 6458 338 6470 2114
rect 5496 123 5499 175
rect 5551 123 5554 175
rect 5496 117 5554 123
rect 6412 175 6470 338
rect 6870 2114 6928 2126
rect 6870 338 6882 2114
rect 6916 338 6928 2114
rect 6870 263 6928 338
rect 6870 211 6873 263
rect 6925 211 6928 263
rect 6870 205 6928 211
rect 7328 2114 7386 2126
rect 7328 338 7340 2114
rect 7374 338 7386 2114
rect 6412 123 6415 175
rect 6467 123 6470 175
rect 6412 117 6470 123
rect 7328 175 7386 338
rect 7328 123 7331 175
rect 7383 123 7386 175
rect 7328 117 7386 123
rect -178 0 -120 40
rect 7986 40 7998 2306
rect 8032 40 8044 2306
rect 7986 0 8044 40
rect -178 -12 8044 0
rect -178 -46 -108 -12
rect 7974 -46 8044 -12
rect -178 -58 8044 -46
<< via1 >>
rect 7324 2208 7376 2217
rect 7324 2174 7370 2208
rect 7370 2174 7376 2208
rect 7324 2165 7376 2174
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
rect 7331 123 7383 175
<< metal2 >>
rect 7312 2219 7866 2220
rect 7312 2217 7798 2219
rect 7312 2165 7324 2217
rect 7376 2165 7798 2217
rect 7312 2163 7798 2165
rect 7854 2163 7866 2219
rect 7312 2162 7866 2163
rect -12 265 7586 266
rect -12 263 7518 265
rect -12 211 461 263
rect 513 211 1377 263
rect 1429 211 2293 263
rect 2345 211 3209 263
rect 3261 211 4125 263
rect 4177 211 5041 263
rect 5093 211 5957 263
rect 6009 211 6873 263
rect 6925 211 7518 263
rect -12 209 7518 211
rect 7574 209 7586 265
rect -12 208 7586 209
rect -12 177 7726 178
rect -12 175 7658 177
rect -12 123 3 175
rect 55 123 919 175
rect 971 123 1835 175
rect 1887 123 2751 175
rect 2803 123 3667 175
rect 3719 123 4583 175
rect 4635 123 5499 175
rect 5551 123 6415 175
rect 6467 123 7331 175
rect 7383 123 7658 175
rect -12 121 7658 123
rect 7714 121 7726 177
rect -12 120 7726 121
<< via2 >>
rect 7798 2163 7854 2219
rect 7518 209 7574 265
rect 7658 121 7714 177
<< metal3 >>
rect 7786 2219 7866 2252
rect 7786 2163 7798 2219
rect 7854 2163 7866 2219
rect 7786 2130 7866 2163
rect 7506 265 7586 298
rect 7506 209 7518 265
rect 7574 209 7586 265
rect 7506 176 7586 209
rect 7646 177 7726 210
rect 7646 121 7658 177
rect 7714 121 7726 177
rect 7646 88 7726 121
<< labels >>
rlabel metal3 7506 176 7586 298 0 d
port 1 nsew
rlabel metal3 7786 2130 7866 2252 0 g
port 2 nsew
rlabel metal3 7646 88 7726 210 0 s
port 3 nsew
rlabel metal1 -178 -58 8044 0 0 vss
port 4 nsew
<< end >>
