# Offset budget of the cccs

This is the output offset of the cccs schematic (build/spice/cccs.spice, from
xschem/cccs.sch and cells/cccs.tcl) by term, from the kit's matching constants
and the small-signal values of its operating point, at every corner and
crossing. Every figure was made by `tclsh sizing/study/offset.tcl` on 2026-12-23
(ngspice runs in build/study/offset/). It is a hand calculation on simulated
gm values, to be set against the mc bench once that exists.

Each cell gives the sigma of the differential output offset, then that of the
common-mode output offset (the mean of the two outputs), in uA, at a gain of
2.5 (A = 2.5, k = 1.03333333333). The terms are:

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
| M2 and M3 | 0.421 / 0.210 | 0.370 / 0.185 | 0.496 / 0.248 | 0.475 / 0.237 | 0.381 / 0.190 | 0.367 / 0.184 | 0.499 / 0.250 |
| follower Ib sources | 0.210 / 0.068 | 0.253 / 0.074 | 0.182 / 0.064 | 0.262 / 0.082 | 0.175 / 0.058 | 0.181 / 0.059 | 0.252 / 0.080 |
| output sources | 0.130 / 0.065 | 0.142 / 0.071 | 0.123 / 0.061 | 0.157 / 0.078 | 0.111 / 0.056 | 0.113 / 0.056 | 0.155 / 0.077 |
| degeneration resistors | 0.293 / 0.111 | 0.299 / 0.105 | 0.291 / 0.117 | 0.289 / 0.107 | 0.291 / 0.112 | 0.288 / 0.110 | 0.299 / 0.112 |
| sigma, all terms | 0.716 / 0.256 | 0.746 / 0.236 | 0.728 / 0.288 | 0.823 / 0.284 | 0.638 / 0.235 | 0.634 / 0.229 | 0.832 / 0.296 |
| 3 sigma | 2.147 / 0.768 | 2.237 / 0.709 | 2.183 / 0.865 | 2.468 / 0.851 | 1.915 / 0.706 | 1.901 / 0.687 | 2.497 / 0.887 |
| simulated over predicted, 1 mV follower shift | 1.033 | 1.038 | 1.028 | 1.028 | 1.038 | 1.038 | 1.028 |
| phase lag at 12 MHz, vctrl = vdd (deg) | 23.1 | 21.4 | 25.8 | 22.3 | 22.8 | 23.2 | 23.4 |
| frequency of 45 degrees lag (MHz) | 24 | 26 | 22 | 25 | 24 | 24 | 24 |
| -3 dB bandwidth (MHz) | 42 | 47 | 36 | 43 | 45 | 44 | 39 |
