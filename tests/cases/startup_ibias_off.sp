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
let vvbp_op = 0
let vvb_op = 0
let vvcn_op = 0
let vvcp_op = 0
let vxs_op = 0
let vsg_op = 0
let vbody_op = 0

op
let idd_ua_op = -i(vdd) * 1e6
let vibias_op = v(ibias)
let viinp_op = v(iinp)
let viinn_op = v(iinn)
let ioutp_ua_op = i(voutp) * 1e6
let ioutn_ua_op = i(voutn) * 1e6
let vvbp_op = v(xdut.vbp)
let vvb_op = v(xdut.vb)
let vvcn_op = v(xdut.vcn)
let vvcp_op = v(xdut.vcp)
let vxs_op = v(xdut.xs)
let vsg_op = v(xdut.sg)
let vbody_op = v(xdut.body)

* Steps of 5 ns at most resolve the 1 us ramp in 200 steps, and the run ends at 6 us.
tran 5n 6u 0 5n
let last = length(time) - 1
let idd_ua_6us = -i(vdd)[last] * 1e6
let vibias_6us = v(ibias)[last]
let viinp_6us = v(iinp)[last]
let viinn_6us = v(iinn)[last]
let ioutp_ua_6us = i(voutp)[last] * 1e6
let ioutn_ua_6us = i(voutn)[last] * 1e6
let vvbp_6us = v(xdut.vbp)[last]
let vvb_6us = v(xdut.vb)[last]
let vvcn_6us = v(xdut.vcn)[last]
let vvcp_6us = v(xdut.vcp)[last]
let vxs_6us = v(xdut.xs)[last]
let vsg_6us = v(xdut.sg)[last]
let vbody_6us = v(xdut.body)[last]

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
echo "vvbp_op = $&vvbp_op"
echo "vvbp_6us = $&vvbp_6us"
echo "vvb_op = $&vvb_op"
echo "vvb_6us = $&vvb_6us"
echo "vvcn_op = $&vvcn_op"
echo "vvcn_6us = $&vvcn_6us"
echo "vvcp_op = $&vvcp_op"
echo "vvcp_6us = $&vvcp_6us"
echo "vxs_op = $&vxs_op"
echo "vxs_6us = $&vxs_6us"
echo "vsg_op = $&vsg_op"
echo "vsg_6us = $&vsg_6us"
echo "vbody_op = $&vbody_op"
echo "vbody_6us = $&vbody_6us"

* An output pin carries the small difference of two branch currents, so its
* deviation is held to 5 % of ibias (0.5 uA) when that is more than 5 % of
* its own value. The bias nets are read too, because one 10 uA branch that
* fails to start moves idd by only about 3 %. A bias net is held to 5 % of its
* level or 10 mV, whichever is more, so that a net near ground does not fail
* on a few millivolts.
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
if abs(vvbp_6us - vvbp_op) > max(0.05 * abs(vvbp_op), 0.01)
  let settled = 0
end
if abs(vvb_6us - vvb_op) > max(0.05 * abs(vvb_op), 0.01)
  let settled = 0
end
if abs(vvcn_6us - vvcn_op) > max(0.05 * abs(vvcn_op), 0.01)
  let settled = 0
end
if abs(vvcp_6us - vvcp_op) > max(0.05 * abs(vvcp_op), 0.01)
  let settled = 0
end
if abs(vxs_6us - vxs_op) > max(0.05 * abs(vxs_op), 0.01)
  let settled = 0
end
if abs(vsg_6us - vsg_op) > max(0.05 * abs(vsg_op), 0.01)
  let settled = 0
end
if abs(vbody_6us - vbody_op) > max(0.05 * abs(vbody_op), 0.01)
  let settled = 0
end
echo "settled = $&settled"
.endc
.end
