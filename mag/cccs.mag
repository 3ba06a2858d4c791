magic
tech sky130A
magscale 1 2
timestamp 0
<< metal2 >>
rect -219 0 -159 630
rect -2534 63089 -2474 63230
rect -2741 95602 -2681 95743
rect -2777 97860 -2717 98001
rect -30 42010 30 42151
rect -30 50566 30 50707
rect -30 57369 30 57510
rect -30 7120 30 7261
rect -30 77549 30 77690
rect -30 80243 30 80384
rect -30 88799 30 88940
rect -30 922 30 1063
rect -30 16072 30 16213
rect -3192 59951 -3132 60092
rect -350 15952 -290 16093
rect -3717 66503 -3657 66644
rect -3945 24008 -3885 24149
rect -4790 99846 -4730 100476
rect -510 29872 -450 30013
rect -5965 50014 -149 50074
rect -5965 88247 -149 88307
rect -6984 6688 -149 6748
rect -753 59951 -693 60092
rect -9178 28840 -7372 28900
rect -9178 49774 -5745 49834
rect -9178 14728 -6624 14788
rect -9338 23576 -7092 23876
rect -9338 29440 -77 29740
rect -9338 14968 -948 15268
rect -9498 28720 -658 28780
rect -9498 97392 -4824 97452
rect -9658 88007 -5745 88067
rect -9658 99686 -4860 99746
rect -9818 97272 -4684 97332
rect -9818 99566 -4720 99626
rect -9978 29320 -280 29380
rect -9978 15568 9978 15628
rect -10298 6448 10298 6508
rect -11258 49654 11258 49714
rect -11258 62261 -2257 62321
rect -11258 87887 -6025 87947
rect -11418 62141 11418 62201
rect -11418 97152 -4964 97212
rect -11578 65075 11578 65135
rect -11578 99446 -5000 99506
rect -12058 23456 -3875 23516
rect -12058 29080 -440 29140
rect -12058 50374 12058 50434
rect -12058 57177 12058 57237
rect -12058 59759 -683 59819
rect -12058 62021 -365 62081
rect -12058 6928 12058 6988
rect -12058 730 12058 790
rect -12058 88607 12058 88667
rect -12058 95410 -2671 95470
rect -12218 41782 12218 41842
rect -12218 50254 -440 50314
rect -12218 62861 -2464 62921
rect -12218 66035 -3647 66095
rect -12218 71918 -1376 71978
rect -12218 77321 12218 77381
rect -12218 80015 12218 80075
rect -12218 88487 -440 88547
rect -12218 97632 -2707 97692
rect -12218 15448 -280 15508
rect -12458 23216 11738 23276
rect -12458 61901 10138 61961
rect -1446 72386 -1386 72527
rect 2621 76841 11418 76901
rect 2647 65795 12058 65855
rect 2657 66467 2717 66608
rect 2671 95410 12058 95470
rect 2681 95602 2741 95743
rect 2707 97632 12218 97692
rect 2717 97860 2777 98001
rect 2761 76961 10778 77021
rect 280 29320 9978 29380
rect 280 15448 12218 15508
rect 290 15952 350 16093
rect 2901 77081 11258 77141
rect 350 70958 11098 71018
rect 3512 71318 10298 71378
rect 3514 59951 3574 60092
rect 3652 71678 12058 71738
rect 3792 71438 11898 71498
rect 3840 63053 3900 63194
rect 3875 23456 12058 23516
rect 3885 24008 3945 24149
rect 3903 71918 12218 71978
rect 3987 62021 11898 62081
rect 4037 79535 11898 79595
rect 4073 72350 4133 72491
rect 4127 62261 10298 62321
rect 4177 79655 10458 79715
rect 4223 72038 10778 72098
rect 4267 62381 11098 62441
rect 4317 79775 11258 79835
rect 440 29080 12058 29140
rect 440 50254 12218 50314
rect 440 88487 12218 88547
rect 450 29872 510 30013
rect 4684 97272 9818 97332
rect 4720 99566 9818 99626
rect 4730 99846 4790 100476
rect 4758 66035 12218 66095
rect 4824 97392 9498 97452
rect 4860 99686 9658 99746
rect 490 71078 10618 71138
rect 4928 66467 4988 66608
rect 4964 97152 11418 97212
rect 4975 65315 10138 65375
rect 5000 99446 11578 99506
rect 5489 72350 5549 72491
rect 5639 72158 10938 72218
rect 5745 49774 9178 49834
rect 5745 88007 9658 88067
rect 6025 87887 11258 87947
rect 630 71198 11258 71258
rect 6334 62861 12218 62921
rect 6344 63089 6404 63230
rect 6344 66467 6404 66608
rect 6494 66155 10618 66215
rect 658 28720 9498 28780
rect 6624 14728 9178 14788
rect 6681 65435 10938 65495
rect 6779 59279 11098 59339
rect 7092 23576 9338 23876
rect 7372 28840 9178 28900
rect 77 29440 9338 29740
rect 7760 66467 7820 66608
rect 7910 66275 10458 66335
rect 948 14968 9338 15268
rect 1218 59519 12058 59579
rect 1228 59951 1288 60092
rect 149 50014 5965 50074
rect 149 6688 6984 6748
rect 149 88247 5965 88307
rect 1533 65195 11258 65255
rect 159 0 219 630
rect 1673 65675 5158 65735
rect 1765 62621 12058 62681
<< metal3 >>
rect -2057 61119 -1977 61975
rect -2197 60277 -2117 62095
rect -229 2494 -149 6762
rect -229 50000 -149 52050
rect -229 546 -149 2582
rect -229 88233 -149 90283
rect -2337 60365 -2257 62335
rect -2544 62847 -2464 63171
rect -2751 95396 -2671 95684
rect -2787 97618 -2707 97942
rect -305 61119 -225 61975
rect -3202 59745 -3122 60033
rect -360 29306 -280 31180
rect -360 15434 -280 16034
rect -3727 66021 -3647 66585
rect -3955 23442 -3875 24090
rect -40 41768 40 42092
rect -40 50360 40 50648
rect -40 57163 40 57451
rect -40 6914 40 7202
rect -40 716 40 1004
rect -40 77307 40 77631
rect -40 80001 40 80325
rect -40 88593 40 88881
rect -40 15554 40 16154
rect -445 60277 -365 62095
rect -4764 96016 -4684 97346
rect -4800 98274 -4720 99640
rect -4800 98274 -4720 99930
rect -4904 95928 -4824 97466
rect -4940 98186 -4860 99760
rect -5044 96770 -4964 97226
rect -5080 99028 -5000 99520
rect -520 2318 -440 6522
rect -520 29066 -440 29954
rect -520 50240 -440 52314
rect -520 88473 -440 90547
rect -5825 46081 -5745 49848
rect -5825 84314 -5745 88081
rect -585 60365 -505 61975
rect -5965 45905 -5885 50088
rect -5965 84138 -5885 88321
rect -598 26367 -518 29154
rect -598 29066 -440 29154
rect -6105 47417 -6025 49728
rect -6105 85650 -6025 87961
rect -6704 11191 -6624 14802
rect -6844 11015 -6764 15282
rect -6984 6674 -6904 9189
rect -7172 23562 -7092 26053
rect -738 26543 -658 28794
rect -7452 27193 -7372 28914
rect -763 59745 -683 60033
rect -9178 14714 -9098 49848
rect -9338 14954 -9258 29754
rect -9498 28706 -9418 97466
rect -9658 87993 -9578 99760
rect -9818 97258 -9738 99640
rect -9978 15554 -9898 29394
rect -10138 61887 -10058 62007
rect -1028 14954 -948 19265
rect -10298 6434 -10218 6554
rect -11258 49640 -11178 87961
rect -11418 62127 -11338 97226
rect -11578 65061 -11498 99520
rect -11738 23202 -11658 23322
rect -12058 200 -11978 95484
rect -12218 15434 -12138 100276
rect -12458 0 12458 400
rect -12458 100076 12458 100476
rect -1308 20803 -1228 23290
rect -1456 71904 -1376 72468
rect -157 29426 -77 31356
rect 2621 72800 2701 76915
rect 2647 65781 2727 66549
rect 2671 95396 2751 95684
rect 2707 97618 2787 97942
rect 2761 72712 2841 77035
rect 280 29306 360 31268
rect 280 15434 360 16034
rect 2901 73954 2981 77155
rect 350 66917 430 71032
rect 3504 59505 3584 60033
rect 3512 66881 3592 71392
rect 3652 66793 3732 71752
rect 3792 67635 3872 71512
rect 3830 62607 3910 63135
rect 3875 23442 3955 24090
rect 3903 71904 3983 73038
rect 3987 60365 4067 62095
rect 4037 77963 4117 79609
rect 4063 71664 4143 72432
rect 4127 60277 4207 62335
rect 4177 77875 4257 79729
rect 4223 72024 4303 72950
rect 4267 61519 4347 62455
rect 4317 79117 4397 79849
rect 440 2406 520 6522
rect 440 29066 520 29954
rect 440 29066 598 29154
rect 440 50240 520 52226
rect 440 88473 520 90459
rect 4684 96016 4764 97346
rect 4695 63467 4775 65149
rect 4720 98274 4800 99640
rect 4720 98274 4800 99930
rect 4758 66021 4838 67155
rect 4824 95928 4904 97466
rect 4835 63379 4915 65869
rect 4835 65781 4998 65869
rect 4860 98186 4940 99760
rect 490 66829 570 71152
rect 4918 65781 4998 66549
rect 4964 96770 5044 97226
rect 4975 64221 5055 65389
rect 5000 99028 5080 99520
rect 5078 65661 5158 67067
rect 518 26367 598 29154
rect 5319 71904 5399 73038
rect 5479 71664 5559 72432
rect 5639 72144 5719 72950
rect 5745 46081 5825 49848
rect 5745 84314 5825 88081
rect 5885 45905 5965 50088
rect 5885 84138 5965 88321
rect 6025 47417 6105 49728
rect 6025 85650 6105 87961
rect 6174 66021 6254 67155
rect 630 68071 710 71272
rect 6334 62847 6414 63171
rect 6334 65781 6414 66549
rect 6494 66141 6574 67067
rect 6541 63503 6621 65149
rect 658 26543 738 28794
rect 6624 11191 6704 14802
rect 6681 63415 6761 65509
rect 6764 11015 6844 15282
rect 6779 57783 6859 59353
rect 6821 64257 6901 65149
rect 6904 6674 6984 9189
rect 6919 57695 6999 59593
rect 7059 58897 7139 59353
rect 7092 23562 7172 26053
rect 7372 27193 7452 28914
rect 7590 66021 7670 67155
rect 77 29426 157 31444
rect 7750 65781 7830 66549
rect 7910 66261 7990 67067
rect 9098 14714 9178 49848
rect 9258 14954 9338 29754
rect 9418 28706 9498 97466
rect 948 14954 1028 19265
rect 9578 87993 9658 99760
rect 9738 97258 9818 99640
rect 9898 15554 9978 29394
rect 10058 61887 10138 65389
rect 10218 6434 10298 71392
rect 10378 66261 10458 79729
rect 10538 66141 10618 71152
rect 10698 72024 10778 77035
rect 10858 65421 10938 72232
rect 11018 59265 11098 71032
rect 11178 49640 11258 87961
rect 11338 62127 11418 97226
rect 11498 65061 11578 99520
rect 11658 23202 11738 23322
rect 11818 62007 11898 79609
rect 11978 200 12058 95484
rect 12138 15434 12218 100276
rect 1218 59505 1298 60033
rect 1228 20803 1308 23290
rect 149 2582 229 6762
rect 149 50000 229 52138
rect 149 546 229 2670
rect 149 88233 229 90371
rect 1533 63503 1613 65269
rect 1625 60365 1705 62215
rect 1673 63415 1753 65749
rect 1765 60277 1845 62695
rect 1813 64657 1893 65269
rect 1905 61119 1985 62215
<< via1 >>
rect -2530 63170 -2478 63222
rect -26 42091 26 42143
rect -26 50647 26 50699
rect -26 57450 26 57502
rect -26 7201 26 7253
rect -26 77630 26 77682
rect -26 80324 26 80376
rect -26 88880 26 88932
rect -26 1003 26 1055
rect -26 16153 26 16205
rect -2737 95683 -2685 95735
rect -2773 97941 -2721 97993
rect -3188 60032 -3136 60084
rect -346 16033 -294 16085
rect -3713 66584 -3661 66636
rect -3941 24089 -3889 24141
rect -506 29953 -454 30005
rect -749 60032 -697 60084
rect -1442 72467 -1390 72519
rect 2661 66548 2713 66600
rect 2685 95683 2737 95735
rect 2721 97941 2773 97993
rect 294 16033 346 16085
rect 3518 60032 3570 60084
rect 3844 63134 3896 63186
rect 3889 24089 3941 24141
rect 4077 72431 4129 72483
rect 454 29953 506 30005
rect 4932 66548 4984 66600
rect 5493 72431 5545 72483
rect 6348 63170 6400 63222
rect 6348 66548 6400 66600
rect 7764 66548 7816 66600
rect 1232 60032 1284 60084
<< via2 >>
rect -2045 61903 -1989 61959
rect -217 2510 -161 2566
rect -217 50016 -161 50072
rect -217 51978 -161 52034
rect -217 562 -161 618
rect -217 6690 -161 6746
rect -217 88249 -161 88305
rect -217 90211 -161 90267
rect -2185 62023 -2129 62079
rect -2325 62263 -2269 62319
rect -2532 62863 -2476 62919
rect -2532 63099 -2476 63155
rect -2739 95412 -2683 95468
rect -2739 95612 -2683 95668
rect -2775 97634 -2719 97690
rect -2775 97870 -2719 97926
rect -28 41784 28 41840
rect -28 42020 28 42076
rect -28 50376 28 50432
rect -28 50576 28 50632
rect -28 57179 28 57235
rect -28 57379 28 57435
rect -28 6930 28 6986
rect -28 7130 28 7186
rect -28 732 28 788
rect -28 77323 28 77379
rect -28 77559 28 77615
rect -28 80017 28 80073
rect -28 80253 28 80309
rect -28 88609 28 88665
rect -28 88809 28 88865
rect -28 932 28 988
rect -28 15570 28 15626
rect -28 16082 28 16138
rect -293 61903 -237 61959
rect -3190 59761 -3134 59817
rect -3190 59961 -3134 60017
rect -348 29322 -292 29378
rect -348 31108 -292 31164
rect -348 15450 -292 15506
rect -348 15962 -292 16018
rect -3715 66037 -3659 66093
rect -3715 66513 -3659 66569
rect -3943 23458 -3887 23514
rect -3943 24018 -3887 24074
rect -433 62023 -377 62079
rect -4752 97274 -4696 97330
rect -4788 99568 -4732 99624
rect -4788 99858 -4732 99914
rect -4892 97394 -4836 97450
rect -4928 99688 -4872 99744
rect -5032 97154 -4976 97210
rect -5068 99448 -5012 99504
rect -508 2334 -452 2390
rect -508 29082 -452 29138
rect -508 29882 -452 29938
rect -508 50256 -452 50312
rect -508 52242 -452 52298
rect -508 6450 -452 6506
rect -508 88489 -452 88545
rect -508 90475 -452 90531
rect -573 61903 -517 61959
rect -5813 49776 -5757 49832
rect -5813 88009 -5757 88065
rect -5953 50016 -5897 50072
rect -5953 88249 -5897 88305
rect -6093 49656 -6037 49712
rect -6093 87889 -6037 87945
rect -6692 14730 -6636 14786
rect -6832 14970 -6776 15026
rect -6832 15090 -6776 15146
rect -6832 15210 -6776 15266
rect -6972 6690 -6916 6746
rect -7160 23578 -7104 23634
rect -7160 23698 -7104 23754
rect -7160 23818 -7104 23874
rect -726 28722 -670 28778
rect -7440 28842 -7384 28898
rect -751 59761 -695 59817
rect -751 59961 -695 60017
rect -9166 28842 -9110 28898
rect -9166 49776 -9110 49832
rect -9166 14730 -9110 14786
rect -9326 23578 -9270 23634
rect -9326 23698 -9270 23754
rect -9326 23818 -9270 23874
rect -9326 29442 -9270 29498
rect -9326 29562 -9270 29618
rect -9326 29682 -9270 29738
rect -9326 14970 -9270 15026
rect -9326 15090 -9270 15146
rect -9326 15210 -9270 15266
rect -9486 28722 -9430 28778
rect -9486 97394 -9430 97450
rect -9646 88009 -9590 88065
rect -9646 99688 -9590 99744
rect -9806 97274 -9750 97330
rect -9806 99568 -9750 99624
rect -9966 29322 -9910 29378
rect -9966 15570 -9910 15626
rect -10126 61903 -10070 61959
rect -1016 14970 -960 15026
rect -1016 15090 -960 15146
rect -1016 15210 -960 15266
rect -10286 6450 -10230 6506
rect -11246 49656 -11190 49712
rect -11246 62263 -11190 62319
rect -11246 87889 -11190 87945
rect -11406 62143 -11350 62199
rect -11406 97154 -11350 97210
rect -11566 65077 -11510 65133
rect -11566 99448 -11510 99504
rect -11726 23218 -11670 23274
rect -12046 23458 -11990 23514
rect -12046 29082 -11990 29138
rect -12046 50376 -11990 50432
rect -12046 57179 -11990 57235
rect -12046 59761 -11990 59817
rect -12046 62023 -11990 62079
rect -12046 6930 -11990 6986
rect -12046 732 -11990 788
rect -12046 88609 -11990 88665
rect -12046 95412 -11990 95468
rect -12206 41784 -12150 41840
rect -12206 50256 -12150 50312
rect -12206 62863 -12150 62919
rect -12206 66037 -12150 66093
rect -12206 71920 -12150 71976
rect -12206 77323 -12150 77379
rect -12206 80017 -12150 80073
rect -12206 88489 -12150 88545
rect -12206 97634 -12150 97690
rect -12206 15450 -12150 15506
rect -1296 23218 -1240 23274
rect -1444 71920 -1388 71976
rect -1444 72396 -1388 72452
rect -145 29442 -89 29498
rect -145 29562 -89 29618
rect -145 29682 -89 29738
rect -145 31284 -89 31340
rect 2633 76843 2689 76899
rect 2659 65797 2715 65853
rect 2659 66477 2715 66533
rect 2683 95412 2739 95468
rect 2683 95612 2739 95668
rect 2719 97634 2775 97690
rect 2719 97870 2775 97926
rect 2773 76963 2829 77019
rect 2913 77083 2969 77139
rect 292 29322 348 29378
rect 292 31196 348 31252
rect 292 15450 348 15506
rect 292 15962 348 16018
rect 3516 59521 3572 59577
rect 3516 59961 3572 60017
rect 3524 71320 3580 71376
rect 362 70960 418 71016
rect 3664 71680 3720 71736
rect 3804 71440 3860 71496
rect 3842 62623 3898 62679
rect 3842 63063 3898 63119
rect 3887 23458 3943 23514
rect 3887 24018 3943 24074
rect 3915 71920 3971 71976
rect 3915 72966 3971 73022
rect 3999 62023 4055 62079
rect 4049 79537 4105 79593
rect 4075 71680 4131 71736
rect 4075 72360 4131 72416
rect 4139 62263 4195 62319
rect 4189 79657 4245 79713
rect 4235 72040 4291 72096
rect 4235 72878 4291 72934
rect 4279 62383 4335 62439
rect 4329 79777 4385 79833
rect 452 2422 508 2478
rect 452 29082 508 29138
rect 452 29882 508 29938
rect 452 50256 508 50312
rect 452 52154 508 52210
rect 452 6450 508 6506
rect 452 88489 508 88545
rect 452 90387 508 90443
rect 4696 97274 4752 97330
rect 4707 65077 4763 65133
rect 4732 99568 4788 99624
rect 4732 99858 4788 99914
rect 4770 66037 4826 66093
rect 4770 67083 4826 67139
rect 4836 97394 4892 97450
rect 4847 65797 4903 65853
rect 4872 99688 4928 99744
rect 4930 65797 4986 65853
rect 4930 66477 4986 66533
rect 4976 97154 5032 97210
rect 4987 65317 5043 65373
rect 5012 99448 5068 99504
rect 502 71080 558 71136
rect 5090 65677 5146 65733
rect 5090 66995 5146 67051
rect 5331 71920 5387 71976
rect 5331 72966 5387 73022
rect 5491 71680 5547 71736
rect 5491 72360 5547 72416
rect 5651 72160 5707 72216
rect 5651 72878 5707 72934
rect 5757 49776 5813 49832
rect 5757 88009 5813 88065
rect 5897 50016 5953 50072
rect 5897 88249 5953 88305
rect 6037 49656 6093 49712
rect 6037 87889 6093 87945
rect 6186 66037 6242 66093
rect 6186 67083 6242 67139
rect 6346 62863 6402 62919
rect 6346 63099 6402 63155
rect 6346 65797 6402 65853
rect 6346 66477 6402 66533
rect 642 71200 698 71256
rect 6506 66157 6562 66213
rect 6506 66995 6562 67051
rect 6553 65077 6609 65133
rect 6636 14730 6692 14786
rect 6693 65437 6749 65493
rect 670 28722 726 28778
rect 6776 14970 6832 15026
rect 6776 15090 6832 15146
rect 6776 15210 6832 15266
rect 6791 59281 6847 59337
rect 6833 65077 6889 65133
rect 6916 6690 6972 6746
rect 6931 59521 6987 59577
rect 7071 59281 7127 59337
rect 7104 23578 7160 23634
rect 7104 23698 7160 23754
rect 7104 23818 7160 23874
rect 7384 28842 7440 28898
rect 7602 66037 7658 66093
rect 7602 67083 7658 67139
rect 7762 65797 7818 65853
rect 7762 66477 7818 66533
rect 7922 66277 7978 66333
rect 7922 66995 7978 67051
rect 89 29442 145 29498
rect 89 29562 145 29618
rect 89 29682 145 29738
rect 89 31372 145 31428
rect 9110 28842 9166 28898
rect 9110 49776 9166 49832
rect 9110 14730 9166 14786
rect 9270 23578 9326 23634
rect 9270 23698 9326 23754
rect 9270 23818 9326 23874
rect 9270 29442 9326 29498
rect 9270 29562 9326 29618
rect 9270 29682 9326 29738
rect 9270 14970 9326 15026
rect 9270 15090 9326 15146
rect 9270 15210 9326 15266
rect 9430 28722 9486 28778
rect 9430 97394 9486 97450
rect 9590 88009 9646 88065
rect 9590 99688 9646 99744
rect 960 14970 1016 15026
rect 960 15090 1016 15146
rect 960 15210 1016 15266
rect 9750 97274 9806 97330
rect 9750 99568 9806 99624
rect 9910 29322 9966 29378
rect 9910 15570 9966 15626
rect 10070 61903 10126 61959
rect 10070 65317 10126 65373
rect 10230 62263 10286 62319
rect 10230 6450 10286 6506
rect 10230 71320 10286 71376
rect 10390 66277 10446 66333
rect 10390 79657 10446 79713
rect 10550 66157 10606 66213
rect 10550 71080 10606 71136
rect 10710 72040 10766 72096
rect 10710 76963 10766 77019
rect 10870 65437 10926 65493
rect 10870 72160 10926 72216
rect 11030 59281 11086 59337
rect 11030 62383 11086 62439
rect 11030 70960 11086 71016
rect 11190 49656 11246 49712
rect 11190 65197 11246 65253
rect 11190 71200 11246 71256
rect 11190 77083 11246 77139
rect 11190 79777 11246 79833
rect 11190 87889 11246 87945
rect 11350 62143 11406 62199
rect 11350 76843 11406 76899
rect 11350 97154 11406 97210
rect 11510 65077 11566 65133
rect 11510 99448 11566 99504
rect 11670 23218 11726 23274
rect 11830 62023 11886 62079
rect 11830 71440 11886 71496
rect 11830 79537 11886 79593
rect 11990 23458 12046 23514
rect 11990 29082 12046 29138
rect 11990 50376 12046 50432
rect 11990 57179 12046 57235
rect 11990 59521 12046 59577
rect 11990 62623 12046 62679
rect 11990 65797 12046 65853
rect 11990 6930 12046 6986
rect 11990 71680 12046 71736
rect 11990 732 12046 788
rect 11990 88609 12046 88665
rect 11990 95412 12046 95468
rect 12150 41784 12206 41840
rect 12150 50256 12206 50312
rect 12150 62863 12206 62919
rect 12150 66037 12206 66093
rect 12150 71920 12206 71976
rect 12150 77323 12206 77379
rect 12150 80017 12206 80073
rect 12150 88489 12206 88545
rect 12150 97634 12206 97690
rect 12150 15450 12206 15506
rect 1230 59521 1286 59577
rect 1230 59961 1286 60017
rect 1240 23218 1296 23274
rect 1545 65197 1601 65253
rect 161 2598 217 2654
rect 161 50016 217 50072
rect 161 52066 217 52122
rect 161 562 217 618
rect 161 6690 217 6746
rect 161 88249 217 88305
rect 161 90299 217 90355
rect 1637 62143 1693 62199
rect 1685 65677 1741 65733
rect 1777 62623 1833 62679
rect 1825 65197 1881 65253
rect 1917 62143 1973 62199
use cccs_rin  xrin
timestamp 0
transform 1 0 -1086 0 1 2670
box -178 -1670 2350 3568
use cccs_sf  xsf
timestamp 0
transform -1 0 6504 0 1 7256
box -658 -58 13666 7262
use cccs_rmos  xrmos
timestamp 0
transform 1 0 -828 0 1 16208
box -970 -370 2626 6798
use cccs_m23  xm23p
timestamp 0
transform -1 0 -858 0 1 24144
box -658 -58 6772 4366
use cccs_m23  xm23n
timestamp 0
transform 1 0 858 0 1 24144
box -658 -58 6772 4366
use cccs_rbody  xrbody
timestamp 0
transform 1 0 -1122 0 1 31620
box -178 -1670 2422 9952
use cccs_psrc  xpsi
timestamp 0
transform -1 0 5625 0 1 42146
box -694 -94 11944 7298
use cccs_rdeg  xrdi
timestamp 0
transform -1 0 1086 0 1 52314
box -178 -1670 2350 4653
use cccs_nsg  xnvb
timestamp 0
transform 1 0 -7139 0 1 57505
box -178 -58 14456 1564
use cccs_nmul  xnbp
timestamp 0
transform 1 0 -4347 0 1 60087
box -178 -58 2548 1204
use cccs_nref  xnref
timestamp 0
transform 1 0 -1221 0 1 60087
box -178 -58 1174 1204
use cccs_ncb  xnvcn
timestamp 0
transform 1 0 531 0 1 60087
box -178 -58 1632 1204
use cccs_sgf  xsgf
timestamp 0
transform 1 0 2741 0 1 60087
box -178 -58 1784 1604
use cccs_pbias  xpref
timestamp 0
transform 1 0 -6901 0 1 63225
box -214 -94 9008 1640
use cccs_nmul  xnvcp
timestamp 0
transform 1 0 2685 0 1 63189
box -178 -58 2548 1204
use cccs_pcb  xpvcp
timestamp 0
transform 1 0 5847 0 1 63225
box -214 -94 1268 1240
use cccs_pbias  xpvb
timestamp 0
transform 1 0 -8084 0 1 66639
box -214 -94 9008 1640
use cccs_sgs  xsgs
timestamp 0
transform 1 0 1502 0 1 66603
box -178 -58 2548 1204
use cccs_rdeg1  xrref
timestamp 0
transform 1 0 4628 0 1 67155
box -178 -610 838 3593
use cccs_rdeg1  xrvb
timestamp 0
transform 1 0 6044 0 1 67155
box -178 -610 838 3593
use cccs_rdeg1  xrsg
timestamp 0
transform 1 0 7460 0 1 67155
box -178 -610 838 3593
use cccs_pbias  xpvcn
timestamp 0
transform 1 0 -5813 0 1 72522
box -214 -94 9008 1640
use cccs_rdeg1  xrvcn
timestamp 0
transform 1 0 3773 0 1 73038
box -178 -610 838 3593
use cccs_rdeg1  xrvcp
timestamp 0
transform 1 0 5189 0 1 73038
box -178 -610 838 3593
use cccs_pbias  xpsg
timestamp 0
transform 1 0 -4397 0 1 77685
box -214 -94 9008 1640
use cccs_psrc  xpso
timestamp 0
transform -1 0 5625 0 1 80379
box -694 -94 11944 7298
use cccs_rdeg  xrdo
timestamp 0
transform -1 0 1086 0 1 90547
box -178 -1670 2350 4653
use cccs_ncas  xcnp
timestamp 0
transform -1 0 -378 0 1 95738
box -178 -58 4844 1204
use cccs_ncas  xcnn
timestamp 0
transform 1 0 378 0 1 95738
box -178 -58 4844 1204
use cccs_pcas  xcpp
timestamp 0
transform -1 0 -414 0 1 97996
box -214 -94 4880 1240
use cccs_pcas  xcpn
timestamp 0
transform 1 0 414 0 1 97996
box -214 -94 4880 1240
<< labels >>
rlabel metal2 -10298 6448 10298 6508 0 sg
rlabel metal2 -11258 62261 -2257 62321 0 vbp
rlabel metal2 4267 62381 11098 62441 0 vb
rlabel metal2 -12458 61901 -12338 61961 0 ibias
port 8 nsew
rlabel metal2 -11418 62141 11418 62201 0 vcn
rlabel metal2 3987 62021 11898 62081 0 xs
rlabel metal2 5639 72158 10938 72218 0 svcp
rlabel metal2 490 71078 10618 71138 0 svb
rlabel metal2 4223 72038 10778 72098 0 svcn
rlabel metal2 -9338 23576 -7092 23876 0 vop
rlabel metal2 7092 23576 9338 23876 0 von
rlabel metal2 -12458 23216 -12338 23276 0 vctrl
port 7 nsew
rlabel metal2 -9178 28840 -7372 28900 0 xp
rlabel metal2 7372 28840 9178 28900 0 xn
rlabel metal2 -9978 29320 -280 29380 0 body
rlabel metal2 -9498 28720 -658 28780 0 ncp
rlabel metal2 658 28720 9498 28780 0 ncn
rlabel metal2 -5965 50014 -149 50074 0 sip
rlabel metal2 149 50014 5965 50074 0 sin
rlabel metal2 1673 65675 5158 65735 0 sref
rlabel metal2 -11578 65075 11578 65135 0 vcp
rlabel metal2 7910 66275 10458 66335 0 ssg
rlabel metal2 -9658 88007 -5745 88067 0 pcp
rlabel metal2 5745 88007 9658 88067 0 pcn
rlabel metal2 -5965 88247 -149 88307 0 sop
rlabel metal2 149 88247 5965 88307 0 son
rlabel metal2 -219 0 -159 60 0 iinp
port 3 nsew
rlabel metal2 159 0 219 60 0 iinn
port 4 nsew
rlabel metal2 -4790 100416 -4730 100476 0 ioutp
port 5 nsew
rlabel metal2 4730 100416 4790 100476 0 ioutn
port 6 nsew
rlabel metal3 -12458 0 12458 400 0 vss
port 2 nsew
rlabel metal3 -12458 100076 12458 100476 0 vdd
port 1 nsew
<< end >>
