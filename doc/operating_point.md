# Operating-point study of the cccs

This study settles the cccs circuit before its layout is drawn. It has two
parts so far, each written by a script that runs every corner of the
specification and the four crossings (ss at -40 C and 1.4 V, ff at 85 C and
1.4 V, ss with high and ff with low sheet resistance). Both scripts load the
kit's continuous models with the kit's ngspice settings (`ngbehavior=hsa`),
as the sign-off does. Decks run without those settings gave a buffer output
about 0.1 V higher and a gain reach at ss of 2.5 instead of 3.3 on the same
netlist, so no figure from such a run is used here.

| Part | Script | Result page |
|---|---|---|
| MOSFET resistor: device, size and body tie | `tclsh sizing/study/rmos.tcl` | doc/study_rmos.md |
| DC levels and the four level conditions of the first-cut circuit | `tclsh sizing/study/levels.tcl` | doc/study_levels.md |
| Offset budget by term, and phase lag at 12 MHz, of the first cut | `tclsh sizing/study/offset.tcl` | doc/study_offset.md |

## The MOSFET resistor

We choose an nfet_01v8_lvt resistor with its body tied to the common mode of
the two buffer outputs. At ff, gain 2.1 and the rated 10 uA peak, the sized
lvt device (7.42/2 um, which reaches 2.75 at ss) gives -58.6 dB THD with the
tie and -49.7 dB with its body at vss, against a budget of -50 dB for Rmos.
The plain nfet_01v8 gives -44.7 dB and gains nothing from the tie, and the
pfet_01v8_lvt needs its channel near vdd, which no n-channel follower gives.
The tie needs the resistor in its own p-well over deep n-well and a driver for
the common mode that does not load the buffer outputs. Neither is in the first
cut yet, whose resistor is a 10/2 um lvt device with its body at vss. The
figures and their runs are in doc/study_rmos.md.

## The first-cut circuit

sizing/study/cccs_first_cut.sub is the circuit the study runs on: native
nfet_03v3_nvt flipped followers (30/0.6 um) in both buffers of each half,
nfet_01v8 M2/M3 of 24/2 um with M3 widened 3 %, 50 uA degenerated
pfet_01v8_lvt sources of 48/1 um, 48/1 um cascodes, res_high_po Rin of 5 kOhm
at tt, and cascoded outputs. Every bias comes from ibias. It is a study
circuit, not the block: its sizes are not yet in cells/cccs.tcl and it has no
schematic of primitives.

At every corner and crossing its input level sits at 0.48 to 0.52 V and its
buffer output at 0.31 to 0.46 V, close to what the DC-level plan expects. The
supply current is 0.48 to 0.50 mA. The highest gain is 3.1 at ss, so the reach
of 2.5 has margin, and the Rmos can be made narrower to raise the overdrive at
the ff trim (the resistor study sizes it at 7.42/2 um for this).

All four level conditions hold at every corner and crossing. The smallest
margins are 76 mV for M2 at the negative peak (ss cold), 306 mV for the
signal-ground follower (ff hot), 47 mV on the low side and 56 mV on the high
side of the output window, and 70 mV for M1 at the positive peak (ff hot).
The output window is checked with the amplified swing (2.5 x 5 uA x Rin, 54 to
78 mV), the case that the second review raised (S1 in doc/design_review.rst).
An earlier cut, with 24/1 um sources and cascodes and a higher M3 drain, failed
it: its PMOS source left saturation at every corner by 8 to 57 mV and its NMOS
side at four of seven, and a bench that holds the outputs still shows none of
that. Widening the sources and cascodes and lowering the NMOS cascode bias
(M3's drain now sits at 0.19 to 0.25 V) fixed it in this circuit. The loaded
THD row that would show it in the block is not built yet.

### Width compensation

M3's drain sits 0.12 to 0.27 V below M2's, so M3 carries less current for its
width, and the architecture widens M3 to null the resulting common-mode output
offset. In this circuit the 3 % widening overshoots. The common-mode output
offset with zero input is -1.1 to -2.4 uA with M3 widened 3 % and -0.55 to
+0.66 uA with M3 as wide as M2 (doc/study_levels.md, last two rows). The output
PMOS source also runs at a lower Vsd than the follower's source, so it falls
short by about as much as M3 does, and the two errors cancel. The ratio will
be set from the mc runs, on |mean| + 3 sigma. If it settles at 1.00, the
planted fault that removes the compensation has nothing to remove, and it will
be listed as not caught with these figures.

## Offset and phase

The differential offset misses its row by a factor of two. Over the corners
and crossings the hand budget of the first cut gives a sigma of 1.8 to 2.5 uA
at a gain of 2.5, so |mean| + 3 sigma comes to 5.4 to 7.4 uA against the limit
of 3 uA (doc/study_offset.md). The follower pairs dominate. A threshold error
dV of a follower acts exactly like an input current of dV / Rin, so it reaches
the outputs as A dV / Rin. A simulated 1 mV shift of one follower gives 0.96 to
0.99 of that at every corner. With Rin at 5 kOhm and native followers of
18 um2 (sigmaVth of 1.9 mV), each of the two follower pairs (the buffers and the
signal-ground buffers) gives 1.1 to 1.6 uA, where the architecture's budget
allowed 0.65 uA for all terms together. The architecture's estimate of the
follower term assumed a 20 kOhm Rin and an lvt matching constant, and the low
Rin that THD needs makes the term four times larger.

Meeting 0.65 uA would take input-referred voltage errors of about 1.3 mV in
all, which with two native pairs means roughly 160 um2 for each follower, and
that puts the input pole near 45 MHz. The ways out we see are one signal-ground
buffer shared by both halves (its error is then common mode, which removes the
second pair and saves two branches), larger followers with the phase budget
reworked, or a higher Rin with the body tie carrying the THD. Each of these
changes the architecture, so it needs a design review before it is built.

The common-mode offset fares better: 3 sigma is 1.1 to 1.3 uA, so with the
systematic part of -0.55 to +0.66 uA that equal M2 and M3 widths give, the row
would hold, and with the 3 % widening (-1.1 to -2.4 uA) it would not at ff.

The phase lag of the first cut at 12 MHz is 12 to 14 degrees at vctrl = vdd,
inside the 30 degree row. It is taken from an AC run of the whole circuit, not
from a pole table, and the ac bench will measure it at the trimmed gains.

## Benches on the first-cut schematic

The tune, supply and startup benches (benches/) run on the first cut, which
stands in as the block's schematic in signoff/cccs.toml until the schematic of
primitives exists. Each figure below was made by
`signoff sim signoff/cccs.toml BENCH --schematic --corner CORNER` on
2026-12-22. The sign-off's configuration holds only the three corners of the
specification, so the crossings have no bench figures yet (levels.tcl covers
them for the DC levels and the highest gain).

| Figure | tt | ss | ff | Row |
|---|---|---|---|---|
| tune.gain_low | 0.0217 | 0.0196 | 0.0253 | at most 2.1 |
| tune.gain_high | 5.28 | 3.10 | 9.42 | at least 2.5 |
| tune.monotonic | 1 | 1 | 1 | at least 1 |
| supply.idd_ma | 0.499 | 0.490 | 0.501 | at most 1.5 |
| startup.settled | 1 | 1 | 1 | at least 1 |

The gain is positive in the block's senses at every corner. The trim that the
gain-holding benches will share (benches/trim.inc) sets vctrl to 1.11, 1.21 and
1.04 V for a gain of 2.1 and to 1.15, 1.28 and 1.06 V for 2.5 at tt, ss and
ff, run by `tclsh benches/run.tcl` with the study netlist. At ff the gain goes
from 2.1 to 2.5 in 22 mV of vctrl, so the 10/2 um resistor is too wide there,
as the resistor study found.

## Not done yet

The follower comparison (native against lvt), a pole table for node X and the
input, the change that brings the differential offset inside its row, the
hand-sizing script with its gain prediction, the CCCS schematic of primitives
and its benches at every corner are still to come. Their rows (cacimo:study:operating_point,
cacimo:study:hand_sizing) stay on the pending list.
