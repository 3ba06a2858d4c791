magic
tech sky130A
magscale 1 2
timestamp 0
<< metal2 >>
rect -219 0 -159 630
rect -2534 47814 -2474 47955
rect -2741 95722 -2681 95863
rect -2777 97980 -2717 98121
rect -30 41974 30 42115
rect -30 62274 30 62415
rect -30 64968 30 65109
rect -30 7120 30 7261
rect -30 73524 30 73665
rect -30 80363 30 80504
rect -30 88919 30 89060
rect -30 922 30 1063
rect -30 16072 30 16213
rect -3192 44556 -3132 44697
rect -350 15952 -290 16093
rect -3717 51228 -3657 51369
rect -3945 24008 -3885 24149
rect -4790 99966 -4730 100596
rect -510 29872 -450 30013
rect -5965 72972 -149 73032
rect -5965 88367 -149 88427
rect -6984 6688 -149 6748
rect -753 44556 -693 44697
rect -9178 28840 -7372 28900
rect -9178 72732 -5745 72792
rect -9178 14728 -6624 14788
rect -9338 23576 -7092 23876
rect -9338 29440 -77 29740
rect -9338 14968 -948 15268
rect -9498 28720 -658 28780
rect -9498 97512 -4824 97572
rect -9658 88127 -5745 88187
rect -9658 99806 -4860 99866
rect -9818 97392 -4684 97452
rect -9818 99686 -4720 99746
rect -9978 29320 -280 29380
rect -9978 15568 9978 15628
rect -10298 6448 10298 6508
rect -11258 46866 11258 46926
rect -11258 72612 -6025 72672
rect -11258 88007 -6025 88067
rect -11418 46746 11418 46806
rect -11418 97272 -4964 97332
rect -11578 49800 11578 49860
rect -11578 99566 -5000 99626
rect -12058 23456 -3875 23516
rect -12058 29080 -440 29140
rect -12058 41782 12058 41842
rect -12058 44364 -683 44424
rect -12058 46626 -365 46686
rect -12058 6928 12058 6988
rect -12058 730 12058 790
rect -12058 73332 12058 73392
rect -12058 88727 12058 88787
rect -12058 95530 -2671 95590
rect -12218 47586 -2464 47646
rect -12218 50760 -3647 50820
rect -12218 56643 -1376 56703
rect -12218 62046 12218 62106
rect -12218 64740 12218 64800
rect -12218 73212 -440 73272
rect -12218 80135 12218 80195
rect -12218 88607 -440 88667
rect -12218 97752 -2707 97812
rect -12218 15448 -280 15508
rect -12458 23216 11738 23276
rect -12458 46506 10138 46566
rect -1446 57111 -1386 57252
rect 2621 61566 11418 61626
rect 2647 50520 12058 50580
rect 2657 51192 2717 51333
rect 2671 95530 12058 95590
rect 2681 95722 2741 95863
rect 2707 97752 12218 97812
rect 2717 97980 2777 98121
rect 2761 61686 10778 61746
rect 280 29320 9978 29380
rect 280 15448 12218 15508
rect 290 15952 350 16093
rect 2901 61806 11258 61866
rect 350 55683 11098 55743
rect 3512 56043 10298 56103
rect 3514 44556 3574 44697
rect 3652 56403 12058 56463
rect 3792 56163 11898 56223
rect 3840 47778 3900 47919
rect 3875 23456 12058 23516
rect 3885 24008 3945 24149
rect 3903 56643 12218 56703
rect 3987 46626 11898 46686
rect 4037 64260 11898 64320
rect 4073 57075 4133 57216
rect 4127 46986 10298 47046
rect 4177 64380 10458 64440
rect 4223 56763 10778 56823
rect 4267 47106 11098 47166
rect 4317 64500 11258 64560
rect 440 29080 12058 29140
rect 440 73212 12218 73272
rect 440 88607 12218 88667
rect 450 29872 510 30013
rect 4684 97392 9818 97452
rect 4720 99686 9818 99746
rect 4730 99966 4790 100596
rect 4758 50760 12218 50820
rect 4824 97512 9498 97572
rect 4860 99806 9658 99866
rect 490 55803 10618 55863
rect 4928 51192 4988 51333
rect 4964 97272 11418 97332
rect 4975 50040 10138 50100
rect 5000 99566 11578 99626
rect 5489 57075 5549 57216
rect 5639 56883 10938 56943
rect 5745 72732 9178 72792
rect 5745 88127 9658 88187
rect 6025 72612 11258 72672
rect 6025 88007 11258 88067
rect 630 55923 11258 55983
rect 6334 47586 12218 47646
rect 6344 47814 6404 47955
rect 6344 51192 6404 51333
rect 6494 50880 10618 50940
rect 658 28720 9498 28780
rect 6624 14728 9178 14788
rect 6681 50160 10938 50220
rect 6779 43884 11098 43944
rect 7092 23576 9338 23876
rect 7372 28840 9178 28900
rect 77 29440 9338 29740
rect 7760 51192 7820 51333
rect 7910 51000 10458 51060
rect 948 14968 9338 15268
rect 1218 44124 12058 44184
rect 1228 44556 1288 44697
rect 149 6688 6984 6748
rect 149 72972 5965 73032
rect 149 88367 5965 88427
rect 1533 49920 11258 49980
rect 159 0 219 630
rect 1673 50400 5158 50460
rect 1765 47346 12058 47406
<< metal3 >>
rect -2057 45724 -1977 46580
rect -2197 44882 -2117 46700
rect -229 2494 -149 6762
rect -229 546 -149 2582
rect -229 72958 -149 75008
rect -229 88353 -149 90403
rect -2337 44970 -2257 46940
rect -2544 47572 -2464 47896
rect -2751 95516 -2671 95804
rect -2787 97738 -2707 98062
rect -305 45724 -225 46580
rect -3202 44350 -3122 44638
rect -360 29306 -280 31180
rect -360 15434 -280 16034
rect -3727 50746 -3647 51310
rect -3955 23442 -3875 24090
rect -40 41768 40 42056
rect -40 62032 40 62356
rect -40 64726 40 65050
rect -40 6914 40 7202
rect -40 716 40 1004
rect -40 73318 40 73606
rect -40 80121 40 80445
rect -40 88713 40 89001
rect -40 15554 40 16154
rect -445 44882 -365 46700
rect -4764 96136 -4684 97466
rect -4800 98394 -4720 99760
rect -4800 98394 -4720 100050
rect -4904 96048 -4824 97586
rect -4940 98306 -4860 99880
rect -5044 96890 -4964 97346
rect -5080 99148 -5000 99640
rect -520 2318 -440 6522
rect -520 29066 -440 29954
rect -520 73198 -440 75272
rect -520 88593 -440 90667
rect -5825 69039 -5745 72806
rect -5825 84434 -5745 88201
rect -585 44970 -505 46580
rect -5965 68863 -5885 73046
rect -5965 84258 -5885 88441
rect -598 26367 -518 29154
rect -598 29066 -440 29154
rect -6105 70375 -6025 72686
rect -6105 85770 -6025 88081
rect -6704 11191 -6624 14802
rect -6844 11015 -6764 15282
rect -6984 6674 -6904 9189
rect -7172 23562 -7092 26053
rect -738 26543 -658 28794
rect -7452 27193 -7372 28914
rect -763 44350 -683 44638
rect -9178 14714 -9098 72806
rect -9338 14954 -9258 29754
rect -9498 28706 -9418 97586
rect -9658 88113 -9578 99880
rect -9818 97378 -9738 99760
rect -9978 15554 -9898 29394
rect -10138 46492 -10058 46612
rect -1028 14954 -948 19265
rect -10298 6434 -10218 6554
rect -11258 46852 -11178 88081
rect -11418 46732 -11338 97346
rect -11578 49786 -11498 99640
rect -11738 23202 -11658 23322
rect -12058 200 -11978 95604
rect -12218 15434 -12138 100396
rect -12458 0 12458 400
rect -12458 100196 12458 100596
rect -1308 20803 -1228 23290
rect -1456 56629 -1376 57193
rect -157 29426 -77 31356
rect 2621 57525 2701 61640
rect 2647 50506 2727 51274
rect 2671 95516 2751 95804
rect 2707 97738 2787 98062
rect 2761 57437 2841 61760
rect 280 29306 360 31268
rect 280 15434 360 16034
rect 2901 58679 2981 61880
rect 350 51642 430 55757
rect 3504 44110 3584 44638
rect 3512 51606 3592 56117
rect 3652 51518 3732 56477
rect 3792 52360 3872 56237
rect 3830 47332 3910 47860
rect 3875 23442 3955 24090
rect 3903 56629 3983 57763
rect 3987 44970 4067 46700
rect 4037 62688 4117 64334
rect 4063 56389 4143 57157
rect 4127 44882 4207 47060
rect 4177 62600 4257 64454
rect 4223 56749 4303 57675
rect 4267 46124 4347 47180
rect 4317 63842 4397 64574
rect 440 2406 520 6522
rect 440 29066 520 29954
rect 440 29066 598 29154
rect 440 73198 520 75184
rect 440 88593 520 90579
rect 4684 96136 4764 97466
rect 4695 48192 4775 49874
rect 4720 98394 4800 99760
rect 4720 98394 4800 100050
rect 4758 50746 4838 51880
rect 4824 96048 4904 97586
rect 4835 48104 4915 50594
rect 4835 50506 4998 50594
rect 4860 98306 4940 99880
rect 490 51554 570 55877
rect 4918 50506 4998 51274
rect 4964 96890 5044 97346
rect 4975 48946 5055 50114
rect 5000 99148 5080 99640
rect 5078 50386 5158 51792
rect 518 26367 598 29154
rect 5319 56629 5399 57763
rect 5479 56389 5559 57157
rect 5639 56869 5719 57675
rect 5745 69039 5825 72806
rect 5745 84434 5825 88201
rect 5885 68863 5965 73046
rect 5885 84258 5965 88441
rect 6025 70375 6105 72686
rect 6025 85770 6105 88081
rect 6174 50746 6254 51880
rect 630 52796 710 55997
rect 6334 47572 6414 47896
rect 6334 50506 6414 51274
rect 6494 50866 6574 51792
rect 6541 48228 6621 49874
rect 658 26543 738 28794
rect 6624 11191 6704 14802
rect 6681 48140 6761 50234
rect 6764 11015 6844 15282
rect 6779 42388 6859 43958
rect 6821 48982 6901 49874
rect 6904 6674 6984 9189
rect 6919 42300 6999 44198
rect 7059 43502 7139 43958
rect 7092 23562 7172 26053
rect 7372 27193 7452 28914
rect 7590 50746 7670 51880
rect 77 29426 157 31444
rect 7750 50506 7830 51274
rect 7910 50986 7990 51792
rect 9098 14714 9178 72806
rect 9258 14954 9338 29754
rect 9418 28706 9498 97586
rect 948 14954 1028 19265
rect 9578 88113 9658 99880
rect 9738 97378 9818 99760
rect 9898 15554 9978 29394
rect 10058 46492 10138 50114
rect 10218 6434 10298 56117
rect 10378 50986 10458 64454
rect 10538 50866 10618 55877
rect 10698 56749 10778 61760
rect 10858 50146 10938 56957
rect 11018 43870 11098 55757
rect 11178 46852 11258 88081
rect 11338 46732 11418 97346
rect 11498 49786 11578 99640
rect 11658 23202 11738 23322
rect 11818 46612 11898 64334
rect 11978 200 12058 95604
rect 12138 15434 12218 100396
rect 1218 44110 1298 44638
rect 1228 20803 1308 23290
rect 149 2582 229 6762
rect 149 546 229 2670
rect 149 72958 229 75096
rect 149 88353 229 90491
rect 1533 48228 1613 49994
rect 1625 44970 1705 46820
rect 1673 48140 1753 50474
rect 1765 44882 1845 47420
rect 1813 49382 1893 49994
rect 1905 45724 1985 46820
<< via1 >>
rect -2530 47895 -2478 47947
rect -26 42055 26 42107
rect -26 62355 26 62407
rect -26 65049 26 65101
rect -26 7201 26 7253
rect -26 73605 26 73657
rect -26 80444 26 80496
rect -26 89000 26 89052
rect -26 1003 26 1055
rect -26 16153 26 16205
rect -2737 95803 -2685 95855
rect -2773 98061 -2721 98113
rect -3188 44637 -3136 44689
rect -346 16033 -294 16085
rect -3713 51309 -3661 51361
rect -3941 24089 -3889 24141
rect -506 29953 -454 30005
rect -749 44637 -697 44689
rect -1442 57192 -1390 57244
rect 2661 51273 2713 51325
rect 2685 95803 2737 95855
rect 2721 98061 2773 98113
rect 294 16033 346 16085
rect 3518 44637 3570 44689
rect 3844 47859 3896 47911
rect 3889 24089 3941 24141
rect 4077 57156 4129 57208
rect 454 29953 506 30005
rect 4932 51273 4984 51325
rect 5493 57156 5545 57208
rect 6348 47895 6400 47947
rect 6348 51273 6400 51325
rect 7764 51273 7816 51325
rect 1232 44637 1284 44689
<< via2 >>
rect -2045 46508 -1989 46564
rect -217 2510 -161 2566
rect -217 562 -161 618
rect -217 6690 -161 6746
rect -217 72974 -161 73030
rect -217 74936 -161 74992
rect -217 88369 -161 88425
rect -217 90331 -161 90387
rect -2185 46628 -2129 46684
rect -2325 46868 -2269 46924
rect -2532 47588 -2476 47644
rect -2532 47824 -2476 47880
rect -2739 95532 -2683 95588
rect -2739 95732 -2683 95788
rect -2775 97754 -2719 97810
rect -2775 97990 -2719 98046
rect -28 41784 28 41840
rect -28 41984 28 42040
rect -28 62048 28 62104
rect -28 62284 28 62340
rect -28 64742 28 64798
rect -28 64978 28 65034
rect -28 6930 28 6986
rect -28 7130 28 7186
rect -28 732 28 788
rect -28 73334 28 73390
rect -28 73534 28 73590
rect -28 80137 28 80193
rect -28 80373 28 80429
rect -28 88729 28 88785
rect -28 88929 28 88985
rect -28 932 28 988
rect -28 15570 28 15626
rect -28 16082 28 16138
rect -293 46508 -237 46564
rect -3190 44366 -3134 44422
rect -3190 44566 -3134 44622
rect -348 29322 -292 29378
rect -348 31108 -292 31164
rect -348 15450 -292 15506
rect -348 15962 -292 16018
rect -3715 50762 -3659 50818
rect -3715 51238 -3659 51294
rect -3943 23458 -3887 23514
rect -3943 24018 -3887 24074
rect -433 46628 -377 46684
rect -4752 97394 -4696 97450
rect -4788 99688 -4732 99744
rect -4788 99978 -4732 100034
rect -4892 97514 -4836 97570
rect -4928 99808 -4872 99864
rect -5032 97274 -4976 97330
rect -5068 99568 -5012 99624
rect -508 2334 -452 2390
rect -508 29082 -452 29138
rect -508 29882 -452 29938
rect -508 6450 -452 6506
rect -508 73214 -452 73270
rect -508 75200 -452 75256
rect -508 88609 -452 88665
rect -508 90595 -452 90651
rect -573 46508 -517 46564
rect -5813 72734 -5757 72790
rect -5813 88129 -5757 88185
rect -5953 72974 -5897 73030
rect -5953 88369 -5897 88425
rect -6093 72614 -6037 72670
rect -6093 88009 -6037 88065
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
rect -751 44366 -695 44422
rect -751 44566 -695 44622
rect -9166 28842 -9110 28898
rect -9166 72734 -9110 72790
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
rect -9486 97514 -9430 97570
rect -9646 88129 -9590 88185
rect -9646 99808 -9590 99864
rect -9806 97394 -9750 97450
rect -9806 99688 -9750 99744
rect -9966 29322 -9910 29378
rect -9966 15570 -9910 15626
rect -10126 46508 -10070 46564
rect -1016 14970 -960 15026
rect -1016 15090 -960 15146
rect -1016 15210 -960 15266
rect -10286 6450 -10230 6506
rect -11246 46868 -11190 46924
rect -11246 72614 -11190 72670
rect -11246 88009 -11190 88065
rect -11406 46748 -11350 46804
rect -11406 97274 -11350 97330
rect -11566 49802 -11510 49858
rect -11566 99568 -11510 99624
rect -11726 23218 -11670 23274
rect -12046 23458 -11990 23514
rect -12046 29082 -11990 29138
rect -12046 41784 -11990 41840
rect -12046 44366 -11990 44422
rect -12046 46628 -11990 46684
rect -12046 6930 -11990 6986
rect -12046 732 -11990 788
rect -12046 73334 -11990 73390
rect -12046 88729 -11990 88785
rect -12046 95532 -11990 95588
rect -12206 47588 -12150 47644
rect -12206 50762 -12150 50818
rect -12206 56645 -12150 56701
rect -12206 62048 -12150 62104
rect -12206 64742 -12150 64798
rect -12206 73214 -12150 73270
rect -12206 80137 -12150 80193
rect -12206 88609 -12150 88665
rect -12206 97754 -12150 97810
rect -12206 15450 -12150 15506
rect -1296 23218 -1240 23274
rect -1444 56645 -1388 56701
rect -1444 57121 -1388 57177
rect -145 29442 -89 29498
rect -145 29562 -89 29618
rect -145 29682 -89 29738
rect -145 31284 -89 31340
rect 2633 61568 2689 61624
rect 2659 50522 2715 50578
rect 2659 51202 2715 51258
rect 2683 95532 2739 95588
rect 2683 95732 2739 95788
rect 2719 97754 2775 97810
rect 2719 97990 2775 98046
rect 2773 61688 2829 61744
rect 2913 61808 2969 61864
rect 292 29322 348 29378
rect 292 31196 348 31252
rect 292 15450 348 15506
rect 292 15962 348 16018
rect 3516 44126 3572 44182
rect 3516 44566 3572 44622
rect 3524 56045 3580 56101
rect 362 55685 418 55741
rect 3664 56405 3720 56461
rect 3804 56165 3860 56221
rect 3842 47348 3898 47404
rect 3842 47788 3898 47844
rect 3887 23458 3943 23514
rect 3887 24018 3943 24074
rect 3915 56645 3971 56701
rect 3915 57691 3971 57747
rect 3999 46628 4055 46684
rect 4049 64262 4105 64318
rect 4075 56405 4131 56461
rect 4075 57085 4131 57141
rect 4139 46988 4195 47044
rect 4189 64382 4245 64438
rect 4235 56765 4291 56821
rect 4235 57603 4291 57659
rect 4279 47108 4335 47164
rect 4329 64502 4385 64558
rect 452 2422 508 2478
rect 452 29082 508 29138
rect 452 29882 508 29938
rect 452 6450 508 6506
rect 452 73214 508 73270
rect 452 75112 508 75168
rect 452 88609 508 88665
rect 452 90507 508 90563
rect 4696 97394 4752 97450
rect 4707 49802 4763 49858
rect 4732 99688 4788 99744
rect 4732 99978 4788 100034
rect 4770 50762 4826 50818
rect 4770 51808 4826 51864
rect 4836 97514 4892 97570
rect 4847 50522 4903 50578
rect 4872 99808 4928 99864
rect 4930 50522 4986 50578
rect 4930 51202 4986 51258
rect 4976 97274 5032 97330
rect 4987 50042 5043 50098
rect 5012 99568 5068 99624
rect 502 55805 558 55861
rect 5090 50402 5146 50458
rect 5090 51720 5146 51776
rect 5331 56645 5387 56701
rect 5331 57691 5387 57747
rect 5491 56405 5547 56461
rect 5491 57085 5547 57141
rect 5651 56885 5707 56941
rect 5651 57603 5707 57659
rect 5757 72734 5813 72790
rect 5757 88129 5813 88185
rect 5897 72974 5953 73030
rect 5897 88369 5953 88425
rect 6037 72614 6093 72670
rect 6037 88009 6093 88065
rect 6186 50762 6242 50818
rect 6186 51808 6242 51864
rect 6346 47588 6402 47644
rect 6346 47824 6402 47880
rect 6346 50522 6402 50578
rect 6346 51202 6402 51258
rect 642 55925 698 55981
rect 6506 50882 6562 50938
rect 6506 51720 6562 51776
rect 6553 49802 6609 49858
rect 6636 14730 6692 14786
rect 6693 50162 6749 50218
rect 670 28722 726 28778
rect 6776 14970 6832 15026
rect 6776 15090 6832 15146
rect 6776 15210 6832 15266
rect 6791 43886 6847 43942
rect 6833 49802 6889 49858
rect 6916 6690 6972 6746
rect 6931 44126 6987 44182
rect 7071 43886 7127 43942
rect 7104 23578 7160 23634
rect 7104 23698 7160 23754
rect 7104 23818 7160 23874
rect 7384 28842 7440 28898
rect 7602 50762 7658 50818
rect 7602 51808 7658 51864
rect 7762 50522 7818 50578
rect 7762 51202 7818 51258
rect 7922 51002 7978 51058
rect 7922 51720 7978 51776
rect 89 29442 145 29498
rect 89 29562 145 29618
rect 89 29682 145 29738
rect 89 31372 145 31428
rect 9110 28842 9166 28898
rect 9110 72734 9166 72790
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
rect 9430 97514 9486 97570
rect 9590 88129 9646 88185
rect 9590 99808 9646 99864
rect 960 14970 1016 15026
rect 960 15090 1016 15146
rect 960 15210 1016 15266
rect 9750 97394 9806 97450
rect 9750 99688 9806 99744
rect 9910 29322 9966 29378
rect 9910 15570 9966 15626
rect 10070 46508 10126 46564
rect 10070 50042 10126 50098
rect 10230 46988 10286 47044
rect 10230 56045 10286 56101
rect 10230 6450 10286 6506
rect 10390 51002 10446 51058
rect 10390 64382 10446 64438
rect 10550 50882 10606 50938
rect 10550 55805 10606 55861
rect 10710 56765 10766 56821
rect 10710 61688 10766 61744
rect 10870 50162 10926 50218
rect 10870 56885 10926 56941
rect 11030 43886 11086 43942
rect 11030 47108 11086 47164
rect 11030 55685 11086 55741
rect 11190 46868 11246 46924
rect 11190 49922 11246 49978
rect 11190 55925 11246 55981
rect 11190 61808 11246 61864
rect 11190 64502 11246 64558
rect 11190 72614 11246 72670
rect 11190 88009 11246 88065
rect 11350 46748 11406 46804
rect 11350 61568 11406 61624
rect 11350 97274 11406 97330
rect 11510 49802 11566 49858
rect 11510 99568 11566 99624
rect 11670 23218 11726 23274
rect 11830 46628 11886 46684
rect 11830 56165 11886 56221
rect 11830 64262 11886 64318
rect 11990 23458 12046 23514
rect 11990 29082 12046 29138
rect 11990 41784 12046 41840
rect 11990 44126 12046 44182
rect 11990 47348 12046 47404
rect 11990 50522 12046 50578
rect 11990 56405 12046 56461
rect 11990 6930 12046 6986
rect 11990 732 12046 788
rect 11990 73334 12046 73390
rect 11990 88729 12046 88785
rect 11990 95532 12046 95588
rect 12150 47588 12206 47644
rect 12150 50762 12206 50818
rect 12150 56645 12206 56701
rect 12150 62048 12206 62104
rect 12150 64742 12206 64798
rect 12150 73214 12206 73270
rect 12150 80137 12206 80193
rect 12150 88609 12206 88665
rect 12150 97754 12206 97810
rect 12150 15450 12206 15506
rect 1230 44126 1286 44182
rect 1230 44566 1286 44622
rect 1240 23218 1296 23274
rect 1545 49922 1601 49978
rect 161 2598 217 2654
rect 161 562 217 618
rect 161 6690 217 6746
rect 161 72974 217 73030
rect 161 75024 217 75080
rect 161 88369 217 88425
rect 161 90419 217 90475
rect 1637 46748 1693 46804
rect 1685 50402 1741 50458
rect 1777 47348 1833 47404
rect 1825 49922 1881 49978
rect 1917 46748 1973 46804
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
use cccs_nsg  xnvb
timestamp 0
transform 1 0 -7139 0 1 42110
box -178 -58 14456 1564
use cccs_nmul  xnbp
timestamp 0
transform 1 0 -4347 0 1 44692
box -178 -58 2548 1204
use cccs_nref  xnref
timestamp 0
transform 1 0 -1221 0 1 44692
box -178 -58 1174 1204
use cccs_ncb  xnvcn
timestamp 0
transform 1 0 531 0 1 44692
box -178 -58 1632 1204
use cccs_sgf  xsgf
timestamp 0
transform 1 0 2741 0 1 44692
box -178 -58 1784 1604
use cccs_pbias  xpref
timestamp 0
transform 1 0 -6901 0 1 47950
box -214 -94 9008 1640
use cccs_nmul  xnvcp
timestamp 0
transform 1 0 2685 0 1 47914
box -178 -58 2548 1204
use cccs_pcb  xpvcp
timestamp 0
transform 1 0 5847 0 1 47950
box -214 -94 1268 1240
use cccs_pbias  xpvb
timestamp 0
transform 1 0 -8084 0 1 51364
box -214 -94 9008 1640
use cccs_sgs  xsgs
timestamp 0
transform 1 0 1502 0 1 51328
box -178 -58 2548 1204
use cccs_rdeg1  xrref
timestamp 0
transform 1 0 4628 0 1 51880
box -178 -610 838 3593
use cccs_rdeg1  xrvb
timestamp 0
transform 1 0 6044 0 1 51880
box -178 -610 838 3593
use cccs_rdeg1  xrsg
timestamp 0
transform 1 0 7460 0 1 51880
box -178 -610 838 3593
use cccs_pbias  xpvcn
timestamp 0
transform 1 0 -5813 0 1 57247
box -214 -94 9008 1640
use cccs_rdeg1  xrvcn
timestamp 0
transform 1 0 3773 0 1 57763
box -178 -610 838 3593
use cccs_rdeg1  xrvcp
timestamp 0
transform 1 0 5189 0 1 57763
box -178 -610 838 3593
use cccs_pbias  xpsg
timestamp 0
transform 1 0 -4397 0 1 62410
box -214 -94 9008 1640
use cccs_psrc  xpsi
timestamp 0
transform -1 0 5625 0 1 65104
box -694 -94 11944 7298
use cccs_rdeg  xrdi
timestamp 0
transform -1 0 1086 0 1 75272
box -178 -1670 2350 4653
use cccs_psrc  xpso
timestamp 0
transform -1 0 5625 0 1 80499
box -694 -94 11944 7298
use cccs_rdeg  xrdo
timestamp 0
transform -1 0 1086 0 1 90667
box -178 -1670 2350 4653
use cccs_ncas  xcnp
timestamp 0
transform -1 0 -378 0 1 95858
box -178 -58 4844 1204
use cccs_ncas  xcnn
timestamp 0
transform 1 0 378 0 1 95858
box -178 -58 4844 1204
use cccs_pcas  xcpp
timestamp 0
transform -1 0 -414 0 1 98116
box -214 -94 4880 1240
use cccs_pcas  xcpn
timestamp 0
transform 1 0 414 0 1 98116
box -214 -94 4880 1240
<< labels >>
rlabel metal2 -10298 6448 10298 6508 0 sg
rlabel metal2 4267 47106 11098 47166 0 vb
rlabel metal2 -11258 46866 11258 46926 0 vbp
rlabel metal2 -12458 46506 -12338 46566 0 ibias
port 8 nsew
rlabel metal2 -11418 46746 11418 46806 0 vcn
rlabel metal2 3987 46626 11898 46686 0 xs
rlabel metal2 5639 56883 10938 56943 0 svcp
rlabel metal2 490 55803 10618 55863 0 svb
rlabel metal2 4223 56763 10778 56823 0 svcn
rlabel metal2 -9338 23576 -7092 23876 0 vop
rlabel metal2 7092 23576 9338 23876 0 von
rlabel metal2 -12458 23216 -12338 23276 0 vctrl
port 7 nsew
rlabel metal2 -9178 28840 -7372 28900 0 xp
rlabel metal2 7372 28840 9178 28900 0 xn
rlabel metal2 -9978 29320 -280 29380 0 body
rlabel metal2 -9498 28720 -658 28780 0 ncp
rlabel metal2 658 28720 9498 28780 0 ncn
rlabel metal2 1673 50400 5158 50460 0 sref
rlabel metal2 -11578 49800 11578 49860 0 vcp
rlabel metal2 7910 51000 10458 51060 0 ssg
rlabel metal2 -5965 72972 -149 73032 0 sip
rlabel metal2 149 72972 5965 73032 0 sin
rlabel metal2 -9658 88127 -5745 88187 0 pcp
rlabel metal2 5745 88127 9658 88187 0 pcn
rlabel metal2 -5965 88367 -149 88427 0 sop
rlabel metal2 149 88367 5965 88427 0 son
rlabel metal2 -219 0 -159 60 0 iinp
port 3 nsew
rlabel metal2 159 0 219 60 0 iinn
port 4 nsew
rlabel metal2 -4790 100536 -4730 100596 0 ioutp
port 5 nsew
rlabel metal2 4730 100536 4790 100596 0 ioutn
port 6 nsew
rlabel metal3 -12458 0 12458 400 0 vss
port 2 nsew
rlabel metal3 -12458 100196 12458 100596 0 vdd
port 1 nsew
<< end >>
