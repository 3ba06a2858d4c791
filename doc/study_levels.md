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

| Quantity | tt | ss | ff | ss cold | ff hot | ss, res high | ff, res low |
|---|---|---|---|---|---|---|---|
| Rin (kOhm) | 5.27 | 4.61 | 5.88 | 4.34 | 6.24 | 6.15 | 4.41 |
| input level (V) | 0.498 | 0.497 | 0.5 | 0.479 | 0.518 | 0.498 | 0.5 |
| buffer output (V) | 0.386 | 0.396 | 0.37 | 0.307 | 0.458 | 0.397 | 0.37 |
| node X (V) | 0.744 | 0.741 | 0.754 | 0.787 | 0.704 | 0.74 | 0.754 |
| signal-ground buffer X (V) | 0.935 | 0.952 | 0.914 | 0.945 | 0.911 | 0.949 | 0.915 |
| M3 drain (V) | 0.306 | 0.318 | 0.263 | 0.254 | 0.316 | 0.312 | 0.264 |
| PMOS source drain (V) | 1.11 | 1 | 1.26 | 1.09 | 0.97 | 0.999 | 1.26 |
| output swing 2.5 x 5 uA x Rin (mV) | 65.9 | 57.6 | 73.5 | 54.3 | 78 | 76.8 | 55.1 |
| 1: M2 margin at the negative peak (mV) | 117 | 110 | 125 | 77.1 | 165 | 98.2 | 137 |
| 2: signal-ground follower margin (mV) | 358 | 359 | 355 | 407 | 299 | 356 | 356 |
| 3: output window, low side (mV) | -5.11 | -35.1 | 60 | 67.5 | -27.5 | -46.5 | 77.3 |
| 3: output window, high side (mV) | -21.3 | -14.1 | -48.8 | -13.2 | -57.4 | -56.5 | -7.85 |
| 4: M1 margin at the positive peak (mV) | 190 | 183 | 179 | 336 | 68.2 | 162 | 228 |
| supply current (mA) | 0.488 | 0.473 | 0.491 | 0.465 | 0.483 | 0.468 | 0.495 |
| gain at vctrl = vdd | 5.54 | 3.26 | 9.88 | 6.27 | 3.99 | 4.23 | 7.53 |
