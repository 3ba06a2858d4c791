magic
tech sky130A
magscale 1 2
timestamp 0
<< psubdiff >>
rect -258 2142 1158 2154
rect -258 2108 -188 2142
rect 1088 2108 1158 2142
rect -258 2096 1158 2108
rect -258 2056 -200 2096
rect -258 -856 -246 2056
rect -212 -856 -200 2056
rect 1100 2056 1158 2096
rect -258 -896 -200 -856
rect 1100 -856 1112 2056
rect 1146 -856 1158 2056
rect 1100 -896 1158 -856
rect -258 -908 1158 -896
rect -258 -942 -188 -908
rect 1088 -942 1158 -908
rect -258 -954 1158 -942
<< psubdiffcont >>
rect -188 2108 1088 2142
rect -246 -856 -212 2056
rect 1112 -856 1146 2056
rect -188 -942 1088 -908
<< xpolycontact >>
rect 166 1696 236 1896
rect 166 1296 236 1496
rect 333 1696 403 1896
rect 333 1296 403 1496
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
rect 333 1496 403 1696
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
rect -246 2108 -188 2142
rect 1088 2108 1146 2142
rect -246 2056 -212 2108
rect -246 -908 -212 -856
rect 0 1200 70 2108
rect 166 1896 236 2108
rect 166 1496 236 1696
rect 333 1896 403 2108
rect 333 1496 403 1696
rect 498 1896 568 2108
rect 498 1496 568 1696
rect 664 1896 734 2108
rect 664 1496 734 1696
rect 830 1200 900 2108
rect 0 200 70 1000
rect 830 200 900 1000
rect 0 -908 70 0
rect 166 -496 236 -296
rect 166 -908 236 -696
rect 332 -496 402 -296
rect 332 -908 402 -696
rect 498 -496 568 -296
rect 498 -908 568 -696
rect 664 -496 734 -296
rect 664 -908 734 -696
rect 830 -908 900 0
rect 1112 2056 1146 2108
rect 1112 -908 1146 -856
rect -246 -942 -188 -908
rect 1088 -942 1146 -908
<< viali >>
rect -188 2108 1088 2142
rect -246 -856 -212 2056
rect 184 1048 218 1082
rect 350 1148 384 1182
rect 516 1148 550 1182
rect 682 1048 716 1082
rect 184 88 218 122
rect 350 88 384 122
rect 516 88 550 122
rect 682 88 716 122
rect 1112 -856 1146 2056
rect -188 -942 1088 -908
<< metal1 >>
rect -258 2142 1158 2154
rect -258 2108 -188 2142
rect 1088 2108 1158 2142
rect -258 2096 1158 2108
rect -258 2056 -200 2096
rect -258 -856 -246 2056
rect -212 -856 -200 2056
rect 1100 2056 1158 2096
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
rect -258 -896 -200 -856
rect 1100 -856 1112 2056
rect 1146 -856 1158 2056
rect 1100 -896 1158 -856
rect -258 -908 1158 -896
rect -258 -942 -188 -908
rect 1088 -942 1158 -908
rect -258 -954 1158 -942
<< labels >>
rlabel metal1 172 1036 728 1094 0 inp
port 1 nsew
rlabel metal1 338 1136 562 1194 0 inn
port 2 nsew
rlabel metal1 172 76 728 134 0 sg
port 3 nsew
rlabel metal1 -258 -954 1158 -896 0 vss
port 4 nsew
<< end >>
