magic
tech sky130A
magscale 1 2
timestamp 0
<< metal2 >>
rect -219 0 -159 630
rect -2534 47987 -2474 48128
rect -26 55856 10102 55916
rect -2741 95775 -2681 95916
rect -2777 98033 -2717 98174
rect -30 42147 30 42288
rect -30 62327 30 62468
rect -30 65021 30 65162
rect -30 7120 30 7261
rect -30 73577 30 73718
rect -30 80416 30 80557
rect -30 88972 30 89113
rect -30 922 30 1063
rect -30 16072 30 16213
rect -3192 44729 -3132 44870
rect -350 15952 -290 16093
rect -3717 51401 -3657 51542
rect -3945 23912 -3885 24053
rect -4790 100019 -4730 100649
rect -510 30016 -450 30157
rect -5337 73025 -149 73085
rect -5337 88420 -149 88480
rect -6984 6688 -149 6748
rect -753 44729 -693 44870
rect -8662 28984 -7372 29044
rect -8662 72785 -5117 72845
rect -8662 14728 -6624 14788
rect -8822 23480 -7092 23780
rect -8822 29584 -77 29884
rect -8822 14968 -948 15268
rect -8982 28864 -658 28924
rect -8982 97565 -4824 97625
rect -9142 88180 -5117 88240
rect -9142 99859 -4860 99919
rect -9302 97445 -4684 97505
rect -9302 99739 -4720 99799
rect -9462 29464 -280 29524
rect -9462 15568 9462 15628
rect -9782 6448 9782 6508
rect -10582 44057 10582 44117
rect -10582 55856 -86 55916
rect -10742 47039 10742 47099
rect -10742 72665 -5397 72725
rect -10742 88060 -5397 88120
rect -10902 46919 10902 46979
rect -10902 97325 -4964 97385
rect -11062 49973 11062 50033
rect -11062 99619 -5000 99679
rect -11542 23360 -3875 23420
rect -11542 29224 -440 29284
rect -11542 41955 11542 42015
rect -11542 44537 -683 44597
rect -11542 46799 -365 46859
rect -11542 6928 11542 6988
rect -11542 730 11542 790
rect -11542 73385 11542 73445
rect -11542 88780 11542 88840
rect -11542 95583 -2671 95643
rect -11702 47759 -2464 47819
rect -11702 50933 -3647 50993
rect -11702 56696 -1376 56756
rect -11702 62099 11702 62159
rect -11702 64793 11702 64853
rect -11702 73265 -440 73325
rect -11702 80188 11702 80248
rect -11702 88660 -440 88720
rect -11702 97805 -2707 97865
rect -11702 15448 -280 15508
rect -11942 23120 11222 23180
rect -11942 46679 9622 46739
rect -1446 57164 -1386 57305
rect 2105 61619 10902 61679
rect 2131 50693 11542 50753
rect 2141 51365 2201 51506
rect 2245 61739 10262 61799
rect 2385 61859 10742 61919
rect 2671 95583 11542 95643
rect 2681 95775 2741 95916
rect 2707 97805 11702 97865
rect 2717 98033 2777 98174
rect 280 29464 9462 29524
rect 280 15448 11702 15508
rect 290 15952 350 16093
rect 2996 56096 9782 56156
rect 3136 56456 11542 56516
rect 3276 56216 11382 56276
rect 3324 47951 3384 48092
rect 3387 56696 11702 56756
rect 3514 44729 3574 44870
rect 3521 64313 11382 64373
rect 3557 57128 3617 57269
rect 3661 64433 9942 64493
rect 3707 56816 10262 56876
rect 3801 64553 10742 64613
rect 3875 23360 11542 23420
rect 3885 23912 3945 24053
rect 3987 46799 11382 46859
rect 4127 47159 9782 47219
rect 4242 50933 11702 50993
rect 4267 47279 10582 47339
rect 440 29224 11542 29284
rect 440 73265 11702 73325
rect 440 88660 11702 88720
rect 4412 51365 4472 51506
rect 4459 50213 9622 50273
rect 450 30016 510 30157
rect 4684 97445 9302 97505
rect 4720 99739 9302 99799
rect 4730 100019 4790 100649
rect 4824 97565 8982 97625
rect 4860 99859 9142 99919
rect 4964 97325 10902 97385
rect 4973 57128 5033 57269
rect 5000 99619 11062 99679
rect 5117 72785 8662 72845
rect 5117 88180 9142 88240
rect 5123 56936 10422 56996
rect 5397 72665 10742 72725
rect 5397 88060 10742 88120
rect 5818 47759 11702 47819
rect 5828 47987 5888 48128
rect 5828 51365 5888 51506
rect 5978 51053 10102 51113
rect 6165 50333 10422 50393
rect 658 28864 8982 28924
rect 6624 14728 8662 14788
rect 7092 23480 8822 23780
rect 7244 51365 7304 51506
rect 7372 28984 8662 29044
rect 7394 51173 9942 51233
rect 77 29584 8822 29884
rect 948 14968 8822 15268
rect 1017 50093 10742 50153
rect 114 55976 10742 56036
rect 1157 50573 4642 50633
rect 1218 44297 11542 44357
rect 1228 44729 1288 44870
rect 149 6688 6984 6748
rect 149 73025 5337 73085
rect 149 88420 5337 88480
rect 159 0 219 630
rect 1765 47519 11542 47579
<< metal3 >>
rect -2057 45897 -1977 46753
rect -2197 45055 -2117 46873
rect -229 2494 -149 6762
rect -229 546 -149 2582
rect -229 73011 -149 75061
rect -229 88406 -149 90456
rect -2337 45143 -2257 47113
rect -2544 47745 -2464 48069
rect -26 51727 54 55930
rect -2751 95569 -2671 95857
rect -2787 97791 -2707 98115
rect -305 45897 -225 46753
rect -3202 44523 -3122 44811
rect -360 29450 -280 31324
rect -360 15434 -280 16034
rect -3727 50919 -3647 51483
rect -3955 23346 -3875 23994
rect -40 41941 40 42229
rect -40 62085 40 62409
rect -40 64779 40 65103
rect -40 6914 40 7202
rect -40 716 40 1004
rect -40 73371 40 73659
rect -40 80174 40 80498
rect -40 88766 40 89054
rect -40 15554 40 16154
rect -445 45055 -365 46873
rect -4764 96189 -4684 97519
rect -4800 98447 -4720 99813
rect -4800 98447 -4720 100103
rect -4904 96101 -4824 97639
rect -4940 98359 -4860 99933
rect -5044 96943 -4964 97399
rect -5080 99201 -5000 99693
rect -5197 69092 -5117 72859
rect -5197 84487 -5117 88254
rect -520 2318 -440 6522
rect -520 29210 -440 30098
rect -520 73251 -440 75325
rect -520 88646 -440 90720
rect -5337 68916 -5257 73099
rect -5337 84311 -5257 88494
rect -5477 70428 -5397 72739
rect -5477 85823 -5397 88134
rect -585 45143 -505 46753
rect -598 26391 -518 29298
rect -598 29210 -440 29298
rect -6704 11191 -6624 14802
rect -6844 11015 -6764 15282
rect -6984 6674 -6904 9189
rect -7172 23466 -7092 26077
rect -738 26567 -658 28938
rect -7452 27277 -7372 29058
rect -763 44523 -683 44811
rect -8662 14714 -8582 72859
rect -8822 14954 -8742 29898
rect -8982 28850 -8902 97639
rect -9142 88166 -9062 99933
rect -9302 97431 -9222 99813
rect -9462 15554 -9382 29538
rect -9622 46665 -9542 46785
rect -9782 6434 -9702 6554
rect -1028 14954 -948 19217
rect -10582 44043 -10502 55930
rect -10742 47025 -10662 88134
rect -10902 46905 -10822 97399
rect -11062 49959 -10982 99693
rect -11222 23106 -11142 23226
rect -11542 200 -11462 95657
rect -11702 15434 -11622 100449
rect -11942 0 11942 400
rect -11942 100249 11942 100649
rect -1308 20731 -1228 23194
rect -1456 56682 -1376 57246
rect -157 29570 -77 31500
rect -166 51815 -86 55930
rect 2105 57578 2185 61693
rect 2131 50679 2211 51447
rect 2245 57490 2325 61813
rect 2385 58732 2465 61933
rect 2671 95569 2751 95857
rect 2707 97791 2787 98115
rect 280 29450 360 31412
rect 280 15434 360 16034
rect 2996 51779 3076 56170
rect 3136 51691 3216 56530
rect 3276 52533 3356 56290
rect 3314 47505 3394 48033
rect 3387 56682 3467 57816
rect 3504 44283 3584 44811
rect 3521 62741 3601 64387
rect 3547 56442 3627 57210
rect 3661 62653 3741 64507
rect 3707 56802 3787 57728
rect 3801 63895 3881 64627
rect 3875 23346 3955 23994
rect 3987 45143 4067 46873
rect 4127 45055 4207 47233
rect 4179 48365 4259 50047
rect 4242 50919 4322 52053
rect 4267 46297 4347 47353
rect 4319 48277 4399 50767
rect 4319 50679 4482 50767
rect 440 2406 520 6522
rect 440 29210 520 30098
rect 440 29210 598 29298
rect 440 73251 520 75237
rect 440 88646 520 90632
rect 4402 50679 4482 51447
rect 4459 49119 4539 50287
rect 4562 50559 4642 51965
rect 4684 96189 4764 97519
rect 4720 98447 4800 99813
rect 4720 98447 4800 100103
rect 4803 56682 4883 57816
rect 4824 96101 4904 97639
rect 4860 98359 4940 99933
rect 4963 56442 5043 57210
rect 4964 96943 5044 97399
rect 5000 99201 5080 99693
rect 5117 69092 5197 72859
rect 5117 84487 5197 88254
rect 5123 56922 5203 57728
rect 518 26391 598 29298
rect 5257 68916 5337 73099
rect 5257 84311 5337 88494
rect 5397 70428 5477 72739
rect 5397 85823 5477 88134
rect 5658 50919 5738 52053
rect 5818 47745 5898 48069
rect 5818 50679 5898 51447
rect 5978 51039 6058 51965
rect 6025 48401 6105 50047
rect 6165 48313 6245 50407
rect 6305 49155 6385 50047
rect 658 26567 738 28938
rect 6624 11191 6704 14802
rect 6764 11015 6844 15282
rect 6779 42561 6859 44131
rect 6904 6674 6984 9189
rect 6919 42473 6999 44371
rect 7059 43675 7139 44131
rect 7074 50919 7154 52053
rect 7092 23466 7172 26077
rect 7234 50679 7314 51447
rect 7372 27277 7452 29058
rect 7394 51159 7474 51965
rect 77 29570 157 31588
rect 8582 14714 8662 72859
rect 8742 14954 8822 29898
rect 8902 28850 8982 97639
rect 9062 88166 9142 99933
rect 9222 97431 9302 99813
rect 9382 15554 9462 29538
rect 948 14954 1028 19217
rect 9542 46665 9622 50287
rect 9702 6434 9782 56170
rect 9862 51159 9942 64507
rect 10022 51039 10102 55930
rect 1017 48401 1097 50167
rect 10182 56802 10262 61813
rect 10342 50319 10422 57010
rect 10502 44043 10582 47353
rect 10662 47025 10742 88134
rect 10822 46905 10902 97399
rect 10982 49959 11062 99693
rect 11142 23106 11222 23226
rect 11302 46785 11382 64387
rect 114 52969 194 56050
rect 11462 200 11542 95657
rect 1157 48313 1237 50647
rect 11622 15434 11702 100449
rect 1218 44283 1298 44811
rect 1228 20731 1308 23194
rect 1297 49555 1377 50167
rect 149 2582 229 6762
rect 149 546 229 2670
rect 149 73011 229 75149
rect 149 88406 229 90544
rect 1625 45143 1705 46993
rect 1765 45055 1845 47593
rect 1905 45897 1985 46993
<< via1 >>
rect -2530 48068 -2478 48120
rect -26 42228 26 42280
rect -26 62408 26 62460
rect -26 65102 26 65154
rect -26 7201 26 7253
rect -26 73658 26 73710
rect -26 80497 26 80549
rect -26 89053 26 89105
rect -26 1003 26 1055
rect -26 16153 26 16205
rect -2737 95856 -2685 95908
rect -2773 98114 -2721 98166
rect -3188 44810 -3136 44862
rect -346 16033 -294 16085
rect -3713 51482 -3661 51534
rect -3941 23993 -3889 24045
rect -506 30097 -454 30149
rect -749 44810 -697 44862
rect -1442 57245 -1390 57297
rect 2145 51446 2197 51498
rect 2685 95856 2737 95908
rect 2721 98114 2773 98166
rect 294 16033 346 16085
rect 3328 48032 3380 48084
rect 3518 44810 3570 44862
rect 3561 57209 3613 57261
rect 3889 23993 3941 24045
rect 4416 51446 4468 51498
rect 454 30097 506 30149
rect 4977 57209 5029 57261
rect 5832 48068 5884 48120
rect 5832 51446 5884 51498
rect 7248 51446 7300 51498
rect 1232 44810 1284 44862
<< via2 >>
rect -2045 46681 -1989 46737
rect -217 2510 -161 2566
rect -217 562 -161 618
rect -217 6690 -161 6746
rect -217 73027 -161 73083
rect -217 74989 -161 75045
rect -217 88422 -161 88478
rect -217 90384 -161 90440
rect -2185 46801 -2129 46857
rect -2325 47041 -2269 47097
rect -2532 47761 -2476 47817
rect -2532 47997 -2476 48053
rect -2739 95585 -2683 95641
rect -2739 95785 -2683 95841
rect -2775 97807 -2719 97863
rect -2775 98043 -2719 98099
rect -28 41957 28 42013
rect -28 42157 28 42213
rect -28 62101 28 62157
rect -28 62337 28 62393
rect -28 64795 28 64851
rect -28 65031 28 65087
rect -28 6930 28 6986
rect -28 7130 28 7186
rect -28 732 28 788
rect -28 73387 28 73443
rect -28 73587 28 73643
rect -28 80190 28 80246
rect -28 80426 28 80482
rect -28 88782 28 88838
rect -28 88982 28 89038
rect -28 932 28 988
rect -28 15570 28 15626
rect -28 16082 28 16138
rect -293 46681 -237 46737
rect -3190 44539 -3134 44595
rect -3190 44739 -3134 44795
rect -348 29466 -292 29522
rect -348 31252 -292 31308
rect -348 15450 -292 15506
rect -348 15962 -292 16018
rect -3715 50935 -3659 50991
rect -3715 51411 -3659 51467
rect -3943 23362 -3887 23418
rect -3943 23922 -3887 23978
rect -433 46801 -377 46857
rect -4752 97447 -4696 97503
rect -4788 99741 -4732 99797
rect -4788 100031 -4732 100087
rect -4892 97567 -4836 97623
rect -4928 99861 -4872 99917
rect -5032 97327 -4976 97383
rect -5068 99621 -5012 99677
rect -508 2334 -452 2390
rect -508 29226 -452 29282
rect -508 30026 -452 30082
rect -508 6450 -452 6506
rect -508 73267 -452 73323
rect -508 75253 -452 75309
rect -508 88662 -452 88718
rect -508 90648 -452 90704
rect -5185 72787 -5129 72843
rect -5185 88182 -5129 88238
rect -5325 73027 -5269 73083
rect -5325 88422 -5269 88478
rect -5465 72667 -5409 72723
rect -5465 88062 -5409 88118
rect -573 46681 -517 46737
rect -6692 14730 -6636 14786
rect -6832 14970 -6776 15026
rect -6832 15090 -6776 15146
rect -6832 15210 -6776 15266
rect -6972 6690 -6916 6746
rect -7160 23482 -7104 23538
rect -7160 23602 -7104 23658
rect -7160 23722 -7104 23778
rect -726 28866 -670 28922
rect -7440 28986 -7384 29042
rect -751 44539 -695 44595
rect -751 44739 -695 44795
rect -8650 28986 -8594 29042
rect -8650 72787 -8594 72843
rect -8650 14730 -8594 14786
rect -8810 23482 -8754 23538
rect -8810 23602 -8754 23658
rect -8810 23722 -8754 23778
rect -8810 29586 -8754 29642
rect -8810 29706 -8754 29762
rect -8810 29826 -8754 29882
rect -8810 14970 -8754 15026
rect -8810 15090 -8754 15146
rect -8810 15210 -8754 15266
rect -8970 28866 -8914 28922
rect -8970 97567 -8914 97623
rect -9130 88182 -9074 88238
rect -9130 99861 -9074 99917
rect -9290 97447 -9234 97503
rect -9290 99741 -9234 99797
rect -9450 29466 -9394 29522
rect -9450 15570 -9394 15626
rect -9610 46681 -9554 46737
rect -9770 6450 -9714 6506
rect -1016 14970 -960 15026
rect -1016 15090 -960 15146
rect -1016 15210 -960 15266
rect -10570 44059 -10514 44115
rect -10570 55858 -10514 55914
rect -10730 47041 -10674 47097
rect -10730 72667 -10674 72723
rect -10730 88062 -10674 88118
rect -10890 46921 -10834 46977
rect -10890 97327 -10834 97383
rect -11050 49975 -10994 50031
rect -11050 99621 -10994 99677
rect -11210 23122 -11154 23178
rect -11530 23362 -11474 23418
rect -11530 29226 -11474 29282
rect -11530 41957 -11474 42013
rect -11530 44539 -11474 44595
rect -11530 46801 -11474 46857
rect -11530 6930 -11474 6986
rect -11530 732 -11474 788
rect -11530 73387 -11474 73443
rect -11530 88782 -11474 88838
rect -11530 95585 -11474 95641
rect -11690 47761 -11634 47817
rect -11690 50935 -11634 50991
rect -11690 56698 -11634 56754
rect -11690 62101 -11634 62157
rect -11690 64795 -11634 64851
rect -11690 73267 -11634 73323
rect -11690 80190 -11634 80246
rect -11690 88662 -11634 88718
rect -11690 97807 -11634 97863
rect -11690 15450 -11634 15506
rect -1296 23122 -1240 23178
rect -14 55858 42 55914
rect -1444 56698 -1388 56754
rect -1444 57174 -1388 57230
rect -145 29586 -89 29642
rect -145 29706 -89 29762
rect -145 29826 -89 29882
rect -145 31428 -89 31484
rect -154 55858 -98 55914
rect 2117 61621 2173 61677
rect 2143 50695 2199 50751
rect 2143 51375 2199 51431
rect 2257 61741 2313 61797
rect 2397 61861 2453 61917
rect 2683 95585 2739 95641
rect 2683 95785 2739 95841
rect 2719 97807 2775 97863
rect 2719 98043 2775 98099
rect 292 29466 348 29522
rect 292 31340 348 31396
rect 292 15450 348 15506
rect 292 15962 348 16018
rect 3008 56098 3064 56154
rect 3148 56458 3204 56514
rect 3288 56218 3344 56274
rect 3326 47521 3382 47577
rect 3326 47961 3382 48017
rect 3399 56698 3455 56754
rect 3399 57744 3455 57800
rect 3516 44299 3572 44355
rect 3516 44739 3572 44795
rect 3533 64315 3589 64371
rect 3559 56458 3615 56514
rect 3559 57138 3615 57194
rect 3673 64435 3729 64491
rect 3719 56818 3775 56874
rect 3719 57656 3775 57712
rect 3813 64555 3869 64611
rect 3887 23362 3943 23418
rect 3887 23922 3943 23978
rect 3999 46801 4055 46857
rect 4139 47161 4195 47217
rect 4191 49975 4247 50031
rect 4254 50935 4310 50991
rect 4254 51981 4310 52037
rect 4279 47281 4335 47337
rect 4331 50695 4387 50751
rect 4414 50695 4470 50751
rect 4414 51375 4470 51431
rect 4471 50215 4527 50271
rect 452 2422 508 2478
rect 452 29226 508 29282
rect 452 30026 508 30082
rect 452 6450 508 6506
rect 452 73267 508 73323
rect 452 75165 508 75221
rect 452 88662 508 88718
rect 452 90560 508 90616
rect 4574 50575 4630 50631
rect 4574 51893 4630 51949
rect 4696 97447 4752 97503
rect 4732 99741 4788 99797
rect 4732 100031 4788 100087
rect 4815 56698 4871 56754
rect 4815 57744 4871 57800
rect 4836 97567 4892 97623
rect 4872 99861 4928 99917
rect 4975 56458 5031 56514
rect 4975 57138 5031 57194
rect 4976 97327 5032 97383
rect 5012 99621 5068 99677
rect 5129 72787 5185 72843
rect 5129 88182 5185 88238
rect 5135 56938 5191 56994
rect 5135 57656 5191 57712
rect 5269 73027 5325 73083
rect 5269 88422 5325 88478
rect 5409 72667 5465 72723
rect 5409 88062 5465 88118
rect 5670 50935 5726 50991
rect 5670 51981 5726 52037
rect 5830 47761 5886 47817
rect 5830 47997 5886 48053
rect 5830 50695 5886 50751
rect 5830 51375 5886 51431
rect 5990 51055 6046 51111
rect 5990 51893 6046 51949
rect 6037 49975 6093 50031
rect 6177 50335 6233 50391
rect 6317 49975 6373 50031
rect 6636 14730 6692 14786
rect 670 28866 726 28922
rect 6776 14970 6832 15026
rect 6776 15090 6832 15146
rect 6776 15210 6832 15266
rect 6791 44059 6847 44115
rect 6916 6690 6972 6746
rect 6931 44299 6987 44355
rect 7071 44059 7127 44115
rect 7086 50935 7142 50991
rect 7086 51981 7142 52037
rect 7104 23482 7160 23538
rect 7104 23602 7160 23658
rect 7104 23722 7160 23778
rect 7246 50695 7302 50751
rect 7246 51375 7302 51431
rect 7384 28986 7440 29042
rect 7406 51175 7462 51231
rect 7406 51893 7462 51949
rect 8594 28986 8650 29042
rect 8594 72787 8650 72843
rect 8594 14730 8650 14786
rect 8754 23482 8810 23538
rect 8754 23602 8810 23658
rect 8754 23722 8810 23778
rect 8754 29586 8810 29642
rect 8754 29706 8810 29762
rect 8754 29826 8810 29882
rect 8754 14970 8810 15026
rect 8754 15090 8810 15146
rect 8754 15210 8810 15266
rect 89 29586 145 29642
rect 89 29706 145 29762
rect 89 29826 145 29882
rect 89 31516 145 31572
rect 8914 28866 8970 28922
rect 8914 97567 8970 97623
rect 9074 88182 9130 88238
rect 9074 99861 9130 99917
rect 9234 97447 9290 97503
rect 9234 99741 9290 99797
rect 9394 29466 9450 29522
rect 9394 15570 9450 15626
rect 9554 46681 9610 46737
rect 9554 50215 9610 50271
rect 960 14970 1016 15026
rect 960 15090 1016 15146
rect 960 15210 1016 15266
rect 9714 47161 9770 47217
rect 9714 56098 9770 56154
rect 9714 6450 9770 6506
rect 9874 51175 9930 51231
rect 9874 64435 9930 64491
rect 10034 51055 10090 51111
rect 10034 55858 10090 55914
rect 10194 56818 10250 56874
rect 10194 61741 10250 61797
rect 1029 50095 1085 50151
rect 10354 50335 10410 50391
rect 10354 56938 10410 56994
rect 10514 44059 10570 44115
rect 10514 47281 10570 47337
rect 10674 47041 10730 47097
rect 10674 50095 10730 50151
rect 10674 55978 10730 56034
rect 10674 61861 10730 61917
rect 10674 64555 10730 64611
rect 10674 72667 10730 72723
rect 10674 88062 10730 88118
rect 10834 46921 10890 46977
rect 10834 61621 10890 61677
rect 10834 97327 10890 97383
rect 10994 49975 11050 50031
rect 10994 99621 11050 99677
rect 11154 23122 11210 23178
rect 11314 46801 11370 46857
rect 11314 56218 11370 56274
rect 11314 64315 11370 64371
rect 11474 23362 11530 23418
rect 11474 29226 11530 29282
rect 11474 41957 11530 42013
rect 11474 44299 11530 44355
rect 11474 47521 11530 47577
rect 11474 50695 11530 50751
rect 11474 56458 11530 56514
rect 11474 6930 11530 6986
rect 11474 732 11530 788
rect 11474 73387 11530 73443
rect 11474 88782 11530 88838
rect 11474 95585 11530 95641
rect 11634 47761 11690 47817
rect 11634 50935 11690 50991
rect 11634 56698 11690 56754
rect 11634 62101 11690 62157
rect 11634 64795 11690 64851
rect 11634 73267 11690 73323
rect 11634 80190 11690 80246
rect 11634 88662 11690 88718
rect 11634 97807 11690 97863
rect 11634 15450 11690 15506
rect 1169 50575 1225 50631
rect 1230 44299 1286 44355
rect 1230 44739 1286 44795
rect 1240 23122 1296 23178
rect 126 55978 182 56034
rect 1309 50095 1365 50151
rect 161 2598 217 2654
rect 161 562 217 618
rect 161 6690 217 6746
rect 161 73027 217 73083
rect 161 75077 217 75133
rect 161 88422 217 88478
rect 161 90472 217 90528
rect 1637 46921 1693 46977
rect 1777 47521 1833 47577
rect 1917 46921 1973 46977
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
box -970 -370 2626 6702
use cccs_m23  xm23p
timestamp 0
transform -1 0 -858 0 1 24048
box -658 -58 6772 4606
use cccs_m23  xm23n
timestamp 0
transform 1 0 858 0 1 24048
box -658 -58 6772 4606
use cccs_rbody  xrbody
timestamp 0
transform 1 0 -1122 0 1 31764
box -178 -1670 2422 9981
use cccs_nsg  xnvb
timestamp 0
transform 1 0 -7139 0 1 42283
box -178 -58 14456 1564
use cccs_nmul  xnbp
timestamp 0
transform 1 0 -4347 0 1 44865
box -178 -58 2548 1204
use cccs_nref  xnref
timestamp 0
transform 1 0 -1221 0 1 44865
box -178 -58 1174 1204
use cccs_ncb  xnvcn
timestamp 0
transform 1 0 531 0 1 44865
box -178 -58 1632 1204
use cccs_sgf  xsgf
timestamp 0
transform 1 0 2741 0 1 44865
box -178 -58 1784 1604
use cccs_pbias  xpref
timestamp 0
transform 1 0 -6385 0 1 48123
box -214 -94 7976 1640
use cccs_nmul  xnvcp
timestamp 0
transform 1 0 2169 0 1 48087
box -178 -58 2548 1204
use cccs_pcb  xpvcp
timestamp 0
transform 1 0 5331 0 1 48123
box -214 -94 1268 1240
use cccs_pbias  xpvb
timestamp 0
transform 1 0 -7568 0 1 51537
box -214 -94 7976 1640
use cccs_sgs  xsgs
timestamp 0
transform 1 0 986 0 1 51501
box -178 -58 2548 1204
use cccs_rdeg1  xrref
timestamp 0
transform 1 0 4112 0 1 52053
box -178 -610 838 3593
use cccs_rdeg1  xrvb
timestamp 0
transform 1 0 5528 0 1 52053
box -178 -610 838 3593
use cccs_rdeg1  xrsg
timestamp 0
transform 1 0 6944 0 1 52053
box -178 -610 838 3593
use cccs_pbias  xpvcn
timestamp 0
transform 1 0 -5297 0 1 57300
box -214 -94 7976 1640
use cccs_rdeg1  xrvcn
timestamp 0
transform 1 0 3257 0 1 57816
box -178 -610 838 3593
use cccs_rdeg1  xrvcp
timestamp 0
transform 1 0 4673 0 1 57816
box -178 -610 838 3593
use cccs_pbias  xpsg
timestamp 0
transform 1 0 -3881 0 1 62463
box -214 -94 7976 1640
use cccs_psrc  xpsi
timestamp 0
transform -1 0 4997 0 1 65157
box -694 -94 10688 7298
use cccs_rdeg  xrdi
timestamp 0
transform -1 0 1086 0 1 75325
box -178 -1670 2350 4653
use cccs_psrc  xpso
timestamp 0
transform -1 0 4997 0 1 80552
box -694 -94 10688 7298
use cccs_rdeg  xrdo
timestamp 0
transform -1 0 1086 0 1 90720
box -178 -1670 2350 4653
use cccs_ncas  xcnp
timestamp 0
transform -1 0 -378 0 1 95911
box -178 -58 4844 1204
use cccs_ncas  xcnn
timestamp 0
transform 1 0 378 0 1 95911
box -178 -58 4844 1204
use cccs_pcas  xcpp
timestamp 0
transform -1 0 -414 0 1 98169
box -214 -94 4880 1240
use cccs_pcas  xcpn
timestamp 0
transform 1 0 414 0 1 98169
box -214 -94 4880 1240
<< labels >>
rlabel metal2 -9782 6448 9782 6508 0 sg
rlabel metal2 4267 47279 10582 47339 0 vb
rlabel metal2 -10742 47039 10742 47099 0 vbp
rlabel metal2 -11942 46679 -11822 46739 0 ibias
port 8 nsew
rlabel metal2 -10902 46919 10902 46979 0 vcn
rlabel metal2 3987 46799 11382 46859 0 xs
rlabel metal2 5123 56936 10422 56996 0 svcp
rlabel metal2 -26 55856 10102 55916 0 svb
rlabel metal2 3707 56816 10262 56876 0 svcn
rlabel metal2 -8822 23480 -7092 23780 0 vop
rlabel metal2 7092 23480 8822 23780 0 von
rlabel metal2 -11942 23120 -11822 23180 0 vctrl
port 7 nsew
rlabel metal2 -8662 28984 -7372 29044 0 xp
rlabel metal2 7372 28984 8662 29044 0 xn
rlabel metal2 -9462 29464 -280 29524 0 body
rlabel metal2 -8982 28864 -658 28924 0 ncp
rlabel metal2 658 28864 8982 28924 0 ncn
rlabel metal2 1157 50573 4642 50633 0 sref
rlabel metal2 -11062 49973 11062 50033 0 vcp
rlabel metal2 7394 51173 9942 51233 0 ssg
rlabel metal2 -5337 73025 -149 73085 0 sip
rlabel metal2 149 73025 5337 73085 0 sin
rlabel metal2 -9142 88180 -5117 88240 0 pcp
rlabel metal2 5117 88180 9142 88240 0 pcn
rlabel metal2 -5337 88420 -149 88480 0 sop
rlabel metal2 149 88420 5337 88480 0 son
rlabel metal2 -219 0 -159 60 0 iinp
port 3 nsew
rlabel metal2 159 0 219 60 0 iinn
port 4 nsew
rlabel metal2 -4790 100589 -4730 100649 0 ioutp
port 5 nsew
rlabel metal2 4730 100589 4790 100649 0 ioutn
port 6 nsew
rlabel metal3 -11942 0 11942 400 0 vss
port 2 nsew
rlabel metal3 -11942 100249 11942 100649 0 vdd
port 1 nsew
<< end >>
