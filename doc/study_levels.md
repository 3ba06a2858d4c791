# DC levels of the cccs

These are the DC levels of the cccs schematic (xschem/cccs.sch with the sizes
of cells/cccs.tcl, netlisted by make into build/spice/cccs.spice), with no
layout, at the three corners of the specification and at the four crossings.
Every figure was made by `tclsh sizing/study/levels.tcl` on 2026-12-23, which runs
one ngspice deck a corner in build/study/levels/. vctrl is at vdd, where the Rmos current is largest, and
each output is held at the input level read from the operating point with zero
input.

The four numbered rows are the conditions of the DC-level plan, as margins that
must be positive: M2's Vds at the negative peak (5 uA out of iinp) over its
Vdsat plus 50 mV, the signal-ground follower's Vds over its Vdsat, the output
window with the output at the input level minus (low side: NMOS cascode and M3)
and plus (high side: PMOS cascode and source) the amplified swing of
2.5 x 5 uA x Rin, and M1's Vds over its Vdsat at the positive peak. The gain at
vctrl = vdd is the highest the block reaches, and it must be at least 2.5.
The common-mode output offset is the mean of the two output currents with zero
input (positive out of the block), once as drawn (M3 fingers of 2.48 um) and
once with M3 as wide as M2, which shows what the width compensation does.

| Quantity | tt | ss | ff | ss cold | ff hot | ss, res high | ff, res low |
|---|---|---|---|---|---|---|---|
| Rin (kOhm) | 5 | 4.37 | 5.58 | 4.13 | 5.91 | 5.82 | 4.19 |
| input level (V) | 0.483 | 0.477 | 0.488 | 0.466 | 0.498 | 0.477 | 0.488 |
| buffer output (V) | 0.43 | 0.447 | 0.404 | 0.34 | 0.51 | 0.447 | 0.404 |
| node X (V) | 0.745 | 0.742 | 0.755 | 0.79 | 0.704 | 0.741 | 0.756 |
| signal-ground buffer X (V) | 0.794 | 0.798 | 0.796 | 0.829 | 0.76 | 0.796 | 0.797 |
| M3 drain (V) | 0.2 | 0.222 | 0.171 | 0.17 | 0.219 | 0.22 | 0.171 |
| PMOS source drain (V) | 0.971 | 0.913 | 1.06 | 1.01 | 0.803 | 0.88 | 1.13 |
| output swing 2.5 x 5 uA x Rin (mV) | 62.5 | 54.6 | 69.8 | 51.6 | 73.8 | 72.7 | 52.4 |
| 1: M2 margin at the negative peak (mV) | 155 | 156 | 154 | 105 | 212 | 144 | 165 |
| 2: signal-ground follower margin (mV) | 232 | 224 | 249 | 304 | 166 | 222 | 250 |
| 3: output window, low side (mV) | 32.3 | 25.6 | 37 | 34.6 | 26.5 | 24 | 37.2 |
| 3: output window, high side (mV) | 132 | 116 | 123 | 78.7 | 31.7 | 66.5 | 130 |
| 4: M1 margin at the positive peak (mV) | 158 | 160 | 98.4 | 310 | 38.2 | 135 | 189 |
| supply current (mA) | 0.362 | 0.358 | 0.363 | 0.345 | 0.363 | 0.351 | 0.366 |
| gain at vctrl = vdd | 4.66 | 2.65 | 8.49 | 5.07 | 3.45 | 3.49 | 6.4 |
| common-mode output offset, M3 widened as drawn (uA) | -0.0295 | -0.0146 | -0.0126 | -0.563 | 0.58 | 0.0288 | -0.318 |
| common-mode output offset, M3 equal to M2 (uA) | 1.25 | 1.26 | 1.29 | 0.798 | 1.77 | 1.29 | 1 |
