magic
tech sky130A
magscale 1 2
timestamp 0
<< psubdiff >>
rect -178 2026 1486 2038
rect -178 1992 -108 2026
rect 1416 1992 1486 2026
rect -178 1980 1486 1992
rect -178 1940 -120 1980
rect -178 -1572 -166 1940
rect -132 -1572 -120 1940
rect 1428 1940 1486 1980
rect -178 -1612 -120 -1572
rect 1428 -1572 1440 1940
rect 1474 -1572 1486 1940
rect 1428 -1612 1486 -1572
rect -178 -1624 1486 -1612
rect -178 -1658 -108 -1624
rect 1416 -1658 1486 -1624
rect -178 -1670 1486 -1658
<< psubdiffcont >>
rect -108 1992 1416 2026
rect -166 -1572 -132 1940
rect 1440 -1572 1474 1940
rect -108 -1658 1416 -1624
<< xpolycontact >>
rect 0 1428 138 1860
rect 0 896 138 1328
rect 234 1428 372 1860
rect 234 896 372 1328
rect 468 1428 606 1860
rect 468 896 606 1328
rect 702 1428 840 1860
rect 702 896 840 1328
rect 936 1428 1074 1860
rect 936 896 1074 1328
rect 1170 1428 1308 1860
rect 1170 896 1308 1328
rect 0 368 138 800
rect 0 -432 138 0
rect 234 368 372 800
rect 234 -432 372 0
rect 468 368 606 800
rect 468 -432 606 0
rect 702 368 840 800
rect 702 -432 840 0
rect 936 368 1074 800
rect 936 -432 1074 0
rect 1170 368 1308 800
rect 1170 -432 1308 0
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
<< ppolyres >>
rect 0 1328 138 1428
rect 234 1328 372 1428
rect 468 1328 606 1428
rect 702 1328 840 1428
rect 936 1328 1074 1428
rect 1170 1328 1308 1428
rect 0 0 138 368
rect 234 0 372 368
rect 468 0 606 368
rect 702 0 840 368
rect 936 0 1074 368
rect 1170 0 1308 368
rect 0 -1060 138 -960
rect 234 -1060 372 -960
rect 468 -1060 606 -960
rect 702 -1060 840 -960
rect 936 -1060 1074 -960
rect 1170 -1060 1308 -960
<< locali >>
rect -166 1992 -108 2026
rect 1416 1992 1474 2026
rect -166 1940 -132 1992
rect -166 -1624 -132 -1572
rect 0 1860 138 1992
rect 0 1328 138 1428
rect 234 1860 372 1992
rect 234 1328 372 1428
rect 468 1860 606 1992
rect 468 1328 606 1428
rect 702 1860 840 1992
rect 702 1328 840 1428
rect 936 1860 1074 1992
rect 936 1328 1074 1428
rect 1170 1860 1308 1992
rect 1170 1328 1308 1428
rect 0 800 138 896
rect 1170 800 1308 896
rect 0 0 138 368
rect 1170 0 1308 368
rect 0 -528 138 -432
rect 1170 -528 1308 -432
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
rect 1440 1940 1474 1992
rect 1440 -1624 1474 -1572
rect -166 -1658 -108 -1624
rect 1416 -1658 1474 -1624
<< viali >>
rect -108 1992 1416 2026
rect -166 -1572 -132 1940
rect 246 380 360 788
rect 480 380 594 788
rect 714 380 828 788
rect 948 380 1062 788
rect 246 -420 360 -12
rect 480 -420 594 -12
rect 714 -420 828 -12
rect 948 -420 1062 -12
rect 1440 -1572 1474 1940
rect -108 -1658 1416 -1624
<< metal1 >>
rect -178 2026 1486 2038
rect -178 1992 -108 2026
rect 1416 1992 1486 2026
rect -178 1980 1486 1992
rect -178 1940 -120 1980
rect -178 -1572 -166 1940
rect -132 -1572 -120 1940
rect 1428 1940 1486 1980
rect 234 788 372 800
rect 234 380 246 788
rect 360 380 372 788
rect 234 368 372 380
rect 468 788 606 800
rect 468 380 480 788
rect 594 380 606 788
rect 468 368 606 380
rect 702 788 840 800
rect 702 380 714 788
rect 828 380 840 788
rect 702 368 840 380
rect 936 788 1074 800
rect 936 380 948 788
rect 1062 380 1074 788
rect 936 368 1074 380
rect 234 -12 372 0
rect 234 -420 246 -12
rect 360 -420 372 -12
rect 234 -432 372 -420
rect 468 -12 606 0
rect 468 -420 480 -12
rect 594 -420 606 -12
rect 468 -432 606 -420
rect 702 -12 840 0
rect 702 -420 714 -12
rect 828 -420 840 -12
rect 702 -432 840 -420
rect 936 -12 1074 0
rect 936 -420 948 -12
rect 1062 -420 1074 -12
rect 936 -432 1074 -420
rect -178 -1612 -120 -1572
rect 1428 -1572 1440 1940
rect 1474 -1572 1486 1940
rect 1428 -1612 1486 -1572
rect -178 -1624 1486 -1612
rect -178 -1658 -108 -1624
rect 1416 -1658 1486 -1624
rect -178 -1670 1486 -1658
<< via1 >>
rect 277 386 329 438
rect 511 474 563 526
rect 745 474 797 526
rect 979 386 1031 438
rect 277 -158 329 -106
rect 511 -70 563 -18
rect 745 -246 797 -194
rect 979 -334 1031 -282
<< metal2 >>
rect 234 526 1074 529
rect 234 474 511 526
rect 563 474 745 526
rect 797 474 1074 526
rect 234 471 1074 474
rect 234 438 1074 441
rect 234 386 277 438
rect 329 386 979 438
rect 1031 386 1074 438
rect 234 383 1074 386
rect 234 -18 1074 -15
rect 234 -70 511 -18
rect 563 -70 1074 -18
rect 234 -73 1074 -70
rect 234 -106 1074 -103
rect 234 -158 277 -106
rect 329 -158 1074 -106
rect 234 -161 1074 -158
rect 234 -194 1074 -191
rect 234 -246 745 -194
rect 797 -246 1074 -194
rect 234 -249 1074 -246
rect 234 -282 1074 -279
rect 234 -334 979 -282
rect 1031 -334 1074 -282
rect 234 -337 1074 -334
<< labels >>
rlabel metal2 234 383 1074 441 0 A_1
rlabel metal2 234 471 1074 529 0 B_1
rlabel metal2 234 -161 1074 -103 0 a1
port 1 nsew
rlabel metal2 234 -337 1074 -279 0 a2
port 2 nsew
rlabel metal2 234 -73 1074 -15 0 b1
port 3 nsew
rlabel metal2 234 -249 1074 -191 0 b2
port 4 nsew
rlabel metal1 -178 -1670 1486 -1612 0 vss
port 5 nsew
<< end >>
