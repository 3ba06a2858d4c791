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
pfet_01v8_lvt sources, res_high_po Rin of 5 kOhm at tt, and cascoded outputs.
Every bias comes from ibias. It is a study circuit, not the block: its sizes
are not yet in cells/cccs.tcl and it has no schematic of primitives.

At every corner and crossing its input level sits at 0.48 to 0.52 V and its
buffer output at 0.31 to 0.46 V, close to what the DC-level plan expects. The
supply current is 0.47 to 0.50 mA. The highest gain is 3.3 at ss, so the reach
of 2.5 has margin, and the Rmos can be made narrower to raise the overdrive at
the ff trim (the resistor study sizes it at 7.42/2 um for this).

Conditions 1, 2 and 4 hold at every corner, with at least 77 mV of margin for
M2 at the negative peak (ss cold) and 68 mV for M1 at the positive peak
(ff hot). Condition 3 does not. With the output at the input level plus or
minus the amplified swing (2.5 x 5 uA x Rin, 54 to 78 mV), the PMOS source
leaves saturation at every corner (by 8 to 57 mV) and the NMOS side at four of
seven. This is the case the second review of the architecture raised (S1 in
doc/design_review.rst): a bench that holds the outputs still would not see it.
The first cut must therefore move its PMOS cascode bias and widen the output
devices before the output compliance holds, and the loaded THD row must show
the result.

## Not done yet

The follower comparison (native against lvt), the node-X pole and the offset
budget by term, the width-compensation run, the hand-sizing script with its
gain prediction, the CCCS schematic of primitives and its benches at every
corner are still to come. Their rows (cacimo:study:operating_point,
cacimo:study:hand_sizing) stay on the pending list.
