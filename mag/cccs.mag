magic
tech sky130A
magscale 1 2
timestamp 0
<< metal2 >>
rect -219 0 -159 630
rect -24 47711 4642 47771
rect -26 52874 10102 52934
rect -2741 91833 -2681 91974
rect -2777 93971 -2717 94112
rect -30 58985 30 59126
rect -30 61559 30 61700
rect -30 6880 30 7021
rect -30 69875 30 70016
rect -30 76714 30 76855
rect -30 85030 30 85171
rect -30 922 30 1063
rect -30 15592 30 15733
rect -350 15472 -290 15613
rect -3574 41307 -3514 41448
rect -3715 44885 -3655 45026
rect -3717 48419 -3657 48560
rect -3945 23312 -3885 23453
rect -4790 95957 -4730 96587
rect -510 29176 -450 29317
rect -5337 69443 -149 69503
rect -5337 84598 -149 84658
rect -6984 6568 -149 6628
rect -8662 28384 -7372 28444
rect -8662 69323 -5117 69383
rect -8662 14488 -6624 14548
rect -8822 22880 -7092 23180
rect -8822 28744 -77 29044
rect -8822 14608 -948 14908
rect -8982 28264 -658 28324
rect -8982 93623 -4824 93683
rect -9142 84478 -5117 84538
rect -9142 95797 -4860 95857
rect -9302 93503 -4684 93563
rect -9302 95677 -4720 95737
rect -9462 28624 -280 28684
rect -9462 15088 9462 15148
rect -9782 6448 9782 6508
rect -10582 44417 10582 44477
rect -10582 52874 -86 52934
rect -10742 44297 10742 44357
rect -10742 46991 -84 47051
rect -10742 69203 -5397 69263
rect -10742 84358 -5397 84418
rect -10902 44177 10902 44237
rect -10902 93383 -4964 93443
rect -11062 46871 11062 46931
rect -11062 95557 -5000 95617
rect -11542 22760 -3875 22820
rect -11542 28504 -440 28564
rect -11542 41115 -3504 41175
rect -11542 6688 11542 6748
rect -11542 69683 11542 69743
rect -11542 730 11542 790
rect -11542 84838 11542 84898
rect -11542 91641 -2671 91701
rect -11702 44657 -3645 44717
rect -11702 47951 -3647 48011
rect -11702 53474 -1376 53534
rect -11702 58757 11702 58817
rect -11702 61331 11702 61391
rect -11702 69563 -440 69623
rect -11702 76486 11702 76546
rect -11702 84718 -440 84778
rect -11702 93743 -2707 93803
rect -11702 14968 -280 15028
rect -11942 22640 11222 22700
rect -11942 44057 9622 44117
rect -1446 53942 -1386 54083
rect 2105 58397 10902 58457
rect 2131 47831 11542 47891
rect 2141 48383 2201 48524
rect 2143 44849 2203 44990
rect 2245 58517 10262 58577
rect 2290 41115 11542 41175
rect 2300 41307 2360 41448
rect 2385 58637 10742 58697
rect 2671 91641 11542 91701
rect 2681 91833 2741 91974
rect 2707 93743 11702 93803
rect 2717 93971 2777 94112
rect 280 28624 9462 28684
rect 280 14968 11702 15028
rect 290 15472 350 15613
rect 2996 53114 9782 53174
rect 3136 53354 11542 53414
rect 3276 53234 11382 53294
rect 3278 47111 9622 47171
rect 3387 53474 11702 53534
rect 3521 60971 11382 61031
rect 3557 53906 3617 54047
rect 3661 61091 9942 61151
rect 3707 53594 10262 53654
rect 3801 61211 10742 61271
rect 3875 22760 11542 22820
rect 3885 23312 3945 23453
rect 4242 47951 11702 48011
rect 440 28504 11542 28564
rect 440 69563 11702 69623
rect 440 84718 11702 84778
rect 4412 48383 4472 48524
rect 450 29176 510 29317
rect 4637 44657 11702 44717
rect 4647 44885 4707 45026
rect 4684 93503 9302 93563
rect 4720 95677 9302 95737
rect 4730 95957 4790 96587
rect 4739 41307 4799 41448
rect 4824 93623 8982 93683
rect 4860 95797 9142 95857
rect 4964 93383 10902 93443
rect 4973 53906 5033 54047
rect 4984 47231 10422 47291
rect 5000 95557 11062 95617
rect 5117 69323 8662 69383
rect 5117 84478 9142 84538
rect 5123 53714 10422 53774
rect 5397 69203 10742 69263
rect 5397 84358 10742 84418
rect 5828 48383 5888 48524
rect 5978 48071 10102 48131
rect 658 28264 8982 28324
rect 6624 14488 8662 14548
rect 6720 41307 6780 41448
rect 6769 44849 6829 44990
rect 7092 22880 8822 23180
rect 7242 47351 11382 47411
rect 7244 48383 7304 48524
rect 7372 28384 8662 28444
rect 7382 47471 9782 47531
rect 7394 48191 9942 48251
rect 7522 47591 10582 47651
rect 77 28744 8822 29044
rect 948 14608 8822 14908
rect 114 52994 10742 53054
rect 116 46991 10742 47051
rect 149 6568 6984 6628
rect 149 69443 5337 69503
rect 149 84598 5337 84658
rect 159 0 219 630
rect 169 44537 11542 44597
<< metal3 >>
rect -229 2494 -149 6642
rect -229 546 -149 2582
rect -229 69429 -149 71359
rect -229 84584 -149 86514
rect -24 45211 56 47785
rect -26 48745 54 52948
rect -2751 91627 -2671 91915
rect -2787 93729 -2707 94053
rect -3584 41101 -3504 41389
rect -360 28610 -280 30484
rect -360 14954 -280 15554
rect -3725 44643 -3645 44967
rect -3727 47937 -3647 48501
rect -3955 22746 -3875 23394
rect -40 58743 40 59067
rect -40 61317 40 61641
rect -40 6674 40 6962
rect -40 69669 40 69957
rect -40 716 40 1004
rect -40 76472 40 76796
rect -40 84824 40 85112
rect -40 15074 40 15674
rect -4764 92247 -4684 93577
rect -4800 94385 -4720 95751
rect -4800 94385 -4720 96041
rect -4904 92159 -4824 93697
rect -4940 94297 -4860 95871
rect -5044 93001 -4964 93457
rect -5080 95139 -5000 95631
rect -5197 65630 -5117 69397
rect -5197 80785 -5117 84552
rect -520 2318 -440 6522
rect -520 28490 -440 29258
rect -520 69549 -440 71623
rect -520 84704 -440 86778
rect -5337 65454 -5257 69517
rect -5337 80609 -5257 84672
rect -5477 66966 -5397 69277
rect -5477 82121 -5397 84432
rect -598 25791 -518 28578
rect -598 28490 -440 28578
rect -6704 10951 -6624 14562
rect -6844 10775 -6764 14922
rect -6984 6554 -6904 8949
rect -7172 22866 -7092 25477
rect -738 25967 -658 28338
rect -7452 26677 -7372 28458
rect -8662 14474 -8582 69397
rect -8822 14594 -8742 29058
rect -8982 28250 -8902 93697
rect -9142 84464 -9062 95871
rect -9302 93489 -9222 95751
rect -9462 15074 -9382 28698
rect -9622 44043 -9542 44163
rect -9782 6434 -9702 6554
rect -1028 14594 -948 18737
rect -10582 44403 -10502 52948
rect -10742 44283 -10662 84432
rect -10902 44163 -10822 93457
rect -11062 46857 -10982 95631
rect -11222 22626 -11142 22746
rect -11542 200 -11462 91715
rect -11702 14954 -11622 96387
rect -11942 0 11942 400
rect -11942 96187 11942 96587
rect -1308 20251 -1228 22714
rect -1456 53460 -1376 54024
rect -157 28730 -77 30660
rect -164 45299 -84 47065
rect -166 48833 -86 52948
rect 2105 54356 2185 58471
rect 2131 47817 2211 48465
rect 2133 44523 2213 44931
rect 2245 54268 2325 58591
rect 2290 41101 2370 41389
rect 2385 55510 2465 58711
rect 2671 91627 2751 91915
rect 2707 93729 2787 94053
rect 280 28610 360 30572
rect 280 14954 360 15554
rect 29 41721 109 44491
rect 2996 48797 3076 53188
rect 2998 45263 3078 46945
rect 309 43675 389 44491
rect 3136 48709 3216 53428
rect 3138 45175 3218 47905
rect 3155 41721 3235 44371
rect 3276 49551 3356 53308
rect 3278 46017 3358 47185
rect 3295 41633 3375 44611
rect 3387 53460 3467 54594
rect 3435 42475 3515 44131
rect 3521 59399 3601 61045
rect 3547 53340 3627 53988
rect 3661 59311 3741 61165
rect 3707 53580 3787 54506
rect 3801 60553 3881 61285
rect 3875 22746 3955 23394
rect 4242 47937 4322 49071
rect 440 2406 520 6522
rect 440 28490 520 29258
rect 440 28490 598 28578
rect 440 69549 520 71535
rect 440 84704 520 86690
rect 4402 47817 4482 48465
rect 4562 47697 4642 48983
rect 4637 44643 4717 44967
rect 4684 92247 4764 93577
rect 4720 94385 4800 95751
rect 4720 94385 4800 96041
rect 4729 41101 4809 41389
rect 4803 53460 4883 54594
rect 4824 92159 4904 93697
rect 4844 45299 4924 46945
rect 4860 94297 4940 95871
rect 4907 41721 4987 44131
rect 4963 53340 5043 53988
rect 4964 93001 5044 93457
rect 4984 45211 5064 47305
rect 5000 95139 5080 95631
rect 5047 41633 5127 44611
rect 5117 65630 5197 69397
rect 5117 80785 5197 84552
rect 5123 53700 5203 54506
rect 5124 46053 5204 46945
rect 518 25791 598 28578
rect 5187 42475 5267 44131
rect 5257 65454 5337 69517
rect 5257 80609 5337 84672
rect 5397 66966 5477 69277
rect 5397 82121 5477 84432
rect 5658 47937 5738 49071
rect 5818 47817 5898 48465
rect 5978 48057 6058 48983
rect 658 25967 738 28338
rect 6624 10951 6704 14562
rect 6710 41101 6790 41389
rect 6759 44523 6839 44931
rect 6764 10775 6844 14922
rect 6904 6554 6984 8949
rect 7074 47937 7154 49071
rect 7092 22866 7172 25477
rect 7117 41721 7197 44251
rect 7234 47817 7314 48465
rect 7242 45263 7322 47425
rect 7257 41633 7337 44611
rect 7372 26677 7452 28458
rect 7382 45175 7462 47545
rect 7394 48177 7474 48983
rect 7397 42475 7477 44251
rect 7522 46417 7602 47665
rect 77 28730 157 30748
rect 8582 14474 8662 69397
rect 8742 14594 8822 29058
rect 8902 28250 8982 93697
rect 9062 84464 9142 95871
rect 9222 93489 9302 95751
rect 9382 15074 9462 28698
rect 948 14594 1028 18737
rect 9542 44043 9622 47185
rect 9702 6434 9782 53188
rect 9862 48177 9942 61165
rect 10022 48057 10102 52948
rect 10182 53580 10262 58591
rect 10342 47217 10422 53788
rect 10502 44403 10582 47665
rect 10662 44283 10742 84432
rect 10822 44163 10902 93457
rect 10982 46857 11062 95631
rect 11142 22626 11222 22746
rect 11302 47337 11382 61045
rect 114 49987 194 53068
rect 11462 200 11542 91715
rect 116 46453 196 47065
rect 11622 14954 11702 96387
rect 1228 20251 1308 22714
rect 149 2582 229 6642
rect 149 546 229 2670
rect 149 69429 229 71447
rect 149 84584 229 86602
rect 169 41633 249 44611
<< via1 >>
rect -26 59066 26 59118
rect -26 61640 26 61692
rect -26 6961 26 7013
rect -26 69956 26 70008
rect -26 76795 26 76847
rect -26 85111 26 85163
rect -26 1003 26 1055
rect -26 15673 26 15725
rect -2737 91914 -2685 91966
rect -2773 94052 -2721 94104
rect -346 15553 -294 15605
rect -3570 41388 -3518 41440
rect -3711 44966 -3659 45018
rect -3713 48500 -3661 48552
rect -3941 23393 -3889 23445
rect -506 29257 -454 29309
rect -1442 54023 -1390 54075
rect 2145 48464 2197 48516
rect 2147 44930 2199 44982
rect 2304 41388 2356 41440
rect 2685 91914 2737 91966
rect 2721 94052 2773 94104
rect 294 15553 346 15605
rect 3561 53987 3613 54039
rect 3889 23393 3941 23445
rect 4416 48464 4468 48516
rect 454 29257 506 29309
rect 4651 44966 4703 45018
rect 4743 41388 4795 41440
rect 4977 53987 5029 54039
rect 5832 48464 5884 48516
rect 6724 41388 6776 41440
rect 6773 44930 6825 44982
rect 7248 48464 7300 48516
<< via2 >>
rect -217 2510 -161 2566
rect -217 562 -161 618
rect -217 6570 -161 6626
rect -217 69445 -161 69501
rect -217 71287 -161 71343
rect -217 84600 -161 84656
rect -217 86442 -161 86498
rect -2739 91643 -2683 91699
rect -2739 91843 -2683 91899
rect -2775 93745 -2719 93801
rect -2775 93981 -2719 94037
rect -28 58759 28 58815
rect -28 58995 28 59051
rect -28 61333 28 61389
rect -28 61569 28 61625
rect -28 6690 28 6746
rect -28 6890 28 6946
rect -28 69685 28 69741
rect -28 69885 28 69941
rect -28 732 28 788
rect -28 76488 28 76544
rect -28 76724 28 76780
rect -28 84840 28 84896
rect -28 85040 28 85096
rect -28 932 28 988
rect -28 15090 28 15146
rect -28 15602 28 15658
rect -348 28626 -292 28682
rect -348 30412 -292 30468
rect -348 14970 -292 15026
rect -348 15482 -292 15538
rect -3572 41117 -3516 41173
rect -3572 41317 -3516 41373
rect -3713 44659 -3657 44715
rect -3713 44895 -3657 44951
rect -3715 47953 -3659 48009
rect -3715 48429 -3659 48485
rect -3943 22762 -3887 22818
rect -3943 23322 -3887 23378
rect -4752 93505 -4696 93561
rect -4788 95679 -4732 95735
rect -4788 95969 -4732 96025
rect -4892 93625 -4836 93681
rect -4928 95799 -4872 95855
rect -5032 93385 -4976 93441
rect -5068 95559 -5012 95615
rect -508 2334 -452 2390
rect -508 28506 -452 28562
rect -508 29186 -452 29242
rect -508 6450 -452 6506
rect -508 69565 -452 69621
rect -508 71551 -452 71607
rect -508 84720 -452 84776
rect -508 86706 -452 86762
rect -5185 69325 -5129 69381
rect -5185 84480 -5129 84536
rect -5325 69445 -5269 69501
rect -5325 84600 -5269 84656
rect -5465 69205 -5409 69261
rect -5465 84360 -5409 84416
rect -6692 14490 -6636 14546
rect -6832 14610 -6776 14666
rect -6832 14730 -6776 14786
rect -6832 14850 -6776 14906
rect -6972 6570 -6916 6626
rect -7160 22882 -7104 22938
rect -7160 23002 -7104 23058
rect -7160 23122 -7104 23178
rect -726 28266 -670 28322
rect -7440 28386 -7384 28442
rect -8650 28386 -8594 28442
rect -8650 69325 -8594 69381
rect -8650 14490 -8594 14546
rect -8810 22882 -8754 22938
rect -8810 23002 -8754 23058
rect -8810 23122 -8754 23178
rect -8810 28746 -8754 28802
rect -8810 28866 -8754 28922
rect -8810 28986 -8754 29042
rect -8810 14610 -8754 14666
rect -8810 14730 -8754 14786
rect -8810 14850 -8754 14906
rect -8970 28266 -8914 28322
rect -8970 93625 -8914 93681
rect -9130 84480 -9074 84536
rect -9130 95799 -9074 95855
rect -9290 93505 -9234 93561
rect -9290 95679 -9234 95735
rect -9450 28626 -9394 28682
rect -9450 15090 -9394 15146
rect -9610 44059 -9554 44115
rect -9770 6450 -9714 6506
rect -1016 14610 -960 14666
rect -1016 14730 -960 14786
rect -1016 14850 -960 14906
rect -10570 44419 -10514 44475
rect -10570 52876 -10514 52932
rect -10730 44299 -10674 44355
rect -10730 46993 -10674 47049
rect -10730 69205 -10674 69261
rect -10730 84360 -10674 84416
rect -10890 44179 -10834 44235
rect -10890 93385 -10834 93441
rect -11050 46873 -10994 46929
rect -11050 95559 -10994 95615
rect -11210 22642 -11154 22698
rect -11530 22762 -11474 22818
rect -11530 28506 -11474 28562
rect -11530 41117 -11474 41173
rect -11530 6690 -11474 6746
rect -11530 69685 -11474 69741
rect -11530 732 -11474 788
rect -11530 84840 -11474 84896
rect -11530 91643 -11474 91699
rect -11690 44659 -11634 44715
rect -11690 47953 -11634 48009
rect -11690 53476 -11634 53532
rect -11690 58759 -11634 58815
rect -11690 61333 -11634 61389
rect -11690 69565 -11634 69621
rect -11690 76488 -11634 76544
rect -11690 84720 -11634 84776
rect -11690 93745 -11634 93801
rect -11690 14970 -11634 15026
rect -12 47713 44 47769
rect -1296 22642 -1240 22698
rect -14 52876 42 52932
rect -1444 53476 -1388 53532
rect -1444 53952 -1388 54008
rect -145 28746 -89 28802
rect -145 28866 -89 28922
rect -145 28986 -89 29042
rect -145 30588 -89 30644
rect -152 46993 -96 47049
rect -154 52876 -98 52932
rect 2117 58399 2173 58455
rect 2143 47833 2199 47889
rect 2143 48393 2199 48449
rect 2145 44539 2201 44595
rect 2145 44859 2201 44915
rect 2257 58519 2313 58575
rect 2302 41117 2358 41173
rect 2302 41317 2358 41373
rect 2397 58639 2453 58695
rect 2683 91643 2739 91699
rect 2683 91843 2739 91899
rect 2719 93745 2775 93801
rect 2719 93981 2775 94037
rect 292 28626 348 28682
rect 292 30500 348 30556
rect 292 14970 348 15026
rect 292 15482 348 15538
rect 3008 53116 3064 53172
rect 3010 46873 3066 46929
rect 3148 53356 3204 53412
rect 3150 47833 3206 47889
rect 3167 44299 3223 44355
rect 321 44419 377 44475
rect 3288 53236 3344 53292
rect 3290 47113 3346 47169
rect 3307 44539 3363 44595
rect 3399 53476 3455 53532
rect 3399 54522 3455 54578
rect 3447 44059 3503 44115
rect 3533 60973 3589 61029
rect 3559 53356 3615 53412
rect 3559 53916 3615 53972
rect 3673 61093 3729 61149
rect 3719 53596 3775 53652
rect 3719 54434 3775 54490
rect 3813 61213 3869 61269
rect 3887 22762 3943 22818
rect 3887 23322 3943 23378
rect 41 44419 97 44475
rect 4254 47953 4310 48009
rect 4254 48999 4310 49055
rect 4414 47833 4470 47889
rect 4414 48393 4470 48449
rect 452 2422 508 2478
rect 452 28506 508 28562
rect 452 29186 508 29242
rect 452 6450 508 6506
rect 452 69565 508 69621
rect 452 71463 508 71519
rect 452 84720 508 84776
rect 452 86618 508 86674
rect 4574 47713 4630 47769
rect 4574 48911 4630 48967
rect 4649 44659 4705 44715
rect 4649 44895 4705 44951
rect 4696 93505 4752 93561
rect 4732 95679 4788 95735
rect 4732 95969 4788 96025
rect 4741 41117 4797 41173
rect 4741 41317 4797 41373
rect 4815 53476 4871 53532
rect 4815 54522 4871 54578
rect 4836 93625 4892 93681
rect 4856 46873 4912 46929
rect 4872 95799 4928 95855
rect 4919 44059 4975 44115
rect 4975 53356 5031 53412
rect 4975 53916 5031 53972
rect 4976 93385 5032 93441
rect 4996 47233 5052 47289
rect 5012 95559 5068 95615
rect 5059 44539 5115 44595
rect 5129 69325 5185 69381
rect 5129 84480 5185 84536
rect 5135 53716 5191 53772
rect 5135 54434 5191 54490
rect 5136 46873 5192 46929
rect 5199 44059 5255 44115
rect 5269 69445 5325 69501
rect 5269 84600 5325 84656
rect 5409 69205 5465 69261
rect 5409 84360 5465 84416
rect 5670 47953 5726 48009
rect 5670 48999 5726 49055
rect 5830 47833 5886 47889
rect 5830 48393 5886 48449
rect 5990 48073 6046 48129
rect 5990 48911 6046 48967
rect 6636 14490 6692 14546
rect 670 28266 726 28322
rect 6722 41117 6778 41173
rect 6722 41317 6778 41373
rect 6771 44539 6827 44595
rect 6771 44859 6827 44915
rect 6776 14610 6832 14666
rect 6776 14730 6832 14786
rect 6776 14850 6832 14906
rect 6916 6570 6972 6626
rect 7086 47953 7142 48009
rect 7086 48999 7142 49055
rect 7104 22882 7160 22938
rect 7104 23002 7160 23058
rect 7104 23122 7160 23178
rect 7129 44179 7185 44235
rect 7246 47833 7302 47889
rect 7246 48393 7302 48449
rect 7254 47353 7310 47409
rect 7269 44539 7325 44595
rect 7384 28386 7440 28442
rect 7394 47473 7450 47529
rect 7406 48193 7462 48249
rect 7406 48911 7462 48967
rect 7409 44179 7465 44235
rect 7534 47593 7590 47649
rect 8594 28386 8650 28442
rect 8594 69325 8650 69381
rect 8594 14490 8650 14546
rect 8754 22882 8810 22938
rect 8754 23002 8810 23058
rect 8754 23122 8810 23178
rect 8754 28746 8810 28802
rect 8754 28866 8810 28922
rect 8754 28986 8810 29042
rect 8754 14610 8810 14666
rect 8754 14730 8810 14786
rect 8754 14850 8810 14906
rect 89 28746 145 28802
rect 89 28866 145 28922
rect 89 28986 145 29042
rect 89 30676 145 30732
rect 8914 28266 8970 28322
rect 8914 93625 8970 93681
rect 9074 84480 9130 84536
rect 9074 95799 9130 95855
rect 9234 93505 9290 93561
rect 9234 95679 9290 95735
rect 9394 28626 9450 28682
rect 9394 15090 9450 15146
rect 9554 44059 9610 44115
rect 9554 47113 9610 47169
rect 960 14610 1016 14666
rect 960 14730 1016 14786
rect 960 14850 1016 14906
rect 9714 47473 9770 47529
rect 9714 53116 9770 53172
rect 9714 6450 9770 6506
rect 9874 48193 9930 48249
rect 9874 61093 9930 61149
rect 10034 48073 10090 48129
rect 10034 52876 10090 52932
rect 10194 53596 10250 53652
rect 10194 58519 10250 58575
rect 10354 47233 10410 47289
rect 10354 53716 10410 53772
rect 10514 44419 10570 44475
rect 10514 47593 10570 47649
rect 10674 44299 10730 44355
rect 10674 46993 10730 47049
rect 10674 52996 10730 53052
rect 10674 58639 10730 58695
rect 10674 61213 10730 61269
rect 10674 69205 10730 69261
rect 10674 84360 10730 84416
rect 10834 44179 10890 44235
rect 10834 58399 10890 58455
rect 10834 93385 10890 93441
rect 10994 46873 11050 46929
rect 10994 95559 11050 95615
rect 11154 22642 11210 22698
rect 11314 47353 11370 47409
rect 11314 53236 11370 53292
rect 11314 60973 11370 61029
rect 11474 22762 11530 22818
rect 11474 28506 11530 28562
rect 11474 41117 11530 41173
rect 11474 44539 11530 44595
rect 11474 47833 11530 47889
rect 11474 53356 11530 53412
rect 11474 6690 11530 6746
rect 11474 69685 11530 69741
rect 11474 732 11530 788
rect 11474 84840 11530 84896
rect 11474 91643 11530 91699
rect 11634 44659 11690 44715
rect 11634 47953 11690 48009
rect 11634 53476 11690 53532
rect 11634 58759 11690 58815
rect 11634 61333 11690 61389
rect 11634 69565 11690 69621
rect 11634 76488 11690 76544
rect 11634 84720 11690 84776
rect 11634 93745 11690 93801
rect 11634 14970 11690 15026
rect 1240 22642 1296 22698
rect 126 52996 182 53052
rect 128 46993 184 47049
rect 161 2598 217 2654
rect 161 562 217 618
rect 161 6570 217 6626
rect 161 69445 217 69501
rect 161 71375 217 71431
rect 161 84600 217 84656
rect 161 86530 217 86586
rect 181 44539 237 44595
use cccs_rin  xrin
timestamp 0
transform 1 0 -1086 0 1 2670
box -178 -1670 2350 3568
use cccs_sf  xsf
timestamp 0
transform -1 0 6504 0 1 7016
box -658 -58 13666 7262
use cccs_rmos  xrmos
timestamp 0
transform 1 0 -828 0 1 15728
box -970 -370 2626 6702
use cccs_m23  xm23p
timestamp 0
transform -1 0 -858 0 1 23448
box -658 -58 6772 4606
use cccs_m23  xm23n
timestamp 0
transform 1 0 858 0 1 23448
box -658 -58 6772 4606
use cccs_rbody  xrbody
timestamp 0
transform 1 0 -1122 0 1 30924
box -178 -1670 2422 9981
use cccs_nsg  xnvb
timestamp 0
transform 1 0 -7477 0 1 41443
box -178 -58 8044 2404
use cccs_nmul  xnbp
timestamp 0
transform 1 0 1145 0 1 41443
box -178 -58 2548 1204
use cccs_nref  xnref
timestamp 0
transform 1 0 4271 0 1 41443
box -178 -58 1174 1204
use cccs_ncb  xnvcn
timestamp 0
transform 1 0 6023 0 1 41443
box -178 -58 1632 1204
use cccs_pbias  xpref
timestamp 0
transform 1 0 -7566 0 1 45021
box -214 -94 7976 1640
use cccs_nmul  xnvcp
timestamp 0
transform 1 0 988 0 1 44985
box -178 -58 2548 1204
use cccs_pcb  xpvcp
timestamp 0
transform 1 0 4150 0 1 45021
box -214 -94 1268 1240
use cccs_sgf  xsgf
timestamp 0
transform 1 0 5996 0 1 44985
box -178 -58 1784 1604
use cccs_pbias  xpvb
timestamp 0
transform 1 0 -7568 0 1 48555
box -214 -94 7976 1640
use cccs_sgs  xsgs
timestamp 0
transform 1 0 986 0 1 48519
box -178 -58 2548 1204
use cccs_rdeg1  xrref
timestamp 0
transform 1 0 4112 0 1 49071
box -178 -610 838 3593
use cccs_rdeg1  xrvb
timestamp 0
transform 1 0 5528 0 1 49071
box -178 -610 838 3593
use cccs_rdeg1  xrsg
timestamp 0
transform 1 0 6944 0 1 49071
box -178 -610 838 3593
use cccs_pbias  xpvcn
timestamp 0
transform 1 0 -5297 0 1 54078
box -214 -94 7976 1640
use cccs_rdeg1  xrvcn
timestamp 0
transform 1 0 3257 0 1 54594
box -178 -610 838 3593
use cccs_rdeg1  xrvcp
timestamp 0
transform 1 0 4673 0 1 54594
box -178 -610 838 3593
use cccs_pbias  xpsg
timestamp 0
transform 1 0 -3881 0 1 59121
box -214 -94 7976 1640
use cccs_psrc  xpsi
timestamp 0
transform -1 0 4997 0 1 61695
box -694 -94 10688 7298
use cccs_rdeg  xrdi
timestamp 0
transform -1 0 1086 0 1 71623
box -178 -1670 2350 4653
use cccs_psrc  xpso
timestamp 0
transform -1 0 4997 0 1 76850
box -694 -94 10688 7298
use cccs_rdeg  xrdo
timestamp 0
transform -1 0 1086 0 1 86778
box -178 -1670 2350 4653
use cccs_ncas  xcnp
timestamp 0
transform -1 0 -378 0 1 91969
box -178 -58 4844 1204
use cccs_ncas  xcnn
timestamp 0
transform 1 0 378 0 1 91969
box -178 -58 4844 1204
use cccs_pcas  xcpp
timestamp 0
transform -1 0 -414 0 1 94107
box -214 -94 4880 1240
use cccs_pcas  xcpn
timestamp 0
transform 1 0 414 0 1 94107
box -214 -94 4880 1240
<< labels >>
rlabel metal2 -9782 6448 9782 6508 0 sg
rlabel metal2 7522 47591 10582 47651 0 vb
rlabel metal2 -10742 46991 -84 47051 0 vbp
rlabel metal2 -24 47711 4642 47771 0 sref
rlabel metal2 -11062 46871 11062 46931 0 vcp
rlabel metal2 4984 47231 10422 47291 0 svcp
rlabel metal2 7242 47351 11382 47411 0 xs
rlabel metal2 5978 48071 10102 48131 0 svb
rlabel metal2 7394 48191 9942 48251 0 ssg
rlabel metal2 3707 53594 10262 53654 0 svcn
rlabel metal2 -8822 22880 -7092 23180 0 vop
rlabel metal2 7092 22880 8822 23180 0 von
rlabel metal2 -11942 22640 -11822 22700 0 vctrl
port 7 nsew
rlabel metal2 -8662 28384 -7372 28444 0 xp
rlabel metal2 7372 28384 8662 28444 0 xn
rlabel metal2 -9462 28624 -280 28684 0 body
rlabel metal2 -8982 28264 -658 28324 0 ncp
rlabel metal2 658 28264 8982 28324 0 ncn
rlabel metal2 -11942 44057 -11822 44117 0 ibias
port 8 nsew
rlabel metal2 -10902 44177 10902 44237 0 vcn
rlabel metal2 -5337 69443 -149 69503 0 sip
rlabel metal2 149 69443 5337 69503 0 sin
rlabel metal2 -9142 84478 -5117 84538 0 pcp
rlabel metal2 5117 84478 9142 84538 0 pcn
rlabel metal2 -5337 84598 -149 84658 0 sop
rlabel metal2 149 84598 5337 84658 0 son
rlabel metal2 -219 0 -159 60 0 iinp
port 3 nsew
rlabel metal2 159 0 219 60 0 iinn
port 4 nsew
rlabel metal2 -4790 96527 -4730 96587 0 ioutp
port 5 nsew
rlabel metal2 4730 96527 4790 96587 0 ioutn
port 6 nsew
rlabel metal3 -11942 0 11942 400 0 vss
port 2 nsew
rlabel metal3 -11942 96187 11942 96587 0 vdd
port 1 nsew
<< end >>
