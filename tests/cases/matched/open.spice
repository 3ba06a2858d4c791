* A subcircuit cut short before its .ends
.subckt open iinp iinn vss
Rw0 iinp iinp__1 10
Rw1 iinn iinn__1 10
Cw0 iinp__1 vss 5f
