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
rect 0 175 58 338
rect 158 714 216 726
rect 158 338 170 714
rect 204 338 216 714
rect 158 263 216 338
rect 158 211 161 263
rect 213 211 216 263
rect 158 205 216 211
rect 316 714 374 726
rect 316 338 328 714
rect 362 338 374 714
rect 0 123 3 175
rect 55 123 58 175
rect 0 117 58 123
rect 316 175 374 338
rect 316 123 319 175
rect 371 123 374 175
rect 316 117 374 123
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
rect 161 211 213 263
rect 3 123 55 175
rect 319 123 371 175
<< metal2 >>
rect 300 819 854 820
rect 300 817 786 819
rect 300 765 312 817
rect 364 765 786 817
rect 300 763 786 765
rect 842 763 854 819
rect 300 762 854 763
rect -12 265 574 266
rect -12 263 506 265
rect -12 211 161 263
rect 213 211 506 263
rect -12 209 506 211
rect 562 209 574 265
rect -12 208 574 209
rect -12 177 714 178
rect -12 175 646 177
rect -12 123 3 175
rect 55 123 319 175
rect 371 123 646 175
rect -12 121 646 123
rect 702 121 714 177
rect -12 120 714 121
<< via2 >>
rect 786 763 842 819
rect 506 209 562 265
rect 646 121 702 177
<< metal3 >>
rect 774 819 854 852
rect 774 763 786 819
rect 842 763 854 819
rect 774 730 854 763
rect 494 265 574 298
rect 494 209 506 265
rect 562 209 574 265
rect 494 176 574 209
rect 634 177 714 210
rect 634 121 646 177
rect 702 121 714 177
rect 634 88 714 121
<< labels >>
rlabel metal3 494 176 574 298 0 d
port 1 nsew
rlabel metal3 774 730 854 852 0 g
port 2 nsew
rlabel metal3 634 88 714 210 0 s
port 3 nsew
rlabel metal1 -178 -58 1032 0 0 vss
port 4 nsew
<< end >>
