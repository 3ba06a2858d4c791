magic
tech sky130A
magscale 1 2
timestamp 0
<< metal2 >>
rect -24 47111 4642 47171
rect -26 52274 10102 52334
rect -2741 91233 -2681 91374
rect -2777 93371 -2717 93512
rect -30 20976 30 21117
rect -30 28576 30 28717
rect -30 58385 30 58526
rect -30 60959 30 61100
rect -30 6880 30 7021
rect -30 69275 30 69416
rect -30 76114 30 76255
rect -30 84430 30 84571
rect -30 922 30 1063
rect -350 20856 -290 20997
rect -3574 40707 -3514 40848
rect -3715 44285 -3655 44426
rect -3717 47819 -3657 47960
rect -3945 14920 -3885 15061
rect -4790 95357 -4730 95987
rect -5337 68843 -280 68903
rect -5337 83998 -280 84058
rect -6984 6568 -120 6628
rect -8662 20232 -7372 20292
rect -8662 68723 -5117 68783
rect -8662 14608 -6624 14668
rect -8822 20112 -7092 20172
rect -8822 28144 -120 28204
rect -8822 14488 -6764 14548
rect -8982 93023 -4824 93083
rect -8982 19992 -658 20052
rect -9142 83878 -5117 83938
rect -9142 95197 -4860 95257
rect -9302 92903 -4684 92963
rect -9302 95077 -4720 95137
rect -9462 20472 9462 20532
rect -9462 28384 -280 28444
rect -9782 6448 9782 6508
rect -10582 43817 10582 43877
rect -10582 52274 -86 52334
rect -10742 43697 10742 43757
rect -10742 46391 -84 46451
rect -10742 68603 -5397 68663
rect -10742 83758 -5397 83818
rect -10902 43577 10902 43637
rect -10902 92783 -4964 92843
rect -11062 46271 11062 46331
rect -11062 94957 -5000 95017
rect -11542 28264 11542 28324
rect -11542 40515 -3504 40575
rect -11542 6688 11542 6748
rect -11542 69083 11542 69143
rect -11542 730 11542 790
rect -11542 84238 11542 84298
rect -11542 91041 -2671 91101
rect -11542 14728 -3875 14788
rect -11542 19872 -518 19932
rect -11702 20352 -280 20412
rect -11702 44057 -3645 44117
rect -11702 47351 -3647 47411
rect -11702 52874 -1376 52934
rect -11702 58157 11702 58217
rect -11702 60731 11702 60791
rect -11702 68963 -120 69023
rect -11702 75886 11702 75946
rect -11702 84118 -120 84178
rect -11702 93143 -2707 93203
rect -11942 28024 11222 28084
rect -11942 43457 9622 43517
rect -1446 53342 -1386 53483
rect -190 0 -130 630
rect 2105 57797 10902 57857
rect 2131 47231 11542 47291
rect 2141 47783 2201 47924
rect 2143 44249 2203 44390
rect 2245 57917 10262 57977
rect 2290 40515 11542 40575
rect 2300 40707 2360 40848
rect 2385 58037 10742 58097
rect 2671 91041 11542 91101
rect 2681 91233 2741 91374
rect 2707 93143 11702 93203
rect 2717 93371 2777 93512
rect 280 20352 11702 20412
rect 280 28384 9462 28444
rect 280 68843 5337 68903
rect 280 83998 5337 84058
rect 290 20856 350 20997
rect 2996 52514 9782 52574
rect 3136 52754 11542 52814
rect 3276 52634 11382 52694
rect 3278 46511 9622 46571
rect 3387 52874 11702 52934
rect 3521 60371 11382 60431
rect 3557 53306 3617 53447
rect 3661 60491 9942 60551
rect 3707 52994 10262 53054
rect 3801 60611 10742 60671
rect 3875 14728 11542 14788
rect 3885 14920 3945 15061
rect 4242 47351 11702 47411
rect 4412 47783 4472 47924
rect 4637 44057 11702 44117
rect 4647 44285 4707 44426
rect 4684 92903 9302 92963
rect 4720 95077 9302 95137
rect 4730 95357 4790 95987
rect 4739 40707 4799 40848
rect 4824 93023 8982 93083
rect 4860 95197 9142 95257
rect 4964 92783 10902 92843
rect 4973 53306 5033 53447
rect 4984 46631 10422 46691
rect 5000 94957 11062 95017
rect 5117 68723 8662 68783
rect 5117 83878 9142 83938
rect 5123 53114 10422 53174
rect 518 19872 11542 19932
rect 5397 68603 10742 68663
rect 5397 83758 10742 83818
rect 5828 47783 5888 47924
rect 5978 47471 10102 47531
rect 658 19992 8982 20052
rect 6624 14608 8662 14668
rect 6720 40707 6780 40848
rect 6764 14488 8822 14548
rect 6769 44249 6829 44390
rect 7092 20112 8822 20172
rect 7242 46751 11382 46811
rect 7244 47783 7304 47924
rect 7372 20232 8662 20292
rect 7382 46871 9782 46931
rect 7394 47591 9942 47651
rect 7522 46991 10582 47051
rect 114 52394 10742 52454
rect 116 46391 10742 46451
rect 120 28144 8822 28204
rect 120 6568 6984 6628
rect 120 68963 11702 69023
rect 120 84118 11702 84178
rect 130 0 190 630
rect 169 43937 11542 43997
<< metal3 >>
rect -200 2494 -120 6642
rect -200 28130 -120 30060
rect -200 546 -120 2582
rect -200 68949 -120 70935
rect -200 84104 -120 86090
rect -24 44611 56 47185
rect -26 48145 54 52348
rect -2751 91027 -2671 91315
rect -2787 93129 -2707 93453
rect -3584 40501 -3504 40789
rect -360 20338 -280 20938
rect -360 2318 -280 6522
rect -360 28370 -280 29884
rect -360 68829 -280 70759
rect -360 83984 -280 85914
rect -3725 44043 -3645 44367
rect -3727 47337 -3647 47901
rect -3955 14714 -3875 15002
rect -40 20458 40 21058
rect -40 28250 40 28658
rect -40 58143 40 58467
rect -40 60717 40 61041
rect -40 6674 40 6962
rect -40 69069 40 69357
rect -40 716 40 1004
rect -40 75872 40 76196
rect -40 84224 40 84512
rect -4764 91647 -4684 92977
rect -4800 93785 -4720 95151
rect -4800 93785 -4720 95441
rect -4904 91559 -4824 93097
rect -4940 93697 -4860 95271
rect -5044 92401 -4964 92857
rect -5080 94539 -5000 95031
rect -5197 65030 -5117 68797
rect -5197 80185 -5117 83952
rect -5337 64854 -5257 68917
rect -5337 80009 -5257 84072
rect -5477 66366 -5397 68677
rect -5477 81521 -5397 83832
rect -598 17399 -518 19946
rect -6704 10951 -6624 14682
rect -6844 10775 -6764 14562
rect -6984 6554 -6904 8949
rect -7172 17575 -7092 20186
rect -738 17575 -658 20066
rect -7452 18285 -7372 20306
rect -8662 14594 -8582 68797
rect -8822 14474 -8742 28218
rect -8982 19978 -8902 93097
rect -9142 83864 -9062 95271
rect -9302 92889 -9222 95151
rect -9462 20458 -9382 28458
rect -9622 43443 -9542 43563
rect -9782 6434 -9702 6554
rect -1028 24435 -948 28218
rect -10582 43803 -10502 52348
rect -10742 43683 -10662 83832
rect -10902 43563 -10822 92857
rect -11062 46257 -10982 95031
rect -11222 28010 -11142 28130
rect -11542 200 -11462 91115
rect -11702 20338 -11622 95787
rect -11942 0 11942 400
rect -11942 95587 11942 95987
rect -1308 25635 -1228 28098
rect -1456 52860 -1376 53424
rect -164 44699 -84 46465
rect -166 48233 -86 52348
rect 2105 53756 2185 57871
rect 2131 47217 2211 47865
rect 2133 43923 2213 44331
rect 2245 53668 2325 57991
rect 2290 40501 2370 40789
rect 2385 54910 2465 58111
rect 2671 91027 2751 91315
rect 2707 93129 2787 93453
rect 280 20338 360 20938
rect 280 2406 360 6522
rect 280 28370 360 29972
rect 280 68829 360 70847
rect 280 83984 360 86002
rect 29 41121 109 43891
rect 2996 48197 3076 52588
rect 2998 44663 3078 46345
rect 309 43075 389 43891
rect 3136 48109 3216 52828
rect 3138 44575 3218 47305
rect 3155 41121 3235 43771
rect 3276 48951 3356 52708
rect 3278 45417 3358 46585
rect 3295 41033 3375 44011
rect 3387 52860 3467 53994
rect 3435 41875 3515 43531
rect 3521 58799 3601 60445
rect 3547 52740 3627 53388
rect 3661 58711 3741 60565
rect 3707 52980 3787 53906
rect 3801 59953 3881 60685
rect 3875 14714 3955 15002
rect 4242 47337 4322 48471
rect 4402 47217 4482 47865
rect 4562 47097 4642 48383
rect 4637 44043 4717 44367
rect 4684 91647 4764 92977
rect 4720 93785 4800 95151
rect 4720 93785 4800 95441
rect 4729 40501 4809 40789
rect 4803 52860 4883 53994
rect 4824 91559 4904 93097
rect 4844 44699 4924 46345
rect 4860 93697 4940 95271
rect 4907 41121 4987 43531
rect 4963 52740 5043 53388
rect 4964 92401 5044 92857
rect 4984 44611 5064 46705
rect 5000 94539 5080 95031
rect 5047 41033 5127 44011
rect 5117 65030 5197 68797
rect 5117 80185 5197 83952
rect 5123 53100 5203 53906
rect 5124 45453 5204 46345
rect 518 17399 598 19946
rect 5187 41875 5267 43531
rect 5257 64854 5337 68917
rect 5257 80009 5337 84072
rect 5397 66366 5477 68677
rect 5397 81521 5477 83832
rect 5658 47337 5738 48471
rect 5818 47217 5898 47865
rect 5978 47457 6058 48383
rect 658 17575 738 20066
rect 6624 10951 6704 14682
rect 6710 40501 6790 40789
rect 6759 43923 6839 44331
rect 6764 10775 6844 14562
rect 6904 6554 6984 8949
rect 7074 47337 7154 48471
rect 7092 17575 7172 20186
rect 7117 41121 7197 43651
rect 7234 47217 7314 47865
rect 7242 44663 7322 46825
rect 7257 41033 7337 44011
rect 7372 18285 7452 20306
rect 7382 44575 7462 46945
rect 7394 47577 7474 48383
rect 7397 41875 7477 43651
rect 7522 45817 7602 47065
rect 8582 14594 8662 68797
rect 8742 14474 8822 28218
rect 8902 19978 8982 93097
rect 9062 83864 9142 95271
rect 9222 92889 9302 95151
rect 9382 20458 9462 28458
rect 948 24435 1028 28218
rect 9542 43443 9622 46585
rect 9702 6434 9782 52588
rect 9862 47577 9942 60565
rect 10022 47457 10102 52348
rect 10182 52980 10262 57991
rect 10342 46617 10422 53188
rect 10502 43803 10582 47065
rect 10662 43683 10742 83832
rect 10822 43563 10902 92857
rect 10982 46257 11062 95031
rect 11142 28010 11222 28130
rect 11302 46737 11382 60445
rect 114 49387 194 52468
rect 11462 200 11542 91115
rect 116 45853 196 46465
rect 11622 20338 11702 95787
rect 120 2582 200 6642
rect 120 28130 200 30148
rect 120 546 200 2670
rect 120 68949 200 71023
rect 120 84104 200 86178
rect 1228 25635 1308 28098
rect 169 41033 249 44011
<< via1 >>
rect -26 21057 26 21109
rect -26 28657 26 28709
rect -26 58466 26 58518
rect -26 61040 26 61092
rect -26 69356 26 69408
rect -26 6961 26 7013
rect -26 76195 26 76247
rect -26 84511 26 84563
rect -26 1003 26 1055
rect -2737 91314 -2685 91366
rect -2773 93452 -2721 93504
rect -346 20937 -294 20989
rect -3570 40788 -3518 40840
rect -3711 44366 -3659 44418
rect -3713 47900 -3661 47952
rect -3941 15001 -3889 15053
rect -1442 53423 -1390 53475
rect 2145 47864 2197 47916
rect 2147 44330 2199 44382
rect 2304 40788 2356 40840
rect 2685 91314 2737 91366
rect 2721 93452 2773 93504
rect 294 20937 346 20989
rect 3561 53387 3613 53439
rect 3889 15001 3941 15053
rect 4416 47864 4468 47916
rect 4651 44366 4703 44418
rect 4743 40788 4795 40840
rect 4977 53387 5029 53439
rect 5832 47864 5884 47916
rect 6724 40788 6776 40840
rect 6773 44330 6825 44382
rect 7248 47864 7300 47916
<< via2 >>
rect -2739 91043 -2683 91099
rect -2739 91243 -2683 91299
rect -2775 93145 -2719 93201
rect -2775 93381 -2719 93437
rect -28 20474 28 20530
rect -28 20986 28 21042
rect -28 28266 28 28322
rect -28 28586 28 28642
rect -28 58159 28 58215
rect -28 58395 28 58451
rect -28 60733 28 60789
rect -28 60969 28 61025
rect -28 6690 28 6746
rect -28 6890 28 6946
rect -28 69085 28 69141
rect -28 69285 28 69341
rect -28 732 28 788
rect -28 75888 28 75944
rect -28 76124 28 76180
rect -28 84240 28 84296
rect -28 84440 28 84496
rect -28 932 28 988
rect -348 20354 -292 20410
rect -348 20866 -292 20922
rect -348 2334 -292 2390
rect -348 28386 -292 28442
rect -348 29812 -292 29868
rect -348 6450 -292 6506
rect -348 68845 -292 68901
rect -348 70687 -292 70743
rect -348 84000 -292 84056
rect -348 85842 -292 85898
rect -3572 40517 -3516 40573
rect -3572 40717 -3516 40773
rect -3713 44059 -3657 44115
rect -3713 44295 -3657 44351
rect -3715 47353 -3659 47409
rect -3715 47829 -3659 47885
rect -3943 14730 -3887 14786
rect -3943 14930 -3887 14986
rect -4752 92905 -4696 92961
rect -4788 95079 -4732 95135
rect -4788 95369 -4732 95425
rect -4892 93025 -4836 93081
rect -4928 95199 -4872 95255
rect -5032 92785 -4976 92841
rect -5068 94959 -5012 95015
rect -5185 68725 -5129 68781
rect -5185 83880 -5129 83936
rect -5325 68845 -5269 68901
rect -5325 84000 -5269 84056
rect -5465 68605 -5409 68661
rect -5465 83760 -5409 83816
rect -586 19874 -530 19930
rect -6692 14610 -6636 14666
rect -6832 14490 -6776 14546
rect -6972 6570 -6916 6626
rect -7160 20114 -7104 20170
rect -726 19994 -670 20050
rect -7440 20234 -7384 20290
rect -8650 20234 -8594 20290
rect -8650 68725 -8594 68781
rect -8650 14610 -8594 14666
rect -8810 20114 -8754 20170
rect -8810 28146 -8754 28202
rect -8810 14490 -8754 14546
rect -8970 93025 -8914 93081
rect -8970 19994 -8914 20050
rect -9130 83880 -9074 83936
rect -9130 95199 -9074 95255
rect -9290 92905 -9234 92961
rect -9290 95079 -9234 95135
rect -9450 20474 -9394 20530
rect -9450 28386 -9394 28442
rect -9610 43459 -9554 43515
rect -9770 6450 -9714 6506
rect -1016 28146 -960 28202
rect -10570 43819 -10514 43875
rect -10570 52276 -10514 52332
rect -10730 43699 -10674 43755
rect -10730 46393 -10674 46449
rect -10730 68605 -10674 68661
rect -10730 83760 -10674 83816
rect -10890 43579 -10834 43635
rect -10890 92785 -10834 92841
rect -11050 46273 -10994 46329
rect -11050 94959 -10994 95015
rect -11210 28026 -11154 28082
rect -11530 28266 -11474 28322
rect -11530 40517 -11474 40573
rect -11530 6690 -11474 6746
rect -11530 69085 -11474 69141
rect -11530 732 -11474 788
rect -11530 84240 -11474 84296
rect -11530 91043 -11474 91099
rect -11530 14730 -11474 14786
rect -11530 19874 -11474 19930
rect -11690 20354 -11634 20410
rect -11690 44059 -11634 44115
rect -11690 47353 -11634 47409
rect -11690 52876 -11634 52932
rect -11690 58159 -11634 58215
rect -11690 60733 -11634 60789
rect -11690 68965 -11634 69021
rect -11690 75888 -11634 75944
rect -11690 84120 -11634 84176
rect -11690 93145 -11634 93201
rect -12 47113 44 47169
rect -1296 28026 -1240 28082
rect -14 52276 42 52332
rect -1444 52876 -1388 52932
rect -1444 53352 -1388 53408
rect -152 46393 -96 46449
rect -154 52276 -98 52332
rect -188 2510 -132 2566
rect -188 28146 -132 28202
rect -188 29988 -132 30044
rect -188 562 -132 618
rect -188 6570 -132 6626
rect -188 68965 -132 69021
rect -188 70863 -132 70919
rect -188 84120 -132 84176
rect -188 86018 -132 86074
rect 2117 57799 2173 57855
rect 2143 47233 2199 47289
rect 2143 47793 2199 47849
rect 2145 43939 2201 43995
rect 2145 44259 2201 44315
rect 2257 57919 2313 57975
rect 2302 40517 2358 40573
rect 2302 40717 2358 40773
rect 2397 58039 2453 58095
rect 2683 91043 2739 91099
rect 2683 91243 2739 91299
rect 2719 93145 2775 93201
rect 2719 93381 2775 93437
rect 292 20354 348 20410
rect 292 20866 348 20922
rect 292 2422 348 2478
rect 292 28386 348 28442
rect 292 29900 348 29956
rect 292 6450 348 6506
rect 292 68845 348 68901
rect 292 70775 348 70831
rect 292 84000 348 84056
rect 292 85930 348 85986
rect 3008 52516 3064 52572
rect 3010 46273 3066 46329
rect 3148 52756 3204 52812
rect 3150 47233 3206 47289
rect 3167 43699 3223 43755
rect 321 43819 377 43875
rect 3288 52636 3344 52692
rect 3290 46513 3346 46569
rect 3307 43939 3363 43995
rect 3399 52876 3455 52932
rect 3399 53922 3455 53978
rect 3447 43459 3503 43515
rect 3533 60373 3589 60429
rect 3559 52756 3615 52812
rect 3559 53316 3615 53372
rect 3673 60493 3729 60549
rect 3719 52996 3775 53052
rect 3719 53834 3775 53890
rect 3813 60613 3869 60669
rect 3887 14730 3943 14786
rect 3887 14930 3943 14986
rect 41 43819 97 43875
rect 4254 47353 4310 47409
rect 4254 48399 4310 48455
rect 4414 47233 4470 47289
rect 4414 47793 4470 47849
rect 4574 47113 4630 47169
rect 4574 48311 4630 48367
rect 4649 44059 4705 44115
rect 4649 44295 4705 44351
rect 4696 92905 4752 92961
rect 4732 95079 4788 95135
rect 4732 95369 4788 95425
rect 4741 40517 4797 40573
rect 4741 40717 4797 40773
rect 4815 52876 4871 52932
rect 4815 53922 4871 53978
rect 4836 93025 4892 93081
rect 4856 46273 4912 46329
rect 4872 95199 4928 95255
rect 4919 43459 4975 43515
rect 4975 52756 5031 52812
rect 4975 53316 5031 53372
rect 4976 92785 5032 92841
rect 4996 46633 5052 46689
rect 5012 94959 5068 95015
rect 5059 43939 5115 43995
rect 5129 68725 5185 68781
rect 5129 83880 5185 83936
rect 5135 53116 5191 53172
rect 5135 53834 5191 53890
rect 5136 46273 5192 46329
rect 5199 43459 5255 43515
rect 5269 68845 5325 68901
rect 5269 84000 5325 84056
rect 530 19874 586 19930
rect 5409 68605 5465 68661
rect 5409 83760 5465 83816
rect 5670 47353 5726 47409
rect 5670 48399 5726 48455
rect 5830 47233 5886 47289
rect 5830 47793 5886 47849
rect 5990 47473 6046 47529
rect 5990 48311 6046 48367
rect 6636 14610 6692 14666
rect 670 19994 726 20050
rect 6722 40517 6778 40573
rect 6722 40717 6778 40773
rect 6771 43939 6827 43995
rect 6771 44259 6827 44315
rect 6776 14490 6832 14546
rect 6916 6570 6972 6626
rect 7086 47353 7142 47409
rect 7086 48399 7142 48455
rect 7104 20114 7160 20170
rect 7129 43579 7185 43635
rect 7246 47233 7302 47289
rect 7246 47793 7302 47849
rect 7254 46753 7310 46809
rect 7269 43939 7325 43995
rect 7384 20234 7440 20290
rect 7394 46873 7450 46929
rect 7406 47593 7462 47649
rect 7406 48311 7462 48367
rect 7409 43579 7465 43635
rect 7534 46993 7590 47049
rect 8594 20234 8650 20290
rect 8594 68725 8650 68781
rect 8594 14610 8650 14666
rect 8754 20114 8810 20170
rect 8754 28146 8810 28202
rect 8754 14490 8810 14546
rect 8914 93025 8970 93081
rect 8914 19994 8970 20050
rect 9074 83880 9130 83936
rect 9074 95199 9130 95255
rect 9234 92905 9290 92961
rect 9234 95079 9290 95135
rect 9394 20474 9450 20530
rect 9394 28386 9450 28442
rect 9554 43459 9610 43515
rect 9554 46513 9610 46569
rect 960 28146 1016 28202
rect 9714 46873 9770 46929
rect 9714 52516 9770 52572
rect 9714 6450 9770 6506
rect 9874 47593 9930 47649
rect 9874 60493 9930 60549
rect 10034 47473 10090 47529
rect 10034 52276 10090 52332
rect 10194 52996 10250 53052
rect 10194 57919 10250 57975
rect 10354 46633 10410 46689
rect 10354 53116 10410 53172
rect 10514 43819 10570 43875
rect 10514 46993 10570 47049
rect 10674 43699 10730 43755
rect 10674 46393 10730 46449
rect 10674 52396 10730 52452
rect 10674 58039 10730 58095
rect 10674 60613 10730 60669
rect 10674 68605 10730 68661
rect 10674 83760 10730 83816
rect 10834 43579 10890 43635
rect 10834 57799 10890 57855
rect 10834 92785 10890 92841
rect 10994 46273 11050 46329
rect 10994 94959 11050 95015
rect 11154 28026 11210 28082
rect 11314 46753 11370 46809
rect 11314 52636 11370 52692
rect 11314 60373 11370 60429
rect 11474 28266 11530 28322
rect 11474 40517 11530 40573
rect 11474 43939 11530 43995
rect 11474 47233 11530 47289
rect 11474 52756 11530 52812
rect 11474 6690 11530 6746
rect 11474 69085 11530 69141
rect 11474 732 11530 788
rect 11474 84240 11530 84296
rect 11474 91043 11530 91099
rect 11474 14730 11530 14786
rect 11474 19874 11530 19930
rect 11634 20354 11690 20410
rect 11634 44059 11690 44115
rect 11634 47353 11690 47409
rect 11634 52876 11690 52932
rect 11634 58159 11690 58215
rect 11634 60733 11690 60789
rect 11634 68965 11690 69021
rect 11634 75888 11690 75944
rect 11634 84120 11690 84176
rect 11634 93145 11690 93201
rect 1240 28026 1296 28082
rect 126 52396 182 52452
rect 128 46393 184 46449
rect 132 2598 188 2654
rect 132 28146 188 28202
rect 132 30076 188 30132
rect 132 562 188 618
rect 132 6570 188 6626
rect 132 68965 188 69021
rect 132 70951 188 71007
rect 132 84120 188 84176
rect 132 86106 188 86162
rect 181 43939 237 43995
use cccs_rin  xrin
timestamp 0
transform 1 0 -1086 0 1 2670
box -178 -1670 2350 3568
use cccs_sf  xsf
timestamp 0
transform -1 0 6504 0 1 7016
box -658 -58 13666 7262
use cccs_m23  xm23p
timestamp 0
transform -1 0 -858 0 1 15056
box -658 -58 6772 4606
use cccs_m23  xm23n
timestamp 0
transform 1 0 858 0 1 15056
box -658 -58 6772 4606
use cccs_rmos  xrmos
timestamp 0
transform 1 0 -828 0 1 21112
box -970 -370 2626 6702
use cccs_rbody  xrbody
timestamp 0
transform 1 0 -1122 0 1 30324
box -178 -1670 2422 9981
use cccs_nsg  xnvb
timestamp 0
transform 1 0 -7477 0 1 40843
box -178 -58 8044 2404
use cccs_nmul  xnbp
timestamp 0
transform 1 0 1145 0 1 40843
box -178 -58 2548 1204
use cccs_nref  xnref
timestamp 0
transform 1 0 4271 0 1 40843
box -178 -58 1174 1204
use cccs_ncb  xnvcn
timestamp 0
transform 1 0 6023 0 1 40843
box -178 -58 1632 1204
use cccs_pbias  xpref
timestamp 0
transform 1 0 -7566 0 1 44421
box -214 -94 7976 1640
use cccs_nmul  xnvcp
timestamp 0
transform 1 0 988 0 1 44385
box -178 -58 2548 1204
use cccs_pcb  xpvcp
timestamp 0
transform 1 0 4150 0 1 44421
box -214 -94 1268 1240
use cccs_sgf  xsgf
timestamp 0
transform 1 0 5996 0 1 44385
box -178 -58 1784 1604
use cccs_pbias  xpvb
timestamp 0
transform 1 0 -7568 0 1 47955
box -214 -94 7976 1640
use cccs_sgs  xsgs
timestamp 0
transform 1 0 986 0 1 47919
box -178 -58 2548 1204
use cccs_rdeg1  xrref
timestamp 0
transform 1 0 4112 0 1 48471
box -178 -610 838 3593
use cccs_rdeg1  xrvb
timestamp 0
transform 1 0 5528 0 1 48471
box -178 -610 838 3593
use cccs_rdeg1  xrsg
timestamp 0
transform 1 0 6944 0 1 48471
box -178 -610 838 3593
use cccs_pbias  xpvcn
timestamp 0
transform 1 0 -5297 0 1 53478
box -214 -94 7976 1640
use cccs_rdeg1  xrvcn
timestamp 0
transform 1 0 3257 0 1 53994
box -178 -610 838 3593
use cccs_rdeg1  xrvcp
timestamp 0
transform 1 0 4673 0 1 53994
box -178 -610 838 3593
use cccs_pbias  xpsg
timestamp 0
transform 1 0 -3881 0 1 58521
box -214 -94 7976 1640
use cccs_psrc  xpsi
timestamp 0
transform -1 0 4997 0 1 61095
box -694 -94 10688 7298
use cccs_rdeg  xrdi
timestamp 0
transform 1 0 -1086 0 1 71023
box -178 -1670 2350 4653
use cccs_psrc  xpso
timestamp 0
transform -1 0 4997 0 1 76250
box -694 -94 10688 7298
use cccs_rdeg  xrdo
timestamp 0
transform 1 0 -1086 0 1 86178
box -178 -1670 2350 4653
use cccs_ncas  xcnp
timestamp 0
transform -1 0 -378 0 1 91369
box -178 -58 4844 1204
use cccs_ncas  xcnn
timestamp 0
transform 1 0 378 0 1 91369
box -178 -58 4844 1204
use cccs_pcas  xcpp
timestamp 0
transform -1 0 -414 0 1 93507
box -214 -94 4880 1240
use cccs_pcas  xcpn
timestamp 0
transform 1 0 414 0 1 93507
box -214 -94 4880 1240
<< labels >>
rlabel metal2 -9782 6448 9782 6508 0 sg
rlabel metal2 7522 46991 10582 47051 0 vb
rlabel metal2 -10742 46391 -84 46451 0 vbp
rlabel metal2 -24 47111 4642 47171 0 sref
rlabel metal2 -11062 46271 11062 46331 0 vcp
rlabel metal2 4984 46631 10422 46691 0 svcp
rlabel metal2 7242 46751 11382 46811 0 xs
rlabel metal2 5978 47471 10102 47531 0 svb
rlabel metal2 7394 47591 9942 47651 0 ssg
rlabel metal2 3707 52994 10262 53054 0 svcn
rlabel metal2 -8662 14608 -6624 14668 0 xp
rlabel metal2 6624 14608 8662 14668 0 xn
rlabel metal2 -8822 14488 -6764 14548 0 vop
rlabel metal2 6764 14488 8822 14548 0 von
rlabel metal2 -8982 19992 -658 20052 0 ncp
rlabel metal2 658 19992 8982 20052 0 ncn
rlabel metal2 -9462 20472 9462 20532 0 body
rlabel metal2 -11942 28024 -11822 28084 0 vctrl
port 7 nsew
rlabel metal2 -11942 43457 -11822 43517 0 ibias
port 8 nsew
rlabel metal2 -10902 43577 10902 43637 0 vcn
rlabel metal2 -5337 68843 -280 68903 0 sip
rlabel metal2 280 68843 5337 68903 0 sin
rlabel metal2 -9142 83878 -5117 83938 0 pcp
rlabel metal2 5117 83878 9142 83938 0 pcn
rlabel metal2 -5337 83998 -280 84058 0 sop
rlabel metal2 280 83998 5337 84058 0 son
rlabel metal2 -190 0 -130 60 0 iinp
port 3 nsew
rlabel metal2 130 0 190 60 0 iinn
port 4 nsew
rlabel metal2 -4790 95927 -4730 95987 0 ioutp
port 5 nsew
rlabel metal2 4730 95927 4790 95987 0 ioutn
port 6 nsew
rlabel metal3 -11942 0 11942 400 0 vss
port 2 nsew
rlabel metal3 -11942 95587 11942 95987 0 vdd
port 1 nsew
<< end >>
