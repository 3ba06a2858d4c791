magic
tech sky130A
magscale 1 2
timestamp 0
<< psubdiff >>
rect -178 3581 838 3593
rect -178 3547 -108 3581
rect 768 3547 838 3581
rect -178 3535 838 3547
rect -178 3495 -120 3535
rect -178 -512 -166 3495
rect -132 -512 -120 3495
rect 780 3495 838 3535
rect -178 -552 -120 -512
rect 780 -512 792 3495
rect 826 -512 838 3495
rect 780 -552 838 -512
rect -178 -564 838 -552
rect -178 -598 -108 -564
rect 768 -598 838 -564
rect -178 -610 838 -598
<< psubdiffcont >>
rect -108 3547 768 3581
rect -166 -512 -132 3495
rect 792 -512 826 3495
rect -108 -598 768 -564
<< xpolycontact >>
rect 0 2983 282 3415
rect 0 -432 282 0
rect 378 2983 660 3415
rect 378 -432 660 0
<< ppolyres >>
rect 0 0 282 2983
rect 378 0 660 2983
<< locali >>
rect -166 3547 -108 3581
rect 768 3547 826 3581
rect -166 3495 -132 3547
rect 792 3495 826 3547
rect -166 -564 -132 -512
rect 792 -564 826 -512
rect -166 -598 -108 -564
rect 768 -598 826 -564
<< viali >>
rect -108 3547 768 3581
rect -166 -512 -132 3495
rect 12 2995 270 3403
rect 390 2995 648 3403
rect 12 -420 270 -12
rect 390 -420 648 -12
rect 792 -512 826 3495
rect -108 -598 768 -564
<< metal1 >>
rect -178 3581 838 3593
rect -178 3547 -108 3581
rect 768 3547 838 3581
rect -178 3535 838 3547
rect -178 3495 -120 3535
rect -178 -512 -166 3495
rect -132 -512 -120 3495
rect 780 3495 838 3535
rect 0 3403 282 3415
rect 0 2995 12 3403
rect 270 2995 282 3403
rect 0 2983 282 2995
rect 378 3403 660 3415
rect 378 2995 390 3403
rect 648 2995 660 3403
rect 378 2983 660 2995
rect 0 -12 282 0
rect 0 -420 12 -12
rect 270 -420 282 -12
rect 0 -432 282 -420
rect 378 -12 660 0
rect 378 -420 390 -12
rect 648 -420 660 -12
rect 378 -432 660 -420
rect -178 -552 -120 -512
rect 780 -512 792 3495
rect 826 -512 838 3495
rect 780 -552 838 -512
rect -178 -564 838 -552
rect -178 -598 -108 -564
rect 768 -598 838 -564
rect -178 -610 838 -598
<< via1 >>
rect 115 3001 167 3053
rect 493 3001 545 3053
rect 115 -70 167 -18
rect 493 -158 545 -106
<< metal2 >>
rect 0 3053 660 3056
rect 0 3001 115 3053
rect 167 3001 493 3053
rect 545 3001 660 3053
rect 0 2998 660 3001
rect 0 -18 660 -15
rect 0 -70 115 -18
rect 167 -70 660 -18
rect 0 -73 660 -70
rect 0 -106 660 -103
rect 0 -158 493 -106
rect 545 -158 660 -106
rect 0 -161 660 -158
<< labels >>
rlabel metal2 0 2998 660 3056 0 A_1
rlabel metal2 0 -73 660 -15 0 a
port 1 nsew
rlabel metal2 0 -161 660 -103 0 b
port 2 nsew
rlabel metal1 -178 -610 838 -552 0 vss
port 3 nsew
<< end >>
