cccs ac: phase and bandwidth of the differential current gain
xdut vdd vss iinp iinn ioutp ioutn vctrl ibias cccs

vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 10u
vctrl vctrl 0 {vdd}
* ac 1 into iinp and out of iinn, so iinp - iinn is 2
iin iinn iinp dc 0 ac 1
voutp ioutp 0 0.55
voutn ioutn 0 0.55

.include hold.inc
.include trim.inc

* 1 kHz is the phase reference
.control
ac dec 100 1k 1g
let gain = (i(voutp) - i(voutn)) / 2
let gain_real = real(gain)
let gain_imag = imag(gain)
set wr_singlescale
wrdata ac.dat gain_real gain_imag
.endc
.end
