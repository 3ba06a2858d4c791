cccs thd: distortion of a 10 uA peak differential sine at 2.4 MHz
xdut vdd vss iinp iinn ioutp ioutn vctrl ibias cccs

vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 10u
vctrl vctrl 0 {vdd}
* 5 uA peak into iinp and out of iinn, so iinp - iinn peaks at 10 uA
iin iinn iinp dc 0 sin(0 5u 2.4meg)
voutp ioutp 0 0.55
voutn ioutn 0 0.55

.include hold.inc
.include trim.inc
.include thd.inc
.end
