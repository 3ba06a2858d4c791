cccs supply: current from vdd at vctrl = vdd
xdut vdd vss iinp iinn ioutp ioutn vctrl ibias cccs

vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 10u
vctrl vctrl 0 {vdd}
iin iinn iinp 0
voutp ioutp 0 0.55
voutn ioutn 0 0.55

.include hold.inc

* i(vdd) also carries the ibias source, which hangs from vdd
.control
op
let idd_ma = -i(vdd) * 1000
echo "idd_ma = $&idd_ma"
.endc
.end
