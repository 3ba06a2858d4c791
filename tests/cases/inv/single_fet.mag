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
rect 474 714 532 726
rect 474 338 486 714
rect 520 338 532 714
rect 158 123 161 175
rect 213 123 216 175
rect 158 117 216 123
rect 474 175 532 338
rect 632 714 690 726
rect 632 338 644 714
rect 678 338 690 714
rect 632 263 690 338
rect 632 211 635 263
rect 687 211 690 263
rect 632 205 690 211
rect 474 123 477 175
rect 529 123 532 175
rect 474 117 532 123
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
rect 3 211 55 263
rect 319 211 371 263
rect 161 123 213 175
rect 635 211 687 263
rect 477 123 529 175
<< metal2 >>
rect 616 819 890 820
rect 616 817 822 819
rect 616 765 628 817
rect 680 765 822 817
rect 616 763 822 765
rect 878 763 890 819
rect 616 762 890 763
rect -12 265 1030 266
rect -12 263 962 265
rect -12 211 3 263
rect 55 211 319 263
rect 371 211 635 263
rect 687 211 962 263
rect -12 209 962 211
rect 1018 209 1030 265
rect -12 208 1030 209
rect -12 177 1170 178
rect -12 175 1102 177
rect -12 123 161 175
rect 213 123 477 175
rect 529 123 1102 175
rect -12 121 1102 123
rect 1158 121 1170 177
rect -12 120 1170 121
<< via2 >>
rect 822 763 878 819
rect 962 209 1018 265
rect 1102 121 1158 177
<< metal3 >>
rect 810 819 890 852
rect 810 763 822 819
rect 878 763 890 819
rect 810 730 890 763
rect 950 265 1030 298
rect 950 209 962 265
rect 1018 209 1030 265
rect 950 176 1030 209
rect 1090 177 1170 210
rect 1090 121 1102 177
rect 1158 121 1170 177
rect 1090 88 1170 121
<< labels >>
rlabel metal3 1090 88 1170 210 0 d
port 1 nsew
rlabel metal3 810 730 890 852 0 g
port 2 nsew
rlabel metal3 950 176 1030 298 0 s
port 3 nsew
rlabel metal1 -178 -58 1348 0 0 vss
port 4 nsew
<< end >>
