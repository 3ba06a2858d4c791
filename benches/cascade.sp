cccs cascade: block 1's outputs into block 2's inputs, each block trimmed alone
x1 vdd vss iinp1 iinn1 ioutp1 ioutn1 vctrl1 ibias1 cccs
x2 vdd vss iinp2 iinn2 ioutp2 ioutn2 vctrl2 ibias2 cccs

vdd vdd 0 {vdd}
vss vss 0 0
ibias1 vdd ibias1 10u
ibias2 vdd ibias2 10u
vctrl1 vctrl1 0 {vdd}
vctrl2 vctrl2 0 {vdd}
iin1 iinn1 iinp1 0
iin2 iinn2 iinp2 0
voutp2 ioutp2 0 0.55
voutn2 ioutn2 0 0.55

* Links, read by vlinkp and vlinkn
* Both blocks are trimmed on the instances of the cascade, so that each keeps
* its own mismatch in a sampled run. For the trims the links are opened
* (1e12 Ohm) and block 1's outputs go to its own hold sources instead. The
* closed 1 mOhm drops 5 nV at the largest link current.
vlinkp ioutp1 linkp 0
vlinkn ioutn1 linkn 0
rlinkp linkp iinp2 1e12
rlinkn linkn iinn2 1e12
rholdp linkp holdp 1m
rholdn linkn holdn 1m
voutp1 holdp 0 0.55
voutn1 holdn 0 0.55

.param cascade_gain = 2.5
.csparam trim_target = {cascade_gain}
.csparam trim_top = {vdd}

* Each block alone: outputs held at its own input level, then the trim of
* benches/trim.inc, whose steps and stop rule are repeated here for the
* sources of each block.
.control
setplot const
let level1 = 0
let level2 = 0
let vctrl_trim1 = 0
let vctrl_trim2 = 0
let gain_trim1 = 0
let gain_trim2 = 0

op
let level1 = v(iinp1)
let level2 = v(iinp2)
alter voutp1 dc = level1
alter voutn1 dc = level1
alter voutp2 dc = level2
alter voutn2 dc = level2

foreach block 1 2
  set control = "vctrl$block"
  set input = "iin$block"
  set outp = "voutp$block"
  set outn = "voutn$block"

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

  alter $control dc = 0
  dc $input -0.5u 0.5u 1u
  let trim_floor = (i($outp)[1] - i($outn)[1] - i($outp)[0] + i($outn)[0]) / 2u
  alter $control dc = trim_top
  dc $input -0.5u 0.5u 1u
  let trim_ceiling = (i($outp)[1] - i($outn)[1] - i($outp)[0] + i($outn)[0]) / 2u
  if trim_target > trim_ceiling
    echo "Error: trim of block $block: the target $&trim_target is above the gain $&trim_ceiling at vctrl = vdd"
    quit 1
  end
  if trim_target < trim_floor
    echo "Error: trim of block $block: the target $&trim_target is below the gain $&trim_floor at vctrl = 0"
    quit 1
  end
  let trim_miss_low = trim_floor - trim_target
  let trim_miss_high = trim_ceiling - trim_target
  let trim_at = trim_top

  repeat 60
    if trim_done = 0
      let trim_last = trim_at
      let trim_at = (trim_low * trim_miss_high - trim_high * trim_miss_low) / (trim_miss_high - trim_miss_low)
      alter $control dc = trim_at
      dc $input -0.5u 0.5u 1u
      let trim_gain = (i($outp)[1] - i($outn)[1] - i($outp)[0] + i($outn)[0]) / 2u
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
    echo "Error: trim of block $block: vctrl did not settle within 60 steps"
    quit 1
  end

  alter $control dc = trim_at
  dc $input -0.5u 0.5u 1u
  let trim_gain = (i($outp)[1] - i($outn)[1] - i($outp)[0] + i($outn)[0]) / 2u
  let vctrl_trim$block = trim_at
  let gain_trim$block = trim_gain
end

echo "level1 = $&level1"
echo "level2 = $&level2"
echo "vctrl_trim1 = $&vctrl_trim1"
echo "gain_trim1 = $&gain_trim1"
echo "vctrl_trim2 = $&vctrl_trim2"
echo "gain_trim2 = $&gain_trim2"
.endc

* The cascade
* Links closed and block 1's hold sources opened. Block 2's outputs stay at
* its own input level. iin1 drives +I into iinp1 and -I out of iinn1.
* Its step is the trim's divided by the gain, so that block 2 is read over the
* same 2 uA span of differential input as in its own trim. With the trim's
* step at block 1, block 2's third-order curvature over the wider span moves
* its gain by about as much as block 1's common-mode offset does.
.csparam step_high = {0.5e-6 / cascade_gain}
.control
setplot const
let step_low = -step_high
let step_span = 2 * step_high
let cm_offset_ua = 0
let diff_offset_ua = 0
let input_shift_mv = 0
let link_p_low_ua = 0
let link_n_low_ua = 0
let link_p_high_ua = 0
let link_n_high_ua = 0
let link_step = 0
let output_step = 0
let gain1 = 0
let gain2 = 0
let gain2_shift_pct = 0
let gain_cascade = 0
let gain_cascade_shift_pct = 0

alter iin1 dc = 0
alter iin2 dc = 0
alter rholdp = 1e12
alter rholdn = 1e12
alter rlinkp = 1m
alter rlinkn = 1m

* Block 1's offsets as block 2 receives them
op
let cm_offset_ua = (i(vlinkp) + i(vlinkn)) / 2 * 1e6
let diff_offset_ua = (i(vlinkp) - i(vlinkn)) * 1e6
let input_shift_mv = ((v(iinp2) + v(iinn2)) / 2 - level2) * 1e3

* Balanced step at block 1's input
dc iin1 $&step_low $&step_high $&step_span
let link_p_low_ua = i(vlinkp)[0] * 1e6
let link_n_low_ua = i(vlinkn)[0] * 1e6
let link_p_high_ua = i(vlinkp)[1] * 1e6
let link_n_high_ua = i(vlinkn)[1] * 1e6
let link_step = i(vlinkp)[1] - i(vlinkn)[1] - i(vlinkp)[0] + i(vlinkn)[0]
let output_step = i(voutp2)[1] - i(voutn2)[1] - i(voutp2)[0] + i(voutn2)[0]
let gain1 = link_step / (2 * step_span)
let gain2 = output_step / link_step
let gain2_shift_pct = (gain2 / trim_target - 1) * 100
let gain_cascade = output_step / (2 * step_span)
let gain_cascade_shift_pct = (gain_cascade / (trim_target * trim_target) - 1) * 100

echo "cm_offset_ua = $&cm_offset_ua"
echo "diff_offset_ua = $&diff_offset_ua"
echo "input_shift_mv = $&input_shift_mv"
echo "link_p_low_ua = $&link_p_low_ua"
echo "link_n_low_ua = $&link_n_low_ua"
echo "link_p_high_ua = $&link_p_high_ua"
echo "link_n_high_ua = $&link_n_high_ua"
echo "gain1 = $&gain1"
echo "gain2 = $&gain2"
echo "gain2_shift_pct = $&gain2_shift_pct"
echo "gain_cascade = $&gain_cascade"
echo "gain_cascade_shift_pct = $&gain_cascade_shift_pct"
.endc
.end
