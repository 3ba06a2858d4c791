magic
tech sky130A
magscale 1 2
timestamp 0
<< psubdiff >>
rect -259 2143 1159 2155
rect -259 2109 -189 2143
rect 1089 2109 1159 2143
rect -259 2097 1159 2109
rect -259 2057 -201 2097
rect -259 -857 -247 2057
rect -213 -857 -201 2057
rect 1101 2057 1159 2097
rect -259 -897 -201 -857
rect 1101 -857 1113 2057
rect 1147 -857 1159 2057
rect 1101 -897 1159 -857
rect -259 -909 1159 -897
rect -259 -943 -189 -909
rect 1089 -943 1159 -909
rect -259 -955 1159 -943
<< psubdiffcont >>
rect -189 2109 1089 2143
rect -247 -857 -213 2057
rect 1113 -857 1147 2057
rect -189 -943 1089 -909
<< xpolycontact >>
rect 166 1696 236 1896
rect 166 1296 236 1496
rect 332 1696 402 1896
rect 332 1296 402 1496
rect 498 1696 568 1896
rect 498 1296 568 1496
rect 664 1696 734 1896
rect 664 1296 734 1496
rect 0 1000 70 1200
rect 0 0 70 200
rect 166 1000 236 1200
rect 166 0 236 200
rect 332 1000 402 1200
rect 332 0 402 200
rect 498 1000 568 1200
rect 498 0 568 200
rect 664 1000 734 1200
rect 664 0 734 200
rect 830 1000 900 1200
rect 830 0 900 200
rect 166 -296 236 -96
rect 166 -696 236 -496
rect 332 -296 402 -96
rect 332 -696 402 -496
rect 498 -296 568 -96
rect 498 -696 568 -496
rect 664 -296 734 -96
rect 664 -696 734 -496
<< ppolyres >>
rect 166 1496 236 1696
rect 332 1496 402 1696
rect 498 1496 568 1696
rect 664 1496 734 1696
rect 0 200 70 1000
rect 166 200 236 1000
rect 332 200 402 1000
rect 498 200 568 1000
rect 664 200 734 1000
rect 830 200 900 1000
rect 166 -496 236 -296
rect 332 -496 402 -296
rect 498 -496 568 -296
rect 664 -496 734 -296
<< locali >>
rect -247 2109 -189 2143
rect 1089 2109 1147 2143
rect -247 2057 -213 2109
rect -247 -909 -213 -857
rect 0 1200 70 2109
rect 166 1896 236 2109
rect 166 1496 236 1696
rect 332 1896 402 2109
rect 332 1496 402 1696
rect 498 1896 568 2109
rect 498 1496 568 1696
rect 664 1896 734 2109
rect 664 1496 734 1696
rect 830 1200 900 2109
rect 0 200 70 1000
rect 830 200 900 1000
rect 0 -909 70 0
rect 166 -496 236 -296
rect 166 -909 236 -696
rect 332 -496 402 -296
rect 332 -909 402 -696
rect 498 -496 568 -296
rect 498 -909 568 -696
rect 664 -496 734 -296
rect 664 -909 734 -696
rect 830 -909 900 0
rect 1113 2057 1147 2109
rect 1113 -909 1147 -857
rect -247 -943 -189 -909
rect 1089 -943 1147 -909
<< viali >>
rect -189 2109 1089 2143
rect -247 -857 -213 2057
rect 184 1048 218 1082
rect 350 1148 384 1182
rect 516 1148 550 1182
rect 682 1048 716 1082
rect 184 88 218 122
rect 350 88 384 122
rect 516 88 550 122
rect 682 88 716 122
rect 1113 -857 1147 2057
rect -189 -943 1089 -909
<< metal1 >>
rect -259 2143 1159 2155
rect -259 2109 -189 2143
rect 1089 2109 1159 2143
rect -259 2097 1159 2109
rect -259 2057 -201 2097
rect -259 -857 -247 2057
rect -213 -857 -201 2057
rect 1101 2057 1159 2097
rect 338 1182 562 1194
rect 338 1148 350 1182
rect 384 1148 516 1182
rect 550 1148 562 1182
rect 338 1136 562 1148
rect 172 1082 728 1094
rect 172 1048 184 1082
rect 218 1048 682 1082
rect 716 1048 728 1082
rect 172 1036 728 1048
rect 172 122 728 134
rect 172 88 184 122
rect 218 88 350 122
rect 384 88 516 122
rect 550 88 682 122
rect 716 88 728 122
rect 172 76 728 88
rect -259 -897 -201 -857
rect 1101 -857 1113 2057
rect 1147 -857 1159 2057
rect 1101 -897 1159 -857
rect -259 -909 1159 -897
rect -259 -943 -189 -909
rect 1089 -943 1159 -909
rect -259 -955 1159 -943
<< labels >>
rlabel metal1 172 1036 728 1094 0 inp
port 1 nsew
rlabel metal1 338 1136 562 1194 0 inn
port 2 nsew
rlabel metal1 172 76 728 134 0 sg
port 3 nsew
rlabel metal1 -259 -955 1159 -897 0 vss
port 4 nsew
<< end >>
