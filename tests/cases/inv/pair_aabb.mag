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
<< mvpsubdiff >>
rect -658 4850 3442 4862
rect -658 4816 -588 4850
rect 3372 4816 3442 4850
rect -658 4804 3442 4816
rect -658 4764 -600 4804
rect -658 40 -646 4764
rect -612 40 -600 4764
rect 3384 4764 3442 4804
rect -658 0 -600 40
rect 3384 40 3396 4764
rect 3430 40 3442 4764
rect 3384 0 3442 40
rect -658 -12 3442 0
rect -658 -46 -588 -12
rect 3372 -46 3442 -12
rect -658 -58 3442 -46
<< mvpsubdiffcont >>
rect -588 4816 3372 4850
rect -646 40 -612 4764
rect 3396 40 3430 4764
rect -588 -46 3372 -12
<< poly >>
rect 0 4490 2784 4508
rect 0 4456 16 4490
rect 2768 4456 2784 4490
rect 0 4438 2784 4456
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
rect 0 348 2784 366
rect 0 314 16 348
rect 2768 314 2784 348
rect 0 296 2784 314
<< polycont >>
rect 16 4456 2768 4490
rect 16 3252 398 3286
rect 490 3252 872 3286
rect 964 3252 1346 3286
rect 1438 3252 1820 3286
rect 1912 3252 2294 3286
rect 2386 3252 2768 3286
rect 16 1518 398 1552
rect 490 1518 872 1552
rect 964 1518 1346 1552
rect 1438 1518 1820 1552
rect 1912 1518 2294 1552
rect 2386 1518 2768 1552
rect 16 314 2768 348
<< locali >>
rect -646 4816 -588 4850
rect 3372 4816 3430 4850
rect -646 4764 -612 4816
rect 3396 4764 3430 4816
rect 0 4456 16 4490
rect 2768 4456 2784 4490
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
rect 0 314 16 348
rect 2768 314 2784 348
rect -646 -12 -612 40
rect 3396 -12 3430 40
rect -646 -46 -588 -12
rect 3372 -46 3430 -12
<< viali >>
rect -588 4816 3372 4850
rect -646 40 -612 4764
rect 16 4456 2768 4490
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
rect 16 3252 398 3286
rect 490 3252 872 3286
rect 964 3252 1346 3286
rect 1438 3252 1820 3286
rect 1912 3252 2294 3286
rect 2386 3252 2768 3286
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
rect 16 1518 398 1552
rect 490 1518 872 1552
rect 964 1518 1346 1552
rect 1438 1518 1820 1552
rect 1912 1518 2294 1552
rect 2386 1518 2768 1552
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
rect 16 314 2768 348
rect 3396 40 3430 4764
rect -588 -46 3372 -12
<< metal1 >>
rect -658 4850 3442 4862
rect -658 4816 -588 4850
rect 3372 4816 3442 4850
rect -658 4804 3442 4816
rect -658 4764 -600 4804
rect -658 40 -646 4764
rect -612 4502 -600 4764
rect 3384 4764 3442 4804
rect 3384 4502 3396 4764
rect -612 4490 3396 4502
rect -612 4456 16 4490
rect 2768 4456 3396 4490
rect -612 4444 3396 4456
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
rect 652 3477 710 3483
rect 652 3425 655 3477
rect 707 3425 710 3477
rect 652 3298 710 3425
rect 1126 3477 1184 3483
rect 1126 3425 1129 3477
rect 1181 3425 1184 3477
rect 1126 3298 1184 3425
rect 1600 3389 1658 3395
rect 1600 3337 1603 3389
rect 1655 3337 1658 3389
rect 1600 3298 1658 3337
rect 2074 3389 2132 3395
rect 2074 3337 2077 3389
rect 2129 3337 2132 3389
rect 2074 3298 2132 3337
rect 3384 3298 3396 4444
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
rect 2374 3286 3396 3298
rect 2374 3269 2386 3286
rect 1900 3240 2306 3252
rect 2370 3252 2386 3269
rect 2768 3252 3396 3286
rect 2370 3240 3396 3252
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
rect 948 2565 1006 2816
rect 1126 3192 1184 3204
rect 1126 2816 1138 3192
rect 1172 2816 1184 3192
rect 1126 2741 1184 2816
rect 1126 2689 1129 2741
rect 1181 2689 1184 2741
rect 1126 2683 1184 2689
rect 1304 3192 1362 3204
rect 1304 2816 1316 3192
rect 1350 2816 1362 3192
rect 948 2513 951 2565
rect 1003 2513 1006 2565
rect 948 2507 1006 2513
rect 1304 2565 1362 2816
rect 1304 2513 1307 2565
rect 1359 2513 1362 2565
rect 1304 2507 1362 2513
rect 1422 3192 1480 3204
rect 1422 2816 1434 3192
rect 1468 2816 1480 3192
rect 1422 2477 1480 2816
rect 1600 3192 1658 3204
rect 1600 2816 1612 3192
rect 1646 2816 1658 3192
rect 1600 2653 1658 2816
rect 1600 2601 1603 2653
rect 1655 2601 1658 2653
rect 1600 2595 1658 2601
rect 1778 3192 1836 3204
rect 1778 2816 1790 3192
rect 1824 2816 1836 3192
rect 1422 2425 1425 2477
rect 1477 2425 1480 2477
rect 1422 2419 1480 2425
rect 1778 2477 1836 2816
rect 1778 2425 1781 2477
rect 1833 2425 1836 2477
rect 1778 2419 1836 2425
rect 1896 3192 1954 3204
rect 1896 2816 1908 3192
rect 1942 2816 1954 3192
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
rect 2370 3192 2428 3240
rect 2370 2816 2382 3192
rect 2416 2816 2428 3192
rect 2370 2804 2428 2816
rect 2548 3192 2606 3240
rect 2548 2816 2560 3192
rect 2594 2816 2606 3192
rect 2548 2804 2606 2816
rect 2726 3192 2784 3240
rect 2726 2816 2738 3192
rect 2772 2816 2784 3192
rect 2726 2804 2784 2816
rect 2252 2425 2255 2477
rect 2307 2425 2310 2477
rect 2252 2419 2310 2425
rect 1422 2379 1480 2385
rect 1422 2327 1425 2379
rect 1477 2327 1480 2379
rect 474 2291 532 2297
rect 474 2239 477 2291
rect 529 2239 532 2291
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
rect 474 1988 532 2239
rect 830 2291 888 2297
rect 830 2239 833 2291
rect 885 2239 888 2291
rect 474 1612 486 1988
rect 520 1612 532 1988
rect 474 1600 532 1612
rect 652 2115 710 2121
rect 652 2063 655 2115
rect 707 2063 710 2115
rect 652 1988 710 2063
rect 652 1612 664 1988
rect 698 1612 710 1988
rect 652 1600 710 1612
rect 830 1988 888 2239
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
rect 1422 1988 1480 2327
rect 1778 2379 1836 2385
rect 1778 2327 1781 2379
rect 1833 2327 1836 2379
rect 1422 1612 1434 1988
rect 1468 1612 1480 1988
rect 1422 1600 1480 1612
rect 1600 2203 1658 2209
rect 1600 2151 1603 2203
rect 1655 2151 1658 2203
rect 1600 1988 1658 2151
rect 1600 1612 1612 1988
rect 1646 1612 1658 1988
rect 1600 1600 1658 1612
rect 1778 1988 1836 2327
rect 1778 1612 1790 1988
rect 1824 1612 1836 1988
rect 1778 1600 1836 1612
rect 1896 2379 1954 2385
rect 1896 2327 1899 2379
rect 1951 2327 1954 2379
rect 1896 1988 1954 2327
rect 2252 2379 2310 2385
rect 2252 2327 2255 2379
rect 2307 2327 2310 2379
rect 1896 1612 1908 1988
rect 1942 1612 1954 1988
rect 1896 1600 1954 1612
rect 2074 2203 2132 2209
rect 2074 2151 2077 2203
rect 2129 2151 2132 2203
rect 2074 1988 2132 2151
rect 2074 1612 2086 1988
rect 2120 1612 2132 1988
rect 2074 1600 2132 1612
rect 2252 1988 2310 2327
rect 2252 1612 2264 1988
rect 2298 1612 2310 1988
rect 2252 1600 2310 1612
rect 2370 1988 2428 2000
rect 2370 1612 2382 1988
rect 2416 1612 2428 1988
rect 2370 1564 2428 1612
rect 2548 1988 2606 2000
rect 2548 1612 2560 1988
rect 2594 1612 2606 1988
rect 2548 1564 2606 1612
rect 2726 1988 2784 2000
rect 2726 1612 2738 1988
rect 2772 1612 2784 1988
rect 2726 1564 2784 1612
rect 3384 1564 3396 3240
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
rect 2370 1552 3396 1564
rect 2370 1535 2386 1552
rect 1900 1506 2306 1518
rect 2374 1518 2386 1535
rect 2768 1518 3396 1552
rect 2374 1506 3396 1518
rect -612 360 -600 1506
rect 652 1379 710 1506
rect 652 1327 655 1379
rect 707 1327 710 1379
rect 652 1321 710 1327
rect 1126 1379 1184 1506
rect 1600 1467 1658 1506
rect 1600 1415 1603 1467
rect 1655 1415 1658 1467
rect 1600 1409 1658 1415
rect 2074 1467 2132 1506
rect 2074 1415 2077 1467
rect 2129 1415 2132 1467
rect 2074 1409 2132 1415
rect 1126 1327 1129 1379
rect 1181 1327 1184 1379
rect 1126 1321 1184 1327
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
rect 3384 360 3396 1506
rect -612 348 3396 360
rect -612 314 16 348
rect 2768 314 3396 348
rect -612 302 3396 314
rect -612 40 -600 302
rect -658 0 -600 40
rect 3384 40 3396 302
rect 3430 40 3442 4764
rect 3384 0 3442 40
rect -658 -12 3442 0
rect -658 -46 -588 -12
rect 3372 -46 3442 -12
rect -658 -58 3442 -46
<< via1 >>
rect 655 3425 707 3477
rect 1129 3425 1181 3477
rect 1603 3337 1655 3389
rect 2077 3337 2129 3389
rect 655 2689 707 2741
rect 477 2513 529 2565
rect 833 2513 885 2565
rect 1129 2689 1181 2741
rect 951 2513 1003 2565
rect 1307 2513 1359 2565
rect 1603 2601 1655 2653
rect 1425 2425 1477 2477
rect 1781 2425 1833 2477
rect 2077 2601 2129 2653
rect 1899 2425 1951 2477
rect 2255 2425 2307 2477
rect 1425 2327 1477 2379
rect 477 2239 529 2291
rect 833 2239 885 2291
rect 655 2063 707 2115
rect 951 2239 1003 2291
rect 1307 2239 1359 2291
rect 1129 2063 1181 2115
rect 1781 2327 1833 2379
rect 1603 2151 1655 2203
rect 1899 2327 1951 2379
rect 2255 2327 2307 2379
rect 2077 2151 2129 2203
rect 655 1327 707 1379
rect 1603 1415 1655 1467
rect 2077 1415 2129 1467
rect 1129 1327 1181 1379
<< metal2 >>
rect -12 3479 3264 3480
rect -12 3477 3196 3479
rect -12 3425 655 3477
rect 707 3425 1129 3477
rect 1181 3425 3196 3477
rect -12 3423 3196 3425
rect 3252 3423 3264 3479
rect -12 3422 3264 3423
rect -480 3391 2796 3392
rect -480 3335 -468 3391
rect -412 3389 2796 3391
rect -412 3337 1603 3389
rect 1655 3337 2077 3389
rect 2129 3337 2796 3389
rect -412 3335 2796 3337
rect -480 3334 2796 3335
rect -12 2743 2984 2744
rect -12 2741 2916 2743
rect -12 2689 655 2741
rect 707 2689 1129 2741
rect 1181 2689 2916 2741
rect -12 2687 2916 2689
rect 2972 2687 2984 2743
rect -12 2686 2984 2687
rect -200 2655 2796 2656
rect -200 2599 -188 2655
rect -132 2653 2796 2655
rect -132 2601 1603 2653
rect 1655 2601 2077 2653
rect 2129 2601 2796 2653
rect -132 2599 2796 2601
rect -200 2598 2796 2599
rect -12 2567 3124 2568
rect -12 2565 3056 2567
rect -12 2513 477 2565
rect 529 2513 833 2565
rect 885 2513 951 2565
rect 1003 2513 1307 2565
rect 1359 2513 3056 2565
rect -12 2511 3056 2513
rect 3112 2511 3124 2567
rect -12 2510 3124 2511
rect -340 2479 2796 2480
rect -340 2423 -328 2479
rect -272 2477 2796 2479
rect -272 2425 1425 2477
rect 1477 2425 1781 2477
rect 1833 2425 1899 2477
rect 1951 2425 2255 2477
rect 2307 2425 2796 2477
rect -272 2423 2796 2425
rect -340 2422 2796 2423
rect -12 2381 3124 2382
rect -12 2379 3056 2381
rect -12 2327 1425 2379
rect 1477 2327 1781 2379
rect 1833 2327 1899 2379
rect 1951 2327 2255 2379
rect 2307 2327 3056 2379
rect -12 2325 3056 2327
rect 3112 2325 3124 2381
rect -12 2324 3124 2325
rect -340 2293 2796 2294
rect -340 2237 -328 2293
rect -272 2291 2796 2293
rect -272 2239 477 2291
rect 529 2239 833 2291
rect 885 2239 951 2291
rect 1003 2239 1307 2291
rect 1359 2239 2796 2291
rect -272 2237 2796 2239
rect -340 2236 2796 2237
rect -12 2205 2984 2206
rect -12 2203 2916 2205
rect -12 2151 1603 2203
rect 1655 2151 2077 2203
rect 2129 2151 2916 2203
rect -12 2149 2916 2151
rect 2972 2149 2984 2205
rect -12 2148 2984 2149
rect -200 2117 2796 2118
rect -200 2061 -188 2117
rect -132 2115 2796 2117
rect -132 2063 655 2115
rect 707 2063 1129 2115
rect 1181 2063 2796 2115
rect -132 2061 2796 2063
rect -200 2060 2796 2061
rect -12 1469 3264 1470
rect -12 1467 3196 1469
rect -12 1415 1603 1467
rect 1655 1415 2077 1467
rect 2129 1415 3196 1467
rect -12 1413 3196 1415
rect 3252 1413 3264 1469
rect -12 1412 3264 1413
rect -480 1381 2796 1382
rect -480 1325 -468 1381
rect -412 1379 2796 1381
rect -412 1327 655 1379
rect 707 1327 1129 1379
rect 1181 1327 2796 1379
rect -412 1325 2796 1327
rect -480 1324 2796 1325
<< via2 >>
rect 3196 3423 3252 3479
rect -468 3335 -412 3391
rect 2916 2687 2972 2743
rect -188 2599 -132 2655
rect 3056 2511 3112 2567
rect -328 2423 -272 2479
rect 3056 2325 3112 2381
rect -328 2237 -272 2293
rect 2916 2149 2972 2205
rect -188 2061 -132 2117
rect 3196 1413 3252 1469
rect -468 1325 -412 1381
<< metal3 >>
rect -480 3391 -400 3491
rect -480 3335 -468 3391
rect -412 3335 -400 3391
rect -480 1381 -400 3335
rect 3184 3479 3264 3491
rect 3184 3423 3196 3479
rect 3252 3423 3264 3479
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
rect 2904 2743 2984 2755
rect 2904 2687 2916 2743
rect 2972 2687 2984 2743
rect 2904 2205 2984 2687
rect 3044 2567 3124 2579
rect 3044 2511 3056 2567
rect 3112 2511 3124 2567
rect 3044 2381 3124 2511
rect 3044 2325 3056 2381
rect 3112 2325 3124 2381
rect 3044 2225 3124 2325
rect 2904 2149 2916 2205
rect 2972 2149 2984 2205
rect 2904 2049 2984 2149
rect -480 1325 -468 1381
rect -412 1325 -400 1381
rect -480 1313 -400 1325
rect 3184 1469 3264 3423
rect 3184 1413 3196 1469
rect 3252 1413 3264 1469
rect 3184 1313 3264 1413
<< labels >>
rlabel metal3 2904 2049 2984 2755 0 da
port 1 nsew
rlabel metal3 -200 2049 -120 2755 0 db
port 2 nsew
rlabel metal3 3184 1313 3264 3491 0 ga
port 3 nsew
rlabel metal3 -480 1313 -400 3491 0 gb
port 4 nsew
rlabel metal3 3044 2225 3124 2579 0 sa
port 5 nsew
rlabel metal3 -340 2225 -260 2579 0 sb
port 6 nsew
rlabel metal1 -658 -58 3442 0 0 vss
port 7 nsew
<< end >>
