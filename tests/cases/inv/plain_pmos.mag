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
rect 0 175 58 338
rect 128 714 186 726
rect 128 338 140 714
rect 174 338 186 714
rect 128 263 186 338
rect 128 211 131 263
rect 183 211 186 263
rect 128 205 186 211
rect 256 714 314 726
rect 256 338 268 714
rect 302 338 314 714
rect 0 123 3 175
rect 55 123 58 175
rect 0 117 58 123
rect 256 175 314 338
rect 384 714 442 726
rect 384 338 396 714
rect 430 338 442 714
rect 384 263 442 338
rect 384 211 387 263
rect 439 211 442 263
rect 384 205 442 211
rect 256 123 259 175
rect 311 123 314 175
rect 256 117 314 123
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
rect 131 211 183 263
rect 3 123 55 175
rect 387 211 439 263
rect 259 123 311 175
<< metal2 >>
rect 368 819 922 820
rect 368 817 854 819
rect 368 765 380 817
rect 432 765 854 817
rect 368 763 854 765
rect 910 763 922 819
rect 368 762 922 763
rect -12 265 642 266
rect -12 263 574 265
rect -12 211 131 263
rect 183 211 387 263
rect 439 211 574 263
rect -12 209 574 211
rect 630 209 642 265
rect -12 208 642 209
rect -12 177 782 178
rect -12 175 714 177
rect -12 123 3 175
rect 55 123 259 175
rect 311 123 714 175
rect -12 121 714 123
rect 770 121 782 177
rect -12 120 782 121
<< via2 >>
rect 854 763 910 819
rect 574 209 630 265
rect 714 121 770 177
<< metal3 >>
rect 842 819 922 852
rect 842 763 854 819
rect 910 763 922 819
rect 842 730 922 763
rect 562 265 642 298
rect 562 209 574 265
rect 630 209 642 265
rect 562 176 642 209
rect 702 177 782 210
rect 702 121 714 177
rect 770 121 782 177
rect 702 88 782 121
<< labels >>
rlabel metal3 562 176 642 298 0 d
port 1 nsew
rlabel metal3 842 730 922 852 0 g
port 2 nsew
rlabel metal3 702 88 782 210 0 s
port 3 nsew
rlabel metal1 -178 -58 1100 0 0 vdd
port 4 nsew
<< end >>
