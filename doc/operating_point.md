# Operating-point study of the cccs

This study settles the cccs circuit before its layout is drawn. Each part is a
script that runs the three corners of the specification and the four crossings
(ss at -40 C and 1.4 V, ff at 85 C and 1.4 V, ss with high and ff with low
sheet resistance). Every script loads the models as the sign-off does, from
the corner's section of the kit's sky130.lib.spice with the corner's resistor
and capacitor models swapped in, and runs ngspice with the sign-off's settings
(`ngbehavior=hsa`, one thread). Decks run without those settings gave a buffer
output about 0.1 V higher and a gain reach at ss of 2.5 instead of 3.3 on the
same netlist, so no figure from such a run is used here. Every figure below was made on 2026-12-22.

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
| M2 and M3 | 0.43 to 0.58 | 0.38 to 0.51 |
| Ib and output sources | 0.77 to 0.88 | 0.24 to 0.35 |
| signal-ground Ib sources | 0.21 to 0.32 | none (one shared buffer) |
| degeneration resistors | not counted | 0.27 to 0.28 |
| \|mean\| + 3 sigma, differential (uA) | 5.4 to 7.4 | 1.9 to 2.6 |

The first cut's column was made by `tclsh sizing/study/offset.tcl` at commit
7265e0f, the block's at the current commit (doc/study_offset.md). A threshold
error of a follower acts exactly like an input current of dV / Rin, and a
simulated 1 mV shift of one follower gives 1.03 to 1.04 of A dV / Rin at every
corner. The block's budget meets 3 uA, but a 40-sample 3 sigma can read 18 %
high, so the mc bench decides the row.

## Width compensation

M3's drain sits 0.17 to 0.30 V below M2's, under the NMOS cascode, so M3
carries about 4 % less current for its width (sizing/params.txt, m_ratio).
The hand sizing widens M3 by that ratio (1.0433). The level study gives the
common-mode output offset with zero input (positive out of the block):

| M3 | tt | ss | ff | ss cold | ff hot | ss, res high | ff, res low |
|---|---|---|---|---|---|---|---|
| widened 1.0433 (uA) | -1.01 | -1.09 | -0.88 | -1.50 | -0.45 | -1.06 | -1.20 |
| as wide as M2 (uA) | 0.96 | 0.89 | 1.05 | 0.50 | 1.43 | 0.89 | 0.75 |

The widening overshoots, because the output PMOS source also runs at a lower
Vsd than the follower's source and falls short by a similar amount. About
half the ratio would null the offset. The ratio will be set from the mc runs,
on |mean| + 3 sigma (the common-mode 3 sigma is 0.71 to 0.92 uA). Without the
compensation the offset stays within 1.5 uA, so the planted fault that removes
it will not push the common-mode row past 3 uA on its own, and it will be
listed as not caught with these figures unless the mc runs show otherwise.

## Hand sizing

`tclsh sizing/size.tcl` sizes the block from its budgets and writes
cells/cccs.tcl, the one place where each size is stated. It takes its device
parameters from sizing/params.txt, which `tclsh sizing/params.tcl` writes from
single-device runs at tt, ss and ff. The budgets it sizes from are the branch
current (three times the peak M2 signal current), the gain reach of 2.75 at ss
with vctrl = vdd, a differential offset sigma of 0.85 uA split between the
follower pair (0.5 uA), M2 and M3 (taken as drawn) and the four sources with
their degeneration, and a body-tie pair loading of at most 2.5 %.

It predicts the gain at tt as A = 2 k a Rin G, with G the Rmos conductance
from the square law with the body tied, a the follower gain with body effect
and M1's finite output resistance, and k the mirror gain with M3's gm
shortfall under the cascode (the mirror-tracking term). tests/sizing.test
compares it with ngspice:

| vctrl at tt | predicted | ngspice | error |
|---|---|---|---|
| 1.5 V | 4.94 | 4.62 | 6.8 % |
| 1.2 V | 2.79 | 2.61 | 7.0 % |

The prediction runs high at both points, and the reach at ss came out at 2.62
against the 2.75 aimed for, so the reach margin is 5 % rather than 10 %.

## Benches on the block's schematic

The tune, supply and startup benches (benches/) run on the block's schematic,
which signoff/cccs.toml names as the block's netlist until the layout exists.
Each figure was made by `signoff sim signoff/cccs.toml BENCH --schematic
--corner CORNER` at the corners of the specification and by
`signoff sim signoff/crossings.toml BENCH --schematic --corner CORNER` at the
crossings, whose corners signoff/crossings.toml adds.

| Figure | tt | ss | ff | ss cold | ff hot | ss, res high | ff, res low | Row |
|---|---|---|---|---|---|---|---|---|
| tune.gain_low | 0.061 | 0.058 | 0.065 | 0.063 | 0.059 | 0.062 | 0.061 | at most 2.1 |
| tune.gain_high | 4.62 | 2.62 | 8.46 | 5.00 | 3.41 | 3.47 | 6.36 | at least 2.5 |
| tune.monotonic | 1 | 1 | 1 | 1 | 1 | 1 | 1 | at least 1 |
| supply.idd_ma | 0.361 | 0.357 | 0.362 | 0.345 | 0.362 | 0.350 | 0.365 | at most 1.5 |
| startup.settled | 1 | 1 | 1 | 1 | 1 | 1 | 1 | at least 1 |

At schematic level gain_high reaches 2.5 at ss (2.62) and gain_low reaches 2.1
at ff (0.065). The gain is positive in the block's senses at every corner. The
shared trim (benches/trim.inc), run alone by `signoff sim
tests/cases/benches.toml trim --schematic --corner CORNER --at
gain_target=2.1,2.5`, sets vctrl to 1.135, 1.281 and 1.039 V for a gain of 2.1
and to 1.186, 1.371 and 1.067 V for 2.5 at tt, ss and ff. At ss the trim for 2.5
leaves 29 mV of vctrl below vdd.

## Not done yet

The mc bench is the next item of the order of work, since the THD, ac and
noise benches now run (doc/thd.md, doc/ac.md, doc/noise.md), and the crossings count as closed only when the block is run extracted (pending
row cacimo:study:crossings). Rows D3 (M1's margin with common-mode input
current) and D4 (the p-well diode in the extracted netlist) of
doc/design_review.rst are open.
