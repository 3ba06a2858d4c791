cccs gain at vctrl = vdd from an AC run at 1 kHz
xdut vdd vss iinp iinn ioutp ioutn vctrl ibias cccs

* Measured apart from tune.sp: two grounded input sources and the output
* sources turned round
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 10u
vctrl vctrl 0 {vdd}
ip 0 iinp dc 0 ac 1
in iinn 0 dc 0 ac 1
vsp 0 ioutp -0.55
vsn 0 ioutn -0.55

.control
op
let level = v(iinp)
alter vsp dc = -level
alter vsn dc = -level
ac lin 1 1k 1k
let gain = real(i(vsn) - i(vsp)) / 2
echo "gain_ac = $&gain"
.endc
.end
