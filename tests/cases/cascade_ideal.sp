cccs cascade check: block 2 alone, fed by ideal sources with block 1's link currents
xdut vdd vss iinp iinn ioutp ioutn vctrl ibias cccs

vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 10u
vctrl vctrl 0 {vdd}
iin iinn iinp 0
voutp ioutp 0 0.55
voutn ioutn 0 0.55

* Stand-ins for block 1's outputs, positive into the block
ilinkp 0 iinp 0
ilinkn 0 iinn 0

.include benches/hold.inc
.include benches/trim.inc

* The link currents in uA at the low and the high end of the cascade's step
.csparam ideal_p_low = {link_p_low * 1e-6}
.csparam ideal_n_low = {link_n_low * 1e-6}
.csparam ideal_p_high = {link_p_high * 1e-6}
.csparam ideal_n_high = {link_n_high * 1e-6}
.control
setplot const
let output_low = 0
let output_high = 0
let gain2 = 0
let gain2_shift_pct = 0

alter iin dc = 0
alter ilinkp dc = ideal_p_low
alter ilinkn dc = ideal_n_low
op
let output_low = i(voutp) - i(voutn)
alter ilinkp dc = ideal_p_high
alter ilinkn dc = ideal_n_high
op
let output_high = i(voutp) - i(voutn)

let gain2 = (output_high - output_low) / (ideal_p_high - ideal_n_high - ideal_p_low + ideal_n_low)
let gain2_shift_pct = (gain2 / trim_target - 1) * 100
echo "gain2 = $&gain2"
echo "gain2_shift_pct = $&gain2_shift_pct"
.endc
.end
