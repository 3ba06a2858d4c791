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
- the degeneration resistors' own mismatch (the body and both heads of each
  of their bars, from the kit's coefficients) moves each source's current by
  the same two paths.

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
| follower pair (M1) | 0.433 / 0.000 | 0.496 / 0.000 | 0.388 / 0.000 | 0.525 / 0.000 | 0.367 / 0.000 | 0.372 / 0.000 | 0.517 / 0.000 |
| M2 and M3 | 0.424 / 0.212 | 0.374 / 0.187 | 0.498 / 0.249 | 0.478 / 0.239 | 0.383 / 0.192 | 0.371 / 0.186 | 0.501 / 0.251 |
| follower Ib sources | 0.223 / 0.072 | 0.268 / 0.078 | 0.193 / 0.067 | 0.278 / 0.087 | 0.186 / 0.061 | 0.192 / 0.062 | 0.267 / 0.085 |
| output sources | 0.139 / 0.069 | 0.151 / 0.075 | 0.130 / 0.065 | 0.166 / 0.083 | 0.118 / 0.059 | 0.120 / 0.060 | 0.164 / 0.082 |
| degeneration resistors | 0.291 / 0.110 | 0.296 / 0.104 | 0.289 / 0.116 | 0.287 / 0.106 | 0.289 / 0.111 | 0.285 / 0.109 | 0.297 / 0.111 |
| sigma, all terms | 0.722 / 0.259 | 0.754 / 0.240 | 0.733 / 0.290 | 0.831 / 0.288 | 0.643 / 0.237 | 0.640 / 0.232 | 0.839 / 0.299 |
| 3 sigma | 2.166 / 0.777 | 2.261 / 0.720 | 2.198 / 0.871 | 2.493 / 0.863 | 1.929 / 0.712 | 1.919 / 0.695 | 2.518 / 0.896 |
| simulated over predicted, 1 mV follower shift | 1.033 | 1.038 | 1.028 | 1.028 | 1.038 | 1.038 | 1.028 |
| phase lag at 12 MHz, vctrl = vdd (deg) | 22.9 | 21.2 | 25.6 | 22.1 | 22.8 | 23.0 | 23.3 |
| frequency of 45 degrees lag (MHz) | 24 | 26 | 22 | 25 | 24 | 24 | 24 |
| -3 dB bandwidth (MHz) | 43 | 48 | 36 | 44 | 45 | 45 | 40 |
