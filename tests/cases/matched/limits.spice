* Pairs on either side of the limits, extracted-netlist style
.subckt limits vdd vss bare_p bare_n tap_p
* Capacitance 2 % of the mean apart: 1.98 fF within, 2.02 fF past either way
Rw0 cin_p cin_p__1 10
Rw1 cin_n cin_n__1 10
Cw0 cin_p__1 vss 60.99f
Cw1 cin_p vdd 40f
Cw2 cin_n__1 vss 59.01f
Cw3 cin_n vdd 40f
X0 cin_p__1 vss vss sky130_fd_pr__res_high_po_1p41 l=1
X1 cin_n__1 vss vss sky130_fd_pr__res_high_po_1p41 l=1
Rw2 cout_p cout_p__1 10
Rw3 cout_n cout_n__1 10
Cw4 cout_p__1 vss 61.01f
Cw5 cout_p vdd 40f
Cw6 cout_n__1 vss 58.99f
Cw7 cout_n vdd 40f
X2 cout_p__1 vss vss sky130_fd_pr__res_high_po_1p41 l=1
X3 cout_n__1 vss vss sky130_fd_pr__res_high_po_1p41 l=1
Rw4 crev_p crev_p__1 10
Rw5 crev_n crev_n__1 10
Cw8 crev_p__1 vss 58.99f
Cw9 crev_p vdd 40f
Cw10 crev_n__1 vss 61.01f
Cw11 crev_n vdd 40f
X4 crev_p__1 vss vss sky130_fd_pr__res_high_po_1p41 l=1
X5 crev_n__1 vss vss sky130_fd_pr__res_high_po_1p41 l=1
* Capacitance of small nets: 0.18 fF within the floor, 0.22 fF past it either way
Rw6 fin_p fin_p__1 10
Rw7 fin_n fin_n__1 10
Cw12 fin_p__1 vss 5.09f
Cw13 fin_n__1 vss 4.91f
X6 fin_p__1 vss vss sky130_fd_pr__res_high_po_1p41 l=1
X7 fin_n__1 vss vss sky130_fd_pr__res_high_po_1p41 l=1
Rw8 fout_p fout_p__1 10
Rw9 fout_n fout_n__1 10
Cw14 fout_p__1 vss 5.11f
Cw15 fout_n__1 vss 4.89f
X8 fout_p__1 vss vss sky130_fd_pr__res_high_po_1p41 l=1
X9 fout_n__1 vss vss sky130_fd_pr__res_high_po_1p41 l=1
Rw10 frev_p frev_p__1 10
Rw11 frev_n frev_n__1 10
Cw16 frev_p__1 vss 4.89f
Cw17 frev_n__1 vss 5.11f
X10 frev_p__1 vss vss sky130_fd_pr__res_high_po_1p41 l=1
X11 frev_n__1 vss vss sky130_fd_pr__res_high_po_1p41 l=1
* Series resistance 2 % of the mean apart: 1.98 ohm within and 2.02 ohm past,
* either way, each net a series piece and two 80 ohm legs to its own device
Rw12 rin_p rin_p__1 60.99
Rw13 rin_p__1 rin_p__2 80
Rw14 rin_p__1 rin_p__3 80
Rw15 rin_n rin_n__1 59.01
Rw16 rin_n__1 rin_n__2 80
Rw17 rin_n__1 rin_n__3 80
Cw18 rin_p__1 vss 10f
Cw19 rin_n__1 vss 10f
M0 rin_p__2 vdd rin_p__3 vss sky130_fd_pr__nfet_01v8 w=1 l=1
M1 rin_n__2 vdd rin_n__3 vss sky130_fd_pr__nfet_01v8 w=1 l=1
Rw18 rinrev_p rinrev_p__1 59.01
Rw19 rinrev_p__1 rinrev_p__2 80
Rw20 rinrev_p__1 rinrev_p__3 80
Rw21 rinrev_n rinrev_n__1 60.99
Rw22 rinrev_n__1 rinrev_n__2 80
Rw23 rinrev_n__1 rinrev_n__3 80
Cw20 rinrev_p__1 vss 10f
Cw21 rinrev_n__1 vss 10f
M2 rinrev_p__2 vdd rinrev_p__3 vss sky130_fd_pr__nfet_01v8 w=1 l=1
M3 rinrev_n__2 vdd rinrev_n__3 vss sky130_fd_pr__nfet_01v8 w=1 l=1
Rw24 rout_p rout_p__1 61.01
Rw25 rout_p__1 rout_p__2 80
Rw26 rout_p__1 rout_p__3 80
Rw27 rout_n rout_n__1 58.99
Rw28 rout_n__1 rout_n__2 80
Rw29 rout_n__1 rout_n__3 80
Cw22 rout_p__1 vss 10f
Cw23 rout_n__1 vss 10f
M4 rout_p__2 vdd rout_p__3 vss sky130_fd_pr__nfet_01v8 w=1 l=1
M5 rout_n__2 vdd rout_n__3 vss sky130_fd_pr__nfet_01v8 w=1 l=1
Rw30 rrev_p rrev_p__1 58.99
Rw31 rrev_p__1 rrev_p__2 80
Rw32 rrev_p__1 rrev_p__3 80
Rw33 rrev_n rrev_n__1 61.01
Rw34 rrev_n__1 rrev_n__2 80
Rw35 rrev_n__1 rrev_n__3 80
Cw24 rrev_p__1 vss 10f
Cw25 rrev_n__1 vss 10f
M6 rrev_p__2 vdd rrev_p__3 vss sky130_fd_pr__nfet_01v8 w=1 l=1
M7 rrev_n__2 vdd rrev_n__3 vss sky130_fd_pr__nfet_01v8 w=1 l=1
* Series resistance of short nets: 0.18 ohm within and 0.22 ohm past the
* floor, either way
Rw36 rfin_p rfin_p__1 5.09
Rw37 rfin_n rfin_n__1 4.91
Cw26 rfin_p__1 vss 10f
Cw27 rfin_n__1 vss 10f
D0 vss rfin_p__1 sky130_fd_pr__diode_pw2nd_05v5 area=1
D1 vss rfin_n__1 sky130_fd_pr__diode_pw2nd_05v5 area=1
Rw38 rfinrev_p rfinrev_p__1 4.91
Rw39 rfinrev_n rfinrev_n__1 5.09
Cw28 rfinrev_p__1 vss 10f
Cw29 rfinrev_n__1 vss 10f
D2 vss rfinrev_p__1 sky130_fd_pr__diode_pw2nd_05v5 area=1
D3 vss rfinrev_n__1 sky130_fd_pr__diode_pw2nd_05v5 area=1
Rw40 rfout_p rfout_p__1 5.11
Rw41 rfout_n rfout_n__1 4.89
Cw30 rfout_p__1 vss 10f
Cw31 rfout_n__1 vss 10f
D4 vss rfout_p__1 sky130_fd_pr__diode_pw2nd_05v5 area=1
D5 vss rfout_n__1 sky130_fd_pr__diode_pw2nd_05v5 area=1
Rw42 rfrev_p rfrev_p__1 4.89
Rw43 rfrev_n rfrev_n__1 5.11
Cw32 rfrev_p__1 vss 10f
Cw33 rfrev_n__1 vss 10f
D6 vss rfrev_p__1 sky130_fd_pr__diode_pw2nd_05v5 area=1
D7 vss rfrev_n__1 sky130_fd_pr__diode_pw2nd_05v5 area=1
* 50 fF between two pieces of inner_p, and 2 fF from inner_p to inner_n
Rw44 inner_p inner_p__1 10
Rw45 inner_p__1 inner_p__2 10
Rw46 inner_n inner_n__1 10
Rw47 inner_n__1 inner_n__2 10
Cw34 inner_p__1 vss 10f
Cw35 inner_n__1 vss 10f
Cw36 inner_p__1 inner_p__2 50f
Cw37 inner_p__2 inner_n__2 2f
Q0 vss inner_p__2 vss sky130_fd_pr__pnp_05v5_W0p68L0p68
Q1 vss inner_n__2 vss sky130_fd_pr__pnp_05v5_W0p68L0p68
* 1 kohm from cross_p to cross_n
Rw48 cross_p cross_p__1 10
Rw49 cross_n cross_n__1 10
Rw50 cross_p__1 cross_n__1 1k
Cw38 cross_p__1 vss 10f
Cw39 cross_n__1 vss 10f
J0 cross_p__1 vss vss njf
J1 cross_n__1 vss vss njf
* hand_p: 5 ohm, then 10 ohm and 30 ohm legs to two devices, a 100 ohm stub
* to no device, a zero-ohm jumper and a wire from one device to the other
Rw51 hand_p hand_p__1 5
Rw52 hand_p__1 hand_p__2 10
Rw53 hand_p__1 hand_p__3 30
Rw54 hand_p__1 hand_p__4 100
Rw55 hand_p__2 hand_p__5 0
Rw56 hand_p__5 hand_p__3 7
Cw40 hand_p__4 vss 10f
X12 hand_p__5 vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
R0 hand_p__3 vss sky130_fd_pr__res_generic_po w=0.33 l=2
* bridge_n: 10 ohm to a and 20 ohm to b, 10 ohm from a to b, 20 ohm from a and
* 10 ohm from b to two devices
Rw57 bridge_n bridge_n__a 10
Rw58 bridge_n bridge_n__b 20
Rw59 bridge_n__a bridge_n__b 10
Rw60 bridge_n__a bridge_n__1 20
Rw61 bridge_n__b bridge_n__2 10
Cw41 bridge_n vss 10f
X13 bridge_n__1 vss vss sky130_fd_pr__res_high_po_1p41 l=1
X14 bridge_n__2 vss vss sky130_fd_pr__res_high_po_1p41 l=1
* tap_p is a device terminal itself, tap_n is 0.15 ohm from one
Rw62 tap_p tap_p__1 10
Rw63 tap_n tap_n__1 0.15
Cw42 tap_p__1 vss 10f
Cw43 tap_n__1 vss 10f
X15 tap_p vss vss sky130_fd_pr__res_high_po_1p41 l=1
X16 tap_n__1 vss vss sky130_fd_pr__res_high_po_1p41 l=1
* lone_p reaches no device, split_n is cut from its device, gone_p has only
* pieces and no node of its own name
Rw64 lone_p lone_p__1 10
Rw65 lone_n lone_n__1 10
Cw44 lone_p__1 vss 10f
Cw45 lone_n__1 vss 10f
X17 lone_n__1 vss vss sky130_fd_pr__res_high_po_1p41 l=1
Rw66 split_p split_p__1 10
Rw67 split_n split_n__1 10
Rw68 split_n__2 split_n__3 10
Cw46 split_p__1 vss 10f
Cw47 split_n__1 vss 10f
Cw48 split_n__3 vss 10f
X18 split_p__1 vss vss sky130_fd_pr__res_high_po_1p41 l=1
X19 split_n__3 vss vss sky130_fd_pr__res_high_po_1p41 l=1
Rw69 gone_p__1 gone_p__2 10
Rw70 gone_n gone_n__1 10
Cw49 gone_p__1 vss 10f
Cw50 gone_n__1 vss 10f
X20 gone_p__2 vss vss sky130_fd_pr__res_high_po_1p41 l=1
X21 gone_n__1 vss vss sky130_fd_pr__res_high_po_1p41 l=1
* bare_n is a port with nothing on it
Cw51 bare_p vss 1f
.ends limits
