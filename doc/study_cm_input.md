# Common-mode input current of the cccs

In the filter each stage's inputs take the previous stage's output currents, so
a common-mode output offset of one stage flows into both inputs of the next.
The cccs returns both Rin to one signal-ground node, held by one buffer for
both halves (doc/cccs.md, change 1), and that buffer sinks the common-mode
input current. The buffer holds its node, but the current drops across each
Rin and lifts both inputs. The followers pass the lift to both buffer outputs,
which are the two ends of Rmos, while the Rmos gate stays at vctrl. This page
gives what that does to the differential gain and to M1's saturation margin,
on the block's schematic at the three corners of the specification and the
four crossings.

Every figure was made by `tclsh sizing/study/cm_input.tcl` at commit
6659538, which also wrote this page. It runs one ngspice deck a corner and
setting in build/study/cm_input/, on build/spice/cccs.spice and on two variants
of it that the script writes there.

## Method

The same current, from -3 to +3 uA, is driven into iinp and into iinn,
positive into the block. The outputs are held at the input level read with no
input (benches/hold.inc). vctrl is trimmed to a gain of 2.1 or 2.5 with no
common-mode current (benches/trim.inc) and then held for the whole sweep. A
third set of runs holds vctrl at vdd, where M1's margin is least
(doc/study_levels.md, condition 4). At each current the gain
(ioutp - ioutn) / (iinp - iinn) comes from differential steps of -0.5 and
+0.5 uA, as in the trim, and M1's margin is its Vds less its Vdsat with 5 uA
into iinp and out of iinn. A gain change is relative to the gain with no
common-mode current.

At K = 2.5 the Q of an equal-R, equal-C Sallen-Key section moves by five times
the gain's relative change, so we count a gain change of more than 1 % at
3 uA as a finding.

## Result

| Quantity | tt | ss | ff | ss cold | ff hot | ss, res high | ff, res low |
|---|---|---|---|---|---|---|---|
| vctrl at the 2.1 trim (V) | 1.14 | 1.28 | 1.04 | 1.07 | 1.19 | 1.18 | 1.09 |
| vctrl at the 2.5 trim (V) | 1.19 | 1.37 | 1.07 | 1.11 | 1.25 | 1.24 | 1.12 |
| largest gain change at 2.1 (%) | 5.58 | 2.98 | 10.5 | 5.77 | -5.88 | 5.39 | 6.1 |
| largest gain change at 2.5 (%) | 4.58 | 2.4 | 8.87 | 4.77 | -4.87 | 4.38 | 5.06 |
| worst M1 margin at 2.1 (mV) | 179 | 144 | 233 | 338 | 35.6 | 133 | 243 |
| worst M1 margin at 2.5 (mV) | 173 | 137 | 228 | 333 | 29.6 | 126 | 238 |
| worst M1 margin at vctrl = vdd (mV) | 138 | 135 | 98.3 | 294 | 15.5 | 109 | 177 |

The gain moves by more than 1 % at 7 of the 7 corners. At the
largest current the change is 2.98 to 10.5 % at the 2.1 trim and 2.4 to 8.87 % at
the 2.5 trim. Each cell of the table is the largest change over the sweep,
with its sign. M1 keeps a positive margin throughout. Its thinnest point is 15.5 mV at ff hot and +3 uA, 13.7 mV below its margin with no common-mode current.

Gain change at the 2.5 trim (%):

| Common-mode current | tt | ss | ff | ss cold | ff hot | ss, res high | ff, res low |
|---|---|---|---|---|---|---|---|
| -3 uA | 4.58 | 2.4 | 8.87 | 4.77 | 4.8 | 4.38 | 5.06 |
| -1.5 uA | 2.28 | 1.19 | 4.42 | 2.38 | 2.41 | 2.19 | 2.52 |
| +1.5 uA | -2.28 | -1.19 | -4.39 | -2.37 | -2.42 | -2.18 | -2.51 |
| +3 uA | -4.55 | -2.38 | -8.75 | -4.73 | -4.87 | -4.36 | -5.01 |

Gain change at the 2.1 trim (%):

| Common-mode current | tt | ss | ff | ss cold | ff hot | ss, res high | ff, res low |
|---|---|---|---|---|---|---|---|
| -3 uA | 5.58 | 2.98 | 10.5 | 5.77 | 5.84 | 5.39 | 6.1 |
| -1.5 uA | 2.78 | 1.49 | 5.23 | 2.88 | 2.92 | 2.69 | 3.04 |
| +1.5 uA | -2.77 | -1.48 | -5.17 | -2.86 | -2.93 | -2.69 | -3.02 |
| +3 uA | -5.53 | -2.96 | -10.3 | -5.71 | -5.88 | -5.37 | -6.02 |

## M1's margin

M1's margin at the positive peak with vctrl at vdd (mV):

| Common-mode current | tt | ss | ff | ss cold | ff hot | ss, res high | ff, res low |
|---|---|---|---|---|---|---|---|
| -3 uA | 163 | 159 | 112 | 314 | 43.4 | 138 | 196 |
| -1.5 uA | 157 | 153 | 108 | 309 | 36.3 | 131 | 191 |
| 0 uA | 151 | 147 | 105 | 304 | 29.2 | 124 | 186 |
| +1.5 uA | 144 | 141 | 102 | 299 | 22.3 | 117 | 181 |
| +3 uA | 138 | 135 | 98.3 | 294 | 15.5 | 109 | 177 |

At the 2.5 trim (mV):

| Common-mode current | tt | ss | ff | ss cold | ff hot | ss, res high | ff, res low |
|---|---|---|---|---|---|---|---|
| -3 uA | 198 | 161 | 254 | 353 | 58.6 | 155 | 258 |
| -1.5 uA | 192 | 155 | 247 | 348 | 51.3 | 148 | 253 |
| 0 uA | 186 | 149 | 241 | 343 | 44 | 141 | 248 |
| +1.5 uA | 179 | 143 | 235 | 338 | 36.8 | 134 | 243 |
| +3 uA | 173 | 137 | 228 | 333 | 29.6 | 126 | 238 |

Node X is set by M2's current and does not move with the common-mode current,
while the buffer output follows the input level, so M1's Vds loses what the
inputs gain.

## Cause

The table gives the shift of each node, and the change of each factor of the
gain, from no common-mode current to +3 uA per pin at the 2.5 trim. The gain
factors are the differential input resistance, the follower gain a from the
inputs to the buffer outputs and the output current over the buffer outputs'
differential voltage, which holds Rmos and the output mirror.

| Quantity | tt | ss | ff | ss cold | ff hot | ss, res high | ff, res low |
|---|---|---|---|---|---|---|---|
| input level (mV) | 16.8 | 15.1 | 18.2 | 13.7 | 20 | 19.5 | 14 |
| signal ground (mV) | 1.78 | 2 | 1.47 | 1.37 | 2.2 | 2.04 | 1.46 |
| signal-ground buffer X (mV) | 17.8 | 20.2 | 15 | 15.6 | 19.5 | 20.3 | 14.9 |
| buffer outputs, common mode (mV) | 13.7 | 12.3 | 14.9 | 11.3 | 16 | 15.8 | 11.5 |
| Rmos p-well (mV) | 13.7 | 12.3 | 14.9 | 11.3 | 16 | 15.8 | 11.5 |
| Rmos overdrive Vgs - Vth, no common-mode current (mV) | 295 | 494 | 165 | 231 | 350 | 359 | 223 |
| node X (mV) | -0.11 | -0.106 | -0.115 | -0.103 | -0.119 | -0.136 | -0.089 |
| common-mode output current (nA) | 45.3 | 38.3 | 55.4 | 47.7 | 43.7 | 48.4 | 43.1 |
| input resistance (%) | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| follower gain a (%) | 0.212 | 0.0687 | 0.398 | 0.271 | -0.151 | 0.178 | 0.27 |
| Rmos conductance (%) | -4.81 | -2.43 | -9.33 | -5.05 | -4.79 | -4.56 | -5.37 |
| output current over buffer output voltage (%) | -4.75 | -2.44 | -9.12 | -4.99 | -4.73 | -4.53 | -5.27 |
| gain (%) | -4.55 | -2.38 | -8.75 | -4.73 | -4.87 | -4.36 | -5.01 |
| gain, Rmos gate moved with the buffer outputs (%) | -0.301 | -0.301 | -0.302 | -0.237 | -0.727 | -0.341 | -0.261 |

The signal-ground buffer carries the whole common-mode current, twice the
current per pin, and holds its node within 1.4 to 2.2 mV. The inputs rise by the
drop across Rin, and the buffer outputs and the Rmos p-well follow them by
11.3 to 16 mV. The p-well tie keeps Rmos's source-to-body voltage, but its gate is
fixed at vctrl, so Rmos loses that much gate overdrive and its conductance
falls by about the shift over its overdrive. The change of the gain is almost
all Rmos's, and Rin and the follower gain hardly move. It is largest at
ff, where the trim leaves Rmos the least overdrive (165 mV). The last row is the same run with the Rmos gate driven by an ideal
source at vctrl plus the buffer outputs' common mode. That leaves at most
0.73 % at the 2.5 trim, which locates the cause.

Rmos has no room to run at more overdrive. At ss the 2.5 trim already sits at
1.37 V with vdd at 1.4 V.

## Levers

The block's own common-mode output offset is such a current for the next
stage. The table gives it at the 2.5 trim (positive out of the block) and the
change of the next stage's gain that it causes, read off the sweep above. It
is static, so a tuning loop that sees the same current trims it out, and a
master stage that does not see it leaves it in the filter's Q.

| Quantity | tt | ss | ff | ss cold | ff hot | ss, res high | ff, res low |
|---|---|---|---|---|---|---|---|
| common-mode output current at the 2.5 trim (uA) | -0.766 | -0.795 | -0.734 | -1.34 | -0.154 | -0.765 | -1.05 |
| gain change of the next stage at 2.5 (%) | 1.17 | 0.633 | 2.16 | 2.12 | 0.247 | 1.11 | 1.76 |

The inputs' common mode can be held instead of the signal-ground node, by
putting one half of the shunt device (6/2 um each) at each input with its
gate on the signal-ground buffer's X. The common-mode current then goes
straight into the shunt halves, and the buffer's own current flows through
both Rin and lowers the input level. The variant below lifts the
signal-ground reference by an ideal 0.1 V to take most of that back. At
+3 uA the buffer outputs then move by 1.33 to 2.16 mV, but the gain still moves
by 0.626 to 1.22 % at the largest current. The shunt halves' mismatch then enters the inputs as a differential current,
whose sigma at the outputs is the last row, from the kit's threshold mismatch
and the simulated gm. It is of the order of the whole present offset budget
(doc/study_offset.md), and the Rin pair's mismatch under the buffer's current
adds to it.

| Quantity | tt | ss | ff | ss cold | ff hot | ss, res high | ff, res low |
|---|---|---|---|---|---|---|---|
| largest gain change at 2.1 (%) | 0.878 | 0.626 | 1.22 | 0.83 | 1.03 | 0.933 | 0.902 |
| largest gain change at 2.5 (%) | 0.744 | 0.528 | 1.05 | 0.702 | 0.874 | 0.796 | 0.764 |
| buffer outputs at +3 uA, common mode (mV) | 1.69 | 1.9 | 1.42 | 1.33 | 2.16 | 2.01 | 1.41 |
| input level (V) | 0.466 | 0.475 | 0.459 | 0.472 | 0.462 | 0.448 | 0.485 |
| worst M1 margin at 2.5 (mV) | 201 | 154 | 267 | 341 | 75.4 | 168 | 251 |
| worst signal-ground follower margin (mV) | 127 | 114 | 149 | 200 | 59.8 | 113 | 149 |
| signal-ground follower margin as built (mV) | 210 | 197 | 231 | 283 | 142 | 196 | 232 |
| added offset sigma at 2.5 (uA) | 0.555 | 0.489 | 0.662 | 0.632 | 0.505 | 0.485 | 0.666 |

The other lever is to drive the Rmos gate from vctrl through a level shift
that follows the p-well node, which is the buffer outputs' common mode
already. The last row of the cause table is its ideal limit. It needs at least
one more branch, a buffer that adds the p-well's movement to vctrl. Neither
lever fits the present architecture and budgets without a review, and until
one is chosen the filter has to keep the common-mode current into each stage
small, starting with the stage's own common-mode output offset.
