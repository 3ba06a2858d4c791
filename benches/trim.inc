* Gain trim
* Finds the vctrl between 0 and vdd at which the gain (ioutp - ioutn)/(iinp -
* iinn) meets gain_target, and quits with an error when the target lies outside
* the gains at the two ends. Include it after hold.inc. The deck must name its
* control source vctrl, its floating input source iin (iinn to iinp) and its
* output sources voutp and voutn, and must leave vctrl at a DC value.
* Keep every $ reference inside double quotes: in an included file ngspice
* takes a blank and a $ outside quotes for the start of a comment.
*
* The search is regula falsi with the Illinois step on the bracket [0, vdd],
* which ends once vctrl moves by less than vdd / 2^21, the resolution of 20
* bisection steps. Each step starts from the last solution, so the operating
* point of a large extracted netlist rarely needs gmin stepping.
.csparam trim_target = {gain_target}
.csparam trim_top = {vdd}
.control
setplot const
let trim_low = 0
let trim_high = trim_top
let trim_at = 0
let trim_last = 0
let trim_gain = 0
let trim_floor = 0
let trim_ceiling = 0
let trim_miss_low = 0
let trim_miss_high = 0
let trim_side = 0
let trim_done = 0
let trim_resolution = trim_top / 2097152

* the ends
alter vctrl dc = 0
dc iin -0.5u 0.5u 1u
let trim_floor = (i(voutp)[1] - i(voutn)[1] - i(voutp)[0] + i(voutn)[0]) / 2u
alter vctrl dc = trim_top
dc iin -0.5u 0.5u 1u
let trim_ceiling = (i(voutp)[1] - i(voutn)[1] - i(voutp)[0] + i(voutn)[0]) / 2u
if trim_target > trim_ceiling
  echo "Error: trim: gain_target $&trim_target is above the gain $&trim_ceiling at vctrl = vdd"
  quit 1
end
if trim_target < trim_floor
  echo "Error: trim: gain_target $&trim_target is below the gain $&trim_floor at vctrl = 0"
  quit 1
end
let trim_miss_low = trim_floor - trim_target
let trim_miss_high = trim_ceiling - trim_target
let trim_at = trim_top

* At most 60 steps; a search that has not settled by then is an error
repeat 60
  if trim_done = 0
    let trim_last = trim_at
    let trim_at = (trim_low * trim_miss_high - trim_high * trim_miss_low) / (trim_miss_high - trim_miss_low)
    alter vctrl dc = trim_at
    dc iin -0.5u 0.5u 1u
    let trim_gain = (i(voutp)[1] - i(voutn)[1] - i(voutp)[0] + i(voutn)[0]) / 2u
    if trim_gain < trim_target
      let trim_low = trim_at
      let trim_miss_low = trim_gain - trim_target
      if trim_side = -1
        let trim_miss_high = trim_miss_high / 2
      end
      let trim_side = -1
    else
      let trim_high = trim_at
      let trim_miss_high = trim_gain - trim_target
      if trim_side = 1
        let trim_miss_low = trim_miss_low / 2
      end
      let trim_side = 1
    end
    if abs(trim_at - trim_last) < trim_resolution
      let trim_done = 1
    end
    if trim_high - trim_low < trim_resolution
      let trim_done = 1
    end
  end
end
if trim_done = 0
  echo "Error: trim: vctrl did not settle within 60 steps"
  quit 1
end

alter vctrl dc = trim_at
dc iin -0.5u 0.5u 1u
let trim_gain = (i(voutp)[1] - i(voutn)[1] - i(voutp)[0] + i(voutn)[0]) / 2u
echo "vctrl_trim = $&trim_at"
echo "gain_trim = $&trim_gain"
.endc
