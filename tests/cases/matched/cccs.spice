* A block-shaped netlist with its nets balanced
* A cell ahead of the block, which the report must not read
.subckt cccs_unit iinp iinn vss
Cw0 iinp vss 5f
Rw0 iinp iinp__1 3
X0 iinp__1 vss vss sky130_fd_pr__res_high_po_1p41 l=9.65
.ends cccs_unit
.subckt cccs vdd vss iinp iinn ioutp ioutn vctrl
+ ibias
X0 xp__label4xt0 iinp__label2xt0 vop__label6xt0 vss sky130_fd_pr__nfet_03v3_nvt ad=0.725 pd=5.29
+ as=0 ps=0 w=5 l=0.9
X1 xn__label5xt0 iinn__label3xt0 von__label7xt0 vss sky130_fd_pr__nfet_03v3_nvt ad=0.725 pd=5.29 as=0 ps=0 w=5 l=0.9
X2 ioutp__1 ncp__1 vss vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0 ps=0 w=5 l=0.9
X3 ioutn__1 ncn__1 vss vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0 ps=0 w=5 l=0.9
X4 sip__2 sop__1 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X5 sin__2 son__1 vss sky130_fd_pr__res_high_po_1p41 l=9.65
X6 pcp__1 vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1
X7 pcn__1 vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1
Rw0 iinp iinp__label2xn1 12.5
Rw1 iinp__label2xn1 iinp__label2xt0 7.5
Rw2 iinn iinn__label3xn1 0.0125k
Rw3 iinn__label3xn1 iinn__label3xt0
+ 7500m
Rw4 xp xp__label4xt0 40
Rw5 xn xn__label5xt0 4e1
Rw6 vop vop__label6xt0 1.1
Rw7 von von__label7xt0 1.1
Rw8 sip sip__1 250
Rw9 sip__1 sip__2 250
Rw10 sin sin__1 0.25k
Rw11 sin__1 sin__2 250.0
Rw12 sop sop__1 33
Rw13 son son__1 33
Rw14 ncp ncp__1 2.5
Rw15 ncn ncn__1 2.5
Rw16 pcp pcp__1 6
Rw17 pcn pcn__1 6
Rw18 ioutp ioutp__1 0.9
Rw19 ioutn ioutn__1 0.9
Rw20 vss vss__1 0.1
Cw0 iinp__label2xn1 vss 10f
Cw1 iinn__label3xn1 vss 0.01p
Cw2 iinp__label2xt0 iinn__label3xt0 2f
Cw3 xp__label4xt0 vss 7.25e-15
Cw4 xn__label5xt0 vss 7250a
Cw5 vop__label6xt0 vdd 3.5f $ **FLOATING
Cw6 von__label7xt0 vdd 3.5F $ **FLOATING
Cw7 sip__1 vdd 20f
Cw8 sip__2 vss 5f
Cw9 sin__1 vdd 20f
Cw10 sin__2 vss
+ 5f
Cw11 sop__1 vdd 1.5f
Cw12 son__1 vdd 1.5f
Cw13 ncp__1 vss 0.8f
Cw14 ncn__1 vss 0.8f
Cw15 pcp__1 vdd 0.6f
Cw16 pcn__1 vdd 0.6f
Cw17 ioutp__1 vss 4f
Cw18 ioutn__1 vss 4f
Cw19 vss vdd 100f
.ends cccs
