cccs trim: the shared gain trim, alone
xdut vdd vss iinp iinn ioutp ioutn vctrl ibias cccs

vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 10u
vctrl vctrl 0 {vdd}
iin iinn iinp 0
voutp ioutp 0 0.55
voutn ioutn 0 0.55

.include benches/hold.inc
.include benches/trim.inc
.end
