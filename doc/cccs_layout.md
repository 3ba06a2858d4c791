# cccs layout

The top cell cccs holds the 31 instances of the block's schematic, each a cell
that was signed off on its own, and adds only metal2, metal3, via1 and via2.
The cells stand in rows about one vertical axis at x = 0, from the inputs at the
bottom edge to the outputs at the top. A cell that holds both halves in common
centroid is centred on the axis, and the two cells of a per-half pair stand
either side of it, the p cell drawn as the mirror image of the n cell. Between
each two rows runs a channel, and every pin leaves its cell on a metal3 stub
straight up or down into a channel, where a metal2 track takes it sideways. A
net that reaches more than one channel also has a metal3 trunk in a column
beside the rows, the p half's on the left and the n half's on the right, on
mirrored columns. The result is drawn by `cacimo::generate_block` from the
floorplan dict in cells/cccs_floorplan.tcl, so a resized cell moves its
neighbours when `make` runs again.

![The cccs block](pictures/cccs.png)

The picture is drawn by `make picture` from the GDS of the committed layout.

## Floorplan

| Row, from the bottom | Cells | Kind |
|---|---|---|
| 1 | cccs_rin | centred |
| 2 | cccs_sf | centred, mirrored so that follower A (p) is on the left |
| 3 | cccs_rmos | centred |
| 4 | cccs_m23 | per-half pair |
| 5 | cccs_rbody | centred |
| 6 | cccs_psrc (followers' sources) | centred, mirrored |
| 7 | cccs_rdeg (their degeneration) | centred, mirrored |
| 8 to 13 | cccs_nsg, cccs_nmul, cccs_nref, cccs_ncb, cccs_pbias, cccs_pcb, cccs_sgf, cccs_sgs, cccs_rdeg1 | bias rows |
| 14 | cccs_psrc (outputs' sources) | centred, mirrored |
| 15 | cccs_rdeg (their degeneration) | centred, mirrored |
| 16 | cccs_ncas | per-half pair |
| 17 | cccs_pcas | per-half pair |

The followers' sources stand right over the body tie, so that node X (their
drains, the followers' drains and the gates of M2 and M3) spans rows 2 to 6
only. Its capacitance sets how far the transient THD departs from the static
fit (thd_agree on the layout, below). With these sources above the bias rows,
as first drawn, X ran through the bias strip and carried 12 fF more. The bias
rows sit between the followers' and the outputs' sources, where their nets are
needed. Most of them (vbp, vcn, vcp) go up, and sg goes down to cccs_rin.
cccs_nsg, first 48 fingers of 3/2 um in a cell 114 um long, is folded to 30
fingers of 4.8/2 um, the same W and L, so that it fits a bias row. Fingers of
4.8 um stay in the model's W bin of 3 to 5 um. A first fold to 9 um fingers
moved vb by up to 12 mV (doc/design_review.rst, row B5).

Rmos stands right over the follower pair. The follower's source is where its
loop holds the input voltage, and the Rmos current must not cross wire between
there and Rmos, because any resistance in that path adds to Rmos and lowers the
gain. The follower's source and Rmos therefore meet on a track three pitches
wide in the channel between them, and M2 takes the current on its own branch
through the trunk. Drawn first with the usual order (follower, M2/M3, Rmos, at
commit 360174e), the gain_high at ss of the block extracted with wire
resistance was 2.4933, under the row's 2.5. Moved and widened (commit
fd7b633), the resistance from the followers' sources to the Rmos terminals
fell from 157 to 120 ohm and gain_high at ss rose to 2.5505, both from
`signoff sim` of the tune bench on those layouts. Of the 120 ohm, about 100
ohm lies inside cccs_rmos, from each unit's terminal to its spine.

## Routing

| Layer | Use |
|---|---|
| metal2 | channel tracks, 0.3 um at a 0.6 um pitch, pins at the edges, pads on the rings |
| metal3 | stubs from pins to tracks and trunks, 0.4 um, trunks at a 0.8 um pitch, vss and vdd straps 2 um wide |
| via1 | a ring's metal1 to its pad |
| via2 | every join of a stub or trunk with a track |
| metal4, metal5 | free, for the filter tile to route over the block |

A pin is one of three kinds. A metal3 spine of a transistor array is extended
out of its cell. The metal2 strip at the end of a resistor gets a via2 and a
stub. A guard ring gets a via1, a metal2 pad and a via2 just outside the ring.
In each channel the tracks whose pins all come from below take the lowest
places and those whose pins all come from above the highest, so a stub from
below never crosses one from above, and the two segments of a mirrored pair of
nets share one track where they do not overlap. A shared net of a centred cell
(vbp on the source pairs, vctrl on Rmos) leaves on both sides into trunks on
both sides, and the two trunks are joined once across the axis.

The ends of a resistor pair are not mirror images inside cccs_rdeg and
cccs_rin. In the ABBA row the ends of A sit on the outer bars and those of B on
the inner ones. Each end of a matched pair therefore leaves its strip at a place
chosen so that it runs as far along the strip from its head as its twin does:
with the heads at h and g from the cell's middle, at (h - g) / 2 and its mirror.
The two cccs_rdeg are drawn mirrored, which keeps the two places on their own
sides of the axis.

The generator checks its own metal for clearance to other nets before it writes
the cell, and `make check` then checks the block (README, Checks).
`signoff run` takes it through the kit's DRC, LVS with every instance
flattened, and extraction with wire resistance.

## Area

The 31 instances' LEF boxes come to 15338 um2, and the eight centred cells
stacked on the axis to 293.9 um with no channel between them. The stretch row
of 20000 um2 needs a fill of 77 % at that cell area, and a column as wide as
the widest centred cell (cccs_sf, 71.6 um) and as tall as the stack is already
21000 um2 before any channel. The stretch row therefore cannot be met by a
single column of rows, only by the moves that the architecture allows: merging
the two cccs_psrc into one array of four devices and the two cccs_rdeg
likewise, folding cccs_rbody, and standing centred cells in two columns. We
made this estimate after the first drawing of the block, not before it as the
plan asks, and took none of those moves, so that every cell stays as it was
signed off. Only cccs_nsg was folded, to fit a bias row.

| Figure | Value |
|---|---|
| instances' cell area | 15338 um2 |
| block box | 124.58 by 502.38 um, 62587 um2 |
| fill | 25 % |
| stretch row area | at most 20000 um2, missed by a factor of 3.1 |

The box is the sign-off's figure cccs.area_um2 (`signoff run
signoff/cccs.toml` at commit 1b256cc). The sources grew from 140 to 160 um
with the resizing of M2 and M3 (thd_agree on the layout, below), which widened
the block by 5.2 um. Most of the empty space lies beside the
narrow centred cells (cccs_rin, cccs_rbody and the two cccs_rdeg are 12.6 to
13 um wide in rows 72 to 76 um wide), so the merges and two columns are where
the area is.

## Extraction with and without wire resistance

The sign-off extracts the block either with capacitance only (parasitics "c")
or with wire resistance as well ("rc"). The architecture asks for "rc", because
a few ohms in series with Rmos or a degeneration resistor are a percent-level
error. That is borne out: wire resistance takes 6.7 % off gain_high at tt and
4.5 % at ss. But the rc netlist is far heavier to simulate, so CI judges the
block on "c" and the rc figures are kept here from runs outside CI
(signoff/cccs_rc.toml).

| | c | rc |
|---|---|---|
| `signoff extract`, one core | 6.1 s | 23.7 s |
| capacitors, resistors | 264, 0 | 959, 42239 |
| gain_high at tt | 4.7069 | 4.3930 |
| tune bench at tt, one run | 31 s with extraction | 87 s |
| whole specification, 7 cores | 212 s | 1626 s |

The gains come from `signoff sim` of the tune bench at tt on each
configuration at commit 4f47be0, and the times from the same runs and from
`signoff run --only spec -j 7`. The rc netlist has 4110 nodes, but the
sign-off's reduction of Magic's resistor network leaves dense meshes on the
supplies: vss alone has 1389 nodes and over 30000 resistors. A Newton step then
costs 10 to 13 ms, against about 1 ms on the c netlist, and an operating point
from far away takes 200 to 260 steps of gmin stepping. The mc bench's 120 runs
take 89 core-minutes with rc, and the sign-off runs them once more, on one
core, for the no_width_compensation fault. doc/ci_budget.md has the times of
every bench.

## First figures of the extracted block

Every row of the specification at tt, ss and ff, on the block's schematic and
on the extracted block with capacitance only and with wire resistance, all at
commit a1626e8. The schematic column is `signoff sim signoff/cccs.toml tune
supply startup ac noise thd thd_loaded mc --schematic`, the c column `signoff
run signoff/cccs.toml` (the sign-off that CI runs), and the rc column `signoff
run signoff/cccs_rc.toml --only spec`. The offset rows give the end of mean +/-
3 sigma of 40 samples that lies further from zero.

| Row | Limit | Corner | Schematic | Extracted, c | Extracted, rc |
|---|---|---|---|---|---|
| gain_span_low | at most 2.1 | tt | 0.060 | 0.060 | 0.061 |
| gain_span_low | at most 2.1 | ss | 0.058 | 0.058 | 0.058 |
| gain_span_low | at most 2.1 | ff | 0.064 | 0.064 | 0.064 |
| gain_span_high | at least 2.5 | tt | 4.641 | 4.685 | 4.383 |
| gain_span_high | at least 2.5 | ss | 2.640 | 2.656 | 2.542 |
| gain_span_high | at least 2.5 | ff | 8.465 | 8.599 | 7.712 |
| gain_monotonic | at least 1 | tt | 1 | 1 | 1 |
| gain_monotonic | at least 1 | ss | 1 | 1 | 1 |
| gain_monotonic | at least 1 | ff | 1 | 1 | 1 |
| phase_lag_12m | at most 30 deg | tt, gain 2.1 | 17.40 | 21.04 | 21.43 |
| phase_lag_12m | at most 30 deg | tt, gain 2.5 | 18.34 | 22.31 | 22.72 |
| phase_lag_12m | at most 30 deg | ss, gain 2.1 | 19.80 | 23.70 | 24.10 |
| phase_lag_12m | at most 30 deg | ss, gain 2.5 | 21.05 | 25.29 | 25.70 |
| phase_lag_12m | at most 30 deg | ff, gain 2.1 | 15.39 | 18.71 | 19.12 |
| phase_lag_12m | at most 30 deg | ff, gain 2.5 | 16.07 | 19.73 | 20.15 |
| thd_fft | at most -45 dB | tt, gain 2.1 | -62.91 | -62.28 | -59.27 |
| thd_fft | at most -45 dB | tt, gain 2.5 | -54.64 | -54.40 | -52.61 |
| thd_fft | at most -45 dB | ss, gain 2.1 | -55.25 | -55.03 | -53.63 |
| thd_fft | at most -45 dB | ss, gain 2.5 | -50.75 | -50.53 | -49.49 |
| thd_fft | at most -45 dB | ff, gain 2.1 | -65.67 | -64.57 | -66.93 |
| thd_fft | at most -45 dB | ff, gain 2.5 | -61.39 | -60.92 | -57.55 |
| thd_poly | at most -45 dB | tt, gain 2.1 | -65.17 | -65.55 | -60.85 |
| thd_poly | at most -45 dB | tt, gain 2.5 | -55.54 | -55.67 | -53.51 |
| thd_poly | at most -45 dB | ss, gain 2.1 | -56.09 | -56.19 | -54.51 |
| thd_poly | at most -45 dB | ss, gain 2.5 | -51.49 | -51.55 | -50.33 |
| thd_poly | at most -45 dB | ff, gain 2.1 | -66.08 | -65.69 | -70.15 |
| thd_poly | at most -45 dB | ff, gain 2.5 | -63.02 | -63.33 | -58.71 |
| thd_agree | at most 3 dB | tt, gain 2.1 | 2.260 | 3.262 | 1.587 |
| thd_agree | at most 3 dB | tt, gain 2.5 | 0.903 | 1.274 | 0.899 |
| thd_agree | at most 3 dB | ss, gain 2.1 | 0.841 | 1.159 | 0.883 |
| thd_agree | at most 3 dB | ss, gain 2.5 | 0.744 | 1.015 | 0.839 |
| thd_agree | at most 3 dB | ff, gain 2.1 | 0.404 | 1.117 | 3.220 |
| thd_agree | at most 3 dB | ff, gain 2.5 | 1.625 | 2.406 | 1.161 |
| noise_1m | at most 20 pA/rtHz | tt, gain 2.1 | 5.683 | 5.689 | 5.638 |
| noise_1m | at most 20 pA/rtHz | tt, gain 2.5 | 5.064 | 5.069 | 5.025 |
| noise_1m | at most 20 pA/rtHz | ss, gain 2.1 | 6.151 | 6.156 | 6.096 |
| noise_1m | at most 20 pA/rtHz | ss, gain 2.5 | 5.562 | 5.566 | 5.514 |
| noise_1m | at most 20 pA/rtHz | ff, gain 2.1 | 5.307 | 5.313 | 5.261 |
| noise_1m | at most 20 pA/rtHz | ff, gain 2.5 | 4.658 | 4.664 | 4.621 |
| supply_current | at most 1.5 mA | tt | 0.362 | 0.362 | 0.362 |
| supply_current | at most 1.5 mA | ss | 0.357 | 0.357 | 0.358 |
| supply_current | at most 1.5 mA | ff | 0.363 | 0.363 | 0.363 |
| startup | at least 1 | tt | 1 | 1 | 1 |
| startup | at least 1 | ss | 1 | 1 | 1 |
| startup | at least 1 | ff | 1 | 1 | 1 |
| offset_diff | within 3 uA | tt, gain 2.5 | -1.96 | -2.39 | 2.37 |
| offset_diff | within 3 uA | ss, gain 2.5 | -1.99 | -2.51 | 2.48 |
| offset_diff | within 3 uA | ff, gain 2.5 | -2.06 | -2.38 | 2.36 |
| offset_cm | within 3 uA | tt, gain 2.5 | 0.82 | -0.94 | 0.98 |
| offset_cm | within 3 uA | ss, gain 2.5 | -0.77 | -0.88 | 0.87 |
| offset_cm | within 3 uA | ff, gain 2.5 | 0.98 | -1.02 | 1.14 |
| thd_fft_loaded | at most -45 dB | tt, gain 2.1 | -61.44 | -60.96 | -58.10 |
| thd_fft_loaded | at most -45 dB | tt, gain 2.5 | -53.77 | -53.55 | -51.82 |
| thd_fft_loaded | at most -45 dB | ss, gain 2.1 | -54.38 | -54.19 | -52.82 |
| thd_fft_loaded | at most -45 dB | ss, gain 2.5 | -50.03 | -49.83 | -48.79 |
| thd_fft_loaded | at most -45 dB | ff, gain 2.1 | -66.66 | -65.34 | -66.26 |
| thd_fft_loaded | at most -45 dB | ff, gain 2.5 | -60.03 | -59.67 | -56.49 |
| hd2 | at most -55 dB (stretch) | tt, gain 2.1 | -123.5 | -112.3 | -77.24 |
| hd2 | at most -55 dB (stretch) | tt, gain 2.5 | -123.4 | -111.7 | -75.13 |
| hd2 | at most -55 dB (stretch) | ss, gain 2.1 | -123.4 | -112.5 | -75.64 |
| hd2 | at most -55 dB (stretch) | ss, gain 2.5 | -123.4 | -111.1 | -73.87 |
| hd2 | at most -55 dB (stretch) | ff, gain 2.1 | -123.4 | -109.7 | -79.94 |
| hd2 | at most -55 dB (stretch) | ff, gain 2.5 | -123.4 | -109.9 | -77.07 |
| halfpath_mismatch | none (3 sigma, %) | tt, gain 2.5 | 1.71 | 1.57 | -1.78 |

Every binding row passes on both extractions except thd_agree, which misses at
tt and gain 2.1 with capacitance only (3.26 dB) and at ff and 2.1 with wire
resistance (3.22 dB), near the static null of HD3. The moves from the schematic
that the next step has to explain are these: the phase lag at 12 MHz rises by
3.3 to 4.7 degrees, the differential offset by 0.3 to 0.5 uA, gain_high with
wire resistance falls by 4 to 9 %, and HD2 with wire resistance rises to -74 to
-80 dB. We have not analysed their causes in the extracted netlist yet, except
for gain_high (Floorplan, above), and the review links HD2 to the wiring of
vbp and vdd (doc/design_review.rst, row B2).

## The crossings

Every bench was run once outside CI on the extracted block, with capacitance
only, at the four crossings of signoff/crossings.toml: `signoff sim
signoff/crossings.toml tune supply startup ac noise thd thd_loaded mc --corner
ss_cold,ff_hot,ss_rhigh,ff_rlow` at commit a1626e8. The offset rows give the
end of mean +/- 3 sigma that lies further from zero.

| Row | Limit | Gain | ss_cold | ff_hot | ss_rhigh | ff_rlow |
|---|---|---|---|---|---|---|
| gain_span_low | at most 2.1 | - | 0.063 | 0.058 | 0.061 | 0.060 |
| gain_span_high | at least 2.5 | - | 5.104 | 3.453 | 3.507 | 6.475 |
| gain_monotonic | at least 1 | - | 1 | 1 | 1 | 1 |
| phase_lag_12m | at most 30 deg | 2.1 | 18.98 | 23.90 | 23.63 | 18.37 |
| phase_lag_12m | at most 30 deg | 2.5 | 20.20 | 25.25 | 25.06 | 19.47 |
| thd_fft | at most -45 dB | 2.1 | -60.72 | -55.72 | -60.32 | -62.52 |
| thd_fft | at most -45 dB | 2.5 | -54.37 | -49.28 | -52.63 | -55.44 |
| thd_poly | at most -45 dB | 2.1 | -62.47 | -58.43 | -64.34 | -64.28 |
| thd_poly | at most -45 dB | 2.5 | -55.46 | -50.62 | -54.14 | -56.40 |
| thd_agree | at most 3 dB | 2.1 | 1.755 | 2.705 | 4.019 | 1.759 |
| thd_agree | at most 3 dB | 2.5 | 1.092 | 1.342 | 1.513 | 0.954 |
| noise_1m | at most 20 pA/rtHz | 2.1 | 5.541 | 5.694 | 5.685 | 5.616 |
| noise_1m | at most 20 pA/rtHz | 2.5 | 4.937 | 5.070 | 5.075 | 4.984 |
| supply_current | at most 1.5 mA | - | 0.345 | 0.362 | 0.351 | 0.365 |
| startup | at least 1 | - | 1 | 1 | 1 | 1 |
| offset_diff | within 3 uA | 2.5 | -2.71 | -2.13 | -2.14 | -2.73 |
| offset_cm | within 3 uA | 2.5 | -1.57 | 1.28 | -0.83 | -1.35 |
| thd_fft_loaded | at most -45 dB | 2.1 | -59.97 | -54.18 | -57.96 | -61.76 |
| thd_fft_loaded | at most -45 dB | 2.5 | -53.85 | -48.23 | -51.10 | -54.94 |
| hd2 | at most -55 dB (stretch) | 2.1 | -113.9 | -110.6 | -109.6 | -114.7 |
| hd2 | at most -55 dB (stretch) | 2.5 | -112.9 | -110.3 | -108.9 | -114.0 |
| halfpath_mismatch | none (3 sigma, %) | 2.5 | 1.84 | 1.48 | 1.48 | 1.83 |

One row misses. thd_agree reads 4.02 dB at ss_rhigh and gain 2.1, where the
static HD3 is near its null, as at tt and 2.1. It is not mended yet.

The differential offset is close to its limit at ss_cold and ff_rlow. The same
run at commit e2fc883, whose layout differs only in cccs_nsg (16 fingers of
9 um then), gave -3.07 and -3.09 uA there, a miss, and this one gives -2.71 and
-2.73 uA. The extracted netlist numbers its devices anew with every layout, so
each sample's mismatch falls on other devices, and the two runs are two
draws of 40 samples. Their difference of about 0.35 uA is the spread of such a
figure, not a change of design, so we read the offset margin at these
crossings as nil. The crossings have not been run with wire resistance.

## Matched nets

The two halves of the block are drawn as mirror images, so each net of one half has a partner in the other. We compare eight such pairs on the netlist that the sign-off extracts with wire resistance (`parasitics = "rc"`): iinp/iinn, xp/xn, vop/von, sip/sin, sop/son, ncp/ncn, pcp/pcn and ioutp/ioutn. `make matched` extracts the block and prints two figures for each net:

| Figure | What it is |
|---|---|
| capacitance | the sum of every capacitor from a piece of the net (the node named as the net, or one named NET__something) to any other net |
| series resistance | the resistance from the net's own node, where the top cell's label sits, to all of the net's device terminals shorted together |

The device terminals are the nodes of the net that appear on a device line (X, M, D, Q or J, or an R line that names a model rather than giving a value). The series resistance is found by grounding them, injecting 1 A at the net's node and eliminating the inner nodes of the net's resistor network one at a time. We do not use the sum of the net's resistors, because the extractor reduces Magic's network by eliminating inner nodes, which leaves dense meshes of large resistors whose sum means nothing. On cccs_sf the sums of mirror-image nets differ by 45 to 107 % although Magic's raw network gives equal sums, while the series resistance of the same nets agrees to the last printed digit.

A pair fails when its two figures differ by more than 2 % of their mean or a floor, whichever is larger. The floor is 0.2 fF for capacitance and 0.2 ohm for resistance, so a via's worth of difference does not fail a pair of short nets. A net that is missing, has no capacitor, has no node of its own name, has no device terminal, or whose node reaches no terminal through its wires fails its pair with a line naming the net.

`make matched` at commit a1626e8 prints the following, and no pair fails.

| Pair | C p (fF) | C n (fF) | C mismatch (%) | R p (ohm) | R n (ohm) | R mismatch (%) |
|---|---|---|---|---|---|---|
| iinp/iinn | 82.005 | 81.488 | +0.63 | 18.401 | 18.456 | -0.30 |
| xp/xn | 170.325 | 171.205 | -0.51 | 9.832 | 9.838 | -0.06 |
| vop/von | 146.392 | 146.506 | -0.08 | 7.280 | 7.285 | -0.06 |
| sip/sin | 74.728 | 75.294 | -0.75 | 13.164 | 13.182 | -0.14 |
| sop/son | 74.728 | 75.294 | -0.75 | 13.164 | 13.182 | -0.14 |
| ncp/ncn | 75.930 | 76.539 | -0.80 | 19.868 | 19.868 | +0.00 |
| pcp/pcn | 74.038 | 74.038 | +0.00 | 13.524 | 13.551 | -0.20 |
| ioutp/ioutn | 34.557 | 34.557 | +0.00 | 17.628 | 17.628 | +0.00 |

The report's resistance does not cover every path that matters. It measures
each net from its label to all its device terminals together, so it misses a
difference between the devices of one net, and it leaves out the shared nets
vbp, vdd and sg, where the block's wiring does put an offset (doc/design_review.rst,
rows B2 and B4).

At commit fd7b633 the two cccs_rdeg were drawn unmirrored, and the ends of
sip and sin crossed the axis on separate tracks. Their capacitances then
differed by 1.98 %, 0.014 fF inside the limit. Drawn mirrored, each end stays
on its own side and shares its twin's track, and the difference is 0.75 %.

cccs_rin is not symmetric inside. Its a1 and b1 strips lie at different
heights and its A ends sit on the outer bars, so the cell alone gave iinp and
iinn 3.35 and 2.19 fF to vss. The cell is not changed, so the asymmetry is
still there, but in the block the two nets' totals agree within 0.52 fF
(0.63 %), inside the limit. We have not split the 0.52 fF into its parts.

The series resistance of all sixteen nets was checked once against a dense solve (numpy) of the same conductance matrix, and the two agreed within 1e-6 ohm. The report's tests also hold two small networks whose resistance is worked out by hand.

### Capacitance of ioutp by hand

We checked the extracted 34.47 fF of ioutp (layout of commit fd7b633; 34.56 fF at a1626e8) against an estimate from its drawn wire and the kit's values in Magic's tech file for sky130A (extract section, in aF/um² for area and aF/um for fringe and sidewall). Sidewall coupling between two parallel edges of one layer is the file's value divided by the spacing plus the file's offset, so metal2 at 0.3 um spacing gives 50 / (0.3 + 0.3) = 83.3 aF/um. We confirmed that law with Magic on three parallel metal2 wires before using it.

At the top level, ioutp leaves cccs_ncas through a metal3 stub (0.4 x 6.65 um), runs along a metal2 track (23.09 x 0.3 um) to a metal3 riser (0.4 x 11.31 um), comes back along a second metal2 track (22.91 x 0.3 um) to a metal3 stub over cccs_pcas (0.4 x 8.28 um), and reaches the top edge through a metal2 leg (0.3 x 3.15 um). Each track has a neighbour 0.3 um away on both sides (vcn and ncp along the first, vcp and pcp along the second), and the riser and both stubs have one (pcp at 0.4 um, ncp and pcp at 0.3 um). Inside each cascode cell the drain is a metal2 bus (21.99 x 0.29 um) 0.15 um from the source bus, eight metal1 strips (0.29 x 3.6 um) 1.0 um from the source strips on either side, and eight local-interconnect strips (0.17 x 3.04 um) beside the gate fingers. The two cells are drawn alike.

| Part | Kit value | Estimate (fF) |
|---|---|---|
| top-level metal2 area, 14.75 um² | 17.5 aF/um² | 0.26 |
| top-level metal3 area, 10.50 um² | 12.37 aF/um² | 0.13 |
| metal2 edges with no neighbour, 14.4 um | 37.76 aF/um | 0.54 |
| metal3 edges with no neighbour, 28.0 um | 40.99 aF/um | 1.15 |
| metal2 tracks to their neighbours, 85.4 um at 0.3 um | 50 / (s + 0.3) | 7.12 |
| metal3 riser and stubs to their neighbours | 74 / (s + 0.4) | 2.53 |
| drain bus to source bus, 2 x 21.99 um at 0.15 um | 50 / (s + 0.3) | 4.89 |
| drain bus area, free edge and crossings over source metal1 | 17.5, 37.76 and 133.86 | 2.13 |
| drain metal1 strips to source strips, 2 x 57.7 um at 1.0 um | 44 / (s + 0.25) | 4.06 |
| drain local interconnect beside the gates, 2 x 48.6 um | 51.85 aF/um | 5.04 |
| total | | 27.85 |

The estimate is 0.81 of the extracted figure, well within a factor of 1.5. By neighbour it is also close: 7.0 against 8.8 fF to ncp, 8.2 against 10.0 fF to pcp, 4.3 against 5.6 fF to each of vcn and vcp, and 4.0 against 4.4 fF to the supplies. We left out the fringe from metal1 and poly onto the other layers inside the cells, the shielding that Magic applies to fringe near a neighbour, coupling beyond the nearest neighbour, crossings of other nets' metal3 over the tracks, and the contacts and vias. The drain junctions are not wiring and belong to the device models.
