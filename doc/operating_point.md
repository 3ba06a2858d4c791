# Operating-point study of the cccs

This study settles the cccs circuit before its layout is drawn. Each part is a
script that runs the three corners of the specification and the four crossings
(ss at -40 C and 1.4 V, ff at 85 C and 1.4 V, ss with high and ff with low
sheet resistance). Every script loads the models as the sign-off does, from
the corner's section of the kit's sky130.lib.spice with the corner's resistor
and capacitor models swapped in, and runs ngspice with the sign-off's settings
(`ngbehavior=hsa`, one thread). Decks run without those settings gave a buffer
output about 0.1 V higher and a gain reach at ss of 2.5 instead of 3.3 on the
same netlist, so no figure from such a run is used here. The figures below that
name no commit were made on 2026-12-22.

| Part | Script | Result page |
|---|---|---|
| MOSFET resistor: device, size and body tie | `tclsh sizing/study/rmos.tcl` | doc/study_rmos.md |
| Follower: native against lvt | `tclsh sizing/study/followers.tcl` | doc/study_followers.md |
| DC levels and the four level conditions | `tclsh sizing/study/levels.tcl` | doc/study_levels.md |
| Offset budget by term, phase lag and bandwidth | `tclsh sizing/study/offset.tcl` | doc/study_offset.md |
| Device parameters for the hand sizing | `tclsh sizing/params.tcl` | sizing/params.txt |
| Hand sizing and gain prediction | `tclsh sizing/size.tcl` | cells/cccs.tcl |

The resistor and follower studies ran on single devices and on the first cut
(sizing/study/cccs_first_cut.sub), a circuit of kit devices built as the
architecture describes. The level and offset studies and the benches ran on
the block's own schematic, xschem/cccs.sch with the sizes of cells/cccs.tcl,
which make netlists into build/spice/cccs.spice. The block differs from the
first cut by the changes in doc/cccs.md, which the first cut's offset made
necessary.

## The MOSFET resistor

We use an nfet_01v8_lvt resistor with its body tied to the common mode of the
two buffer outputs. At ff, gain 2.1 and the rated 10 uA peak, an lvt device of
7.42/2 um gives -58.6 dB THD with the tie and -49.7 dB with its body at vss,
against a budget of -50 dB for Rmos. The plain nfet_01v8 gives -44.7 dB and
gains nothing from the tie, and the pfet_01v8_lvt needs its channel near vdd,
which no n-channel follower gives (doc/study_rmos.md). The tie puts the
resistor in its own p-well over deep n-well, driven by a pair of res_high_po
resistors from the two buffer outputs.

The hand sizing sets Rmos at 8.38/2 um, wider than the 7.42/2 um of the
resistor study, because the block's follower gain is about 0.7 rather than
the 0.9 that the study assumed. The THD of that size has not been run. It lies
between the study's two sizes, and the overdrive at the ff trim for gain 2.1
is 0.19 V (vctrl 1.04 V, buffer output 0.41 V, Vth 0.45 V with the body tied).
The thd bench will measure it on the block.

## The followers

We keep the native nfet_03v3_nvt follower in the buffer and in the
signal-ground buffer. At equal gate area (18 um2) the native choice meets the
four level conditions at every corner and crossing, with an input level of
0.48 to 0.52 V, while the lvt follower needs an input level of 0.89 to 1.02 V
and leaves the output source and cascode no room at five of seven corners
(down to -234 mV at ff hot). No input level fixes the lvt choice, because
raising it trades M2's margin against that room one for one. The lvt follower
has the smaller offset term (0.73 to 1.05 uA against 1.10 to 1.58 uA of sigma
at 18 um2) and three times the gate capacitance (doc/study_followers.md). The
block buys its follower matching with area instead: M1 is a native 200/0.9 um.

The follower's own gain matters to the gain formula. M1 at L = 0.9 um has an
intrinsic gain of only about 15, and its drain moves with node X, which swings
by the Rmos current over gm2. With body effect this puts the buffer gain a at
0.69 to 0.71 at tt, which the hand sizing models (sizing/size.tcl,
follower_gain).

## DC levels

All four level conditions hold at every corner and crossing on the block's
schematic (doc/study_levels.md). The outputs are held at the input level, and
vctrl is at vdd.

| Quantity | tt | ss | ff | ss cold | ff hot | ss, res high | ff, res low |
|---|---|---|---|---|---|---|---|
| input level (V) | 0.486 | 0.483 | 0.490 | 0.470 | 0.502 | 0.483 | 0.490 |
| buffer output (V) | 0.432 | 0.450 | 0.405 | 0.342 | 0.512 | 0.450 | 0.405 |
| node X (V) | 0.724 | 0.719 | 0.736 | 0.769 | 0.682 | 0.717 | 0.737 |
| 1: M2 margin at the negative peak (mV) | 179 | 183 | 174 | 127 | 237 | 171 | 185 |
| 2: signal-ground follower margin (mV) | 228 | 218 | 246 | 299 | 161 | 216 | 247 |
| 3: output window, low side (mV) | 46.7 | 42.1 | 48.8 | 47.3 | 41.3 | 40.2 | 49.1 |
| 3: output window, high side (mV) | 121 | 104 | 113 | 69.9 | 27.6 | 54.3 | 119 |
| 4: M1 margin at the positive peak (mV) | 145 | 139 | 104 | 299 | 22.5 | 117 | 182 |

The output window is checked with the amplified swing (2.5 x 5 uA x Rin, 52 to
74 mV), as the second review asked (S1 in doc/design_review.rst). The
thinnest margins are at ff hot: 22.5 mV for M1 at the positive peak and
27.6 mV for the high side of the output window. Neither the common-mode input
current that a previous stage's offset brings nor the loaded THD row has been
run yet (D3 and S1 in doc/design_review.rst).

## Node X, the input node and the phase

An AC run of the block at vctrl = vdd, the highest gain, gives a phase lag of
21 to 25 degrees at 12 MHz, with 45 degrees of lag at 22 to 26 MHz and a
-3 dB bandwidth of 37 to 49 MHz (doc/study_offset.md). The architecture
expected one node-X pole near 90 MHz. Node X carries the gates of M2 and M3
(48 um2 each), M1's drain and the 120 um wide Ib source, and the input node
carries Rin against M1's gate, so the large devices that offset asks for pull
the poles down. The row's 30 degrees still holds with 5 degrees to spare at
ff. The design review of the changes measured 10 to 14 degrees at the trimmed
gains of 2.1 and 2.5 on its own circuit with ideal bias (D rows in
doc/design_review.rst), so the lag at vctrl = vdd is the worse case. At the
trimmed gains the ac bench measures 15.3 to 20.9 degrees on the block's
schematic, with a -3 dB bandwidth of 50 to 79 MHz (doc/ac.md).

## Offset budget

| | first cut | block |
|---|---|---|
| follower pairs (sigma, uA) | 2 x 1.10 to 1.58 | 0.37 to 0.53 |
| M2 and M3 | 0.43 to 0.58 | 0.37 to 0.50 |
| Ib and output sources | 0.77 to 0.88 | 0.24 to 0.35 |
| signal-ground Ib sources | 0.21 to 0.32 | none (one shared buffer) |
| degeneration resistors | not counted | 0.27 to 0.28 |
| \|mean\| + 3 sigma, differential (uA) | 5.4 to 7.4 | 1.9 to 2.5 |

The first cut's column was made by `tclsh sizing/study/offset.tcl` at commit
7265e0f, the block's at commit 1ba82f2 (doc/study_offset.md). A threshold
error of a follower acts exactly like an input current of dV / Rin, and a
simulated 1 mV shift of one follower gives 1.03 to 1.04 of A dV / Rin at every
corner. The mc bench gives |mean| + 3 sigma of 2.45 to 2.75 uA at tt, ss and
ff, which meets the row, and 2.95 uA at ss cold and at ff with low sheet
resistance (doc/offset_mc.md). Its sigma over 200 samples lies 5 % above the
hand budget, and within 2 % of it once the kit's size factors of the
threshold mismatch are counted.

## Width compensation

With zero input, each output carries the difference of the output source's
current and M3's, so M3 must carry what the output source delivers. The first
hand sizing widened M3 for its lower drain alone, and the common-mode output
offset read -0.77 uA at tt (ratio 1.0481), against +1.08 uA with M3 as wide
as M2. An operating point of the block at commit be1399d shows where the
widening overshoots. The two branches differ in two places.

- M3's drain sits under the NMOS cascode at 0.20 V, 0.23 V below M2's, so M3
  carries less current for its width. This is what the ratio compensated.
- The output source drains into the PMOS cascode, 0.24 V below its own source
  node, where the follower's source drains into X, 0.47 V below. The output
  source runs near the edge of saturation with 2.5 times the output
  conductance, and delivers 38.71 uA against 39.33 uA, 1.6 % less. The ratio
  did not count this, and it is 80 % of the overshoot.

The rest is M3 itself, which carried 0.4 % more than M2 (39.48 uA). About
half of that came from the single 21.6/2 um device on which sizing/params.tcl
took the drain ratio, where the block draws eight fingers of 2.7/2 um, and the
rest from M3's wider fingers, which carry 0.2 % more than their width alone
gives.

sizing/params.tcl now measures both ratios at tt, ss and ff. m_ratio is M2's
current over M3's at drains of 0.43 and 0.2 V, on eight fingers of 2.7/2 um
with a diode of the same fingers, whose gate sits where X does. p_ratio is the
follower source's current over the output source's, for two 120/1 um sources
degenerated by 7.5 kOhm on one reference diode. One drains into X, and the
other into a PMOS cascode whose gate comes from the cascode bias diode. That
diode is fed by a mirror of the reference current, as in the block, because
the mirror's drain sits at about 0.25 V and gives the diode 37.8 uA rather
than 40 uA, which raises the output source's drain further. Fed by an ideal
40 uA, the diode gave a p_ratio of 1.0135 and a ratio of 1.0333 (commit
c4d7fee). At tt m_ratio is 1.0455 and p_ratio 1.0164, and sizing/size.tcl
widens M3 by m_ratio / p_ratio, rounded to 0.01 um a finger, which gives a
ratio of 1.0296. The smaller mirror gain widens each of the two Rmos units
from 4.26 to 4.35 um and shortens the body-tie resistors by 2 %, and the gain
reach at ss stays at 2.62.

The common-mode output offset with zero input, from the level study
(`tclsh sizing/study/levels.tcl`, doc/study_levels.md) at commit 1ba82f2, is
now:

| M3 | tt | ss | ff | ss cold | ff hot | ss, res high | ff, res low |
|---|---|---|---|---|---|---|---|
| widened 1.0296 (uA) | -0.058 | -0.091 | -0.012 | -0.588 | 0.507 | -0.070 | -0.318 |
| as wide as M2 (uA) | 1.08 | 1.04 | 1.15 | 0.61 | 1.56 | 1.04 | 0.85 |

The ratio nulls the offset at the three corners of the specification. At the
crossings it spreads from -0.59 uA at ss cold to +0.51 uA at ff hot, which one
drawn ratio cannot follow. The mc bench gives the common-mode mean over 40
samples (doc/offset_mc.md, `signoff sim signoff/cccs.toml mc --schematic`)
before and after:

| M3 ratio | commit | tt | ss | ff |
|---|---|---|---|---|
| 1.0481 | 2808f97 | -0.776 | -0.805 | -0.743 |
| 1.0333, output source counted | c4d7fee | -0.210 | -0.242 | -0.166 |
| 1.0296, and the bias diode's mirror | 1ba82f2 | -0.069 | -0.101 | -0.022 |

The common-mode row now reads |mean| + 3 sigma of 0.83 to 0.93 uA, against
1.54 to 1.65 uA before. Without the compensation the mean is +1.03 to
+1.13 uA and |mean| + 3 sigma 1.75 to 2.04 uA, so the planted fault that
removes it does not push the row past 3 uA (doc/offset_mc.md).

## Hand sizing

`tclsh sizing/size.tcl` sizes the block from its budgets and writes
cells/cccs.tcl, the one place where each size is stated. It takes its device
parameters from sizing/params.txt, which `tclsh sizing/params.tcl` writes from
runs of single devices, and of the two sources with the PMOS cascode, at tt,
ss and ff. The budgets it sizes from are the branch
current (three times the peak M2 signal current), the gain reach of 2.75 at ss
with vctrl = vdd, a differential offset sigma of 0.85 uA split between the
follower pair (0.5 uA), M2 and M3 (taken as drawn) and the four sources with
their degeneration, and a body-tie pair loading of at most 2.5 %.

It predicts the gain at tt as A = 2 k a Rin G, with G the Rmos conductance
from the square law with the body tied, a the follower gain with body effect
and M1's finite output resistance, and k the mirror gain with M3's gm
shortfall under the cascode (the mirror-tracking term). tests/sizing.test
compares it with ngspice. At commit 1d0344d, with the ngspice gains from the
tune bench at tt:

| vctrl at tt | predicted | ngspice | error |
|---|---|---|---|
| 1.5 V | 4.96 | 4.62 | 7.4 % |
| 1.2 V | 2.82 | 2.62 | 7.6 % |

The prediction runs high at both points, and the reach at ss came out at 2.62
against the 2.75 aimed for, so the reach margin is 5 % rather than 10 %.

## Benches on the block's schematic

The tune, supply and startup benches (benches/) run on the block's schematic,
which signoff/cccs.toml names as the block's netlist until the layout exists.
Each figure was made at commit 1d0344d by `signoff sim signoff/cccs.toml
BENCH --schematic --corner CORNER` at the corners of the specification and by
`signoff sim signoff/crossings.toml BENCH --schematic --corner CORNER` at the
crossings, whose corners signoff/crossings.toml adds.

| Figure | tt | ss | ff | ss cold | ff hot | ss, res high | ff, res low | Row |
|---|---|---|---|---|---|---|---|---|
| tune.gain_low | 0.060 | 0.058 | 0.064 | 0.062 | 0.058 | 0.061 | 0.060 | at most 2.1 |
| tune.gain_high | 4.62 | 2.62 | 8.43 | 5.00 | 3.42 | 3.46 | 6.34 | at least 2.5 |
| tune.monotonic | 1 | 1 | 1 | 1 | 1 | 1 | 1 | at least 1 |
| supply.idd_ma | 0.361 | 0.357 | 0.362 | 0.344 | 0.362 | 0.350 | 0.365 | at most 1.5 |
| startup.settled | 1 | 1 | 1 | 1 | 1 | 1 | 1 | at least 1 |

At schematic level gain_high reaches 2.5 at ss (2.62) and gain_low reaches 2.1
at ff (0.064). The gain is positive in the block's senses at every corner. The
shared trim (benches/trim.inc), run alone by `signoff sim
tests/cases/benches.toml trim --schematic --corner CORNER --at
gain_target=2.1,2.5`, sets vctrl to 1.134, 1.281 and 1.037 V for a gain of 2.1
and to 1.185, 1.371 and 1.065 V for 2.5 at tt, ss and ff. At ss the trim for 2.5
leaves 29 mV of vctrl below vdd.

## Not done yet

The ac, noise, THD and mc benches now run (doc/ac.md, doc/noise.md,
doc/thd.md, doc/offset_mc.md), and the crossings count as closed only when the
block is run extracted (pending
row cacimo:study:crossings). Row D4 (the p-well diode in the extracted
netlist) of doc/design_review.rst is open, and so is finding C1, the gain that
a common-mode input current moves (doc/study_cm_input.md).
