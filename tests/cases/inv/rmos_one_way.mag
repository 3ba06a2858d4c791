magic
tech sky130A
magscale 1 2
timestamp 0
<< dnwell >>
rect -890 -290 1946 3686
<< nwell >>
rect -970 3480 2026 3766
rect -970 -84 -684 3480
rect 1740 -84 2026 3480
rect -970 -370 2026 -84
<< nmoslvt >>
rect 58 2776 258 3176
rect 428 2776 628 3176
rect 798 2776 998 3176
rect 58 1924 258 2324
rect 428 1924 628 2324
rect 798 1924 998 2324
rect 58 1072 258 1472
rect 428 1072 628 1472
rect 798 1072 998 1472
rect 58 220 258 620
rect 428 220 628 620
rect 798 220 998 620
<< ndiff >>
rect 0 3164 58 3176
rect 0 2788 12 3164
rect 46 2788 58 3164
rect 0 2776 58 2788
rect 258 3164 316 3176
rect 258 2788 270 3164
rect 304 2788 316 3164
rect 258 2776 316 2788
rect 370 3164 428 3176
rect 370 2788 382 3164
rect 416 2788 428 3164
rect 370 2776 428 2788
rect 628 3164 686 3176
rect 628 2788 640 3164
rect 674 2788 686 3164
rect 628 2776 686 2788
rect 740 3164 798 3176
rect 740 2788 752 3164
rect 786 2788 798 3164
rect 740 2776 798 2788
rect 998 3164 1056 3176
rect 998 2788 1010 3164
rect 1044 2788 1056 3164
rect 998 2776 1056 2788
rect 0 2312 58 2324
rect 0 1936 12 2312
rect 46 1936 58 2312
rect 0 1924 58 1936
rect 258 2312 316 2324
rect 258 1936 270 2312
rect 304 1936 316 2312
rect 258 1924 316 1936
rect 370 2312 428 2324
rect 370 1936 382 2312
rect 416 1936 428 2312
rect 370 1924 428 1936
rect 628 2312 686 2324
rect 628 1936 640 2312
rect 674 1936 686 2312
rect 628 1924 686 1936
rect 740 2312 798 2324
rect 740 1936 752 2312
rect 786 1936 798 2312
rect 740 1924 798 1936
rect 998 2312 1056 2324
rect 998 1936 1010 2312
rect 1044 1936 1056 2312
rect 998 1924 1056 1936
rect 0 1460 58 1472
rect 0 1084 12 1460
rect 46 1084 58 1460
rect 0 1072 58 1084
rect 258 1460 316 1472
rect 258 1084 270 1460
rect 304 1084 316 1460
rect 258 1072 316 1084
rect 370 1460 428 1472
rect 370 1084 382 1460
rect 416 1084 428 1460
rect 370 1072 428 1084
rect 628 1460 686 1472
rect 628 1084 640 1460
rect 674 1084 686 1460
rect 628 1072 686 1084
rect 740 1460 798 1472
rect 740 1084 752 1460
rect 786 1084 798 1460
rect 740 1072 798 1084
rect 998 1460 1056 1472
rect 998 1084 1010 1460
rect 1044 1084 1056 1460
rect 998 1072 1056 1084
rect 0 608 58 620
rect 0 232 12 608
rect 46 232 58 608
rect 0 220 58 232
rect 258 608 316 620
rect 258 232 270 608
rect 304 232 316 608
rect 258 220 316 232
rect 370 608 428 620
rect 370 232 382 608
rect 416 232 428 608
rect 370 220 428 232
rect 628 608 686 620
rect 628 232 640 608
rect 674 232 686 608
rect 628 220 686 232
rect 740 608 798 620
rect 740 232 752 608
rect 786 232 798 608
rect 740 220 798 232
rect 998 608 1056 620
rect 998 232 1010 608
rect 1044 232 1056 608
rect 998 220 1056 232
<< ndiffc >>
rect 12 2788 46 3164
rect 270 2788 304 3164
rect 382 2788 416 3164
rect 640 2788 674 3164
rect 752 2788 786 3164
rect 1010 2788 1044 3164
rect 12 1936 46 2312
rect 270 1936 304 2312
rect 382 1936 416 2312
rect 640 1936 674 2312
rect 752 1936 786 2312
rect 1010 1936 1044 2312
rect 12 1084 46 1460
rect 270 1084 304 1460
rect 382 1084 416 1460
rect 640 1084 674 1460
rect 752 1084 786 1460
rect 1010 1084 1044 1460
rect 12 232 46 608
rect 270 232 304 608
rect 382 232 416 608
rect 640 232 674 608
rect 752 232 786 608
rect 1010 232 1044 608
<< psubdiff >>
rect -658 3442 1714 3454
rect -658 3408 -588 3442
rect 1644 3408 1714 3442
rect -658 3396 1714 3408
rect -658 3356 -600 3396
rect -658 40 -646 3356
rect -612 40 -600 3356
rect 1656 3356 1714 3396
rect -658 0 -600 40
rect 1656 40 1668 3356
rect 1702 40 1714 3356
rect 1656 0 1714 40
rect -658 -12 1714 0
rect -658 -46 -588 -12
rect 1644 -46 1714 -12
rect -658 -58 1714 -46
<< nsubdiff >>
rect -778 3562 1834 3574
rect -778 3528 -708 3562
rect 1764 3528 1834 3562
rect -778 3516 1834 3528
rect -778 3476 -720 3516
rect -778 -80 -766 3476
rect -732 -80 -720 3476
rect 1776 3476 1834 3516
rect -778 -120 -720 -80
rect 1776 -80 1788 3476
rect 1822 -80 1834 3476
rect 1776 -120 1834 -80
rect -778 -132 1834 -120
rect -778 -166 -708 -132
rect 1764 -166 1834 -132
rect -778 -178 1834 -166
<< psubdiffcont >>
rect -588 3408 1644 3442
rect -646 40 -612 3356
rect 1668 40 1702 3356
rect -588 -46 1644 -12
<< nsubdiffcont >>
rect -708 3528 1764 3562
rect -766 -80 -732 3476
rect 1788 -80 1822 3476
rect -708 -166 1764 -132
<< poly >>
rect 0 3258 1056 3276
rect 0 3224 16 3258
rect 1040 3224 1056 3258
rect 0 3206 1056 3224
rect 58 3176 258 3206
rect 428 3176 628 3206
rect 798 3176 998 3206
rect 58 2750 258 2776
rect 428 2750 628 2776
rect 798 2750 998 2776
rect 0 2406 316 2424
rect 0 2372 16 2406
rect 300 2372 316 2406
rect 0 2354 316 2372
rect 370 2406 686 2424
rect 370 2372 386 2406
rect 670 2372 686 2406
rect 370 2354 686 2372
rect 740 2406 1056 2424
rect 740 2372 756 2406
rect 1040 2372 1056 2406
rect 740 2354 1056 2372
rect 58 2324 258 2354
rect 428 2324 628 2354
rect 798 2324 998 2354
rect 58 1898 258 1924
rect 428 1898 628 1924
rect 798 1898 998 1924
rect 58 1472 258 1498
rect 428 1472 628 1498
rect 798 1472 998 1498
rect 58 1042 258 1072
rect 428 1042 628 1072
rect 798 1042 998 1072
rect 0 1024 316 1042
rect 0 990 16 1024
rect 300 990 316 1024
rect 0 972 316 990
rect 370 1024 686 1042
rect 370 990 386 1024
rect 670 990 686 1024
rect 370 972 686 990
rect 740 1024 1056 1042
rect 740 990 756 1024
rect 1040 990 1056 1024
rect 740 972 1056 990
rect 58 620 258 646
rect 428 620 628 646
rect 798 620 998 646
rect 58 190 258 220
rect 428 190 628 220
rect 798 190 998 220
rect 0 172 1056 190
rect 0 138 16 172
rect 1040 138 1056 172
rect 0 120 1056 138
<< polycont >>
rect 16 3224 1040 3258
rect 16 2372 300 2406
rect 386 2372 670 2406
rect 756 2372 1040 2406
rect 16 990 300 1024
rect 386 990 670 1024
rect 756 990 1040 1024
rect 16 138 1040 172
<< locali >>
rect -766 3528 -708 3562
rect 1764 3528 1822 3562
rect -766 3476 -732 3528
rect 1788 3476 1822 3528
rect -646 3408 -588 3442
rect 1644 3408 1702 3442
rect -646 3356 -612 3408
rect 1668 3356 1702 3408
rect 0 3224 16 3258
rect 1040 3224 1056 3258
rect 12 3164 46 3180
rect 12 2772 46 2788
rect 270 3164 304 3180
rect 270 2772 304 2788
rect 382 3164 416 3180
rect 382 2772 416 2788
rect 640 3164 674 3180
rect 640 2772 674 2788
rect 752 3164 786 3180
rect 752 2772 786 2788
rect 1010 3164 1044 3180
rect 1010 2772 1044 2788
rect 0 2372 16 2406
rect 300 2372 316 2406
rect 370 2372 386 2406
rect 670 2372 686 2406
rect 740 2372 756 2406
rect 1040 2372 1056 2406
rect 12 2312 46 2328
rect 12 1920 46 1936
rect 270 2312 304 2328
rect 270 1920 304 1936
rect 382 2312 416 2328
rect 382 1920 416 1936
rect 640 2312 674 2328
rect 640 1920 674 1936
rect 752 2312 786 2328
rect 752 1920 786 1936
rect 1010 2312 1044 2328
rect 1010 1920 1044 1936
rect 12 1460 46 1476
rect 12 1068 46 1084
rect 270 1460 304 1476
rect 270 1068 304 1084
rect 382 1460 416 1476
rect 382 1068 416 1084
rect 640 1460 674 1476
rect 640 1068 674 1084
rect 752 1460 786 1476
rect 752 1068 786 1084
rect 1010 1460 1044 1476
rect 1010 1068 1044 1084
rect 0 990 16 1024
rect 300 990 316 1024
rect 370 990 386 1024
rect 670 990 686 1024
rect 740 990 756 1024
rect 1040 990 1056 1024
rect 12 608 46 624
rect 12 216 46 232
rect 270 608 304 624
rect 270 216 304 232
rect 382 608 416 624
rect 382 216 416 232
rect 640 608 674 624
rect 640 216 674 232
rect 752 608 786 624
rect 752 216 786 232
rect 1010 608 1044 624
rect 1010 216 1044 232
rect 0 138 16 172
rect 1040 138 1056 172
rect -646 -12 -612 40
rect 1668 -12 1702 40
rect -646 -46 -588 -12
rect 1644 -46 1702 -12
rect -766 -132 -732 -80
rect 1788 -132 1822 -80
rect -766 -166 -708 -132
rect 1764 -166 1822 -132
<< viali >>
rect -708 3528 1764 3562
rect -766 -80 -732 3476
rect -588 3408 1644 3442
rect -646 40 -612 3356
rect 16 3224 1040 3258
rect 12 2788 46 3164
rect 270 2788 304 3164
rect 382 2788 416 3164
rect 640 2788 674 3164
rect 752 2788 786 3164
rect 1010 2788 1044 3164
rect 16 2372 300 2406
rect 386 2372 670 2406
rect 756 2372 1040 2406
rect 12 1936 46 2312
rect 270 1936 304 2312
rect 382 1936 416 2312
rect 640 1936 674 2312
rect 752 1936 786 2312
rect 1010 1936 1044 2312
rect 12 1084 46 1460
rect 270 1084 304 1460
rect 382 1084 416 1460
rect 640 1084 674 1460
rect 752 1084 786 1460
rect 1010 1084 1044 1460
rect 16 990 300 1024
rect 386 990 670 1024
rect 756 990 1040 1024
rect 12 232 46 608
rect 270 232 304 608
rect 382 232 416 608
rect 640 232 674 608
rect 752 232 786 608
rect 1010 232 1044 608
rect 16 138 1040 172
rect 1668 40 1702 3356
rect -588 -46 1644 -12
rect 1788 -80 1822 3476
rect -708 -166 1764 -132
<< metal1 >>
rect -778 3562 1834 3574
rect -778 3528 -708 3562
rect 1764 3528 1834 3562
rect -778 3516 1834 3528
rect -778 3476 -720 3516
rect -778 -80 -766 3476
rect -732 -80 -720 3476
rect 1776 3476 1834 3516
rect -658 3442 1714 3454
rect -658 3408 -588 3442
rect 1644 3408 1714 3442
rect -658 3396 1714 3408
rect -658 3356 -600 3396
rect -658 40 -646 3356
rect -612 3270 -600 3356
rect 1656 3356 1714 3396
rect 1656 3270 1668 3356
rect -612 3258 1668 3270
rect -612 3224 16 3258
rect 1040 3224 1668 3258
rect -612 3212 1668 3224
rect -612 2418 -600 3212
rect 0 3164 58 3212
rect 0 2788 12 3164
rect 46 2788 58 3164
rect 0 2776 58 2788
rect 258 3164 316 3212
rect 258 2788 270 3164
rect 304 2788 316 3164
rect 258 2776 316 2788
rect 370 3164 428 3212
rect 370 2788 382 3164
rect 416 2788 428 3164
rect 370 2776 428 2788
rect 628 3164 686 3212
rect 628 2788 640 3164
rect 674 2788 686 3164
rect 628 2776 686 2788
rect 740 3164 798 3212
rect 740 2788 752 3164
rect 786 2788 798 3164
rect 740 2776 798 2788
rect 998 3164 1056 3212
rect 998 2788 1010 3164
rect 1044 2788 1056 3164
rect 998 2776 1056 2788
rect 1656 2418 1668 3212
rect -612 2406 312 2418
rect -612 2372 16 2406
rect 300 2389 312 2406
rect 374 2415 682 2418
rect 300 2372 316 2389
rect -612 2360 316 2372
rect 374 2363 380 2415
rect 432 2406 624 2415
rect 432 2363 624 2372
rect 676 2363 682 2415
rect 744 2406 1668 2418
rect 744 2389 756 2406
rect 374 2360 682 2363
rect 740 2372 756 2389
rect 1040 2372 1668 2406
rect 740 2360 1668 2372
rect -612 1036 -600 2360
rect 0 2312 58 2360
rect 0 1936 12 2312
rect 46 1936 58 2312
rect 0 1924 58 1936
rect 258 2312 316 2360
rect 258 1936 270 2312
rect 304 1936 316 2312
rect 258 1924 316 1936
rect 370 2312 428 2324
rect 370 1936 382 2312
rect 416 1936 428 2312
rect 370 1773 428 1936
rect 628 2312 686 2324
rect 628 1936 640 2312
rect 674 1936 686 2312
rect 628 1861 686 1936
rect 740 2312 798 2360
rect 740 1936 752 2312
rect 786 1936 798 2312
rect 740 1924 798 1936
rect 998 2312 1056 2360
rect 998 1936 1010 2312
rect 1044 1936 1056 2312
rect 998 1924 1056 1936
rect 628 1809 631 1861
rect 683 1809 686 1861
rect 628 1803 686 1809
rect 370 1721 373 1773
rect 425 1721 428 1773
rect 370 1715 428 1721
rect 370 1675 428 1681
rect 370 1623 373 1675
rect 425 1623 428 1675
rect 0 1460 58 1472
rect 0 1084 12 1460
rect 46 1084 58 1460
rect 0 1036 58 1084
rect 258 1460 316 1472
rect 258 1084 270 1460
rect 304 1084 316 1460
rect 258 1036 316 1084
rect 370 1460 428 1623
rect 370 1084 382 1460
rect 416 1084 428 1460
rect 370 1072 428 1084
rect 628 1587 686 1593
rect 628 1535 631 1587
rect 683 1535 686 1587
rect 628 1460 686 1535
rect 628 1084 640 1460
rect 674 1084 686 1460
rect 628 1072 686 1084
rect 740 1460 798 1472
rect 740 1084 752 1460
rect 786 1084 798 1460
rect 740 1036 798 1084
rect 998 1460 1056 1472
rect 998 1084 1010 1460
rect 1044 1084 1056 1460
rect 998 1036 1056 1084
rect 1656 1036 1668 2360
rect -612 1024 316 1036
rect -612 990 16 1024
rect 300 1007 316 1024
rect 374 1033 682 1036
rect 300 990 312 1007
rect -612 978 312 990
rect 374 981 380 1033
rect 432 1024 624 1033
rect 432 981 624 990
rect 676 981 682 1033
rect 740 1024 1668 1036
rect 740 1007 756 1024
rect 374 978 682 981
rect 744 990 756 1007
rect 1040 990 1668 1024
rect 744 978 1668 990
rect -612 184 -600 978
rect 0 608 58 620
rect 0 232 12 608
rect 46 232 58 608
rect 0 184 58 232
rect 258 608 316 620
rect 258 232 270 608
rect 304 232 316 608
rect 258 184 316 232
rect 370 608 428 620
rect 370 232 382 608
rect 416 232 428 608
rect 370 184 428 232
rect 628 608 686 620
rect 628 232 640 608
rect 674 232 686 608
rect 628 184 686 232
rect 740 608 798 620
rect 740 232 752 608
rect 786 232 798 608
rect 740 184 798 232
rect 998 608 1056 620
rect 998 232 1010 608
rect 1044 232 1056 608
rect 998 184 1056 232
rect 1656 184 1668 978
rect -612 172 1668 184
rect -612 138 16 172
rect 1040 138 1668 172
rect -612 126 1668 138
rect -612 40 -600 126
rect -658 0 -600 40
rect 1656 40 1668 126
rect 1702 40 1714 3356
rect 1656 0 1714 40
rect -658 -12 1714 0
rect -658 -46 -588 -12
rect 1644 -46 1714 -12
rect -658 -58 1714 -46
rect -778 -120 -720 -80
rect 1776 -80 1788 3476
rect 1822 -80 1834 3476
rect 1776 -120 1834 -80
rect -778 -132 1834 -120
rect -778 -166 -708 -132
rect 1764 -166 1834 -132
rect -778 -178 1834 -166
<< via1 >>
rect 380 2406 432 2415
rect 624 2406 676 2415
rect 380 2372 386 2406
rect 386 2372 432 2406
rect 624 2372 670 2406
rect 670 2372 676 2406
rect 380 2363 432 2372
rect 624 2363 676 2372
rect 631 1809 683 1861
rect 373 1721 425 1773
rect 373 1623 425 1675
rect 631 1535 683 1587
rect 380 1024 432 1033
rect 624 1024 676 1033
rect 380 990 386 1024
rect 386 990 432 1024
rect 624 990 670 1024
rect 670 990 676 1024
rect 380 981 432 990
rect 624 981 676 990
<< metal2 >>
rect -480 2417 444 2418
rect -480 2361 -468 2417
rect -412 2415 444 2417
rect -412 2363 380 2415
rect 432 2363 444 2415
rect -412 2361 444 2363
rect -480 2360 444 2361
rect 612 2417 1536 2418
rect 612 2415 1468 2417
rect 612 2363 624 2415
rect 676 2363 1468 2415
rect 612 2361 1468 2363
rect 1524 2361 1536 2417
rect 612 2360 1536 2361
rect -200 1863 1256 1864
rect -200 1807 -188 1863
rect -132 1861 1188 1863
rect -132 1809 631 1861
rect 683 1809 1188 1861
rect -132 1807 1188 1809
rect 1244 1807 1256 1863
rect -200 1806 1256 1807
rect -340 1775 1396 1776
rect -340 1719 -328 1775
rect -272 1773 1328 1775
rect -272 1721 373 1773
rect 425 1721 1328 1773
rect -272 1719 1328 1721
rect 1384 1719 1396 1775
rect -340 1718 1396 1719
rect -340 1677 1396 1678
rect -340 1621 -328 1677
rect -272 1675 1328 1677
rect -272 1623 373 1675
rect 425 1623 1328 1675
rect -272 1621 1328 1623
rect 1384 1621 1396 1677
rect -340 1620 1396 1621
rect -200 1589 1256 1590
rect -200 1533 -188 1589
rect -132 1587 1188 1589
rect -132 1535 631 1587
rect 683 1535 1188 1587
rect -132 1533 1188 1535
rect 1244 1533 1256 1589
rect -200 1532 1256 1533
rect -480 1035 444 1036
rect -480 979 -468 1035
rect -412 1033 444 1035
rect -412 981 380 1033
rect 432 981 444 1033
rect -412 979 444 981
rect -480 978 444 979
rect 612 1035 1536 1036
rect 612 1033 1468 1035
rect 612 981 624 1033
rect 676 981 1468 1033
rect 612 979 1468 981
rect 1524 979 1536 1035
rect 612 978 1536 979
<< via2 >>
rect -468 2361 -412 2417
rect 1468 2361 1524 2417
rect -188 1807 -132 1863
rect 1188 1807 1244 1863
rect -328 1719 -272 1775
rect 1328 1719 1384 1775
rect -328 1621 -272 1677
rect 1328 1621 1384 1677
rect -188 1533 -132 1589
rect 1188 1533 1244 1589
rect -468 979 -412 1035
rect 1468 979 1524 1035
<< metal3 >>
rect -480 2417 -400 2429
rect -480 2361 -468 2417
rect -412 2361 -400 2417
rect -480 1035 -400 2361
rect 1456 2417 1536 2429
rect 1456 2361 1468 2417
rect 1524 2361 1536 2417
rect -200 1863 -120 1875
rect -200 1807 -188 1863
rect -132 1807 -120 1863
rect -340 1775 -260 1787
rect -340 1719 -328 1775
rect -272 1719 -260 1775
rect -340 1677 -260 1719
rect -340 1621 -328 1677
rect -272 1621 -260 1677
rect -340 1609 -260 1621
rect -200 1589 -120 1807
rect -200 1533 -188 1589
rect -132 1533 -120 1589
rect -200 1521 -120 1533
rect 1176 1863 1256 1875
rect 1176 1807 1188 1863
rect 1244 1807 1256 1863
rect 1176 1589 1256 1807
rect 1316 1775 1396 1787
rect 1316 1719 1328 1775
rect 1384 1719 1396 1775
rect 1316 1677 1396 1719
rect 1316 1621 1328 1677
rect 1384 1621 1396 1677
rect 1316 1609 1396 1621
rect 1176 1533 1188 1589
rect 1244 1533 1256 1589
rect 1176 1521 1256 1533
rect -480 979 -468 1035
rect -412 979 -400 1035
rect -480 967 -400 979
rect 1456 1035 1536 2361
rect 1456 979 1468 1035
rect 1524 979 1536 1035
rect 1456 967 1536 979
<< labels >>
rlabel metal3 1316 1609 1396 1787 0 a
port 1 nsew
rlabel metal3 1176 1521 1256 1875 0 b
port 2 nsew
rlabel metal3 1456 967 1536 2429 0 g
port 3 nsew
rlabel metal1 -658 -58 1714 0 0 body
port 4 nsew
rlabel metal1 -778 -178 1834 -120 0 vdd
port 5 nsew
<< end >>
