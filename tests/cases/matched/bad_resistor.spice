* A wire resistor whose value has no scale we know
.subckt bad_resistor iinp iinn vss
Rw0 iinp iinp__1 10
Rw1 iinn iinn__1 10q
Cw0 iinp__1 vss 5f
Cw1 iinn__1 vss 5f
X0 iinp__1 vss vss sky130_fd_pr__res_high_po_1p41 l=1
X1 iinn__1 vss vss sky130_fd_pr__res_high_po_1p41 l=1
.ends bad_resistor
