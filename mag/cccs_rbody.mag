magic
tech sky130A
magscale 1 2
timestamp 0
<< psubdiff >>
rect -178 9969 2422 9981
rect -178 9935 -108 9969
rect 2352 9935 2422 9969
rect -178 9923 2422 9935
rect -178 9883 -120 9923
rect -178 -1572 -166 9883
rect -132 -1572 -120 9883
rect 2364 9883 2422 9923
rect -178 -1612 -120 -1572
rect 2364 -1572 2376 9883
rect 2410 -1572 2422 9883
rect 2364 -1612 2422 -1572
rect -178 -1624 2422 -1612
rect -178 -1658 -108 -1624
rect 2352 -1658 2422 -1624
rect -178 -1670 2422 -1658
<< psubdiffcont >>
rect -108 9935 2352 9969
rect -166 -1572 -132 9883
rect 2376 -1572 2410 9883
rect -108 -1658 2352 -1624
<< xpolycontact >>
rect 0 9371 138 9803
rect 0 8839 138 9271
rect 234 9371 372 9803
rect 234 8839 372 9271
rect 468 9371 606 9803
rect 468 8839 606 9271
rect 702 9371 840 9803
rect 702 8839 840 9271
rect 936 9371 1074 9803
rect 936 8839 1074 9271
rect 1170 9371 1308 9803
rect 1170 8839 1308 9271
rect 1404 9371 1542 9803
rect 1404 8839 1542 9271
rect 1638 9371 1776 9803
rect 1638 8839 1776 9271
rect 1872 9371 2010 9803
rect 1872 8839 2010 9271
rect 2106 9371 2244 9803
rect 2106 8839 2244 9271
rect 0 8311 138 8743
rect 0 -432 138 0
rect 234 8311 372 8743
rect 234 -432 372 0
rect 468 8311 606 8743
rect 468 -432 606 0
rect 702 8311 840 8743
rect 702 -432 840 0
rect 936 8311 1074 8743
rect 936 -432 1074 0
rect 1170 8311 1308 8743
rect 1170 -432 1308 0
rect 1404 8311 1542 8743
rect 1404 -432 1542 0
rect 1638 8311 1776 8743
rect 1638 -432 1776 0
rect 1872 8311 2010 8743
rect 1872 -432 2010 0
rect 2106 8311 2244 8743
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
rect 0 9271 138 9371
rect 234 9271 372 9371
rect 468 9271 606 9371
rect 702 9271 840 9371
rect 936 9271 1074 9371
rect 1170 9271 1308 9371
rect 1404 9271 1542 9371
rect 1638 9271 1776 9371
rect 1872 9271 2010 9371
rect 2106 9271 2244 9371
rect 0 0 138 8311
rect 234 0 372 8311
rect 468 0 606 8311
rect 702 0 840 8311
rect 936 0 1074 8311
rect 1170 0 1308 8311
rect 1404 0 1542 8311
rect 1638 0 1776 8311
rect 1872 0 2010 8311
rect 2106 0 2244 8311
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
rect -166 9935 -108 9969
rect 2352 9935 2410 9969
rect -166 9883 -132 9935
rect -166 -1624 -132 -1572
rect 0 9803 138 9935
rect 0 9271 138 9371
rect 234 9803 372 9935
rect 234 9271 372 9371
rect 468 9803 606 9935
rect 468 9271 606 9371
rect 702 9803 840 9935
rect 702 9271 840 9371
rect 936 9803 1074 9935
rect 936 9271 1074 9371
rect 1170 9803 1308 9935
rect 1170 9271 1308 9371
rect 1404 9803 1542 9935
rect 1404 9271 1542 9371
rect 1638 9803 1776 9935
rect 1638 9271 1776 9371
rect 1872 9803 2010 9935
rect 1872 9271 2010 9371
rect 2106 9803 2244 9935
rect 2106 9271 2244 9371
rect 0 8743 138 8839
rect 2106 8743 2244 8839
rect 0 0 138 8311
rect 2106 0 2244 8311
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
rect 2376 9883 2410 9935
rect 2376 -1624 2410 -1572
rect -166 -1658 -108 -1624
rect 2352 -1658 2410 -1624
<< viali >>
rect -108 9935 2352 9969
rect -166 -1572 -132 9883
rect 246 8323 360 8731
rect 480 8323 594 8731
rect 714 8323 828 8731
rect 948 8323 1062 8731
rect 1182 8323 1296 8731
rect 1416 8323 1530 8731
rect 1650 8323 1764 8731
rect 1884 8323 1998 8731
rect 246 -420 360 -12
rect 480 -420 594 -12
rect 714 -420 828 -12
rect 948 -420 1062 -12
rect 1182 -420 1296 -12
rect 1416 -420 1530 -12
rect 1650 -420 1764 -12
rect 1884 -420 1998 -12
rect 2376 -1572 2410 9883
rect -108 -1658 2352 -1624
<< metal1 >>
rect -178 9969 2422 9981
rect -178 9935 -108 9969
rect 2352 9935 2422 9969
rect -178 9923 2422 9935
rect -178 9883 -120 9923
rect -178 -1572 -166 9883
rect -132 -1572 -120 9883
rect 2364 9883 2422 9923
rect 234 8731 372 8839
rect 234 8323 246 8731
rect 360 8323 372 8731
rect 234 8311 372 8323
rect 468 8731 606 8839
rect 468 8323 480 8731
rect 594 8323 606 8731
rect 468 8311 606 8323
rect 702 8731 840 8839
rect 702 8323 714 8731
rect 828 8323 840 8731
rect 702 8311 840 8323
rect 936 8731 1074 8839
rect 936 8323 948 8731
rect 1062 8323 1074 8731
rect 936 8311 1074 8323
rect 1170 8731 1308 8839
rect 1170 8323 1182 8731
rect 1296 8323 1308 8731
rect 1170 8311 1308 8323
rect 1404 8731 1542 8839
rect 1404 8323 1416 8731
rect 1530 8323 1542 8731
rect 1404 8311 1542 8323
rect 1638 8731 1776 8839
rect 1638 8323 1650 8731
rect 1764 8323 1776 8731
rect 1638 8311 1776 8323
rect 1872 8731 2010 8839
rect 1872 8323 1884 8731
rect 1998 8323 2010 8731
rect 1872 8311 2010 8323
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
rect 2364 -1572 2376 9883
rect 2410 -1572 2422 9883
rect 2364 -1612 2422 -1572
rect -178 -1624 2422 -1612
rect -178 -1658 -108 -1624
rect 2352 -1658 2422 -1624
rect -178 -1670 2422 -1658
<< via1 >>
rect 277 8329 329 8381
rect 511 8417 563 8469
rect 745 8417 797 8469
rect 979 8329 1031 8381
rect 1213 8593 1265 8645
rect 1447 8505 1499 8557
rect 1681 8505 1733 8557
rect 1915 8593 1967 8645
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
rect 234 8645 2010 8648
rect 234 8593 1213 8645
rect 1265 8593 1915 8645
rect 1967 8593 2010 8645
rect 234 8590 2010 8593
rect 234 8557 2010 8560
rect 234 8505 1447 8557
rect 1499 8505 1681 8557
rect 1733 8505 2010 8557
rect 234 8502 2010 8505
rect 234 8469 2010 8472
rect 234 8417 511 8469
rect 563 8417 745 8469
rect 797 8417 2010 8469
rect 234 8414 2010 8417
rect 234 8381 2010 8384
rect 234 8329 277 8381
rect 329 8329 979 8381
rect 1031 8329 2010 8381
rect 234 8326 2010 8329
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
rlabel metal2 234 8326 2010 8384 0 A_1
rlabel metal2 234 -73 2010 -15 0 A_2
rlabel metal2 234 8590 2010 8648 0 A_3
rlabel metal2 234 8414 2010 8472 0 B_1
rlabel metal2 234 -161 2010 -103 0 B_2
rlabel metal2 234 8502 2010 8560 0 B_3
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
