magic
tech sky130A
magscale 1 2
timestamp 0
<< nmoslvt >>
rect 58 326 158 726
rect 216 326 316 726
<< ndiff >>
rect 0 714 58 726
rect 0 338 12 714
rect 46 338 58 714
rect 0 326 58 338
rect 158 714 216 726
rect 158 338 170 714
rect 204 338 216 714
rect 158 326 216 338
rect 316 714 374 726
rect 316 338 328 714
rect 362 338 374 714
rect 316 326 374 338
<< ndiffc >>
rect 12 338 46 714
rect 170 338 204 714
rect 328 338 362 714
<< psubdiff >>
rect -178 992 1032 1004
rect -178 958 -108 992
rect 962 958 1032 992
rect -178 946 1032 958
rect -178 906 -120 946
rect -178 40 -166 906
rect -132 40 -120 906
rect 974 906 1032 946
rect -178 0 -120 40
rect 974 40 986 906
rect 1020 40 1032 906
rect 974 0 1032 40
rect -178 -12 1032 0
rect -178 -46 -108 -12
rect 962 -46 1032 -12
rect -178 -58 1032 -46
<< psubdiffcont >>
rect -108 958 962 992
rect -166 40 -132 906
rect 986 40 1020 906
rect -108 -46 962 -12
<< poly >>
rect 0 808 374 826
rect 0 774 16 808
rect 358 774 374 808
rect 0 756 374 774
rect 58 726 158 756
rect 216 726 316 756
rect 58 300 158 326
rect 216 300 316 326
<< polycont >>
rect 16 774 358 808
<< locali >>
rect -166 958 -108 992
rect 962 958 1020 992
rect -166 906 -132 958
rect 986 906 1020 958
rect 0 774 16 808
rect 358 774 374 808
rect 12 714 46 730
rect 12 322 46 338
rect 170 714 204 730
rect 170 322 204 338
rect 328 714 362 730
rect 328 322 362 338
rect -166 -12 -132 40
rect 986 -12 1020 40
rect -166 -46 -108 -12
rect 962 -46 1020 -12
<< viali >>
rect -108 958 962 992
rect -166 40 -132 906
rect 16 774 358 808
rect 12 338 46 714
rect 170 338 204 714
rect 328 338 362 714
rect 986 40 1020 906
rect -108 -46 962 -12
<< metal1 >>
rect -178 992 1032 1004
rect -178 958 -108 992
rect 962 958 1032 992
rect -178 946 1032 958
rect -178 906 -120 946
rect -178 40 -166 906
rect -132 40 -120 906
rect 974 906 1032 946
rect 4 817 370 820
rect 4 808 312 817
rect 4 774 16 808
rect 4 765 312 774
rect 364 765 370 817
rect 4 762 370 765
rect 0 714 58 726
rect 0 338 12 714
rect 46 338 58 714
rect 0 263 58 338
rect 0 211 3 263
rect 55 211 58 263
rect 0 205 58 211
rect 158 714 216 726
rect 158 338 170 714
rect 204 338 216 714
rect 158 175 216 338
rect 316 714 374 726
rect 316 338 328 714
rect 362 338 374 714
rect 316 263 374 338
rect 316 211 319 263
rect 371 211 374 263
rect 316 205 374 211
rect 158 123 161 175
rect 213 123 216 175
rect 158 117 216 123
rect -178 0 -120 40
rect 974 40 986 906
rect 1020 40 1032 906
rect 974 0 1032 40
rect -178 -12 1032 0
rect -178 -46 -108 -12
rect 962 -46 1032 -12
rect -178 -58 1032 -46
<< via1 >>
rect 312 808 364 817
rect 312 774 358 808
rect 358 774 364 808
rect 312 765 364 774
rect 3 211 55 263
rect 319 211 371 263
rect 161 123 213 175
<< metal2 >>
rect 300 819 574 820
rect 300 817 506 819
rect 300 765 312 817
rect 364 765 506 817
rect 300 763 506 765
rect 562 763 574 819
rect 300 762 574 763
rect -12 265 714 266
rect -12 263 646 265
rect -12 211 3 263
rect 55 211 319 263
rect 371 211 646 263
rect -12 209 646 211
rect 702 209 714 265
rect -12 208 714 209
rect -12 177 854 178
rect -12 175 786 177
rect -12 123 161 175
rect 213 123 786 175
rect -12 121 786 123
rect 842 121 854 177
rect -12 120 854 121
<< via2 >>
rect 506 763 562 819
rect 646 209 702 265
rect 786 121 842 177
<< metal3 >>
rect 494 819 574 852
rect 494 763 506 819
rect 562 763 574 819
rect 494 730 574 763
rect 634 265 714 298
rect 634 209 646 265
rect 702 209 714 265
rect 634 176 714 209
rect 774 177 854 210
rect 774 121 786 177
rect 842 121 854 177
rect 774 88 854 121
<< labels >>
rlabel metal3 774 88 854 210 0 d
port 1 nsew
rlabel metal3 494 730 574 852 0 g
port 2 nsew
rlabel metal3 634 176 714 298 0 s
port 3 nsew
rlabel metal1 -178 -58 1032 0 0 vss
port 4 nsew
<< end >>
