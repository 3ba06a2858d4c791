cccs mc with the ioutp half 1 % stronger
xdut vdd vss iinp iinn ioutp ioutn vctrl ibias cccs

vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 10u
vctrl vctrl 0 {vdd}
iin iinn iinp 0
voutp ioutp 0 0.55
voutn ioutn 0 0.55
fboost 0 ioutp voutp 0.01

.include benches/hold.inc
.include benches/trim.inc

* Both outputs positive out of the block. iin drives +I into iinp and -I out
* of iinn, so its step of 1 uA is a step of 2 uA in iinp - iinn.
* The figures are made in the const plot first, so that they outlive the
* plots of the runs.
.control
setplot const
let offset_diff_ua = 0
let offset_cm_ua = 0
let gain_p = 0
let gain_n = 0
let halfgain_mismatch_pct = 0

alter iin dc = 0
op
let offset_diff_ua = (i(voutp) - i(voutn)) * 1e6
let offset_cm_ua = (i(voutp) + i(voutn)) / 2 * 1e6

* Half-path gains for the balanced step, each nominally half the gain
dc iin -0.5u 0.5u 1u
let gain_p = (i(voutp)[1] - i(voutp)[0]) / 2u
let gain_n = (i(voutn)[0] - i(voutn)[1]) / 2u
let halfgain_mismatch_pct = (gain_p - gain_n) / ((gain_p + gain_n) / 2) * 100

echo "offset_diff_ua = $&offset_diff_ua"
echo "offset_cm_ua = $&offset_cm_ua"
echo "gain_p = $&gain_p"
echo "gain_n = $&gain_n"
echo "halfgain_mismatch_pct = $&halfgain_mismatch_pct"
.endc
.end
