# cccs: balanced gain-adjustable current amplifier

The cccs amplifies a differential input current by a gain of 2.1 to 2.5 that
is set by one control voltage. Each input current flows through a res_high_po
resistor (Rin) into a signal-ground node. A flipped voltage follower copies the
voltage at each input onto one end of a single triode MOSFET resistor (Rmos),
so the differential input voltage appears across Rmos. The follower's shunt
device (M2) takes the Rmos current, and an output device (M3) with the same
gate and source mirrors it to a cascoded output. The differential gain is

    A = (ioutp - ioutn) / (iinp - iinn) = 2 k a Rin / Rmos

where k is the output mirror ratio and a the follower gain. Rmos follows vctrl,
so A is tuned almost linearly. The topology is that of "A Continuously
Adjustable Video-Frequency Current Amplifier for Filter Applications"
(Section 2), with the low-output-resistance buffer its Section 3 recommends.
The block is not laid out yet. This page states the rules it is built to.

## Ports

Positive input current flows into the block at iinp and iinn. Positive output
current flows out of the block at ioutp and ioutn. With these senses the gain A
is positive: more current into iinp gives more current out of ioutp. A filter
wires ioutp of one stage to iinp of the next and gets a positive K. A bench that
measures pin currents with the SPICE sense (into the pin) must negate the
output currents before it reports a gain, and the tune bench reports the signed
gain in the senses above, never its magnitude.

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.4 to 1.6 V |
| iinp, iinn | input | differential current input, positive into the block, held at the signal-ground level |
| ioutp, ioutn | output | cascoded current outputs, positive out of the block |
| vctrl | input | gain control, 0 V to vdd |
| ibias | input | 10 uA reference current into the block, drawn from vdd by the source outside |

## Output compliance

In the filter, an output drives the next stage's Rin. At gain 2.5 and the rated
10 uA peak differential input, each output delivers 2.5 x 5 uA = 12.5 uA, so
the output swings by 12.5 uA x Rin,high around the input level: +/-62 mV with
Rin of 5 kOhm and +/-125 mV with 10 kOhm. The output window (NMOS cascode and
M3 below, PMOS cascode and source above) must hold the input level plus and
minus this swing at every corner, not the +/-(5 uA x Rin) that the input sees.

Every bench holds the outputs at the block's own input level, read from the
operating point with zero input, which keeps the output voltage still. A THD
row is therefore also run with the outputs loaded the way the filter loads
them, by Rin to the input level (or by a second cccs), so that an output device
that leaves saturation at the signal peaks shows up as distortion.

| Case | Rule | State |
|---|---|---|
| Output swing | the output window holds input level +/- 2.5 x 5 uA x Rin,high at every corner, and a loaded THD row is run | not built yet, listed under the pending row cccs:spec:thd_fft |
| Gain sign | iin positive into the block, iout positive out, A positive, tune reports the signed gain | benches/tune.sp reports the signed gain, and tests/benches.test holds its sign positive and checks it against an AC run |
