magic
tech sky130A
magscale 1 2
timestamp 0
<< psubdiff >>
rect -178 966 550 978
rect -178 932 -108 966
rect 480 932 550 966
rect -178 920 550 932
rect -178 880 -120 920
rect -178 -512 -166 880
rect -132 -512 -120 880
rect 492 880 550 920
rect -178 -552 -120 -512
rect 492 -512 504 880
rect 538 -512 550 880
rect 492 -552 550 -512
rect -178 -564 550 -552
rect -178 -598 -108 -564
rect 480 -598 550 -564
rect -178 -610 550 -598
<< psubdiffcont >>
rect -108 932 480 966
rect -166 -512 -132 880
rect 504 -512 538 880
rect -108 -598 480 -564
<< xpolycontact >>
rect 0 368 138 800
rect 0 -432 138 0
rect 234 368 372 800
rect 234 -432 372 0
<< ppolyres >>
rect 0 0 138 368
rect 234 0 372 368
<< locali >>
rect -166 932 -108 966
rect 480 932 538 966
rect -166 880 -132 932
rect 504 880 538 932
rect -166 -564 -132 -512
rect 504 -564 538 -512
rect -166 -598 -108 -564
rect 480 -598 538 -564
<< viali >>
rect -108 932 480 966
rect -166 -512 -132 880
rect 12 380 126 788
rect 246 380 360 788
rect 12 -420 126 -12
rect 246 -420 360 -12
rect 504 -512 538 880
rect -108 -598 480 -564
<< metal1 >>
rect -178 966 550 978
rect -178 932 -108 966
rect 480 932 550 966
rect -178 920 550 932
rect -178 880 -120 920
rect -178 -512 -166 880
rect -132 -512 -120 880
rect 492 880 550 920
rect 0 788 138 800
rect 0 380 12 788
rect 126 380 138 788
rect 0 368 138 380
rect 234 788 372 800
rect 234 380 246 788
rect 360 380 372 788
rect 234 368 372 380
rect 0 -12 138 0
rect 0 -420 12 -12
rect 126 -420 138 -12
rect 0 -432 138 -420
rect 234 -12 372 0
rect 234 -420 246 -12
rect 360 -420 372 -12
rect 234 -432 372 -420
rect -178 -552 -120 -512
rect 492 -512 504 880
rect 538 -512 550 880
rect 492 -552 550 -512
rect -178 -564 550 -552
rect -178 -598 -108 -564
rect 480 -598 550 -564
rect -178 -610 550 -598
<< via1 >>
rect 43 386 95 438
rect 277 386 329 438
rect 43 -70 95 -18
rect 277 -158 329 -106
<< metal2 >>
rect 0 438 372 441
rect 0 386 43 438
rect 95 386 277 438
rect 329 386 372 438
rect 0 383 372 386
rect 0 -18 372 -15
rect 0 -70 43 -18
rect 95 -70 372 -18
rect 0 -73 372 -70
rect 0 -106 372 -103
rect 0 -158 277 -106
rect 329 -158 372 -106
rect 0 -161 372 -158
<< labels >>
rlabel metal2 0 383 372 441 0 A_1
rlabel metal2 0 -73 372 -15 0 a
port 1 nsew
rlabel metal2 0 -161 372 -103 0 b
port 2 nsew
rlabel metal1 -178 -610 550 -552 0 vss
port 3 nsew
<< end >>
