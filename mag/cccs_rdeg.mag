magic
tech sky130A
magscale 1 2
timestamp 0
<< psubdiff >>
rect -178 4641 2350 4653
rect -178 4607 -108 4641
rect 2280 4607 2350 4641
rect -178 4595 2350 4607
rect -178 4555 -120 4595
rect -178 -1572 -166 4555
rect -132 -1572 -120 4555
rect 2292 4555 2350 4595
rect -178 -1612 -120 -1572
rect 2292 -1572 2304 4555
rect 2338 -1572 2350 4555
rect 2292 -1612 2350 -1572
rect -178 -1624 2350 -1612
rect -178 -1658 -108 -1624
rect 2280 -1658 2350 -1624
rect -178 -1670 2350 -1658
<< psubdiffcont >>
rect -108 4607 2280 4641
rect -166 -1572 -132 4555
rect 2304 -1572 2338 4555
rect -108 -1658 2280 -1624
<< xpolycontact >>
rect 0 4043 282 4475
rect 0 3511 282 3943
rect 378 4043 660 4475
rect 378 3511 660 3943
rect 756 4043 1038 4475
rect 756 3511 1038 3943
rect 1134 4043 1416 4475
rect 1134 3511 1416 3943
rect 1512 4043 1794 4475
rect 1512 3511 1794 3943
rect 1890 4043 2172 4475
rect 1890 3511 2172 3943
rect 0 2983 282 3415
rect 0 -432 282 0
rect 378 2983 660 3415
rect 378 -432 660 0
rect 756 2983 1038 3415
rect 756 -432 1038 0
rect 1134 2983 1416 3415
rect 1134 -432 1416 0
rect 1512 2983 1794 3415
rect 1512 -432 1794 0
rect 1890 2983 2172 3415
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
rect 0 3943 282 4043
rect 378 3943 660 4043
rect 756 3943 1038 4043
rect 1134 3943 1416 4043
rect 1512 3943 1794 4043
rect 1890 3943 2172 4043
rect 0 0 282 2983
rect 378 0 660 2983
rect 756 0 1038 2983
rect 1134 0 1416 2983
rect 1512 0 1794 2983
rect 1890 0 2172 2983
rect 0 -1060 282 -960
rect 378 -1060 660 -960
rect 756 -1060 1038 -960
rect 1134 -1060 1416 -960
rect 1512 -1060 1794 -960
rect 1890 -1060 2172 -960
<< locali >>
rect -166 4607 -108 4641
rect 2280 4607 2338 4641
rect -166 4555 -132 4607
rect -166 -1624 -132 -1572
rect 0 4475 282 4607
rect 0 3943 282 4043
rect 378 4475 660 4607
rect 378 3943 660 4043
rect 756 4475 1038 4607
rect 756 3943 1038 4043
rect 1134 4475 1416 4607
rect 1134 3943 1416 4043
rect 1512 4475 1794 4607
rect 1512 3943 1794 4043
rect 1890 4475 2172 4607
rect 1890 3943 2172 4043
rect 0 3415 282 3511
rect 1890 3415 2172 3511
rect 0 0 282 2983
rect 1890 0 2172 2983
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
rect 2304 4555 2338 4607
rect 2304 -1624 2338 -1572
rect -166 -1658 -108 -1624
rect 2280 -1658 2338 -1624
<< viali >>
rect -108 4607 2280 4641
rect -166 -1572 -132 4555
rect 390 2995 648 3403
rect 768 2995 1026 3403
rect 1146 2995 1404 3403
rect 1524 2995 1782 3403
rect 390 -420 648 -12
rect 768 -420 1026 -12
rect 1146 -420 1404 -12
rect 1524 -420 1782 -12
rect 2304 -1572 2338 4555
rect -108 -1658 2280 -1624
<< metal1 >>
rect -178 4641 2350 4653
rect -178 4607 -108 4641
rect 2280 4607 2350 4641
rect -178 4595 2350 4607
rect -178 4555 -120 4595
rect -178 -1572 -166 4555
rect -132 -1572 -120 4555
rect 2292 4555 2350 4595
rect 378 3403 660 3415
rect 378 2995 390 3403
rect 648 2995 660 3403
rect 378 2983 660 2995
rect 756 3403 1038 3415
rect 756 2995 768 3403
rect 1026 2995 1038 3403
rect 756 2983 1038 2995
rect 1134 3403 1416 3415
rect 1134 2995 1146 3403
rect 1404 2995 1416 3403
rect 1134 2983 1416 2995
rect 1512 3403 1794 3415
rect 1512 2995 1524 3403
rect 1782 2995 1794 3403
rect 1512 2983 1794 2995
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
rect 2292 -1572 2304 4555
rect 2338 -1572 2350 4555
rect 2292 -1612 2350 -1572
rect -178 -1624 2350 -1612
rect -178 -1658 -108 -1624
rect 2280 -1658 2350 -1624
rect -178 -1670 2350 -1658
<< via1 >>
rect 493 3001 545 3053
rect 871 3089 923 3141
rect 1249 3089 1301 3141
rect 1627 3001 1679 3053
rect 493 -158 545 -106
rect 871 -70 923 -18
rect 1249 -246 1301 -194
rect 1627 -334 1679 -282
<< metal2 >>
rect 378 3141 1794 3144
rect 378 3089 871 3141
rect 923 3089 1249 3141
rect 1301 3089 1794 3141
rect 378 3086 1794 3089
rect 378 3053 1794 3056
rect 378 3001 493 3053
rect 545 3001 1627 3053
rect 1679 3001 1794 3053
rect 378 2998 1794 3001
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
rlabel metal2 378 2998 1794 3056 0 A_1
rlabel metal2 378 3086 1794 3144 0 B_1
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
