cccs phase lag at 12 MHz from two spot AC runs at a given vctrl
xdut vdd vss iinp iinn ioutp ioutn vctrl ibias cccs

* Measured apart from ac.sp: two grounded input sources, the output sources
* turned round, vctrl given as vctrl_at, and the phase taken by ngspice at
* exactly 1 kHz and 12 MHz
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 10u
vctrl vctrl 0 {vctrl_at}
ip 0 iinp dc 0 ac 1
in iinn 0 dc 0 ac 1
vsp 0 ioutp -0.55
vsn 0 ioutn -0.55

.control
setplot const
let phase_low = 0

op
let level = v(iinp)
alter vsp dc = -level
alter vsn dc = -level

ac lin 1 1k 1k
let phase_low = ph(i(vsn) - i(vsp))
ac lin 1 12meg 12meg
let phase_lag_deg = (phase_low - ph(i(vsn) - i(vsp))) * 180 / pi
echo "phase_lag_deg = $&phase_lag_deg"
.endc
.end
