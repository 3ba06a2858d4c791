* A line with no element name
.subckt stray iinp iinn vss
Rw0 iinp iinp__1 10
Rw1 iinn iinn__1 10
iinn__1 vss 5f
Cw0 iinp__1 vss 5f
.ends stray
