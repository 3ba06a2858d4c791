magic
tech sky130A
magscale 1 2
timestamp 0
<< psubdiff >>
rect -178 9940 2422 9952
rect -178 9906 -108 9940
rect 2352 9906 2422 9940
rect -178 9894 2422 9906
rect -178 9854 -120 9894
rect -178 -1572 -166 9854
rect -132 -1572 -120 9854
rect 2364 9854 2422 9894
rect -178 -1612 -120 -1572
rect 2364 -1572 2376 9854
rect 2410 -1572 2422 9854
rect 2364 -1612 2422 -1572
rect -178 -1624 2422 -1612
rect -178 -1658 -108 -1624
rect 2352 -1658 2422 -1624
rect -178 -1670 2422 -1658
<< psubdiffcont >>
rect -108 9906 2352 9940
rect -166 -1572 -132 9854
rect 2376 -1572 2410 9854
rect -108 -1658 2352 -1624
<< xpolycontact >>
rect 0 9342 138 9774
rect 0 8810 138 9242
rect 234 9342 372 9774
rect 234 8810 372 9242
rect 468 9342 606 9774
rect 468 8810 606 9242
rect 702 9342 840 9774
rect 702 8810 840 9242
rect 936 9342 1074 9774
rect 936 8810 1074 9242
rect 1170 9342 1308 9774
rect 1170 8810 1308 9242
rect 1404 9342 1542 9774
rect 1404 8810 1542 9242
rect 1638 9342 1776 9774
rect 1638 8810 1776 9242
rect 1872 9342 2010 9774
rect 1872 8810 2010 9242
rect 2106 9342 2244 9774
rect 2106 8810 2244 9242
rect 0 8282 138 8714
rect 0 -432 138 0
rect 234 8282 372 8714
rect 234 -432 372 0
rect 468 8282 606 8714
rect 468 -432 606 0
rect 702 8282 840 8714
rect 702 -432 840 0
rect 936 8282 1074 8714
rect 936 -432 1074 0
rect 1170 8282 1308 8714
rect 1170 -432 1308 0
rect 1404 8282 1542 8714
rect 1404 -432 1542 0
rect 1638 8282 1776 8714
rect 1638 -432 1776 0
rect 1872 8282 2010 8714
rect 1872 -432 2010 0
rect 2106 8282 2244 8714
rect 2106 -432 2244 0
rect 0 -960 138 -528
rect 0 -1492 138 -1060
rect 234 -960 372 -528
rect 234 -1492 372 -1060
rect 468 -960 606 -528
rect 468 -1492 606 -1060
rect 702 -960 840 -528
rect 702 -1492 840 -1060
rect 936 -960 1074 -528
rect 936 -1492 1074 -1060
rect 1170 -960 1308 -528
rect 1170 -1492 1308 -1060
rect 1404 -960 1542 -528
rect 1404 -1492 1542 -1060
rect 1638 -960 1776 -528
rect 1638 -1492 1776 -1060
rect 1872 -960 2010 -528
rect 1872 -1492 2010 -1060
rect 2106 -960 2244 -528
rect 2106 -1492 2244 -1060
<< ppolyres >>
rect 0 9242 138 9342
rect 234 9242 372 9342
rect 468 9242 606 9342
rect 702 9242 840 9342
rect 936 9242 1074 9342
rect 1170 9242 1308 9342
rect 1404 9242 1542 9342
rect 1638 9242 1776 9342
rect 1872 9242 2010 9342
rect 2106 9242 2244 9342
rect 0 0 138 8282
rect 234 0 372 8282
rect 468 0 606 8282
rect 702 0 840 8282
rect 936 0 1074 8282
rect 1170 0 1308 8282
rect 1404 0 1542 8282
rect 1638 0 1776 8282
rect 1872 0 2010 8282
rect 2106 0 2244 8282
rect 0 -1060 138 -960
rect 234 -1060 372 -960
rect 468 -1060 606 -960
rect 702 -1060 840 -960
rect 936 -1060 1074 -960
rect 1170 -1060 1308 -960
rect 1404 -1060 1542 -960
rect 1638 -1060 1776 -960
rect 1872 -1060 2010 -960
rect 2106 -1060 2244 -960
<< locali >>
rect -166 9906 -108 9940
rect 2352 9906 2410 9940
rect -166 9854 -132 9906
rect -166 -1624 -132 -1572
rect 0 9774 138 9906
rect 0 9242 138 9342
rect 234 9774 372 9906
rect 234 9242 372 9342
rect 468 9774 606 9906
rect 468 9242 606 9342
rect 702 9774 840 9906
rect 702 9242 840 9342
rect 936 9774 1074 9906
rect 936 9242 1074 9342
rect 1170 9774 1308 9906
rect 1170 9242 1308 9342
rect 1404 9774 1542 9906
rect 1404 9242 1542 9342
rect 1638 9774 1776 9906
rect 1638 9242 1776 9342
rect 1872 9774 2010 9906
rect 1872 9242 2010 9342
rect 2106 9774 2244 9906
rect 2106 9242 2244 9342
rect 0 8714 138 8810
rect 2106 8714 2244 8810
rect 0 0 138 8282
rect 2106 0 2244 8282
rect 0 -528 138 -432
rect 2106 -528 2244 -432
rect 0 -1060 138 -960
rect 0 -1624 138 -1492
rect 234 -1060 372 -960
rect 234 -1624 372 -1492
rect 468 -1060 606 -960
rect 468 -1624 606 -1492
rect 702 -1060 840 -960
rect 702 -1624 840 -1492
rect 936 -1060 1074 -960
rect 936 -1624 1074 -1492
rect 1170 -1060 1308 -960
rect 1170 -1624 1308 -1492
rect 1404 -1060 1542 -960
rect 1404 -1624 1542 -1492
rect 1638 -1060 1776 -960
rect 1638 -1624 1776 -1492
rect 1872 -1060 2010 -960
rect 1872 -1624 2010 -1492
rect 2106 -1060 2244 -960
rect 2106 -1624 2244 -1492
rect 2376 9854 2410 9906
rect 2376 -1624 2410 -1572
rect -166 -1658 -108 -1624
rect 2352 -1658 2410 -1624
<< viali >>
rect -108 9906 2352 9940
rect -166 -1572 -132 9854
rect 246 8294 360 8702
rect 480 8294 594 8702
rect 714 8294 828 8702
rect 948 8294 1062 8702
rect 1182 8294 1296 8702
rect 1416 8294 1530 8702
rect 1650 8294 1764 8702
rect 1884 8294 1998 8702
rect 246 -420 360 -12
rect 480 -420 594 -12
rect 714 -420 828 -12
rect 948 -420 1062 -12
rect 1182 -420 1296 -12
rect 1416 -420 1530 -12
rect 1650 -420 1764 -12
rect 1884 -420 1998 -12
rect 2376 -1572 2410 9854
rect -108 -1658 2352 -1624
<< metal1 >>
rect -178 9940 2422 9952
rect -178 9906 -108 9940
rect 2352 9906 2422 9940
rect -178 9894 2422 9906
rect -178 9854 -120 9894
rect -178 -1572 -166 9854
rect -132 -1572 -120 9854
rect 2364 9854 2422 9894
rect 234 8702 372 8810
rect 234 8294 246 8702
rect 360 8294 372 8702
rect 234 8282 372 8294
rect 468 8702 606 8810
rect 468 8294 480 8702
rect 594 8294 606 8702
rect 468 8282 606 8294
rect 702 8702 840 8810
rect 702 8294 714 8702
rect 828 8294 840 8702
rect 702 8282 840 8294
rect 936 8702 1074 8810
rect 936 8294 948 8702
rect 1062 8294 1074 8702
rect 936 8282 1074 8294
rect 1170 8702 1308 8810
rect 1170 8294 1182 8702
rect 1296 8294 1308 8702
rect 1170 8282 1308 8294
rect 1404 8702 1542 8810
rect 1404 8294 1416 8702
rect 1530 8294 1542 8702
rect 1404 8282 1542 8294
rect 1638 8702 1776 8810
rect 1638 8294 1650 8702
rect 1764 8294 1776 8702
rect 1638 8282 1776 8294
rect 1872 8702 2010 8810
rect 1872 8294 1884 8702
rect 1998 8294 2010 8702
rect 1872 8282 2010 8294
rect 234 -12 372 0
rect 234 -420 246 -12
rect 360 -420 372 -12
rect 234 -528 372 -420
rect 468 -12 606 0
rect 468 -420 480 -12
rect 594 -420 606 -12
rect 468 -528 606 -420
rect 702 -12 840 0
rect 702 -420 714 -12
rect 828 -420 840 -12
rect 702 -528 840 -420
rect 936 -12 1074 0
rect 936 -420 948 -12
rect 1062 -420 1074 -12
rect 936 -528 1074 -420
rect 1170 -12 1308 0
rect 1170 -420 1182 -12
rect 1296 -420 1308 -12
rect 1170 -528 1308 -420
rect 1404 -12 1542 0
rect 1404 -420 1416 -12
rect 1530 -420 1542 -12
rect 1404 -528 1542 -420
rect 1638 -12 1776 0
rect 1638 -420 1650 -12
rect 1764 -420 1776 -12
rect 1638 -422 1681 -420
rect 1733 -422 1776 -420
rect 1638 -528 1776 -422
rect 1872 -12 2010 0
rect 1872 -420 1884 -12
rect 1998 -420 2010 -12
rect 1872 -458 2010 -420
rect 1872 -510 1915 -458
rect 1967 -510 2010 -458
rect 1872 -528 2010 -510
rect -178 -1612 -120 -1572
rect 2364 -1572 2376 9854
rect 2410 -1572 2422 9854
rect 2364 -1612 2422 -1572
rect -178 -1624 2422 -1612
rect -178 -1658 -108 -1624
rect 2352 -1658 2422 -1624
rect -178 -1670 2422 -1658
<< via1 >>
rect 277 8300 329 8352
rect 511 8388 563 8440
rect 745 8388 797 8440
rect 979 8300 1031 8352
rect 1213 8564 1265 8616
rect 1447 8476 1499 8528
rect 1681 8476 1733 8528
rect 1915 8564 1967 8616
rect 277 -334 329 -282
rect 511 -246 563 -194
rect 745 -158 797 -106
rect 979 -70 1031 -18
rect 1213 -70 1265 -18
rect 1447 -158 1499 -106
rect 1681 -420 1733 -370
rect 1681 -422 1733 -420
rect 1915 -510 1967 -458
<< metal2 >>
rect 234 8616 2010 8619
rect 234 8564 1213 8616
rect 1265 8564 1915 8616
rect 1967 8564 2010 8616
rect 234 8561 2010 8564
rect 234 8528 2010 8531
rect 234 8476 1447 8528
rect 1499 8476 1681 8528
rect 1733 8476 2010 8528
rect 234 8473 2010 8476
rect 234 8440 2010 8443
rect 234 8388 511 8440
rect 563 8388 745 8440
rect 797 8388 2010 8440
rect 234 8385 2010 8388
rect 234 8352 2010 8355
rect 234 8300 277 8352
rect 329 8300 979 8352
rect 1031 8300 2010 8352
rect 234 8297 2010 8300
rect 234 -18 2010 -15
rect 234 -70 979 -18
rect 1031 -70 1213 -18
rect 1265 -70 2010 -18
rect 234 -73 2010 -70
rect 234 -106 2010 -103
rect 234 -158 745 -106
rect 797 -158 1447 -106
rect 1499 -158 2010 -106
rect 234 -161 2010 -158
rect 234 -194 2010 -191
rect 234 -246 511 -194
rect 563 -246 2010 -194
rect 234 -249 2010 -246
rect 234 -282 2010 -279
rect 234 -334 277 -282
rect 329 -334 2010 -282
rect 234 -337 2010 -334
rect 234 -370 2010 -367
rect 234 -422 1681 -370
rect 1733 -422 2010 -370
rect 234 -425 2010 -422
rect 234 -458 2010 -455
rect 234 -510 1915 -458
rect 1967 -510 2010 -458
rect 234 -513 2010 -510
<< labels >>
rlabel metal2 234 8297 2010 8355 0 A_1
rlabel metal2 234 -73 2010 -15 0 A_2
rlabel metal2 234 8561 2010 8619 0 A_3
rlabel metal2 234 8385 2010 8443 0 B_1
rlabel metal2 234 -161 2010 -103 0 B_2
rlabel metal2 234 8473 2010 8531 0 B_3
rlabel metal2 234 -337 2010 -279 0 a1
port 1 nsew
rlabel metal2 234 -513 2010 -455 0 a2
port 2 nsew
rlabel metal2 234 -249 2010 -191 0 b1
port 3 nsew
rlabel metal2 234 -425 2010 -367 0 b2
port 4 nsew
rlabel metal1 -178 -1670 2422 -1612 0 vss
port 5 nsew
<< end >>
