# Offset budget of the cccs

This is the output offset of the cccs schematic (build/spice/cccs.spice, from
xschem/cccs.sch and cells/cccs.tcl) by term, from the kit's matching constants
and the small-signal values of its operating point, at every corner and
crossing. Every figure was made by `tclsh sizing/study/offset.tcl` on 2026-12-23
(ngspice runs in build/study/offset/). It is a hand calculation on simulated
gm values, to be set against the mc bench once that exists.

Each cell gives the sigma of the differential output offset, then that of the
common-mode output offset (the mean of the two outputs), in uA, at a gain of
2.5 (A = 2.5, k = 1.0296). The terms are:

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
| M2 and M3 | 0.424 / 0.212 | 0.374 / 0.187 | 0.498 / 0.249 | 0.478 / 0.239 | 0.383 / 0.192 | 0.371 / 0.185 | 0.501 / 0.250 |
| follower Ib sources | 0.239 / 0.077 | 0.287 / 0.084 | 0.207 / 0.072 | 0.299 / 0.093 | 0.199 / 0.066 | 0.205 / 0.067 | 0.287 / 0.091 |
| output sources | 0.148 / 0.074 | 0.161 / 0.081 | 0.140 / 0.070 | 0.178 / 0.089 | 0.127 / 0.063 | 0.128 / 0.064 | 0.176 / 0.088 |
| degeneration resistors | 0.271 / 0.103 | 0.275 / 0.097 | 0.269 / 0.108 | 0.267 / 0.098 | 0.270 / 0.104 | 0.266 / 0.101 | 0.275 / 0.103 |
| sigma, all terms | 0.721 / 0.259 | 0.755 / 0.240 | 0.731 / 0.290 | 0.835 / 0.289 | 0.640 / 0.236 | 0.637 / 0.231 | 0.842 / 0.299 |
| 3 sigma | 2.164 / 0.776 | 2.264 / 0.721 | 2.192 / 0.869 | 2.504 / 0.866 | 1.919 / 0.709 | 1.910 / 0.692 | 2.525 / 0.898 |
| simulated over predicted, 1 mV follower shift | 1.033 | 1.038 | 1.028 | 1.028 | 1.038 | 1.038 | 1.028 |
| phase lag at 12 MHz, vctrl = vdd (deg) | 22.8 | 21.1 | 25.4 | 21.9 | 22.6 | 22.8 | 23.1 |
| frequency of 45 degrees lag (MHz) | 25 | 26 | 22 | 26 | 24 | 24 | 24 |
| -3 dB bandwidth (MHz) | 43 | 49 | 37 | 44 | 46 | 45 | 40 |
