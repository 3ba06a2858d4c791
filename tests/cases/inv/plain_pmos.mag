magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1202 -934 1644 1986
<< nwell >>
rect -214 -94 1136 1040
<< pmos >>
rect 58 326 128 726
rect 186 326 256 726
rect 314 326 384 726
<< pdiff >>
rect 0 714 58 726
rect 0 338 12 714
rect 46 338 58 714
rect 0 326 58 338
rect 128 714 186 726
rect 128 338 140 714
rect 174 338 186 714
rect 128 326 186 338
rect 256 714 314 726
rect 256 338 268 714
rect 302 338 314 714
rect 256 326 314 338
rect 384 714 442 726
rect 384 338 396 714
rect 430 338 442 714
rect 384 326 442 338
<< pdiffc >>
rect 12 338 46 714
rect 140 338 174 714
rect 268 338 302 714
rect 396 338 430 714
<< nsubdiff >>
rect -178 992 1100 1004
rect -178 958 -108 992
rect 1030 958 1100 992
rect -178 946 1100 958
rect -178 906 -120 946
rect -178 40 -166 906
rect -132 40 -120 906
rect 1042 906 1100 946
rect -178 0 -120 40
rect 1042 40 1054 906
rect 1088 40 1100 906
rect 1042 0 1100 40
rect -178 -12 1100 0
rect -178 -46 -108 -12
rect 1030 -46 1100 -12
rect -178 -58 1100 -46
<< nsubdiffcont >>
rect -108 958 1030 992
rect -166 40 -132 906
rect 1054 40 1088 906
rect -108 -46 1030 -12
<< poly >>
rect 0 808 442 826
rect 0 774 16 808
rect 426 774 442 808
rect 0 756 442 774
rect 58 726 128 756
rect 186 726 256 756
rect 314 726 384 756
rect 58 300 128 326
rect 186 300 256 326
rect 314 300 384 326
<< polycont >>
rect 16 774 426 808
<< locali >>
rect -166 958 -108 992
rect 1030 958 1088 992
rect -166 906 -132 958
rect 1054 906 1088 958
rect 0 774 16 808
rect 426 774 442 808
rect 12 714 46 730
rect 12 322 46 338
rect 140 714 174 730
rect 140 322 174 338
rect 268 714 302 730
rect 268 322 302 338
rect 396 714 430 730
rect 396 322 430 338
rect -166 -12 -132 40
rect 1054 -12 1088 40
rect -166 -46 -108 -12
rect 1030 -46 1088 -12
<< viali >>
rect -108 958 1030 992
rect -166 40 -132 906
rect 16 774 426 808
rect 12 338 46 714
rect 140 338 174 714
rect 268 338 302 714
rect 396 338 430 714
rect 1054 40 1088 906
rect -108 -46 1030 -12
<< metal1 >>
rect -178 992 1100 1004
rect -178 958 -108 992
rect 1030 958 1100 992
rect -178 946 1100 958
rect -178 906 -120 946
rect -178 40 -166 906
rect -132 40 -120 906
rect 1042 906 1100 946
rect 4 817 438 820
rect 4 808 380 817
rect 4 774 16 808
rect 4 765 380 774
rect 432 765 438 817
rect 4 762 438 765
rect 0 714 58 726
rect 0 338 12 714
rect 46 338 58 714
rect 0 263 58 338
rect 0 211 3 263
rect 55 211 58 263
rect 0 205 58 211
rect 128 714 186 726
rect 128 338 140 714
rect 174 338 186 714
rect 128 175 186 338
rect 256 714 314 726
rect 256 338 268 714
rect 302 338 314 714
rect 256 263 314 338
rect 256 211 259 263
rect 311 211 314 263
rect 256 205 314 211
rect 384 714 442 726
rect 384 338 396 714
rect 430 338 442 714
rect 128 123 131 175
rect 183 123 186 175
rect 128 117 186 123
rect 384 175 442 338
rect 384 123 387 175
rect 439 123 442 175
rect 384 117 442 123
rect -178 0 -120 40
rect 1042 40 1054 906
rect 1088 40 1100 906
rect 1042 0 1100 40
rect -178 -12 1100 0
rect -178 -46 -108 -12
rect 1030 -46 1100 -12
rect -178 -58 1100 -46
<< via1 >>
rect 380 808 432 817
rect 380 774 426 808
rect 426 774 432 808
rect 380 765 432 774
rect 3 211 55 263
rect 259 211 311 263
rect 131 123 183 175
rect 387 123 439 175
<< metal2 >>
rect 368 819 642 820
rect 368 817 574 819
rect 368 765 380 817
rect 432 765 574 817
rect 368 763 574 765
rect 630 763 642 819
rect 368 762 642 763
rect -12 265 782 266
rect -12 263 714 265
rect -12 211 3 263
rect 55 211 259 263
rect 311 211 714 263
rect -12 209 714 211
rect 770 209 782 265
rect -12 208 782 209
rect -12 177 922 178
rect -12 175 854 177
rect -12 123 131 175
rect 183 123 387 175
rect 439 123 854 175
rect -12 121 854 123
rect 910 121 922 177
rect -12 120 922 121
<< via2 >>
rect 574 763 630 819
rect 714 209 770 265
rect 854 121 910 177
<< metal3 >>
rect 562 819 642 852
rect 562 763 574 819
rect 630 763 642 819
rect 562 730 642 763
rect 702 265 782 298
rect 702 209 714 265
rect 770 209 782 265
rect 702 176 782 209
rect 842 177 922 210
rect 842 121 854 177
rect 910 121 922 177
rect 842 88 922 121
<< labels >>
rlabel metal3 842 88 922 210 0 d
port 1 nsew
rlabel metal3 562 730 642 852 0 g
port 2 nsew
rlabel metal3 702 176 782 298 0 s
port 3 nsew
rlabel metal1 -178 -58 1100 0 0 vdd
port 4 nsew
<< end >>
