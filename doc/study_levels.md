# DC levels of the first-cut cccs

These are the DC levels of the study circuit sizing/study/cccs_first_cut.sub, a
first cut of the cccs made of kit devices with no layout, at the three corners
of the specification and at the four crossings. Every figure was made by
`tclsh sizing/study/levels.tcl` on 2026-12-22, which runs one ngspice deck a corner
in build/study/levels/. vctrl is at vdd, where the Rmos current is largest, and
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
input (positive out of the block), once as drawn and once with M3 as wide as
M2, which shows what the width compensation does.

| Quantity | tt | ss | ff | ss cold | ff hot | ss, res high | ff, res low |
|---|---|---|---|---|---|---|---|
| Rin (kOhm) | 5.27 | 4.61 | 5.88 | 4.34 | 6.24 | 6.15 | 4.41 |
| input level (V) | 0.498 | 0.497 | 0.5 | 0.479 | 0.518 | 0.497 | 0.5 |
| buffer output (V) | 0.386 | 0.395 | 0.37 | 0.307 | 0.457 | 0.395 | 0.37 |
| node X (V) | 0.745 | 0.742 | 0.754 | 0.788 | 0.706 | 0.741 | 0.755 |
| signal-ground buffer X (V) | 0.938 | 0.958 | 0.915 | 0.948 | 0.918 | 0.956 | 0.916 |
| M3 drain (V) | 0.222 | 0.245 | 0.189 | 0.187 | 0.243 | 0.244 | 0.189 |
| PMOS source drain (V) | 1.05 | 0.935 | 1.2 | 1.04 | 0.901 | 0.934 | 1.2 |
| output swing 2.5 x 5 uA x Rin (mV) | 65.9 | 57.6 | 73.5 | 54.3 | 78 | 76.8 | 55.1 |
| 1: M2 margin at the negative peak (mV) | 116 | 108 | 124 | 76 | 163 | 96 | 137 |
| 2: signal-ground follower margin (mV) | 360 | 365 | 357 | 409 | 306 | 363 | 357 |
| 3: output window, low side (mV) | 53.9 | 48.7 | 55 | 53.2 | 48.3 | 47.2 | 55.3 |
| 3: output window, high side (mV) | 100 | 119 | 56.2 | 85.1 | 81.9 | 73.8 | 99.2 |
| 4: M1 margin at the positive peak (mV) | 192 | 185 | 180 | 338 | 70.4 | 165 | 229 |
| supply current (mA) | 0.499 | 0.49 | 0.501 | 0.477 | 0.5 | 0.487 | 0.504 |
| gain at vctrl = vdd | 5.28 | 3.1 | 9.42 | 6 | 3.8 | 4.04 | 7.18 |
| common-mode output offset, M3 widened 3 % (uA) | -1.81 | -1.47 | -2.36 | -2.15 | -1.13 | -1.59 | -2.23 |
| common-mode output offset, M3 equal to M2 (uA) | -0.0849 | 0.128 | -0.55 | -0.504 | 0.658 | -0.000197 | -0.403 |
