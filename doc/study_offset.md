# Offset budget of the first-cut cccs

This is the output offset of the study circuit sizing/study/cccs_first_cut.sub
by term, from the kit's matching constants and the small-signal values of its
operating point, at every corner and crossing. Every figure was made by
`tclsh sizing/study/offset.tcl` on 2026-12-22 (ngspice runs in build/study/offset/).
It is a hand calculation on simulated gm values, to be set against the mc
bench once that exists.

Each cell gives the sigma of the differential output offset, then that of the
common-mode output offset (the mean of the two outputs), in uA, at a gain of
2.5 (A = 2.5, k = 1.03). The terms are:

- a Vth error of a follower acts as an input current of dV / Rin, so a pair
  gives sqrt2 sigmaVth A / Rin at the outputs, for the main followers and for
  the signal-ground followers alike (a simulated 1 mV shift of one follower at
  vctrl = vdd is compared with A dV / Rin in the second-last row, and the script
  fails if they differ by more than 5 %);
- M2 against M3 in each half, gm3 times their sigmaVth;
- the follower's Ib source adds its error to M2 directly (k sigmaI) and
  through M1's Vgs (sigmaI / gm1 as a voltage error), and the signal-ground
  source only through M1s's Vgs;
- the output source adds its error to its output.

The sources are degenerated, so their current error is gm / (1 + gm Rdeg)
times sigmaVth. Mismatch of Rdeg and of the cascodes is left out. The last row
is the phase lag of the differential gain at 12 MHz against its low-frequency
phase, at vctrl = vdd.

| Term (sigma, uA) | tt | ss | ff | ss cold | ff hot | ss, res high | ff, res low |
|---|---|---|---|---|---|---|---|
| follower pair (M1) | 1.299 / 0.000 | 1.486 / 0.000 | 1.164 / 0.000 | 1.577 / 0.000 | 1.097 / 0.000 | 1.115 / 0.000 | 1.553 / 0.000 |
| signal-ground followers (M1s) | 1.299 / 0.000 | 1.486 / 0.000 | 1.164 / 0.000 | 1.577 / 0.000 | 1.097 / 0.000 | 1.115 / 0.000 | 1.553 / 0.000 |
| M2 and M3 | 0.490 / 0.245 | 0.432 / 0.216 | 0.577 / 0.289 | 0.552 / 0.276 | 0.444 / 0.222 | 0.430 / 0.215 | 0.579 / 0.290 |
| follower Ib sources | 0.708 / 0.222 | 0.757 / 0.213 | 0.679 / 0.234 | 0.765 / 0.235 | 0.656 / 0.210 | 0.675 / 0.213 | 0.746 / 0.234 |
| signal-ground Ib sources | 0.262 / 0.000 | 0.323 / 0.000 | 0.209 / 0.000 | 0.296 / 0.000 | 0.228 / 0.000 | 0.241 / 0.000 | 0.277 / 0.000 |
| output sources | 0.417 / 0.208 | 0.404 / 0.202 | 0.434 / 0.217 | 0.441 / 0.221 | 0.396 / 0.198 | 0.400 / 0.200 | 0.439 / 0.219 |
| sigma, all terms | 2.087 / 0.391 | 2.334 / 0.365 | 1.933 / 0.430 | 2.479 / 0.424 | 1.801 / 0.364 | 1.828 / 0.363 | 2.446 / 0.432 |
| 3 sigma | 6.262 / 1.172 | 7.001 / 1.094 | 5.800 / 1.291 | 7.438 / 1.273 | 5.404 / 1.092 | 5.484 / 1.088 | 7.338 / 1.296 |
| simulated over predicted, 1 mV follower shift | 0.977 | 0.958 | 0.988 | 0.973 | 0.977 | 0.978 | 0.972 |
| phase lag at 12 MHz, vctrl = vdd (deg) | 12.9 | 12.3 | 13.7 | 13.0 | 11.9 | 12.7 | 13.2 |
