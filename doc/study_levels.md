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
input (positive out of the block), once as drawn (M3 fingers of 2.78 um) and
once with M3 as wide as M2, which shows what the width compensation does.

| Quantity | tt | ss | ff | ss cold | ff hot | ss, res high | ff, res low |
|---|---|---|---|---|---|---|---|
| Rin (kOhm) | 5 | 4.37 | 5.58 | 4.13 | 5.91 | 5.82 | 4.19 |
| input level (V) | 0.483 | 0.477 | 0.488 | 0.466 | 0.498 | 0.477 | 0.488 |
| buffer output (V) | 0.429 | 0.446 | 0.403 | 0.339 | 0.509 | 0.446 | 0.403 |
| node X (V) | 0.733 | 0.729 | 0.745 | 0.779 | 0.693 | 0.728 | 0.745 |
| signal-ground buffer X (V) | 0.794 | 0.798 | 0.795 | 0.829 | 0.76 | 0.796 | 0.796 |
| M3 drain (V) | 0.2 | 0.222 | 0.17 | 0.17 | 0.219 | 0.22 | 0.171 |
| PMOS source drain (V) | 0.971 | 0.913 | 1.06 | 1.01 | 0.803 | 0.88 | 1.13 |
| output swing 2.5 x 5 uA x Rin (mV) | 62.5 | 54.6 | 69.8 | 51.6 | 73.8 | 72.7 | 52.4 |
| 1: M2 margin at the negative peak (mV) | 166 | 168 | 163 | 115 | 224 | 156 | 175 |
| 2: signal-ground follower margin (mV) | 232 | 223 | 249 | 303 | 166 | 222 | 250 |
| 3: output window, low side (mV) | 41.3 | 35.8 | 44.4 | 42.4 | 36 | 34.1 | 44.7 |
| 3: output window, high side (mV) | 127 | 111 | 119 | 74.7 | 31.7 | 61.2 | 125 |
| 4: M1 margin at the positive peak (mV) | 152 | 150 | 99.3 | 305 | 31 | 127 | 185 |
| supply current (mA) | 0.362 | 0.357 | 0.363 | 0.345 | 0.362 | 0.351 | 0.365 |
| gain at vctrl = vdd | 4.64 | 2.64 | 8.47 | 5.04 | 3.43 | 3.49 | 6.37 |
| common-mode output offset, M3 widened as drawn (uA) | -0.0576 | -0.0856 | -0.0102 | -0.577 | 0.509 | -0.054 | -0.316 |
| common-mode output offset, M3 equal to M2 (uA) | 1.08 | 1.05 | 1.15 | 0.624 | 1.57 | 1.06 | 0.855 |
