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
transform 1 0 -385 0 1 58
box -178 -58 1348 1004
use mirror_n  xp
timestamp 0
transform -1 0 -658 0 1 2000
box -658 -58 6772 4854
use mirror_n  xn
timestamp 0
transform 1 0 1058 0 1 2000
box -658 -58 6772 4854
use fet_n  xbias
timestamp 0
transform 1 0 -2800 0 1 -2000
box -178 -58 1348 1004
<< labels >>
rlabel metal3 -1000 2400 1000 2500 0 vss
port 1 nsew
rlabel metal2 700 -200 800 -100 0 iinn
<< end >>
