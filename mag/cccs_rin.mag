magic
tech sky130A
magscale 1 2
timestamp 0
<< psubdiff >>
rect -178 3556 2350 3568
rect -178 3522 -108 3556
rect 2280 3522 2350 3556
rect -178 3510 2350 3522
rect -178 3470 -120 3510
rect -178 -1572 -166 3470
rect -132 -1572 -120 3470
rect 2292 3470 2350 3510
rect -178 -1612 -120 -1572
rect 2292 -1572 2304 3470
rect 2338 -1572 2350 3470
rect 2292 -1612 2350 -1572
rect -178 -1624 2350 -1612
rect -178 -1658 -108 -1624
rect 2280 -1658 2350 -1624
rect -178 -1670 2350 -1658
<< psubdiffcont >>
rect -108 3522 2280 3556
rect -166 -1572 -132 3470
rect 2304 -1572 2338 3470
rect -108 -1658 2280 -1624
<< xpolycontact >>
rect 0 2958 282 3390
rect 0 2426 282 2858
rect 378 2958 660 3390
rect 378 2426 660 2858
rect 756 2958 1038 3390
rect 756 2426 1038 2858
rect 1134 2958 1416 3390
rect 1134 2426 1416 2858
rect 1512 2958 1794 3390
rect 1512 2426 1794 2858
rect 1890 2958 2172 3390
rect 1890 2426 2172 2858
rect 0 1898 282 2330
rect 0 -432 282 0
rect 378 1898 660 2330
rect 378 -432 660 0
rect 756 1898 1038 2330
rect 756 -432 1038 0
rect 1134 1898 1416 2330
rect 1134 -432 1416 0
rect 1512 1898 1794 2330
rect 1512 -432 1794 0
rect 1890 1898 2172 2330
rect 1890 -432 2172 0
rect 0 -960 282 -528
rect 0 -1492 282 -1060
rect 378 -960 660 -528
rect 378 -1492 660 -1060
rect 756 -960 1038 -528
rect 756 -1492 1038 -1060
rect 1134 -960 1416 -528
rect 1134 -1492 1416 -1060
rect 1512 -960 1794 -528
rect 1512 -1492 1794 -1060
rect 1890 -960 2172 -528
rect 1890 -1492 2172 -1060
<< ppolyres >>
rect 0 2858 282 2958
rect 378 2858 660 2958
rect 756 2858 1038 2958
rect 1134 2858 1416 2958
rect 1512 2858 1794 2958
rect 1890 2858 2172 2958
rect 0 0 282 1898
rect 378 0 660 1898
rect 756 0 1038 1898
rect 1134 0 1416 1898
rect 1512 0 1794 1898
rect 1890 0 2172 1898
rect 0 -1060 282 -960
rect 378 -1060 660 -960
rect 756 -1060 1038 -960
rect 1134 -1060 1416 -960
rect 1512 -1060 1794 -960
rect 1890 -1060 2172 -960
<< locali >>
rect -166 3522 -108 3556
rect 2280 3522 2338 3556
rect -166 3470 -132 3522
rect -166 -1624 -132 -1572
rect 0 3390 282 3522
rect 0 2858 282 2958
rect 378 3390 660 3522
rect 378 2858 660 2958
rect 756 3390 1038 3522
rect 756 2858 1038 2958
rect 1134 3390 1416 3522
rect 1134 2858 1416 2958
rect 1512 3390 1794 3522
rect 1512 2858 1794 2958
rect 1890 3390 2172 3522
rect 1890 2858 2172 2958
rect 0 2330 282 2426
rect 1890 2330 2172 2426
rect 0 0 282 1898
rect 1890 0 2172 1898
rect 0 -528 282 -432
rect 1890 -528 2172 -432
rect 0 -1060 282 -960
rect 0 -1624 282 -1492
rect 378 -1060 660 -960
rect 378 -1624 660 -1492
rect 756 -1060 1038 -960
rect 756 -1624 1038 -1492
rect 1134 -1060 1416 -960
rect 1134 -1624 1416 -1492
rect 1512 -1060 1794 -960
rect 1512 -1624 1794 -1492
rect 1890 -1060 2172 -960
rect 1890 -1624 2172 -1492
rect 2304 3470 2338 3522
rect 2304 -1624 2338 -1572
rect -166 -1658 -108 -1624
rect 2280 -1658 2338 -1624
<< viali >>
rect -108 3522 2280 3556
rect -166 -1572 -132 3470
rect 390 1910 648 2318
rect 768 1910 1026 2318
rect 1146 1910 1404 2318
rect 1524 1910 1782 2318
rect 390 -420 648 -12
rect 768 -420 1026 -12
rect 1146 -420 1404 -12
rect 1524 -420 1782 -12
rect 2304 -1572 2338 3470
rect -108 -1658 2280 -1624
<< metal1 >>
rect -178 3556 2350 3568
rect -178 3522 -108 3556
rect 2280 3522 2350 3556
rect -178 3510 2350 3522
rect -178 3470 -120 3510
rect -178 -1572 -166 3470
rect -132 -1572 -120 3470
rect 2292 3470 2350 3510
rect 378 2318 660 2330
rect 378 1910 390 2318
rect 648 1910 660 2318
rect 378 1898 660 1910
rect 756 2318 1038 2330
rect 756 1910 768 2318
rect 1026 1910 1038 2318
rect 756 1898 1038 1910
rect 1134 2318 1416 2330
rect 1134 1910 1146 2318
rect 1404 1910 1416 2318
rect 1134 1898 1416 1910
rect 1512 2318 1794 2330
rect 1512 1910 1524 2318
rect 1782 1910 1794 2318
rect 1512 1898 1794 1910
rect 378 -12 660 0
rect 378 -420 390 -12
rect 648 -420 660 -12
rect 378 -432 660 -420
rect 756 -12 1038 0
rect 756 -420 768 -12
rect 1026 -420 1038 -12
rect 756 -432 1038 -420
rect 1134 -12 1416 0
rect 1134 -420 1146 -12
rect 1404 -420 1416 -12
rect 1134 -432 1416 -420
rect 1512 -12 1794 0
rect 1512 -420 1524 -12
rect 1782 -420 1794 -12
rect 1512 -432 1794 -420
rect -178 -1612 -120 -1572
rect 2292 -1572 2304 3470
rect 2338 -1572 2350 3470
rect 2292 -1612 2350 -1572
rect -178 -1624 2350 -1612
rect -178 -1658 -108 -1624
rect 2280 -1658 2350 -1624
rect -178 -1670 2350 -1658
<< via1 >>
rect 493 1916 545 1968
rect 871 2004 923 2056
rect 1249 2004 1301 2056
rect 1627 1916 1679 1968
rect 493 -158 545 -106
rect 871 -70 923 -18
rect 1249 -246 1301 -194
rect 1627 -334 1679 -282
<< metal2 >>
rect 378 2056 1794 2059
rect 378 2004 871 2056
rect 923 2004 1249 2056
rect 1301 2004 1794 2056
rect 378 2001 1794 2004
rect 378 1968 1794 1971
rect 378 1916 493 1968
rect 545 1916 1627 1968
rect 1679 1916 1794 1968
rect 378 1913 1794 1916
rect 378 -18 1794 -15
rect 378 -70 871 -18
rect 923 -70 1794 -18
rect 378 -73 1794 -70
rect 378 -106 1794 -103
rect 378 -158 493 -106
rect 545 -158 1794 -106
rect 378 -161 1794 -158
rect 378 -194 1794 -191
rect 378 -246 1249 -194
rect 1301 -246 1794 -194
rect 378 -249 1794 -246
rect 378 -282 1794 -279
rect 378 -334 1627 -282
rect 1679 -334 1794 -282
rect 378 -337 1794 -334
<< labels >>
rlabel metal2 378 1913 1794 1971 0 A_1
rlabel metal2 378 2001 1794 2059 0 B_1
rlabel metal2 378 -161 1794 -103 0 a1
port 1 nsew
rlabel metal2 378 -337 1794 -279 0 a2
port 2 nsew
rlabel metal2 378 -73 1794 -15 0 b1
port 3 nsew
rlabel metal2 378 -249 1794 -191 0 b2
port 4 nsew
rlabel metal1 -178 -1670 2350 -1612 0 vss
port 5 nsew
<< end >>
