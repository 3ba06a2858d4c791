# cccs: balanced gain-adjustable current amplifier

The cccs amplifies a differential input current by a gain of 2.1 to 2.5 that
is set by one control voltage. Each input current flows through a res_high_po
resistor (Rin) into one signal-ground node, which a buffer of its own holds for
both halves. A flipped voltage follower copies the
voltage at each input onto one end of a single triode MOSFET resistor (Rmos),
so the differential input voltage appears across Rmos. The follower's shunt
device (M2) takes the Rmos current, and an output device (M3) with the same
gate and source mirrors it to a cascoded output. The differential gain is

    A = (ioutp - ioutn) / (iinp - iinn) = 2 k a Rin / Rmos

where k is the output mirror ratio and a the follower gain. Rmos follows vctrl,
so A is tuned almost linearly. The topology is that of "A Continuously
Adjustable Video-Frequency Current Amplifier for Filter Applications"
(Section 2), with the low-output-resistance buffer its Section 3 recommends.
The block is laid out and runs through the sign-off on its extraction, and
the block layout page gives every row on the extracted block (Every row on
the extracted block). The run ends in SIGNOFF OPEN, with what is still unmet
listed in signoff/pending.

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
| Output swing | the output window holds input level +/- 2.5 x 5 uA x Rin,high at every corner, and a loaded THD row is run | the level study holds the window (doc/study_levels.md), and the row thd_fft_loaded of signoff/cccs.toml runs the thd_loaded bench |
| Gain sign | iin positive into the block, iout positive out, A positive, tune reports the signed gain | benches/tune.sp reports the signed gain, and tests/benches.test holds its sign positive and checks it against an AC run |

## Changes from the architecture

The first cut, built as the architecture describes (sizing/study/cccs_first_cut.sub),
misses the differential offset row by a factor of two: its hand budget gave
|mean| + 3 sigma of 5.4 to 7.4 uA against 3 uA (`tclsh sizing/study/offset.tcl`
at commit 7265e0f). A threshold error of any follower acts as an input current
of dV / Rin, and with the 5 kOhm Rin that THD needs, the two follower pairs of
the first cut (the buffers and the signal-ground buffers) gave 1.1 to 1.6 uA of
sigma each. The block is therefore built with these changes, which a design
review checked before they were built (doc/design_review.rst, rows D1 to D5).

1. **One signal-ground buffer for both halves.** Both Rin return to one node.
   A threshold error of that buffer moves both input nodes together, so both
   buffer outputs move together and no current flows through Rmos for it. It
   leaves no output offset, differential or common mode. The balanced input
   current flows from iinp through both Rin to iinn and never enters the
   buffer, which carries only the common-mode input current (a previous
   stage's common-mode output offset, a few uA). This removes one follower
   pair and its two bias sources from the offset budget and saves two
   branches.
2. **Larger followers.** M1 is a native nfet_03v3_nvt at L = 0.9 um, just
   inside the model's upper limit of 0.908 um, sized from the offset budget
   (200/0.9 um, sigmaVth 0.61 mV).
3. **Deeper source degeneration.** Each pfet_01v8_lvt source drops 0.3 V
   across its res_high_po degeneration (7.5 kOhm), twice the first cut's drop,
   and is 160/1 um. The sources come in matched pairs: the two followers'
   sources in one, the two outputs' in the other. The PMOS cascode gate is
   biased by a diode with the same degeneration, so the cascode's source
   follows the degenerated source node over supply and corner.
4. **Branch current of 40 uA.** Every current-source mismatch term and the
   M2/M3 term scale with the branch current, while the follower term does
   not. 40 uA is still more than three times the 12 uA peak signal current in
   M2 at gain 2.5 and 10 uA peak input.
5. **Body tie of Rmos.** Rmos (nfet_01v8_lvt) sits in its own p-well over deep
   n-well. Its body is driven from the common mode of the two buffer outputs
   by two equal res_high_po resistors of about 82 kOhm, one from each output
   to the p-well. For a balanced signal the common mode is still, so the pair
   carries only the differential signal current that it adds in parallel with
   Rmos (at most 2.5 % of the Rmos current, at ff and gain 2.1), and that
   current is linear. The first version of these changes named res_xhigh_po
   for this pair, but its model overflowed during the operating point at ss.

Everything else is as the architecture has it: Rin of 5 kOhm, M2 and M3 of
nfet_01v8 (19.2/2 um, see Distortion), cascoded outputs, and every bias from ibias. The sizes are
stated once, in cells/cccs.tcl, which `tclsh sizing/size.tcl` writes from the
budgets.

On the block's schematic the hand offset budget gives 3 sigma of 1.9 to
2.5 uA for the differential offset (`tclsh sizing/study/offset.tcl`,
doc/study_offset.md), worst at ss cold and at ff with low sheet resistance.
The mc bench gives |mean| + 3 sigma of 2.45 to 2.75 uA at tt, ss and ff and
2.95 uA at those two crossings (Offset, below). The margin to the 3 uA row is
small, and the next levers, in order, are a higher Rin (the follower term
falls as 1 / Rin while the Rmos THD rises as Rin squared) and a larger M1
against the phase budget. The offset study also gives a phase lag at 12 MHz of
21 to 25 degrees at vctrl = vdd, the highest gain.

## Offset

The mc bench (benches/mc.sp, doc/offset_mc.md) trims each mismatch sample to a
gain of 2.5, sets the input to zero and reads both output currents, positive
out of the block. The differential offset is ioutp - ioutn and the
common-mode offset (ioutp + ioutn) / 2. It then steps the balanced input and
takes each half's change of output, gain_p = d(ioutp) / d(iinp - iinn) and
gain_n = -d(ioutn) / d(iinp - iinn), which add up to the gain. The half-path
mismatch is

    halfgain_mismatch_pct = (gain_p - gain_n) / ((gain_p + gain_n) / 2) * 100

M3 is widened by 3 % (ratio 1.0296) so that it carries what the output source
delivers, and the common-mode offset is then nulled at tt, ss and ff
(doc/operating_point.md, Width compensation). Over 40 samples at commit
1ba82f2:

| Corner | differential, \|mean\| + 3 sigma (uA) | common mode, \|mean\| + 3 sigma (uA) | half-path mismatch, sigma (%) |
|---|---|---|---|
| tt | 2.54 | 0.87 | 0.59 |
| ss | 2.75 | 0.83 | 0.65 |
| ff | 2.45 | 0.93 | 0.63 |

Both offset rows are met on the schematic, and the half-path mismatch reads
-1.65 % to +1.86 % (mean +/- 3 sigma) at tt.

## Distortion

The thd and thd_loaded benches (doc/thd.md) drive the rated 10 uA peak
differential sine at 2.4 MHz at both trimmed gains. On the block's schematic at
commit 1d0344d THD is -50.7 dB at worst (ss, gain 2.5), and -50.0 dB with each
output driving an Rin to the input level, against the -45 dB limit. It is
almost all HD3. The FFT of the transient and the polynomial fit of the static
transfer agree within
2.3 dB at every corner and gain (`signoff run signoff/cccs.toml` at commit
6850590, worst 2.25 dB at tt and gain 2.1).

The static HD3 is the sum of two terms of opposite sign, the Rmos and follower
term and M3's tracking error under its cascode, and it passes through a null
inside the tuning range at some corners. Near a null the transient reads worse
than the fit, because the gate capacitance at node X draws a current that
carries X's square-law swing and turns the phase of the third harmonic. M2 and
M3 are sized at 19.2/2 um so that the null falls below gain 2.1 at tt and ss,
and their gates load node X less (doc/thd.md, Static against dynamic
distortion, and the block's layout page, thd_agree on the layout).

HD2 on the schematic is -123 dB at every point, which is the numerical floor of
the bench and not a property of the block: both halves are identical, so even
orders cancel in the differential output. The stretch row hd2 therefore says
nothing yet. On the extracted block, unequal wiring of the two halves gives a
real HD2, and with mismatch every sample of the Monte Carlo run has an
asymmetric pair of halves, so HD2 then follows the mismatch of M2, M3, the
followers and the sources. Both runs are owed.

## Bandwidth and phase

The ac bench (doc/ac.md) measures the differential gain from 1 kHz to 1 GHz at
both trimmed gains. On the block's schematic (`signoff sim signoff/cccs.toml
ac --schematic` at commit 45ccf2a) the phase lag at 12 MHz is 15.3 to 20.9
degrees, worst at ss and gain 2.5, against the 30 degree limit. The
-3 dB bandwidth is 50 to 79 MHz, and the gain shows no peaking. The lag grows
with the gain, and stays below the 21.0 to 25.3 degrees that the
operating-point study gave at vctrl = vdd (doc/study_offset.md). On the
extracted block (`signoff run signoff/cccs.toml` at commit 1b256cc) the lag
is 18.6 to 25.3 degrees, worst at ss and gain 2.5 (doc/cccs_layout.md, Every
row on the extracted block).

## Noise

The noise bench (doc/noise.md) gives in_pa, the input noise current at 1 MHz
referred to the differential input iinp - iinn. The bench's floating source iin
drives iinp - iinn by twice its own current, so a noise source placed across
the inputs, from iinn to iinp, reads half of in_pa. Two uncorrelated sources,
one from each input to ground, read in_pa / sqrt2 each.

On the block's schematic (`signoff sim signoff/cccs.toml noise --schematic` at
commit 45ccf2a) in_pa is 4.7 to 6.2 pA/rtHz, worst at ss and gain 2.1,
against the 20 pA/rtHz limit. It is higher at gain 2.1 than at 2.5, because
most of the noise is made at the outputs. M2 and M3 make 58 % of the noise
power at tt and gain 2.1, Rin 20 % and Rmos 9 %, and the deeply degenerated
current sources only 7 %. Flicker noise makes 14 to 34 % of the power at
1 MHz, almost all of it in M2 and M3, so in_pa reads above the white noise
that the row names (3.9 to 5.7 pA/rtHz without flicker). A hand estimate from
the operating point gives 4.28 pA/rtHz at tt and gain 2.1, against 5.73 from
the bench (doc/noise.md, Hand estimate).
