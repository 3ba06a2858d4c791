magic
tech sky130A
magscale 1 2
timestamp 0
<< nmos >>
rect 58 326 158 726
rect 216 326 316 726
rect 374 326 474 726
rect 532 326 632 726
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
rect 474 714 532 726
rect 474 338 486 714
rect 520 338 532 714
rect 474 326 532 338
rect 632 714 690 726
rect 632 338 644 714
rect 678 338 690 714
rect 632 326 690 338
<< ndiffc >>
rect 12 338 46 714
rect 170 338 204 714
rect 328 338 362 714
rect 486 338 520 714
rect 644 338 678 714
<< psubdiff >>
rect -178 992 1348 1004
rect -178 958 -108 992
rect 1278 958 1348 992
rect -178 946 1348 958
rect -178 906 -120 946
rect -178 40 -166 906
rect -132 40 -120 906
rect 1290 906 1348 946
rect -178 0 -120 40
rect 1290 40 1302 906
rect 1336 40 1348 906
rect 1290 0 1348 40
rect -178 -12 1348 0
rect -178 -46 -108 -12
rect 1278 -46 1348 -12
rect -178 -58 1348 -46
<< psubdiffcont >>
rect -108 958 1278 992
rect -166 40 -132 906
rect 1302 40 1336 906
rect -108 -46 1278 -12
<< poly >>
rect 0 808 690 826
rect 0 774 16 808
rect 674 774 690 808
rect 0 756 690 774
rect 58 726 158 756
rect 216 726 316 756
rect 374 726 474 756
rect 532 726 632 756
rect 58 300 158 326
rect 216 300 316 326
rect 374 300 474 326
rect 532 300 632 326
<< polycont >>
rect 16 774 674 808
<< locali >>
rect -166 958 -108 992
rect 1278 958 1336 992
rect -166 906 -132 958
rect 1302 906 1336 958
rect 0 774 16 808
rect 674 774 690 808
rect 12 714 46 730
rect 12 322 46 338
rect 170 714 204 730
rect 170 322 204 338
rect 328 714 362 730
rect 328 322 362 338
rect 486 714 520 730
rect 486 322 520 338
rect 644 714 678 730
rect 644 322 678 338
rect -166 -12 -132 40
rect 1302 -12 1336 40
rect -166 -46 -108 -12
rect 1278 -46 1336 -12
<< viali >>
rect -108 958 1278 992
rect -166 40 -132 906
rect 16 774 674 808
rect 12 338 46 714
rect 170 338 204 714
rect 328 338 362 714
rect 486 338 520 714
rect 644 338 678 714
rect 1302 40 1336 906
rect -108 -46 1278 -12
<< metal1 >>
rect -178 992 1348 1004
rect -178 958 -108 992
rect 1278 958 1348 992
rect -178 946 1348 958
rect -178 906 -120 946
rect -178 40 -166 906
rect -132 40 -120 906
rect 1290 906 1348 946
rect 4 817 686 820
rect 4 808 628 817
rect 4 774 16 808
rect 4 765 628 774
rect 680 765 686 817
rect 4 762 686 765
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
rect 474 714 532 726
rect 474 338 486 714
rect 520 338 532 714
rect 474 263 532 338
rect 474 211 477 263
rect 529 211 532 263
rect 474 205 532 211
rect 632 714 690 726
rect 632 338 644 714
rect 678 338 690 714
rect 316 123 319 175
rect 371 123 374 175
rect 316 117 374 123
rect 632 175 690 338
rect 632 123 635 175
rect 687 123 690 175
rect 632 117 690 123
rect -178 0 -120 40
rect 1290 40 1302 906
rect 1336 40 1348 906
rect 1290 0 1348 40
rect -178 -12 1348 0
rect -178 -46 -108 -12
rect 1278 -46 1348 -12
rect -178 -58 1348 -46
<< via1 >>
rect 628 808 680 817
rect 628 774 674 808
rect 674 774 680 808
rect 628 765 680 774
rect 161 211 213 263
rect 3 123 55 175
rect 477 211 529 263
rect 319 123 371 175
rect 635 123 687 175
<< metal2 >>
rect 616 819 1170 820
rect 616 817 1102 819
rect 616 765 628 817
rect 680 765 1102 817
rect 616 763 1102 765
rect 1158 763 1170 819
rect 616 762 1170 763
rect -12 265 890 266
rect -12 263 822 265
rect -12 211 161 263
rect 213 211 477 263
rect 529 211 822 263
rect -12 209 822 211
rect 878 209 890 265
rect -12 208 890 209
rect -12 177 1030 178
rect -12 175 962 177
rect -12 123 3 175
rect 55 123 319 175
rect 371 123 635 175
rect 687 123 962 175
rect -12 121 962 123
rect 1018 121 1030 177
rect -12 120 1030 121
<< via2 >>
rect 1102 763 1158 819
rect 822 209 878 265
rect 962 121 1018 177
<< metal3 >>
rect 1090 819 1170 852
rect 1090 763 1102 819
rect 1158 763 1170 819
rect 1090 730 1170 763
rect 810 265 890 298
rect 810 209 822 265
rect 878 209 890 265
rect 810 176 890 209
rect 950 177 1030 210
rect 950 121 962 177
rect 1018 121 1030 177
rect 950 88 1030 121
<< labels >>
rlabel metal3 810 176 890 298 0 d
port 1 nsew
rlabel metal3 1090 730 1170 852 0 g
port 2 nsew
rlabel metal3 950 88 1030 210 0 s
port 3 nsew
rlabel metal1 -178 -58 1348 0 0 vss
port 4 nsew
<< end >>
