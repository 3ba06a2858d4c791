cccs noise: input-referred noise current at 1 MHz
xdut vdd vss iinp iinn ioutp ioutn vctrl ibias cccs

vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 10u
vctrl vctrl 0 {vdd}
iin iinn iinp dc 0 ac 1
voutp ioutp 0 0.55
voutn ioutn 0 0.55

* The held outputs carry no noise voltage, so .noise reads ioutp - ioutn as
* v(nout), 1 V per A
hp nout ndiff voutp 1
hn ndiff 0 voutn -1

.include hold.inc
.include trim.inc

* The last argument of noise keeps every device's terms for the flicker
* share. noise leaves the integrated plot current, so the spectra are one
* plot back. ngspice runs .noise only on its sparse solver, so the deck leaves
* KLU, which the trim used, before it.
.control
option sparse
noise v(nout) iin dec 10 100k 10meg 1
setplot previous
set filetype = ascii
write noise.raw
.endc
.end
