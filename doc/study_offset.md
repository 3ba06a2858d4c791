# Offset budget of the cccs

This is the output offset of the cccs schematic (build/spice/cccs.spice, from
xschem/cccs.sch and cells/cccs.tcl) by term, from the kit's matching constants
and the small-signal values of its operating point, at every corner and
crossing. Every figure was made by `tclsh sizing/study/offset.tcl` on 2026-12-23
(ngspice runs in build/study/offset/). It is a hand calculation on simulated
gm values, to be set against the mc bench once that exists.

Each cell gives the sigma of the differential output offset, then that of the
common-mode output offset (the mean of the two outputs), in uA, at a gain of
2.5 (A = 2.5, k = 1.0481). The terms are:

- a Vth error of a follower acts as an input current of dV / Rin, so the pair
  gives sqrt2 sigmaVth A / Rin at the outputs (a simulated 1 mV shift of one
  follower at vctrl = vdd is compared with A dV / Rin in the second-last row,
  and the script fails if they differ by more than 5 %);
- M2 against M3 in each half, gm3 times their sigmaVth;
- the follower's Ib source adds its error to M2 directly (k sigmaI) and
  through M1's Vgs (sigmaI / gm1 as a voltage error);
- the output source adds its error to its output;
- the degeneration resistors' own mismatch (body and both heads, from the
  kit's coefficients) moves each source's current by the same two paths.

The one signal-ground buffer serves both halves, so its errors move both
inputs together and leave no output offset. The sources are degenerated, so
their current error is gm / (1 + gm Rdeg) times sigmaVth. Mismatch of the
cascodes is left out. The last three rows come from an AC run of the
differential gain at vctrl = vdd, the highest gain: its phase lag at 12 MHz
against its low-frequency phase, the frequency where that lag reaches 45
degrees, and where the magnitude falls by 3 dB. Node X (M1's drain, the gates
of M2 and M3 and the Ib source's drain) and the input node (Rin against M1's
gate) set these poles.

| Term (sigma, uA) | tt | ss | ff | ss cold | ff hot | ss, res high | ff, res low |
|---|---|---|---|---|---|---|---|
| follower pair (M1) | 0.433 / 0.000 | 0.496 / 0.000 | 0.388 / 0.000 | 0.526 / 0.000 | 0.366 / 0.000 | 0.372 / 0.000 | 0.518 / 0.000 |
| M2 and M3 | 0.432 / 0.216 | 0.381 / 0.190 | 0.507 / 0.254 | 0.487 / 0.243 | 0.390 / 0.195 | 0.377 / 0.189 | 0.510 / 0.255 |
| follower Ib sources | 0.242 / 0.078 | 0.290 / 0.085 | 0.210 / 0.074 | 0.302 / 0.095 | 0.201 / 0.067 | 0.208 / 0.068 | 0.290 / 0.093 |
| output sources | 0.148 / 0.074 | 0.161 / 0.081 | 0.140 / 0.070 | 0.178 / 0.089 | 0.127 / 0.063 | 0.128 / 0.064 | 0.176 / 0.088 |
| degeneration resistors | 0.274 / 0.104 | 0.278 / 0.098 | 0.272 / 0.109 | 0.269 / 0.099 | 0.272 / 0.105 | 0.269 / 0.102 | 0.278 / 0.104 |
| sigma, all terms | 0.728 / 0.263 | 0.760 / 0.244 | 0.739 / 0.294 | 0.842 / 0.293 | 0.645 / 0.240 | 0.642 / 0.234 | 0.849 / 0.304 |
| 3 sigma | 2.183 / 0.788 | 2.280 / 0.732 | 2.216 / 0.883 | 2.526 / 0.880 | 1.936 / 0.719 | 1.927 / 0.702 | 2.547 / 0.912 |
| simulated over predicted, 1 mV follower shift | 1.033 | 1.038 | 1.028 | 1.028 | 1.038 | 1.038 | 1.028 |
| phase lag at 12 MHz, vctrl = vdd (deg) | 22.7 | 21.0 | 25.3 | 21.8 | 22.6 | 22.8 | 23.0 |
| frequency of 45 degrees lag (MHz) | 25 | 26 | 22 | 26 | 25 | 24 | 24 |
| -3 dB bandwidth (MHz) | 43 | 49 | 37 | 44 | 46 | 45 | 41 |
