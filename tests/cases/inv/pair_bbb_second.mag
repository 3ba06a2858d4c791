magic
tech sky130A
magscale 1 2
timestamp 0
<< nnmos >>
rect 58 4008 178 4408
rect 236 4008 356 4408
rect 532 4008 652 4408
rect 710 4008 830 4408
rect 1006 4008 1126 4408
rect 1184 4008 1304 4408
rect 1480 4008 1600 4408
rect 1658 4008 1778 4408
rect 1954 4008 2074 4408
rect 2132 4008 2252 4408
rect 2428 4008 2548 4408
rect 2606 4008 2726 4408
rect 2902 4008 3022 4408
rect 3080 4008 3200 4408
rect 3376 4008 3496 4408
rect 3554 4008 3674 4408
rect 58 2804 178 3204
rect 236 2804 356 3204
rect 532 2804 652 3204
rect 710 2804 830 3204
rect 1006 2804 1126 3204
rect 1184 2804 1304 3204
rect 1480 2804 1600 3204
rect 1658 2804 1778 3204
rect 1954 2804 2074 3204
rect 2132 2804 2252 3204
rect 2428 2804 2548 3204
rect 2606 2804 2726 3204
rect 2902 2804 3022 3204
rect 3080 2804 3200 3204
rect 3376 2804 3496 3204
rect 3554 2804 3674 3204
rect 58 1600 178 2000
rect 236 1600 356 2000
rect 532 1600 652 2000
rect 710 1600 830 2000
rect 1006 1600 1126 2000
rect 1184 1600 1304 2000
rect 1480 1600 1600 2000
rect 1658 1600 1778 2000
rect 1954 1600 2074 2000
rect 2132 1600 2252 2000
rect 2428 1600 2548 2000
rect 2606 1600 2726 2000
rect 2902 1600 3022 2000
rect 3080 1600 3200 2000
rect 3376 1600 3496 2000
rect 3554 1600 3674 2000
rect 58 396 178 796
rect 236 396 356 796
rect 532 396 652 796
rect 710 396 830 796
rect 1006 396 1126 796
rect 1184 396 1304 796
rect 1480 396 1600 796
rect 1658 396 1778 796
rect 1954 396 2074 796
rect 2132 396 2252 796
rect 2428 396 2548 796
rect 2606 396 2726 796
rect 2902 396 3022 796
rect 3080 396 3200 796
rect 3376 396 3496 796
rect 3554 396 3674 796
<< mvndiff >>
rect 0 4396 58 4408
rect 0 4020 12 4396
rect 46 4020 58 4396
rect 0 4008 58 4020
rect 178 4396 236 4408
rect 178 4020 190 4396
rect 224 4020 236 4396
rect 178 4008 236 4020
rect 356 4396 414 4408
rect 356 4020 368 4396
rect 402 4020 414 4396
rect 356 4008 414 4020
rect 474 4396 532 4408
rect 474 4020 486 4396
rect 520 4020 532 4396
rect 474 4008 532 4020
rect 652 4396 710 4408
rect 652 4020 664 4396
rect 698 4020 710 4396
rect 652 4008 710 4020
rect 830 4396 888 4408
rect 830 4020 842 4396
rect 876 4020 888 4396
rect 830 4008 888 4020
rect 948 4396 1006 4408
rect 948 4020 960 4396
rect 994 4020 1006 4396
rect 948 4008 1006 4020
rect 1126 4396 1184 4408
rect 1126 4020 1138 4396
rect 1172 4020 1184 4396
rect 1126 4008 1184 4020
rect 1304 4396 1362 4408
rect 1304 4020 1316 4396
rect 1350 4020 1362 4396
rect 1304 4008 1362 4020
rect 1422 4396 1480 4408
rect 1422 4020 1434 4396
rect 1468 4020 1480 4396
rect 1422 4008 1480 4020
rect 1600 4396 1658 4408
rect 1600 4020 1612 4396
rect 1646 4020 1658 4396
rect 1600 4008 1658 4020
rect 1778 4396 1836 4408
rect 1778 4020 1790 4396
rect 1824 4020 1836 4396
rect 1778 4008 1836 4020
rect 1896 4396 1954 4408
rect 1896 4020 1908 4396
rect 1942 4020 1954 4396
rect 1896 4008 1954 4020
rect 2074 4396 2132 4408
rect 2074 4020 2086 4396
rect 2120 4020 2132 4396
rect 2074 4008 2132 4020
rect 2252 4396 2310 4408
rect 2252 4020 2264 4396
rect 2298 4020 2310 4396
rect 2252 4008 2310 4020
rect 2370 4396 2428 4408
rect 2370 4020 2382 4396
rect 2416 4020 2428 4396
rect 2370 4008 2428 4020
rect 2548 4396 2606 4408
rect 2548 4020 2560 4396
rect 2594 4020 2606 4396
rect 2548 4008 2606 4020
rect 2726 4396 2784 4408
rect 2726 4020 2738 4396
rect 2772 4020 2784 4396
rect 2726 4008 2784 4020
rect 2844 4396 2902 4408
rect 2844 4020 2856 4396
rect 2890 4020 2902 4396
rect 2844 4008 2902 4020
rect 3022 4396 3080 4408
rect 3022 4020 3034 4396
rect 3068 4020 3080 4396
rect 3022 4008 3080 4020
rect 3200 4396 3258 4408
rect 3200 4020 3212 4396
rect 3246 4020 3258 4396
rect 3200 4008 3258 4020
rect 3318 4396 3376 4408
rect 3318 4020 3330 4396
rect 3364 4020 3376 4396
rect 3318 4008 3376 4020
rect 3496 4396 3554 4408
rect 3496 4020 3508 4396
rect 3542 4020 3554 4396
rect 3496 4008 3554 4020
rect 3674 4396 3732 4408
rect 3674 4020 3686 4396
rect 3720 4020 3732 4396
rect 3674 4008 3732 4020
rect 0 3192 58 3204
rect 0 2816 12 3192
rect 46 2816 58 3192
rect 0 2804 58 2816
rect 178 3192 236 3204
rect 178 2816 190 3192
rect 224 2816 236 3192
rect 178 2804 236 2816
rect 356 3192 414 3204
rect 356 2816 368 3192
rect 402 2816 414 3192
rect 356 2804 414 2816
rect 474 3192 532 3204
rect 474 2816 486 3192
rect 520 2816 532 3192
rect 474 2804 532 2816
rect 652 3192 710 3204
rect 652 2816 664 3192
rect 698 2816 710 3192
rect 652 2804 710 2816
rect 830 3192 888 3204
rect 830 2816 842 3192
rect 876 2816 888 3192
rect 830 2804 888 2816
rect 948 3192 1006 3204
rect 948 2816 960 3192
rect 994 2816 1006 3192
rect 948 2804 1006 2816
rect 1126 3192 1184 3204
rect 1126 2816 1138 3192
rect 1172 2816 1184 3192
rect 1126 2804 1184 2816
rect 1304 3192 1362 3204
rect 1304 2816 1316 3192
rect 1350 2816 1362 3192
rect 1304 2804 1362 2816
rect 1422 3192 1480 3204
rect 1422 2816 1434 3192
rect 1468 2816 1480 3192
rect 1422 2804 1480 2816
rect 1600 3192 1658 3204
rect 1600 2816 1612 3192
rect 1646 2816 1658 3192
rect 1600 2804 1658 2816
rect 1778 3192 1836 3204
rect 1778 2816 1790 3192
rect 1824 2816 1836 3192
rect 1778 2804 1836 2816
rect 1896 3192 1954 3204
rect 1896 2816 1908 3192
rect 1942 2816 1954 3192
rect 1896 2804 1954 2816
rect 2074 3192 2132 3204
rect 2074 2816 2086 3192
rect 2120 2816 2132 3192
rect 2074 2804 2132 2816
rect 2252 3192 2310 3204
rect 2252 2816 2264 3192
rect 2298 2816 2310 3192
rect 2252 2804 2310 2816
rect 2370 3192 2428 3204
rect 2370 2816 2382 3192
rect 2416 2816 2428 3192
rect 2370 2804 2428 2816
rect 2548 3192 2606 3204
rect 2548 2816 2560 3192
rect 2594 2816 2606 3192
rect 2548 2804 2606 2816
rect 2726 3192 2784 3204
rect 2726 2816 2738 3192
rect 2772 2816 2784 3192
rect 2726 2804 2784 2816
rect 2844 3192 2902 3204
rect 2844 2816 2856 3192
rect 2890 2816 2902 3192
rect 2844 2804 2902 2816
rect 3022 3192 3080 3204
rect 3022 2816 3034 3192
rect 3068 2816 3080 3192
rect 3022 2804 3080 2816
rect 3200 3192 3258 3204
rect 3200 2816 3212 3192
rect 3246 2816 3258 3192
rect 3200 2804 3258 2816
rect 3318 3192 3376 3204
rect 3318 2816 3330 3192
rect 3364 2816 3376 3192
rect 3318 2804 3376 2816
rect 3496 3192 3554 3204
rect 3496 2816 3508 3192
rect 3542 2816 3554 3192
rect 3496 2804 3554 2816
rect 3674 3192 3732 3204
rect 3674 2816 3686 3192
rect 3720 2816 3732 3192
rect 3674 2804 3732 2816
rect 0 1988 58 2000
rect 0 1612 12 1988
rect 46 1612 58 1988
rect 0 1600 58 1612
rect 178 1988 236 2000
rect 178 1612 190 1988
rect 224 1612 236 1988
rect 178 1600 236 1612
rect 356 1988 414 2000
rect 356 1612 368 1988
rect 402 1612 414 1988
rect 356 1600 414 1612
rect 474 1988 532 2000
rect 474 1612 486 1988
rect 520 1612 532 1988
rect 474 1600 532 1612
rect 652 1988 710 2000
rect 652 1612 664 1988
rect 698 1612 710 1988
rect 652 1600 710 1612
rect 830 1988 888 2000
rect 830 1612 842 1988
rect 876 1612 888 1988
rect 830 1600 888 1612
rect 948 1988 1006 2000
rect 948 1612 960 1988
rect 994 1612 1006 1988
rect 948 1600 1006 1612
rect 1126 1988 1184 2000
rect 1126 1612 1138 1988
rect 1172 1612 1184 1988
rect 1126 1600 1184 1612
rect 1304 1988 1362 2000
rect 1304 1612 1316 1988
rect 1350 1612 1362 1988
rect 1304 1600 1362 1612
rect 1422 1988 1480 2000
rect 1422 1612 1434 1988
rect 1468 1612 1480 1988
rect 1422 1600 1480 1612
rect 1600 1988 1658 2000
rect 1600 1612 1612 1988
rect 1646 1612 1658 1988
rect 1600 1600 1658 1612
rect 1778 1988 1836 2000
rect 1778 1612 1790 1988
rect 1824 1612 1836 1988
rect 1778 1600 1836 1612
rect 1896 1988 1954 2000
rect 1896 1612 1908 1988
rect 1942 1612 1954 1988
rect 1896 1600 1954 1612
rect 2074 1988 2132 2000
rect 2074 1612 2086 1988
rect 2120 1612 2132 1988
rect 2074 1600 2132 1612
rect 2252 1988 2310 2000
rect 2252 1612 2264 1988
rect 2298 1612 2310 1988
rect 2252 1600 2310 1612
rect 2370 1988 2428 2000
rect 2370 1612 2382 1988
rect 2416 1612 2428 1988
rect 2370 1600 2428 1612
rect 2548 1988 2606 2000
rect 2548 1612 2560 1988
rect 2594 1612 2606 1988
rect 2548 1600 2606 1612
rect 2726 1988 2784 2000
rect 2726 1612 2738 1988
rect 2772 1612 2784 1988
rect 2726 1600 2784 1612
rect 2844 1988 2902 2000
rect 2844 1612 2856 1988
rect 2890 1612 2902 1988
rect 2844 1600 2902 1612
rect 3022 1988 3080 2000
rect 3022 1612 3034 1988
rect 3068 1612 3080 1988
rect 3022 1600 3080 1612
rect 3200 1988 3258 2000
rect 3200 1612 3212 1988
rect 3246 1612 3258 1988
rect 3200 1600 3258 1612
rect 3318 1988 3376 2000
rect 3318 1612 3330 1988
rect 3364 1612 3376 1988
rect 3318 1600 3376 1612
rect 3496 1988 3554 2000
rect 3496 1612 3508 1988
rect 3542 1612 3554 1988
rect 3496 1600 3554 1612
rect 3674 1988 3732 2000
rect 3674 1612 3686 1988
rect 3720 1612 3732 1988
rect 3674 1600 3732 1612
rect 0 784 58 796
rect 0 408 12 784
rect 46 408 58 784
rect 0 396 58 408
rect 178 784 236 796
rect 178 408 190 784
rect 224 408 236 784
rect 178 396 236 408
rect 356 784 414 796
rect 356 408 368 784
rect 402 408 414 784
rect 356 396 414 408
rect 474 784 532 796
rect 474 408 486 784
rect 520 408 532 784
rect 474 396 532 408
rect 652 784 710 796
rect 652 408 664 784
rect 698 408 710 784
rect 652 396 710 408
rect 830 784 888 796
rect 830 408 842 784
rect 876 408 888 784
rect 830 396 888 408
rect 948 784 1006 796
rect 948 408 960 784
rect 994 408 1006 784
rect 948 396 1006 408
rect 1126 784 1184 796
rect 1126 408 1138 784
rect 1172 408 1184 784
rect 1126 396 1184 408
rect 1304 784 1362 796
rect 1304 408 1316 784
rect 1350 408 1362 784
rect 1304 396 1362 408
rect 1422 784 1480 796
rect 1422 408 1434 784
rect 1468 408 1480 784
rect 1422 396 1480 408
rect 1600 784 1658 796
rect 1600 408 1612 784
rect 1646 408 1658 784
rect 1600 396 1658 408
rect 1778 784 1836 796
rect 1778 408 1790 784
rect 1824 408 1836 784
rect 1778 396 1836 408
rect 1896 784 1954 796
rect 1896 408 1908 784
rect 1942 408 1954 784
rect 1896 396 1954 408
rect 2074 784 2132 796
rect 2074 408 2086 784
rect 2120 408 2132 784
rect 2074 396 2132 408
rect 2252 784 2310 796
rect 2252 408 2264 784
rect 2298 408 2310 784
rect 2252 396 2310 408
rect 2370 784 2428 796
rect 2370 408 2382 784
rect 2416 408 2428 784
rect 2370 396 2428 408
rect 2548 784 2606 796
rect 2548 408 2560 784
rect 2594 408 2606 784
rect 2548 396 2606 408
rect 2726 784 2784 796
rect 2726 408 2738 784
rect 2772 408 2784 784
rect 2726 396 2784 408
rect 2844 784 2902 796
rect 2844 408 2856 784
rect 2890 408 2902 784
rect 2844 396 2902 408
rect 3022 784 3080 796
rect 3022 408 3034 784
rect 3068 408 3080 784
rect 3022 396 3080 408
rect 3200 784 3258 796
rect 3200 408 3212 784
rect 3246 408 3258 784
rect 3200 396 3258 408
rect 3318 784 3376 796
rect 3318 408 3330 784
rect 3364 408 3376 784
rect 3318 396 3376 408
rect 3496 784 3554 796
rect 3496 408 3508 784
rect 3542 408 3554 784
rect 3496 396 3554 408
rect 3674 784 3732 796
rect 3674 408 3686 784
rect 3720 408 3732 784
rect 3674 396 3732 408
<< mvndiffc >>
rect 12 4020 46 4396
rect 190 4020 224 4396
rect 368 4020 402 4396
rect 486 4020 520 4396
rect 664 4020 698 4396
rect 842 4020 876 4396
rect 960 4020 994 4396
rect 1138 4020 1172 4396
rect 1316 4020 1350 4396
rect 1434 4020 1468 4396
rect 1612 4020 1646 4396
rect 1790 4020 1824 4396
rect 1908 4020 1942 4396
rect 2086 4020 2120 4396
rect 2264 4020 2298 4396
rect 2382 4020 2416 4396
rect 2560 4020 2594 4396
rect 2738 4020 2772 4396
rect 2856 4020 2890 4396
rect 3034 4020 3068 4396
rect 3212 4020 3246 4396
rect 3330 4020 3364 4396
rect 3508 4020 3542 4396
rect 3686 4020 3720 4396
rect 12 2816 46 3192
rect 190 2816 224 3192
rect 368 2816 402 3192
rect 486 2816 520 3192
rect 664 2816 698 3192
rect 842 2816 876 3192
rect 960 2816 994 3192
rect 1138 2816 1172 3192
rect 1316 2816 1350 3192
rect 1434 2816 1468 3192
rect 1612 2816 1646 3192
rect 1790 2816 1824 3192
rect 1908 2816 1942 3192
rect 2086 2816 2120 3192
rect 2264 2816 2298 3192
rect 2382 2816 2416 3192
rect 2560 2816 2594 3192
rect 2738 2816 2772 3192
rect 2856 2816 2890 3192
rect 3034 2816 3068 3192
rect 3212 2816 3246 3192
rect 3330 2816 3364 3192
rect 3508 2816 3542 3192
rect 3686 2816 3720 3192
rect 12 1612 46 1988
rect 190 1612 224 1988
rect 368 1612 402 1988
rect 486 1612 520 1988
rect 664 1612 698 1988
rect 842 1612 876 1988
rect 960 1612 994 1988
rect 1138 1612 1172 1988
rect 1316 1612 1350 1988
rect 1434 1612 1468 1988
rect 1612 1612 1646 1988
rect 1790 1612 1824 1988
rect 1908 1612 1942 1988
rect 2086 1612 2120 1988
rect 2264 1612 2298 1988
rect 2382 1612 2416 1988
rect 2560 1612 2594 1988
rect 2738 1612 2772 1988
rect 2856 1612 2890 1988
rect 3034 1612 3068 1988
rect 3212 1612 3246 1988
rect 3330 1612 3364 1988
rect 3508 1612 3542 1988
rect 3686 1612 3720 1988
rect 12 408 46 784
rect 190 408 224 784
rect 368 408 402 784
rect 486 408 520 784
rect 664 408 698 784
rect 842 408 876 784
rect 960 408 994 784
rect 1138 408 1172 784
rect 1316 408 1350 784
rect 1434 408 1468 784
rect 1612 408 1646 784
rect 1790 408 1824 784
rect 1908 408 1942 784
rect 2086 408 2120 784
rect 2264 408 2298 784
rect 2382 408 2416 784
rect 2560 408 2594 784
rect 2738 408 2772 784
rect 2856 408 2890 784
rect 3034 408 3068 784
rect 3212 408 3246 784
rect 3330 408 3364 784
rect 3508 408 3542 784
rect 3686 408 3720 784
<< mvpsubdiff >>
rect -658 4850 4390 4862
rect -658 4816 -588 4850
rect 4320 4816 4390 4850
rect -658 4804 4390 4816
rect -658 4764 -600 4804
rect -658 40 -646 4764
rect -612 40 -600 4764
rect 4332 4764 4390 4804
rect -658 0 -600 40
rect 4332 40 4344 4764
rect 4378 40 4390 4764
rect 4332 0 4390 40
rect -658 -12 4390 0
rect -658 -46 -588 -12
rect 4320 -46 4390 -12
rect -658 -58 4390 -46
<< mvpsubdiffcont >>
rect -588 4816 4320 4850
rect -646 40 -612 4764
rect 4344 40 4378 4764
rect -588 -46 4320 -12
<< poly >>
rect 0 4490 3732 4508
rect 0 4456 16 4490
rect 3716 4456 3732 4490
rect 0 4438 3732 4456
rect 58 4408 178 4438
rect 236 4408 356 4438
rect 532 4408 652 4438
rect 710 4408 830 4438
rect 1006 4408 1126 4438
rect 1184 4408 1304 4438
rect 1480 4408 1600 4438
rect 1658 4408 1778 4438
rect 1954 4408 2074 4438
rect 2132 4408 2252 4438
rect 2428 4408 2548 4438
rect 2606 4408 2726 4438
rect 2902 4408 3022 4438
rect 3080 4408 3200 4438
rect 3376 4408 3496 4438
rect 3554 4408 3674 4438
rect 58 3982 178 4008
rect 236 3982 356 4008
rect 532 3982 652 4008
rect 710 3982 830 4008
rect 1006 3982 1126 4008
rect 1184 3982 1304 4008
rect 1480 3982 1600 4008
rect 1658 3982 1778 4008
rect 1954 3982 2074 4008
rect 2132 3982 2252 4008
rect 2428 3982 2548 4008
rect 2606 3982 2726 4008
rect 2902 3982 3022 4008
rect 3080 3982 3200 4008
rect 3376 3982 3496 4008
rect 3554 3982 3674 4008
rect 0 3286 414 3304
rect 0 3252 16 3286
rect 398 3252 414 3286
rect 0 3234 414 3252
rect 474 3286 888 3304
rect 474 3252 490 3286
rect 872 3252 888 3286
rect 474 3234 888 3252
rect 948 3286 1362 3304
rect 948 3252 964 3286
rect 1346 3252 1362 3286
rect 948 3234 1362 3252
rect 1422 3286 1836 3304
rect 1422 3252 1438 3286
rect 1820 3252 1836 3286
rect 1422 3234 1836 3252
rect 1896 3286 2310 3304
rect 1896 3252 1912 3286
rect 2294 3252 2310 3286
rect 1896 3234 2310 3252
rect 2370 3286 2784 3304
rect 2370 3252 2386 3286
rect 2768 3252 2784 3286
rect 2370 3234 2784 3252
rect 2844 3286 3258 3304
rect 2844 3252 2860 3286
rect 3242 3252 3258 3286
rect 2844 3234 3258 3252
rect 3318 3286 3732 3304
rect 3318 3252 3334 3286
rect 3716 3252 3732 3286
rect 3318 3234 3732 3252
rect 58 3204 178 3234
rect 236 3204 356 3234
rect 532 3204 652 3234
rect 710 3204 830 3234
rect 1006 3204 1126 3234
rect 1184 3204 1304 3234
rect 1480 3204 1600 3234
rect 1658 3204 1778 3234
rect 1954 3204 2074 3234
rect 2132 3204 2252 3234
rect 2428 3204 2548 3234
rect 2606 3204 2726 3234
rect 2902 3204 3022 3234
rect 3080 3204 3200 3234
rect 3376 3204 3496 3234
rect 3554 3204 3674 3234
rect 58 2778 178 2804
rect 236 2778 356 2804
rect 532 2778 652 2804
rect 710 2778 830 2804
rect 1006 2778 1126 2804
rect 1184 2778 1304 2804
rect 1480 2778 1600 2804
rect 1658 2778 1778 2804
rect 1954 2778 2074 2804
rect 2132 2778 2252 2804
rect 2428 2778 2548 2804
rect 2606 2778 2726 2804
rect 2902 2778 3022 2804
rect 3080 2778 3200 2804
rect 3376 2778 3496 2804
rect 3554 2778 3674 2804
rect 58 2000 178 2026
rect 236 2000 356 2026
rect 532 2000 652 2026
rect 710 2000 830 2026
rect 1006 2000 1126 2026
rect 1184 2000 1304 2026
rect 1480 2000 1600 2026
rect 1658 2000 1778 2026
rect 1954 2000 2074 2026
rect 2132 2000 2252 2026
rect 2428 2000 2548 2026
rect 2606 2000 2726 2026
rect 2902 2000 3022 2026
rect 3080 2000 3200 2026
rect 3376 2000 3496 2026
rect 3554 2000 3674 2026
rect 58 1570 178 1600
rect 236 1570 356 1600
rect 532 1570 652 1600
rect 710 1570 830 1600
rect 1006 1570 1126 1600
rect 1184 1570 1304 1600
rect 1480 1570 1600 1600
rect 1658 1570 1778 1600
rect 1954 1570 2074 1600
rect 2132 1570 2252 1600
rect 2428 1570 2548 1600
rect 2606 1570 2726 1600
rect 2902 1570 3022 1600
rect 3080 1570 3200 1600
rect 3376 1570 3496 1600
rect 3554 1570 3674 1600
rect 0 1552 414 1570
rect 0 1518 16 1552
rect 398 1518 414 1552
rect 0 1500 414 1518
rect 474 1552 888 1570
rect 474 1518 490 1552
rect 872 1518 888 1552
rect 474 1500 888 1518
rect 948 1552 1362 1570
rect 948 1518 964 1552
rect 1346 1518 1362 1552
rect 948 1500 1362 1518
rect 1422 1552 1836 1570
rect 1422 1518 1438 1552
rect 1820 1518 1836 1552
rect 1422 1500 1836 1518
rect 1896 1552 2310 1570
rect 1896 1518 1912 1552
rect 2294 1518 2310 1552
rect 1896 1500 2310 1518
rect 2370 1552 2784 1570
rect 2370 1518 2386 1552
rect 2768 1518 2784 1552
rect 2370 1500 2784 1518
rect 2844 1552 3258 1570
rect 2844 1518 2860 1552
rect 3242 1518 3258 1552
rect 2844 1500 3258 1518
rect 3318 1552 3732 1570
rect 3318 1518 3334 1552
rect 3716 1518 3732 1552
rect 3318 1500 3732 1518
rect 58 796 178 822
rect 236 796 356 822
rect 532 796 652 822
rect 710 796 830 822
rect 1006 796 1126 822
rect 1184 796 1304 822
rect 1480 796 1600 822
rect 1658 796 1778 822
rect 1954 796 2074 822
rect 2132 796 2252 822
rect 2428 796 2548 822
rect 2606 796 2726 822
rect 2902 796 3022 822
rect 3080 796 3200 822
rect 3376 796 3496 822
rect 3554 796 3674 822
rect 58 366 178 396
rect 236 366 356 396
rect 532 366 652 396
rect 710 366 830 396
rect 1006 366 1126 396
rect 1184 366 1304 396
rect 1480 366 1600 396
rect 1658 366 1778 396
rect 1954 366 2074 396
rect 2132 366 2252 396
rect 2428 366 2548 396
rect 2606 366 2726 396
rect 2902 366 3022 396
rect 3080 366 3200 396
rect 3376 366 3496 396
rect 3554 366 3674 396
rect 0 348 3732 366
rect 0 314 16 348
rect 3716 314 3732 348
rect 0 296 3732 314
<< polycont >>
rect 16 4456 3716 4490
rect 16 3252 398 3286
rect 490 3252 872 3286
rect 964 3252 1346 3286
rect 1438 3252 1820 3286
rect 1912 3252 2294 3286
rect 2386 3252 2768 3286
rect 2860 3252 3242 3286
rect 3334 3252 3716 3286
rect 16 1518 398 1552
rect 490 1518 872 1552
rect 964 1518 1346 1552
rect 1438 1518 1820 1552
rect 1912 1518 2294 1552
rect 2386 1518 2768 1552
rect 2860 1518 3242 1552
rect 3334 1518 3716 1552
rect 16 314 3716 348
<< locali >>
rect -646 4816 -588 4850
rect 4320 4816 4378 4850
rect -646 4764 -612 4816
rect 4344 4764 4378 4816
rect 0 4456 16 4490
rect 3716 4456 3732 4490
rect 12 4396 46 4412
rect 12 4004 46 4020
rect 190 4396 224 4412
rect 190 4004 224 4020
rect 368 4396 402 4412
rect 368 4004 402 4020
rect 486 4396 520 4412
rect 486 4004 520 4020
rect 664 4396 698 4412
rect 664 4004 698 4020
rect 842 4396 876 4412
rect 842 4004 876 4020
rect 960 4396 994 4412
rect 960 4004 994 4020
rect 1138 4396 1172 4412
rect 1138 4004 1172 4020
rect 1316 4396 1350 4412
rect 1316 4004 1350 4020
rect 1434 4396 1468 4412
rect 1434 4004 1468 4020
rect 1612 4396 1646 4412
rect 1612 4004 1646 4020
rect 1790 4396 1824 4412
rect 1790 4004 1824 4020
rect 1908 4396 1942 4412
rect 1908 4004 1942 4020
rect 2086 4396 2120 4412
rect 2086 4004 2120 4020
rect 2264 4396 2298 4412
rect 2264 4004 2298 4020
rect 2382 4396 2416 4412
rect 2382 4004 2416 4020
rect 2560 4396 2594 4412
rect 2560 4004 2594 4020
rect 2738 4396 2772 4412
rect 2738 4004 2772 4020
rect 2856 4396 2890 4412
rect 2856 4004 2890 4020
rect 3034 4396 3068 4412
rect 3034 4004 3068 4020
rect 3212 4396 3246 4412
rect 3212 4004 3246 4020
rect 3330 4396 3364 4412
rect 3330 4004 3364 4020
rect 3508 4396 3542 4412
rect 3508 4004 3542 4020
rect 3686 4396 3720 4412
rect 3686 4004 3720 4020
rect 0 3252 16 3286
rect 398 3252 414 3286
rect 474 3252 490 3286
rect 872 3252 888 3286
rect 948 3252 964 3286
rect 1346 3252 1362 3286
rect 1422 3252 1438 3286
rect 1820 3252 1836 3286
rect 1896 3252 1912 3286
rect 2294 3252 2310 3286
rect 2370 3252 2386 3286
rect 2768 3252 2784 3286
rect 2844 3252 2860 3286
rect 3242 3252 3258 3286
rect 3318 3252 3334 3286
rect 3716 3252 3732 3286
rect 12 3192 46 3208
rect 12 2800 46 2816
rect 190 3192 224 3208
rect 190 2800 224 2816
rect 368 3192 402 3208
rect 368 2800 402 2816
rect 486 3192 520 3208
rect 486 2800 520 2816
rect 664 3192 698 3208
rect 664 2800 698 2816
rect 842 3192 876 3208
rect 842 2800 876 2816
rect 960 3192 994 3208
rect 960 2800 994 2816
rect 1138 3192 1172 3208
rect 1138 2800 1172 2816
rect 1316 3192 1350 3208
rect 1316 2800 1350 2816
rect 1434 3192 1468 3208
rect 1434 2800 1468 2816
rect 1612 3192 1646 3208
rect 1612 2800 1646 2816
rect 1790 3192 1824 3208
rect 1790 2800 1824 2816
rect 1908 3192 1942 3208
rect 1908 2800 1942 2816
rect 2086 3192 2120 3208
rect 2086 2800 2120 2816
rect 2264 3192 2298 3208
rect 2264 2800 2298 2816
rect 2382 3192 2416 3208
rect 2382 2800 2416 2816
rect 2560 3192 2594 3208
rect 2560 2800 2594 2816
rect 2738 3192 2772 3208
rect 2738 2800 2772 2816
rect 2856 3192 2890 3208
rect 2856 2800 2890 2816
rect 3034 3192 3068 3208
rect 3034 2800 3068 2816
rect 3212 3192 3246 3208
rect 3212 2800 3246 2816
rect 3330 3192 3364 3208
rect 3330 2800 3364 2816
rect 3508 3192 3542 3208
rect 3508 2800 3542 2816
rect 3686 3192 3720 3208
rect 3686 2800 3720 2816
rect 12 1988 46 2004
rect 12 1596 46 1612
rect 190 1988 224 2004
rect 190 1596 224 1612
rect 368 1988 402 2004
rect 368 1596 402 1612
rect 486 1988 520 2004
rect 486 1596 520 1612
rect 664 1988 698 2004
rect 664 1596 698 1612
rect 842 1988 876 2004
rect 842 1596 876 1612
rect 960 1988 994 2004
rect 960 1596 994 1612
rect 1138 1988 1172 2004
rect 1138 1596 1172 1612
rect 1316 1988 1350 2004
rect 1316 1596 1350 1612
rect 1434 1988 1468 2004
rect 1434 1596 1468 1612
rect 1612 1988 1646 2004
rect 1612 1596 1646 1612
rect 1790 1988 1824 2004
rect 1790 1596 1824 1612
rect 1908 1988 1942 2004
rect 1908 1596 1942 1612
rect 2086 1988 2120 2004
rect 2086 1596 2120 1612
rect 2264 1988 2298 2004
rect 2264 1596 2298 1612
rect 2382 1988 2416 2004
rect 2382 1596 2416 1612
rect 2560 1988 2594 2004
rect 2560 1596 2594 1612
rect 2738 1988 2772 2004
rect 2738 1596 2772 1612
rect 2856 1988 2890 2004
rect 2856 1596 2890 1612
rect 3034 1988 3068 2004
rect 3034 1596 3068 1612
rect 3212 1988 3246 2004
rect 3212 1596 3246 1612
rect 3330 1988 3364 2004
rect 3330 1596 3364 1612
rect 3508 1988 3542 2004
rect 3508 1596 3542 1612
rect 3686 1988 3720 2004
rect 3686 1596 3720 1612
rect 0 1518 16 1552
rect 398 1518 414 1552
rect 474 1518 490 1552
rect 872 1518 888 1552
rect 948 1518 964 1552
rect 1346 1518 1362 1552
rect 1422 1518 1438 1552
rect 1820 1518 1836 1552
rect 1896 1518 1912 1552
rect 2294 1518 2310 1552
rect 2370 1518 2386 1552
rect 2768 1518 2784 1552
rect 2844 1518 2860 1552
rect 3242 1518 3258 1552
rect 3318 1518 3334 1552
rect 3716 1518 3732 1552
rect 12 784 46 800
rect 12 392 46 408
rect 190 784 224 800
rect 190 392 224 408
rect 368 784 402 800
rect 368 392 402 408
rect 486 784 520 800
rect 486 392 520 408
rect 664 784 698 800
rect 664 392 698 408
rect 842 784 876 800
rect 842 392 876 408
rect 960 784 994 800
rect 960 392 994 408
rect 1138 784 1172 800
rect 1138 392 1172 408
rect 1316 784 1350 800
rect 1316 392 1350 408
rect 1434 784 1468 800
rect 1434 392 1468 408
rect 1612 784 1646 800
rect 1612 392 1646 408
rect 1790 784 1824 800
rect 1790 392 1824 408
rect 1908 784 1942 800
rect 1908 392 1942 408
rect 2086 784 2120 800
rect 2086 392 2120 408
rect 2264 784 2298 800
rect 2264 392 2298 408
rect 2382 784 2416 800
rect 2382 392 2416 408
rect 2560 784 2594 800
rect 2560 392 2594 408
rect 2738 784 2772 800
rect 2738 392 2772 408
rect 2856 784 2890 800
rect 2856 392 2890 408
rect 3034 784 3068 800
rect 3034 392 3068 408
rect 3212 784 3246 800
rect 3212 392 3246 408
rect 3330 784 3364 800
rect 3330 392 3364 408
rect 3508 784 3542 800
rect 3508 392 3542 408
rect 3686 784 3720 800
rect 3686 392 3720 408
rect 0 314 16 348
rect 3716 314 3732 348
rect -646 -12 -612 40
rect 4344 -12 4378 40
rect -646 -46 -588 -12
rect 4320 -46 4378 -12
<< viali >>
rect -588 4816 4320 4850
rect -646 40 -612 4764
rect 16 4456 3716 4490
rect 12 4020 46 4396
rect 190 4020 224 4396
rect 368 4020 402 4396
rect 486 4020 520 4396
rect 664 4020 698 4396
rect 842 4020 876 4396
rect 960 4020 994 4396
rect 1138 4020 1172 4396
rect 1316 4020 1350 4396
rect 1434 4020 1468 4396
rect 1612 4020 1646 4396
rect 1790 4020 1824 4396
rect 1908 4020 1942 4396
rect 2086 4020 2120 4396
rect 2264 4020 2298 4396
rect 2382 4020 2416 4396
rect 2560 4020 2594 4396
rect 2738 4020 2772 4396
rect 2856 4020 2890 4396
rect 3034 4020 3068 4396
rect 3212 4020 3246 4396
rect 3330 4020 3364 4396
rect 3508 4020 3542 4396
rect 3686 4020 3720 4396
rect 16 3252 398 3286
rect 490 3252 872 3286
rect 964 3252 1346 3286
rect 1438 3252 1820 3286
rect 1912 3252 2294 3286
rect 2386 3252 2768 3286
rect 2860 3252 3242 3286
rect 3334 3252 3716 3286
rect 12 2816 46 3192
rect 190 2816 224 3192
rect 368 2816 402 3192
rect 486 2816 520 3192
rect 664 2816 698 3192
rect 842 2816 876 3192
rect 960 2816 994 3192
rect 1138 2816 1172 3192
rect 1316 2816 1350 3192
rect 1434 2816 1468 3192
rect 1612 2816 1646 3192
rect 1790 2816 1824 3192
rect 1908 2816 1942 3192
rect 2086 2816 2120 3192
rect 2264 2816 2298 3192
rect 2382 2816 2416 3192
rect 2560 2816 2594 3192
rect 2738 2816 2772 3192
rect 2856 2816 2890 3192
rect 3034 2816 3068 3192
rect 3212 2816 3246 3192
rect 3330 2816 3364 3192
rect 3508 2816 3542 3192
rect 3686 2816 3720 3192
rect 12 1612 46 1988
rect 190 1612 224 1988
rect 368 1612 402 1988
rect 486 1612 520 1988
rect 664 1612 698 1988
rect 842 1612 876 1988
rect 960 1612 994 1988
rect 1138 1612 1172 1988
rect 1316 1612 1350 1988
rect 1434 1612 1468 1988
rect 1612 1612 1646 1988
rect 1790 1612 1824 1988
rect 1908 1612 1942 1988
rect 2086 1612 2120 1988
rect 2264 1612 2298 1988
rect 2382 1612 2416 1988
rect 2560 1612 2594 1988
rect 2738 1612 2772 1988
rect 2856 1612 2890 1988
rect 3034 1612 3068 1988
rect 3212 1612 3246 1988
rect 3330 1612 3364 1988
rect 3508 1612 3542 1988
rect 3686 1612 3720 1988
rect 16 1518 398 1552
rect 490 1518 872 1552
rect 964 1518 1346 1552
rect 1438 1518 1820 1552
rect 1912 1518 2294 1552
rect 2386 1518 2768 1552
rect 2860 1518 3242 1552
rect 3334 1518 3716 1552
rect 12 408 46 784
rect 190 408 224 784
rect 368 408 402 784
rect 486 408 520 784
rect 664 408 698 784
rect 842 408 876 784
rect 960 408 994 784
rect 1138 408 1172 784
rect 1316 408 1350 784
rect 1434 408 1468 784
rect 1612 408 1646 784
rect 1790 408 1824 784
rect 1908 408 1942 784
rect 2086 408 2120 784
rect 2264 408 2298 784
rect 2382 408 2416 784
rect 2560 408 2594 784
rect 2738 408 2772 784
rect 2856 408 2890 784
rect 3034 408 3068 784
rect 3212 408 3246 784
rect 3330 408 3364 784
rect 3508 408 3542 784
rect 3686 408 3720 784
rect 16 314 3716 348
rect 4344 40 4378 4764
rect -588 -46 4320 -12
<< metal1 >>
rect -658 4850 4390 4862
rect -658 4816 -588 4850
rect 4320 4816 4390 4850
rect -658 4804 4390 4816
rect -658 4764 -600 4804
rect -658 40 -646 4764
rect -612 4502 -600 4764
rect 4332 4764 4390 4804
rect 4332 4502 4344 4764
rect -612 4490 4344 4502
rect -612 4456 16 4490
rect 3716 4456 4344 4490
rect -612 4444 4344 4456
rect -612 3298 -600 4444
rect 0 4396 58 4444
rect 0 4020 12 4396
rect 46 4020 58 4396
rect 0 4008 58 4020
rect 178 4396 236 4444
rect 178 4020 190 4396
rect 224 4020 236 4396
rect 178 4008 236 4020
rect 356 4396 414 4444
rect 356 4020 368 4396
rect 402 4020 414 4396
rect 356 4008 414 4020
rect 474 4396 532 4444
rect 474 4020 486 4396
rect 520 4020 532 4396
rect 474 4008 532 4020
rect 652 4396 710 4444
rect 652 4020 664 4396
rect 698 4020 710 4396
rect 652 4008 710 4020
rect 830 4396 888 4444
rect 830 4020 842 4396
rect 876 4020 888 4396
rect 830 4008 888 4020
rect 948 4396 1006 4444
rect 948 4020 960 4396
rect 994 4020 1006 4396
rect 948 4008 1006 4020
rect 1126 4396 1184 4444
rect 1126 4020 1138 4396
rect 1172 4020 1184 4396
rect 1126 4008 1184 4020
rect 1304 4396 1362 4444
rect 1304 4020 1316 4396
rect 1350 4020 1362 4396
rect 1304 4008 1362 4020
rect 1422 4396 1480 4444
rect 1422 4020 1434 4396
rect 1468 4020 1480 4396
rect 1422 4008 1480 4020
rect 1600 4396 1658 4444
rect 1600 4020 1612 4396
rect 1646 4020 1658 4396
rect 1600 4008 1658 4020
rect 1778 4396 1836 4444
rect 1778 4020 1790 4396
rect 1824 4020 1836 4396
rect 1778 4008 1836 4020
rect 1896 4396 1954 4444
rect 1896 4020 1908 4396
rect 1942 4020 1954 4396
rect 1896 4008 1954 4020
rect 2074 4396 2132 4444
rect 2074 4020 2086 4396
rect 2120 4020 2132 4396
rect 2074 4008 2132 4020
rect 2252 4396 2310 4444
rect 2252 4020 2264 4396
rect 2298 4020 2310 4396
rect 2252 4008 2310 4020
rect 2370 4396 2428 4444
rect 2370 4020 2382 4396
rect 2416 4020 2428 4396
rect 2370 4008 2428 4020
rect 2548 4396 2606 4444
rect 2548 4020 2560 4396
rect 2594 4020 2606 4396
rect 2548 4008 2606 4020
rect 2726 4396 2784 4444
rect 2726 4020 2738 4396
rect 2772 4020 2784 4396
rect 2726 4008 2784 4020
rect 2844 4396 2902 4444
rect 2844 4020 2856 4396
rect 2890 4020 2902 4396
rect 2844 4008 2902 4020
rect 3022 4396 3080 4444
rect 3022 4020 3034 4396
rect 3068 4020 3080 4396
rect 3022 4008 3080 4020
rect 3200 4396 3258 4444
rect 3200 4020 3212 4396
rect 3246 4020 3258 4396
rect 3200 4008 3258 4020
rect 3318 4396 3376 4444
rect 3318 4020 3330 4396
rect 3364 4020 3376 4396
rect 3318 4008 3376 4020
rect 3496 4396 3554 4444
rect 3496 4020 3508 4396
rect 3542 4020 3554 4396
rect 3496 4008 3554 4020
rect 3674 4396 3732 4444
rect 3674 4020 3686 4396
rect 3720 4020 3732 4396
rect 3674 4008 3732 4020
rect 652 3477 710 3483
rect 652 3425 655 3477
rect 707 3425 710 3477
rect 652 3298 710 3425
rect 1600 3477 1658 3483
rect 1600 3425 1603 3477
rect 1655 3425 1658 3477
rect 1126 3389 1184 3395
rect 1126 3337 1129 3389
rect 1181 3337 1184 3389
rect 1126 3298 1184 3337
rect 1600 3298 1658 3425
rect 2548 3477 2606 3483
rect 2548 3425 2551 3477
rect 2603 3425 2606 3477
rect 2074 3389 2132 3395
rect 2074 3337 2077 3389
rect 2129 3337 2132 3389
rect 2074 3298 2132 3337
rect 2548 3298 2606 3425
rect 3022 3389 3080 3395
rect 3022 3337 3025 3389
rect 3077 3337 3080 3389
rect 3022 3298 3080 3337
rect 4332 3298 4344 4444
rect -612 3286 410 3298
rect -612 3252 16 3286
rect 398 3269 410 3286
rect 478 3286 884 3298
rect 398 3252 414 3269
rect -612 3240 414 3252
rect 478 3252 490 3286
rect 872 3252 884 3286
rect 478 3240 884 3252
rect 952 3286 1358 3298
rect 952 3252 964 3286
rect 1346 3252 1358 3286
rect 952 3240 1358 3252
rect 1426 3286 1832 3298
rect 1426 3252 1438 3286
rect 1820 3252 1832 3286
rect 1426 3240 1832 3252
rect 1900 3286 2306 3298
rect 1900 3252 1912 3286
rect 2294 3252 2306 3286
rect 1900 3240 2306 3252
rect 2374 3286 2780 3298
rect 2374 3252 2386 3286
rect 2768 3252 2780 3286
rect 2374 3240 2780 3252
rect 2848 3286 3254 3298
rect 2848 3252 2860 3286
rect 3242 3252 3254 3286
rect 3322 3286 4344 3298
rect 3322 3269 3334 3286
rect 2848 3240 3254 3252
rect 3318 3252 3334 3269
rect 3716 3252 4344 3286
rect 3318 3240 4344 3252
rect -612 1564 -600 3240
rect 0 3192 58 3240
rect 0 2816 12 3192
rect 46 2816 58 3192
rect 0 2804 58 2816
rect 178 3192 236 3240
rect 178 2816 190 3192
rect 224 2816 236 3192
rect 178 2804 236 2816
rect 356 3192 414 3240
rect 356 2816 368 3192
rect 402 2816 414 3192
rect 356 2804 414 2816
rect 474 3192 532 3204
rect 474 2816 486 3192
rect 520 2816 532 3192
rect 474 2565 532 2816
rect 652 3192 710 3204
rect 652 2816 664 3192
rect 698 2816 710 3192
rect 652 2741 710 2816
rect 652 2689 655 2741
rect 707 2689 710 2741
rect 652 2683 710 2689
rect 830 3192 888 3204
rect 830 2816 842 3192
rect 876 2816 888 3192
rect 474 2513 477 2565
rect 529 2513 532 2565
rect 474 2507 532 2513
rect 830 2565 888 2816
rect 830 2513 833 2565
rect 885 2513 888 2565
rect 830 2507 888 2513
rect 948 3192 1006 3204
rect 948 2816 960 3192
rect 994 2816 1006 3192
rect 948 2477 1006 2816
rect 1126 3192 1184 3204
rect 1126 2816 1138 3192
rect 1172 2816 1184 3192
rect 1126 2653 1184 2816
rect 1126 2601 1129 2653
rect 1181 2601 1184 2653
rect 1126 2595 1184 2601
rect 1304 3192 1362 3204
rect 1304 2816 1316 3192
rect 1350 2816 1362 3192
rect 948 2425 951 2477
rect 1003 2425 1006 2477
rect 948 2419 1006 2425
rect 1304 2477 1362 2816
rect 1422 3192 1480 3204
rect 1422 2816 1434 3192
rect 1468 2816 1480 3192
rect 1422 2565 1480 2816
rect 1600 3192 1658 3204
rect 1600 2816 1612 3192
rect 1646 2816 1658 3192
rect 1600 2741 1658 2816
rect 1600 2689 1603 2741
rect 1655 2689 1658 2741
rect 1600 2683 1658 2689
rect 1778 3192 1836 3204
rect 1778 2816 1790 3192
rect 1824 2816 1836 3192
rect 1422 2513 1425 2565
rect 1477 2513 1480 2565
rect 1422 2507 1480 2513
rect 1778 2565 1836 2816
rect 1778 2513 1781 2565
rect 1833 2513 1836 2565
rect 1778 2507 1836 2513
rect 1896 3192 1954 3204
rect 1896 2816 1908 3192
rect 1942 2816 1954 3192
rect 1304 2425 1307 2477
rect 1359 2425 1362 2477
rect 1304 2419 1362 2425
rect 1896 2477 1954 2816
rect 2074 3192 2132 3204
rect 2074 2816 2086 3192
rect 2120 2816 2132 3192
rect 2074 2653 2132 2816
rect 2074 2601 2077 2653
rect 2129 2601 2132 2653
rect 2074 2595 2132 2601
rect 2252 3192 2310 3204
rect 2252 2816 2264 3192
rect 2298 2816 2310 3192
rect 1896 2425 1899 2477
rect 1951 2425 1954 2477
rect 1896 2419 1954 2425
rect 2252 2477 2310 2816
rect 2370 3192 2428 3204
rect 2370 2816 2382 3192
rect 2416 2816 2428 3192
rect 2370 2565 2428 2816
rect 2548 3192 2606 3204
rect 2548 2816 2560 3192
rect 2594 2816 2606 3192
rect 2548 2741 2606 2816
rect 2548 2689 2551 2741
rect 2603 2689 2606 2741
rect 2548 2683 2606 2689
rect 2726 3192 2784 3204
rect 2726 2816 2738 3192
rect 2772 2816 2784 3192
rect 2370 2513 2373 2565
rect 2425 2513 2428 2565
rect 2370 2507 2428 2513
rect 2726 2565 2784 2816
rect 2726 2513 2729 2565
rect 2781 2513 2784 2565
rect 2726 2507 2784 2513
rect 2844 3192 2902 3204
rect 2844 2816 2856 3192
rect 2890 2816 2902 3192
rect 2252 2425 2255 2477
rect 2307 2425 2310 2477
rect 2252 2419 2310 2425
rect 2844 2477 2902 2816
rect 3022 3192 3080 3204
rect 3022 2816 3034 3192
rect 3068 2816 3080 3192
rect 3022 2653 3080 2816
rect 3022 2601 3025 2653
rect 3077 2601 3080 2653
rect 3022 2595 3080 2601
rect 3200 3192 3258 3204
rect 3200 2816 3212 3192
rect 3246 2816 3258 3192
rect 2844 2425 2847 2477
rect 2899 2425 2902 2477
rect 2844 2419 2902 2425
rect 3200 2477 3258 2816
rect 3318 3192 3376 3240
rect 3318 2816 3330 3192
rect 3364 2816 3376 3192
rect 3318 2804 3376 2816
rect 3496 3192 3554 3240
rect 3496 2816 3508 3192
rect 3542 2816 3554 3192
rect 3496 2804 3554 2816
rect 3674 3192 3732 3240
rect 3674 2816 3686 3192
rect 3720 2816 3732 3192
rect 3674 2804 3732 2816
rect 3200 2425 3203 2477
rect 3255 2425 3258 2477
rect 3200 2419 3258 2425
rect 474 2379 532 2385
rect 474 2327 477 2379
rect 529 2327 532 2379
rect 0 1988 58 2000
rect 0 1612 12 1988
rect 46 1612 58 1988
rect 0 1564 58 1612
rect 178 1988 236 2000
rect 178 1612 190 1988
rect 224 1612 236 1988
rect 178 1564 236 1612
rect 356 1988 414 2000
rect 356 1612 368 1988
rect 402 1612 414 1988
rect 356 1564 414 1612
rect 474 1988 532 2327
rect 830 2379 888 2385
rect 830 2327 833 2379
rect 885 2327 888 2379
rect 474 1612 486 1988
rect 520 1612 532 1988
rect 474 1600 532 1612
rect 652 2203 710 2209
rect 652 2151 655 2203
rect 707 2151 710 2203
rect 652 1988 710 2151
rect 652 1612 664 1988
rect 698 1612 710 1988
rect 652 1600 710 1612
rect 830 1988 888 2327
rect 2370 2379 2428 2385
rect 2370 2327 2373 2379
rect 2425 2327 2428 2379
rect 830 1612 842 1988
rect 876 1612 888 1988
rect 830 1600 888 1612
rect 948 2291 1006 2297
rect 948 2239 951 2291
rect 1003 2239 1006 2291
rect 948 1988 1006 2239
rect 1304 2291 1362 2297
rect 1304 2239 1307 2291
rect 1359 2239 1362 2291
rect 948 1612 960 1988
rect 994 1612 1006 1988
rect 948 1600 1006 1612
rect 1126 2115 1184 2121
rect 1126 2063 1129 2115
rect 1181 2063 1184 2115
rect 1126 1988 1184 2063
rect 1126 1612 1138 1988
rect 1172 1612 1184 1988
rect 1126 1600 1184 1612
rect 1304 1988 1362 2239
rect 1304 1612 1316 1988
rect 1350 1612 1362 1988
rect 1304 1600 1362 1612
rect 1422 2291 1480 2297
rect 1422 2239 1425 2291
rect 1477 2239 1480 2291
rect 1422 1988 1480 2239
rect 1778 2291 1836 2297
rect 1778 2239 1781 2291
rect 1833 2239 1836 2291
rect 1422 1612 1434 1988
rect 1468 1612 1480 1988
rect 1422 1600 1480 1612
rect 1600 2115 1658 2121
rect 1600 2063 1603 2115
rect 1655 2063 1658 2115
rect 1600 1988 1658 2063
rect 1600 1612 1612 1988
rect 1646 1612 1658 1988
rect 1600 1600 1658 1612
rect 1778 1988 1836 2239
rect 1778 1612 1790 1988
rect 1824 1612 1836 1988
rect 1778 1600 1836 1612
rect 1896 2291 1954 2297
rect 1896 2239 1899 2291
rect 1951 2239 1954 2291
rect 1896 1988 1954 2239
rect 2252 2291 2310 2297
rect 2252 2239 2255 2291
rect 2307 2239 2310 2291
rect 1896 1612 1908 1988
rect 1942 1612 1954 1988
rect 1896 1600 1954 1612
rect 2074 2115 2132 2121
rect 2074 2063 2077 2115
rect 2129 2063 2132 2115
rect 2074 1988 2132 2063
rect 2074 1612 2086 1988
rect 2120 1612 2132 1988
rect 2074 1600 2132 1612
rect 2252 1988 2310 2239
rect 2252 1612 2264 1988
rect 2298 1612 2310 1988
rect 2252 1600 2310 1612
rect 2370 1988 2428 2327
rect 2726 2379 2784 2385
rect 2726 2327 2729 2379
rect 2781 2327 2784 2379
rect 2370 1612 2382 1988
rect 2416 1612 2428 1988
rect 2370 1600 2428 1612
rect 2548 2203 2606 2209
rect 2548 2151 2551 2203
rect 2603 2151 2606 2203
rect 2548 1988 2606 2151
rect 2548 1612 2560 1988
rect 2594 1612 2606 1988
rect 2548 1600 2606 1612
rect 2726 1988 2784 2327
rect 2726 1612 2738 1988
rect 2772 1612 2784 1988
rect 2726 1600 2784 1612
rect 2844 2379 2902 2385
rect 2844 2327 2847 2379
rect 2899 2327 2902 2379
rect 2844 1988 2902 2327
rect 3200 2379 3258 2385
rect 3200 2327 3203 2379
rect 3255 2327 3258 2379
rect 2844 1612 2856 1988
rect 2890 1612 2902 1988
rect 2844 1600 2902 1612
rect 3022 2203 3080 2209
rect 3022 2151 3025 2203
rect 3077 2151 3080 2203
rect 3022 1988 3080 2151
rect 3022 1612 3034 1988
rect 3068 1612 3080 1988
rect 3022 1600 3080 1612
rect 3200 1988 3258 2327
rect 3200 1612 3212 1988
rect 3246 1612 3258 1988
rect 3200 1600 3258 1612
rect 3318 1988 3376 2000
rect 3318 1612 3330 1988
rect 3364 1612 3376 1988
rect 3318 1564 3376 1612
rect 3496 1988 3554 2000
rect 3496 1612 3508 1988
rect 3542 1612 3554 1988
rect 3496 1564 3554 1612
rect 3674 1988 3732 2000
rect 3674 1612 3686 1988
rect 3720 1612 3732 1988
rect 3674 1564 3732 1612
rect 4332 1564 4344 3240
rect -612 1552 414 1564
rect -612 1518 16 1552
rect 398 1535 414 1552
rect 478 1552 884 1564
rect 398 1518 410 1535
rect -612 1506 410 1518
rect 478 1518 490 1552
rect 872 1518 884 1552
rect 478 1506 884 1518
rect 952 1552 1358 1564
rect 952 1518 964 1552
rect 1346 1518 1358 1552
rect 952 1506 1358 1518
rect 1426 1552 1832 1564
rect 1426 1518 1438 1552
rect 1820 1518 1832 1552
rect 1426 1506 1832 1518
rect 1900 1552 2306 1564
rect 1900 1518 1912 1552
rect 2294 1518 2306 1552
rect 1900 1506 2306 1518
rect 2374 1552 2780 1564
rect 2374 1518 2386 1552
rect 2768 1518 2780 1552
rect 2374 1506 2780 1518
rect 2848 1552 3254 1564
rect 2848 1518 2860 1552
rect 3242 1518 3254 1552
rect 3318 1552 4344 1564
rect 3318 1535 3334 1552
rect 2848 1506 3254 1518
rect 3322 1518 3334 1535
rect 3716 1518 4344 1552
rect 3322 1506 4344 1518
rect -612 360 -600 1506
rect 652 1467 710 1506
rect 652 1415 655 1467
rect 707 1415 710 1467
rect 652 1409 710 1415
rect 1126 1379 1184 1506
rect 1126 1327 1129 1379
rect 1181 1327 1184 1379
rect 1126 1321 1184 1327
rect 1600 1379 1658 1506
rect 1600 1327 1603 1379
rect 1655 1327 1658 1379
rect 1600 1321 1658 1327
rect 2074 1379 2132 1506
rect 2548 1467 2606 1506
rect 2548 1415 2551 1467
rect 2603 1415 2606 1467
rect 2548 1409 2606 1415
rect 3022 1467 3080 1506
rect 3022 1415 3025 1467
rect 3077 1415 3080 1467
rect 3022 1409 3080 1415
rect 2074 1327 2077 1379
rect 2129 1327 2132 1379
rect 2074 1321 2132 1327
rect 0 784 58 796
rect 0 408 12 784
rect 46 408 58 784
rect 0 360 58 408
rect 178 784 236 796
rect 178 408 190 784
rect 224 408 236 784
rect 178 360 236 408
rect 356 784 414 796
rect 356 408 368 784
rect 402 408 414 784
rect 356 360 414 408
rect 474 784 532 796
rect 474 408 486 784
rect 520 408 532 784
rect 474 360 532 408
rect 652 784 710 796
rect 652 408 664 784
rect 698 408 710 784
rect 652 360 710 408
rect 830 784 888 796
rect 830 408 842 784
rect 876 408 888 784
rect 830 360 888 408
rect 948 784 1006 796
rect 948 408 960 784
rect 994 408 1006 784
rect 948 360 1006 408
rect 1126 784 1184 796
rect 1126 408 1138 784
rect 1172 408 1184 784
rect 1126 360 1184 408
rect 1304 784 1362 796
rect 1304 408 1316 784
rect 1350 408 1362 784
rect 1304 360 1362 408
rect 1422 784 1480 796
rect 1422 408 1434 784
rect 1468 408 1480 784
rect 1422 360 1480 408
rect 1600 784 1658 796
rect 1600 408 1612 784
rect 1646 408 1658 784
rect 1600 360 1658 408
rect 1778 784 1836 796
rect 1778 408 1790 784
rect 1824 408 1836 784
rect 1778 360 1836 408
rect 1896 784 1954 796
rect 1896 408 1908 784
rect 1942 408 1954 784
rect 1896 360 1954 408
rect 2074 784 2132 796
rect 2074 408 2086 784
rect 2120 408 2132 784
rect 2074 360 2132 408
rect 2252 784 2310 796
rect 2252 408 2264 784
rect 2298 408 2310 784
rect 2252 360 2310 408
rect 2370 784 2428 796
rect 2370 408 2382 784
rect 2416 408 2428 784
rect 2370 360 2428 408
rect 2548 784 2606 796
rect 2548 408 2560 784
rect 2594 408 2606 784
rect 2548 360 2606 408
rect 2726 784 2784 796
rect 2726 408 2738 784
rect 2772 408 2784 784
rect 2726 360 2784 408
rect 2844 784 2902 796
rect 2844 408 2856 784
rect 2890 408 2902 784
rect 2844 360 2902 408
rect 3022 784 3080 796
rect 3022 408 3034 784
rect 3068 408 3080 784
rect 3022 360 3080 408
rect 3200 784 3258 796
rect 3200 408 3212 784
rect 3246 408 3258 784
rect 3200 360 3258 408
rect 3318 784 3376 796
rect 3318 408 3330 784
rect 3364 408 3376 784
rect 3318 360 3376 408
rect 3496 784 3554 796
rect 3496 408 3508 784
rect 3542 408 3554 784
rect 3496 360 3554 408
rect 3674 784 3732 796
rect 3674 408 3686 784
rect 3720 408 3732 784
rect 3674 360 3732 408
rect 4332 360 4344 1506
rect -612 348 4344 360
rect -612 314 16 348
rect 3716 314 4344 348
rect -612 302 4344 314
rect -612 40 -600 302
rect -658 0 -600 40
rect 4332 40 4344 302
rect 4378 40 4390 4764
rect 4332 0 4390 40
rect -658 -12 4390 0
rect -658 -46 -588 -12
rect 4320 -46 4390 -12
rect -658 -58 4390 -46
<< via1 >>
rect 655 3425 707 3477
rect 1603 3425 1655 3477
rect 1129 3337 1181 3389
rect 2551 3425 2603 3477
rect 2077 3337 2129 3389
rect 3025 3337 3077 3389
rect 655 2689 707 2741
rect 477 2513 529 2565
rect 833 2513 885 2565
rect 1129 2601 1181 2653
rect 951 2425 1003 2477
rect 1603 2689 1655 2741
rect 1425 2513 1477 2565
rect 1781 2513 1833 2565
rect 1307 2425 1359 2477
rect 2077 2601 2129 2653
rect 1899 2425 1951 2477
rect 2551 2689 2603 2741
rect 2373 2513 2425 2565
rect 2729 2513 2781 2565
rect 2255 2425 2307 2477
rect 3025 2601 3077 2653
rect 2847 2425 2899 2477
rect 3203 2425 3255 2477
rect 477 2327 529 2379
rect 833 2327 885 2379
rect 655 2151 707 2203
rect 2373 2327 2425 2379
rect 951 2239 1003 2291
rect 1307 2239 1359 2291
rect 1129 2063 1181 2115
rect 1425 2239 1477 2291
rect 1781 2239 1833 2291
rect 1603 2063 1655 2115
rect 1899 2239 1951 2291
rect 2255 2239 2307 2291
rect 2077 2063 2129 2115
rect 2729 2327 2781 2379
rect 2551 2151 2603 2203
rect 2847 2327 2899 2379
rect 3203 2327 3255 2379
rect 3025 2151 3077 2203
rect 655 1415 707 1467
rect 1129 1327 1181 1379
rect 1603 1327 1655 1379
rect 2551 1415 2603 1467
rect 3025 1415 3077 1467
rect 2077 1327 2129 1379
<< metal2 >>
rect -12 3479 4212 3480
rect -12 3477 4144 3479
rect -12 3425 655 3477
rect 707 3425 1603 3477
rect 1655 3425 2551 3477
rect 2603 3425 4144 3477
rect -12 3423 4144 3425
rect 4200 3423 4212 3479
rect -12 3422 4212 3423
rect -480 3391 3744 3392
rect -480 3335 -468 3391
rect -412 3389 3744 3391
rect -412 3337 1129 3389
rect 1181 3337 2077 3389
rect 2129 3337 3025 3389
rect 3077 3337 3744 3389
rect -412 3335 3744 3337
rect -480 3334 3744 3335
rect -12 2743 3932 2744
rect -12 2741 3864 2743
rect -12 2689 655 2741
rect 707 2689 1603 2741
rect 1655 2689 2551 2741
rect 2603 2689 3864 2741
rect -12 2687 3864 2689
rect 3920 2687 3932 2743
rect -12 2686 3932 2687
rect -200 2655 3744 2656
rect -200 2599 -188 2655
rect -132 2653 3744 2655
rect -132 2601 1129 2653
rect 1181 2601 2077 2653
rect 2129 2601 3025 2653
rect 3077 2601 3744 2653
rect -132 2599 3744 2601
rect -200 2598 3744 2599
rect -12 2567 4072 2568
rect -12 2565 4004 2567
rect -12 2513 477 2565
rect 529 2513 833 2565
rect 885 2513 1425 2565
rect 1477 2513 1781 2565
rect 1833 2513 2373 2565
rect 2425 2513 2729 2565
rect 2781 2513 4004 2565
rect -12 2511 4004 2513
rect 4060 2511 4072 2567
rect -12 2510 4072 2511
rect -340 2479 3744 2480
rect -340 2423 -328 2479
rect -272 2477 3744 2479
rect -272 2425 951 2477
rect 1003 2425 1307 2477
rect 1359 2425 1899 2477
rect 1951 2425 2255 2477
rect 2307 2425 2847 2477
rect 2899 2425 3203 2477
rect 3255 2425 3744 2477
rect -272 2423 3744 2425
rect -340 2422 3744 2423
rect -12 2381 4072 2382
rect -12 2379 4004 2381
rect -12 2327 477 2379
rect 529 2327 833 2379
rect 885 2327 2373 2379
rect 2425 2327 2729 2379
rect 2781 2327 2847 2379
rect 2899 2327 3203 2379
rect 3255 2327 4004 2379
rect -12 2325 4004 2327
rect 4060 2325 4072 2381
rect -12 2324 4072 2325
rect -340 2293 3744 2294
rect -340 2237 -328 2293
rect -272 2291 3744 2293
rect -272 2239 951 2291
rect 1003 2239 1307 2291
rect 1359 2239 1425 2291
rect 1477 2239 1781 2291
rect 1833 2239 1899 2291
rect 1951 2239 2255 2291
rect 2307 2239 3744 2291
rect -272 2237 3744 2239
rect -340 2236 3744 2237
rect -12 2205 3932 2206
rect -12 2203 3864 2205
rect -12 2151 655 2203
rect 707 2151 2551 2203
rect 2603 2151 3025 2203
rect 3077 2151 3864 2203
rect -12 2149 3864 2151
rect 3920 2149 3932 2205
rect -12 2148 3932 2149
rect -200 2117 3744 2118
rect -200 2061 -188 2117
rect -132 2115 3744 2117
rect -132 2063 1129 2115
rect 1181 2063 1603 2115
rect 1655 2063 2077 2115
rect 2129 2063 3744 2115
rect -132 2061 3744 2063
rect -200 2060 3744 2061
rect -12 1469 4212 1470
rect -12 1467 4144 1469
rect -12 1415 655 1467
rect 707 1415 2551 1467
rect 2603 1415 3025 1467
rect 3077 1415 4144 1467
rect -12 1413 4144 1415
rect 4200 1413 4212 1469
rect -12 1412 4212 1413
rect -480 1381 3744 1382
rect -480 1325 -468 1381
rect -412 1379 3744 1381
rect -412 1327 1129 1379
rect 1181 1327 1603 1379
rect 1655 1327 2077 1379
rect 2129 1327 3744 1379
rect -412 1325 3744 1327
rect -480 1324 3744 1325
<< via2 >>
rect 4144 3423 4200 3479
rect -468 3335 -412 3391
rect 3864 2687 3920 2743
rect -188 2599 -132 2655
rect 4004 2511 4060 2567
rect -328 2423 -272 2479
rect 4004 2325 4060 2381
rect -328 2237 -272 2293
rect 3864 2149 3920 2205
rect -188 2061 -132 2117
rect 4144 1413 4200 1469
rect -468 1325 -412 1381
<< metal3 >>
rect -480 3391 -400 3491
rect -480 3335 -468 3391
rect -412 3335 -400 3391
rect -480 1381 -400 3335
rect 4132 3479 4212 3491
rect 4132 3423 4144 3479
rect 4200 3423 4212 3479
rect -200 2655 -120 2755
rect -200 2599 -188 2655
rect -132 2599 -120 2655
rect -340 2479 -260 2579
rect -340 2423 -328 2479
rect -272 2423 -260 2479
rect -340 2293 -260 2423
rect -340 2237 -328 2293
rect -272 2237 -260 2293
rect -340 2225 -260 2237
rect -200 2117 -120 2599
rect -200 2061 -188 2117
rect -132 2061 -120 2117
rect -200 2049 -120 2061
rect 3852 2743 3932 2755
rect 3852 2687 3864 2743
rect 3920 2687 3932 2743
rect 3852 2205 3932 2687
rect 3992 2567 4072 2579
rect 3992 2511 4004 2567
rect 4060 2511 4072 2567
rect 3992 2381 4072 2511
rect 3992 2325 4004 2381
rect 4060 2325 4072 2381
rect 3992 2225 4072 2325
rect 3852 2149 3864 2205
rect 3920 2149 3932 2205
rect 3852 2049 3932 2149
rect -480 1325 -468 1381
rect -412 1325 -400 1381
rect -480 1313 -400 1325
rect 4132 1469 4212 3423
rect 4132 1413 4144 1469
rect 4200 1413 4212 1469
rect 4132 1313 4212 1413
<< labels >>
rlabel metal3 3852 2049 3932 2755 0 da
port 1 nsew
rlabel metal3 -200 2049 -120 2755 0 db
port 2 nsew
rlabel metal3 4132 1313 4212 3491 0 ga
port 3 nsew
rlabel metal3 -480 1313 -400 3491 0 gb
port 4 nsew
rlabel metal3 3992 2225 4072 2579 0 sa
port 5 nsew
rlabel metal3 -340 2225 -260 2579 0 sb
port 6 nsew
rlabel metal1 -658 -58 4390 0 0 vss
port 7 nsew
<< end >>
