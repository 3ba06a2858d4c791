* Pairs on either side of the limits, extracted-netlist style
.subckt limits vdd vss bare_p bare_n
* Capacitance 2 % of the mean apart: 1.98 fF within, 2.02 fF past either way
Rw0 cin_p cin_p__1 10
Rw1 cin_n cin_n__1 10
Cw0 cin_p__1 vss 60.99f
Cw1 cin_p vdd 40f
Cw2 cin_n__1 vss 59.01f
Cw3 cin_n vdd 40f
Rw2 cout_p cout_p__1 10
Rw3 cout_n cout_n__1 10
Cw4 cout_p__1 vss 61.01f
Cw5 cout_p vdd 40f
Cw6 cout_n__1 vss 58.99f
Cw7 cout_n vdd 40f
Rw4 crev_p crev_p__1 10
Rw5 crev_n crev_n__1 10
Cw8 crev_p__1 vss 58.99f
Cw9 crev_p vdd 40f
Cw10 crev_n__1 vss 61.01f
Cw11 crev_n vdd 40f
* Capacitance of small nets: 0.18 fF within the floor, 0.22 fF past it either way
Rw6 fin_p fin_p__1 10
Rw7 fin_n fin_n__1 10
Cw12 fin_p__1 vss 5.09f
Cw13 fin_n__1 vss 4.91f
Rw8 fout_p fout_p__1 10
Rw9 fout_n fout_n__1 10
Cw14 fout_p__1 vss 5.11f
Cw15 fout_n__1 vss 4.89f
Rw10 frev_p frev_p__1 10
Rw11 frev_n frev_n__1 10
Cw16 frev_p__1 vss 4.89f
Cw17 frev_n__1 vss 5.11f
* Wire resistance 2 % of the mean apart: 1.98 ohm within, 2.02 ohm past either way
Rw12 rin_p rin_p__1 60.99
Rw13 rin_p__1 rin_p__2 40
Rw14 rin_n rin_n__1 59.01
Rw15 rin_n__1 rin_n__2 40
Cw18 rin_p__2 vss 10f
Cw19 rin_n__2 vss 10f
Rw16 rout_p rout_p__1 61.01
Rw17 rout_p__1 rout_p__2 40
Rw18 rout_n rout_n__1 58.99
Rw19 rout_n__1 rout_n__2 40
Cw20 rout_p__2 vss 10f
Cw21 rout_n__2 vss 10f
Rw20 rrev_p rrev_p__1 58.99
Rw21 rrev_p__1 rrev_p__2 40
Rw22 rrev_n rrev_n__1 61.01
Rw23 rrev_n__1 rrev_n__2 40
Cw22 rrev_p__2 vss 10f
Cw23 rrev_n__2 vss 10f
* Wire resistance of short nets: 0.18 ohm within the floor, 0.22 ohm past it either way
Rw24 rfin_p rfin_p__1 5.09
Rw25 rfin_n rfin_n__1 4.91
Cw24 rfin_p__1 vss 10f
Cw25 rfin_n__1 vss 10f
Rw26 rfout_p rfout_p__1 5.11
Rw27 rfout_n rfout_n__1 4.89
Cw26 rfout_p__1 vss 10f
Cw27 rfout_n__1 vss 10f
Rw28 rfrev_p rfrev_p__1 4.89
Rw29 rfrev_n rfrev_n__1 5.11
Cw28 rfrev_p__1 vss 10f
Cw29 rfrev_n__1 vss 10f
* 50 fF between two pieces of inner_p, and 2 fF from inner_p to inner_n
Rw30 inner_p inner_p__1 10
Rw31 inner_p__1 inner_p__2 10
Rw32 inner_n inner_n__1 10
Rw33 inner_n__1 inner_n__2 10
Cw30 inner_p__1 vss 10f
Cw31 inner_n__1 vss 10f
Cw32 inner_p__1 inner_p__2 50f
Cw33 inner_p__2 inner_n__2 2f
* 1 kohm from cross_p to cross_n
Rw34 cross_p cross_p__1 10
Rw35 cross_n cross_n__1 10
Rw36 cross_p__1 cross_n__1 1k
Cw34 cross_p__1 vss 10f
Cw35 cross_n__1 vss 10f
* bare_n is a port with nothing on it
Cw36 bare_p vss 1f
.ends limits
