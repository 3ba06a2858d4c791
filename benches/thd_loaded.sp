cccs thd_loaded: distortion with each output into an Rin of the block's own
xdut vdd vss iinp iinn ioutp ioutn vctrl ibias cccs

vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 10u
vctrl vctrl 0 {vdd}
* 5 uA peak into iinp and out of iinn, so iinp - iinn peaks at 10 uA
iin iinn iinp dc 0 sin(0 5u 2.4meg)

* Each output drives an Rin to a source at the input level, as the next
* stage's input would; the sources keep the names that hold.inc and trim.inc use.
xload ioutp loadp ioutn loadn vss cccs_rin
voutp loadp 0 0.55
voutn loadn 0 0.55

.include hold.inc
.include trim.inc
.include thd.inc
.end
