magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect -800 -100 800 0
<< via1 >>
rect -40 -80 40 -20
<< metal2 >>
rect -800 -200 -700 2500
rect 700 -200 800 2500
<< via2 >>
rect -780 2400 -720 2460
<< metal3 >>
rect -1000 2400 1000 2500
use fet_n  xf
timestamp 0
transform 1 0 -585 0 1 58
box -178 -58 1348 1004
use mirror_n  xp
ti