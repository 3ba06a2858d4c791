magic
tech sky130A
magscale 1 2
timestamp 0
<< nnmos >>
rect 58 326 178 726
rect 236 326 356 726
<< mvndiff >>
rect 0 714 58 726
rect 0 338 12 714
rect 46 338 58 714
rect 0 326 58 338
rect 178 714 236 726
rect 178 338 190 714
rect 224 338 236 714
rect 178 326 236 338
rect 356 714 414 726
rect 356 338 368 714
rect 402 338 414 714
rect 356 326 414 338
<< mvndiffc >>
rect 12 338 46 714
rect 190 338 224 714
rect 368 338 402 714
<< mvpsubdiff >>
rect -178 992 1072 1004
rect -178 958 -108 992
rect 1002 958 1072 992
rect -178 946 1072 958
rect -178 906 -120 946
rect -178 40 -166 906
rect -132 40 -120 906
rect 1014 906 1072 946
rect -178 0 -120 40
rect 1014 40 1026 906
rect 1060 40 1072 906
rect 1014 0 1072 40
rect -178 -12 1072 0
rect -178 -46 -108 -12
rect 1002 -46 1072 -12
rect -178 -58 1072 -46
<< mvpsubdiffcont >>
rect -108 958 1002 992
rect -166 40 -132 906
rect 1026 40 1060 906
rect -108 -46 1002 -12
<< poly >>
rect 0 808 414 826
rect 0 774 16 808
rect 398 774 414 808
rect 0 756 414 774
rect 58 726 178 756
rect 236 726 356 756
rect 58 300 178 326
rect 236 300 356 326
<< polycont >>
rect 16 774 398 808
<< locali >>
rect -166 958 -108 992
rect 1002 958 1060 992
rect -166 906 -132 958
rect 1026 906 1060 958
rect 0 774 16 808
rect 398 774 414 808
rect 12 714 46 730
rect 12 322 46 338
rect 190 714 224 730
rect 190 322 224 338
rect 368 714 402 730
rect 368 322 402 338
rect -166 -12 -132 40
rect 1026 -12 1060 40
rect -166 -46 -108 -12
rect 1002 -46 1060 -12
<< viali >>
rect -108 958 1002 992
rect -166 40 -132 906
rect 16 774 398 808
rect 12 338 46 714
rect 190 338 224 714
rect 368 338 402 714
rect 1026 40 1060 906
rect -108 -46 1002 -12
<< metal1 >>
rect -178 992 1072 1004
rect -178 958 -108 992
rect 1002 958 1072 992
rect -178 946 1072 958
rect -178 906 -120 946
rect -178 40 -166 906
rect -132 40 -120 906
rect 1014 906 1072 946
rect 4 817 410 820
rect 4 808 352 817
rect 4 774 16 808
rect 4 765 352 774
rect 404 765 410 817
rect 4 762 410 765
rect 0 714 58 726
rect 0 338 12 714
rect 46 338 58 714
rect 0 175 58 338
rect 178 714 236 726
rect 178 338 190 714
rect 224 338 236 714
rect 178 263 236 338
rect 178 211 181 263
rect 233 211 236 263
rect 178 205 236 211
rect 356 714 414 726
rect 356 338 368 714
rect 402 338 414 714
rect 0 123 3 175
rect 55 123 58 175
rect 0 117 58 123
rect 356 175 414 338
rect 356 123 359 175
rect 411 123 414 175
rect 356 117 414 123
rect -178 0 -120 40
rect 1014 40 1026 906
rect 1060 40 1072 906
rect 1014 0 1072 40
rect -178 -12 1072 0
rect -178 -46 -108 -12
rect 1002 -46 1072 -12
rect -178 -58 1072 -46
<< via1 >>
rect 352 808 404 817
rect 352 774 398 808
rect 398 774 404 808
rect 352 765 404 774
rect 181 211 233 263
rect 3 123 55 175
rect 359 123 411 175
<< metal2 >>
rect 340 819 894 820
rect 340 817 826 819
rect 340 765 352 817
rect 404 765 826 817
rect 340 763 826 765
rect 882 763 894 819
rect 340 762 894 763
rect -12 265 614 266
rect -12 263 546 265
rect -12 211 181 263
rect 233 211 546 263
rect -12 209 546 211
rect 602 209 614 265
rect -12 208 614 209
rect -12 177 754 178
rect -12 175 686 177
rect -12 123 3 175
rect 55 123 359 175
rect 411 123 686 175
rect -12 121 686 123
rect 742 121 754 177
rect -12 120 754 121
<< via2 >>
rect 826 763 882 819
rect 546 209 602 265
rect 686 121 742 177
<< metal3 >>
rect 814 819 894 852
rect 814 763 826 819
rect 882 763 894 819
rect 814 730 894 763
rect 534 265 614 298
rect 534 209 546 265
rect 602 209 614 265
rect 534 176 614 209
rect 674 177 754 210
rect 674 121 686 177
rect 742 121 754 177
rect 674 88 754 121
<< labels >>
rlabel metal3 534 176 614 298 0 d
port 1 nsew
rlabel metal3 814 730 894 852 0 g
port 2 nsew
rlabel metal3 674 88 754 210 0 s
port 3 nsew
rlabel metal1 -178 -58 1072 0 0 vss
port 4 nsew
<< end >>
