* Gain trim
* Bisects vctrl between 0 and vdd until the gain (ioutp - ioutn)/(iinp - iinn)
* meets gain_target, and quits with an error when the target lies outside the
* gains at the two ends. Include it after hold.inc. The deck must name its
* control source vctrl, its floating input source iin (iinn to iinp) and its
* output sources voutp and voutn, and must leave vctrl at a DC value.
* Keep every $ reference inside double quotes: in an included file ngspice
* takes a blank and a $ outside quotes for the start of a comment.
.csparam trim_target = {gain_target}
.csparam trim_top = {vdd}
.control
setplot const
let trim_low = 0
let trim_high = trim_top
let trim_at = 0
let trim_gain = 0
let trim_floor = 0
let trim_ceiling = 0
let trim_count = 0

* ends first, then 20 bisection steps
repeat 22
  alter vctrl dc = trim_at
  dc iin -0.5u 0.5u 1u
  let trim_gain = (i(voutp)[1] - i(voutn)[1] - i(voutp)[0] + i(voutn)[0]) / 2u
  if trim_count = 0
    let trim_floor = trim_gain
    let trim_at = trim_top
  else
    if trim_count = 1
      let trim_ceiling = trim_gain
      if trim_target > trim_ceiling
        echo "Error: trim: gain_target $&trim_target is above the gain $&trim_ceiling at vctrl = vdd"
        quit 1
      end
      if trim_target < trim_floor
        echo "Error: trim: gain_target $&trim_target is below the gain $&trim_floor at vctrl = 0"
        quit 1
      end
    else
      if trim_gain < trim_target
        let trim_low = trim_at
      else
        let trim_high = trim_at
      end
    end
    let trim_at = (trim_low + trim_high) / 2
  end
  let trim_count = trim_count + 1
end

alter vctrl dc = trim_at
dc iin -0.5u 0.5u 1u
let trim_gain = (i(voutp)[1] - i(voutn)[1] - i(voutp)[0] + i(voutn)[0]) / 2u
echo "vctrl_trim = $&trim_at"
echo "gain_trim = $&trim_gain"
.endc
