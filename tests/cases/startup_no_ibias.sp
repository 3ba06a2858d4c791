cccs startup with an ibias that never arrives
xdut vdd vss iinp iinn ioutp ioutn vctrl ibias cccs

* The DC values set the operating point and the ramps drive the transient.
* ibias and vctrl follow vdd, since both are drawn from it.
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vss vss 0 0
ibias vdd ibias dc 10u pwl(0 0 1u 0)
vctrl vctrl 0 dc {vdd} pwl(0 0 1u {vdd})
iin iinn iinp 0
voutp ioutp 0 0.55
voutn ioutn 0 0.55

.include benches/hold.inc

.control
setplot const
let idd_ua_op = 0
let vibias_op = 0
let viinp_op = 0
let viinn_op = 0
let ioutp_ua_op = 0
let ioutn_ua_op = 0

op
let idd_ua_op = -i(vdd) * 1e6
let vibias_op = v(ibias)
let viinp_op = v(iinp)
let viinn_op = v(iinn)
let ioutp_ua_op = i(voutp) * 1e6
let ioutn_ua_op = i(voutn) * 1e6

* Steps of 5 ns at most resolve the 1 us ramp in 200 steps, and the run ends at 6 us.
tran 5n 6u 0 5n
let last = length(time) - 1
let idd_ua_6us = -i(vdd)[last] * 1e6
let vibias_6us = v(ibias)[last]
let viinp_6us = v(iinp)[last]
let viinn_6us = v(iinn)[last]
let ioutp_ua_6us = i(voutp)[last] * 1e6
let ioutn_ua_6us = i(voutn)[last] * 1e6

echo "idd_ua_op = $&idd_ua_op"
echo "idd_ua_6us = $&idd_ua_6us"
echo "vibias_op = $&vibias_op"
echo "vibias_6us = $&vibias_6us"
echo "viinp_op = $&viinp_op"
echo "viinp_6us = $&viinp_6us"
echo "viinn_op = $&viinn_op"
echo "viinn_6us = $&viinn_6us"
echo "ioutp_ua_op = $&ioutp_ua_op"
echo "ioutp_ua_6us = $&ioutp_ua_6us"
echo "ioutn_ua_op = $&ioutn_ua_op"
echo "ioutn_ua_6us = $&ioutn_ua_6us"

* An output pin carries the small difference of two branch currents, so its
* deviation is held to 5 % of ibias (0.5 uA) when that is more than 5 % of
* its own value.
let settled = 1
if abs(idd_ua_6us - idd_ua_op) > 0.05 * abs(idd_ua_op)
  let settled = 0
end
if abs(vibias_6us - vibias_op) > 0.05 * abs(vibias_op)
  let settled = 0
end
if abs(viinp_6us - viinp_op) > 0.05 * abs(viinp_op)
  let settled = 0
end
if abs(viinn_6us - viinn_op) > 0.05 * abs(viinn_op)
  let settled = 0
end
if abs(ioutp_ua_6us - ioutp_ua_op) > 0.05 * max(abs(ioutp_ua_op), 10)
  let settled = 0
end
if abs(ioutn_ua_6us - ioutn_ua_op) > 0.05 * max(abs(ioutn_ua_op), 10)
  let settled = 0
end
echo "settled = $&settled"
.endc
.end
