* Capacitance only, as parasitics = "c" extracts it
.subckt c_only iinp iinn vss
X0 iinp iinn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
C0 iinp vss 5f
C1 iinn vss 5f
.ends c_only
