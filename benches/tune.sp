cccs tune: differential DC gain over vctrl
xdut vdd vss iinp iinn ioutp ioutn vctrl ibias cccs

vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 10u
vctrl vctrl 0 {vdd}
iin iinn iinp 0
voutp ioutp 0 0.55
voutn ioutn 0 0.55

.csparam tune_top = {vdd}
.include hold.inc

* Two sweeps of vctrl, with the input at -0.5 uA and then +0.5 uA, so
* iinp - iinn steps by 2 uA. The output sources take the current that flows
* out of the block. tune_down is made in the const plot first so that the
* second sweep still sees it.
.control
setplot const
let tune_down = 0

alter iin dc = -0.5u
dc vctrl 0 $&tune_top 0.05
let tune_down = i(voutp) - i(voutn)

alter iin dc = 0.5u
dc vctrl 0 $&tune_top 0.05
let gain = (i(voutp) - i(voutn) - tune_down) / 2u
wrdata tune.dat gain
.endc
.end
