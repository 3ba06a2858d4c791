* Elements with no subcircuit around them
Rw0 iinp iinp__1 10
Rw1 iinn iinn__1 10
Cw0 iinp__1 vss 5f
Cw1 iinn__1 vss 5f
