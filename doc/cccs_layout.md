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
| 6 to 10 | cccs_nsg, cccs_nmul, cccs_nref, cccs_ncb, cccs_pbias, cccs_pcb, cccs_sgf, cccs_sgs, cccs_rdeg1 | bias rows |
| 11 | cccs_psrc (followers' sources) | centred, mirrored |
| 12 | cccs_rdeg (their degeneration) | centred, mirrored |
| 13 | cccs_psrc (outputs' sources) | centred, mirrored |
| 14 | cccs_rdeg (their degeneration) | centred, mirrored |
| 15 | cccs_ncas | per-half pair |
| 16 | cccs_pcas | per-half pair |

The bias rows sit between the signal ground and the sources, where their nets
are needed. Most of them (vbp, vcn, vcp) go up, and sg goes down to cccs_rin.
cccs_nsg, first 48 fingers of 3/2 um in a cell 114 um long, is folded to 16
fingers of 9/2 um, the same W and L, so that it fits a bias row.

Rmos stands right over the follower pair. The follower's source is where its
loop holds the input voltage, and the Rmos current must not cross wire between
there and Rmos, because any resistance in that path adds to Rmos and lowers the
gain. The follower's source and Rmos therefore meet on a track three pitches
wide in the channel between them, and M2 takes the current on its own branch
through the trunk. Drawn first with the usual order (follower, M2/M3, Rmos), the
extracted gain_high at ss was 2.4933, under the row's 2.5. Moved and widened,
the resistance from the followers' sources to the Rmos terminals fell from
157 to 120 ohm and gain_high at ss rose to 2.5505. Of the 120 ohm, about 100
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

The 31 instances' LEF boxes come to 14689 um2, and the eight centred cells
stacked on the axis to 293.6 um with no channel between them. The stretch row
of 20000 um2 needs a fill of 73 % at that cell area, and a column as wide as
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
| instances' cell area | 14689 um2 |
| block box | 119.42 by 482.94 um, 57672 um2 |
| fill | 25 % |
| stretch row area | at most 20000 um2, missed by a factor of 2.9 |

The box is the sign-off's figure cccs.area_um2 (`signoff run
signoff/cccs.toml` at commit 07c8e95). Most of the empty space lies beside the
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
on the extracted block with capacitance only and with wire resistance. The
schematic column is `signoff sim signoff/cccs.toml tune supply startup ac noise
thd thd_loaded mc --schematic` at commit 13effc3, the c column `signoff run
signoff/cccs.toml` at commit 07c8e95 (the sign-off's own run), and the rc
column `signoff run signoff/cccs_rc.toml --only spec` at commit 4f47be0 with the
same layout, except noise, which is `signoff sim signoff/cccs_rc.toml noise` at
commit 07c8e95. The offset rows are |mean| + 3 sigma of 40 samples.

| Row | Limit | Corner | Schematic | Extracted, c | Extracted, rc |
|---|---|---|---|---|---|
| gain_span_low | at most 2.1 | tt | 0.061 | 0.061 | 0.061 |
| gain_span_low | at most 2.1 | ss | 0.058 | 0.058 | 0.058 |
| gain_span_low | at most 2.1 | ff | 0.064 | 0.064 | 0.064 |
| gain_span_high | at least 2.5 | tt | 4.662 | 4.707 | 4.393 |
| gain_span_high | at least 2.5 | ss | 2.655 | 2.671 | 2.551 |
| gain_span_high | at least 2.5 | ff | 8.495 | 8.631 | 7.725 |
| gain_monotonic | at least 1 | tt | 1 | 1 | 1 |
| gain_monotonic | at least 1 | ss | 1 | 1 | 1 |
| gain_monotonic | at least 1 | ff | 1 | 1 | 1 |
| phase_lag_12m | at most 30 deg | tt, gain 2.1 | 17.40 | 21.05 | 21.50 |
| phase_lag_12m | at most 30 deg | tt, gain 2.5 | 18.33 | 22.32 | 22.80 |
| phase_lag_12m | at most 30 deg | ss, gain 2.1 | 19.80 | 23.70 | 24.17 |
| phase_lag_12m | at most 30 deg | ss, gain 2.5 | 21.04 | 25.29 | 25.78 |
| phase_lag_12m | at most 30 deg | ff, gain 2.1 | 15.39 | 18.73 | 19.19 |
| phase_lag_12m | at most 30 deg | ff, gain 2.5 | 16.07 | 19.75 | 20.23 |
| thd_fft | at most -45 dB | tt, gain 2.1 | -62.96 | -62.34 | -59.38 |
| thd_fft | at most -45 dB | tt, gain 2.5 | -54.67 | -54.43 | -52.66 |
| thd_fft | at most -45 dB | ss, gain 2.1 | -55.28 | -55.07 | -53.64 |
| thd_fft | at most -45 dB | ss, gain 2.5 | -50.78 | -50.56 | -49.48 |
| thd_fft | at most -45 dB | ff, gain 2.1 | -65.64 | -64.54 | -66.83 |
| thd_fft | at most -45 dB | ff, gain 2.5 | -61.42 | -60.96 | -57.68 |
| thd_poly | at most -45 dB | tt, gain 2.1 | -65.23 | -65.61 | -61.06 |
| thd_poly | at most -45 dB | tt, gain 2.5 | -55.57 | -55.70 | -53.59 |
| thd_poly | at most -45 dB | ss, gain 2.1 | -56.12 | -56.22 | -54.55 |
| thd_poly | at most -45 dB | ss, gain 2.5 | -51.52 | -51.57 | -50.34 |
| thd_poly | at most -45 dB | ff, gain 2.1 | -66.04 | -65.65 | -70.05 |
| thd_poly | at most -45 dB | ff, gain 2.5 | -63.05 | -63.36 | -58.92 |
| thd_agree | at most 3 dB | tt, gain 2.1 | 2.273 | 3.270 | 1.682 |
| thd_agree | at most 3 dB | tt, gain 2.5 | 0.903 | 1.270 | 0.935 |
| thd_agree | at most 3 dB | ss, gain 2.1 | 0.841 | 1.155 | 0.910 |
| thd_agree | at most 3 dB | ss, gain 2.5 | 0.744 | 1.012 | 0.861 |
| thd_agree | at most 3 dB | ff, gain 2.1 | 0.397 | 1.106 | 3.218 |
| thd_agree | at most 3 dB | ff, gain 2.5 | 1.630 | 2.400 | 1.236 |
| noise_1m | at most 20 pA/rtHz | tt, gain 2.1 | 5.683 | 5.689 | 5.638 |
| noise_1m | at most 20 pA/rtHz | tt, gain 2.5 | 5.064 | 5.069 | 5.026 |
| noise_1m | at most 20 pA/rtHz | ss, gain 2.1 | 6.151 | 6.156 | 6.099 |
| noise_1m | at most 20 pA/rtHz | ss, gain 2.5 | 5.563 | 5.567 | no value (nan) |
| noise_1m | at most 20 pA/rtHz | ff, gain 2.1 | 5.306 | 5.313 | 5.259 |
| noise_1m | at most 20 pA/rtHz | ff, gain 2.5 | 4.658 | 4.664 | 4.619 |
| supply_current | at most 1.5 mA | tt | 0.362 | 0.362 | 0.361 |
| supply_current | at most 1.5 mA | ss | 0.357 | 0.357 | 0.356 |
| supply_current | at most 1.5 mA | ff | 0.363 | 0.363 | 0.362 |
| startup | at least 1 | tt | 1 | 1 | 1 |
| startup | at least 1 | ss | 1 | 1 | 1 |
| startup | at least 1 | ff | 1 | 1 | 1 |
| offset_diff | within 3 uA | tt, gain 2.5 | 1.952 | 2.461 | 2.584 |
| offset_diff | within 3 uA | ss, gain 2.5 | 1.980 | 2.579 | 2.737 |
| offset_diff | within 3 uA | ff, gain 2.5 | 2.046 | 2.469 | 2.565 |
| offset_cm | within 3 uA | tt, gain 2.5 | 0.807 | 0.768 | 0.956 |
| offset_cm | within 3 uA | ss, gain 2.5 | 0.705 | 0.683 | 0.858 |
| offset_cm | within 3 uA | ff, gain 2.5 | 0.968 | 0.913 | 1.103 |
| thd_fft_loaded | at most -45 dB | tt, gain 2.1 | -61.43 | -60.96 | -58.20 |
| thd_fft_loaded | at most -45 dB | tt, gain 2.5 | -53.77 | -53.55 | -51.87 |
| thd_fft_loaded | at most -45 dB | ss, gain 2.1 | -54.38 | -54.19 | -52.82 |
| thd_fft_loaded | at most -45 dB | ss, gain 2.5 | -50.02 | -49.83 | -48.77 |
| thd_fft_loaded | at most -45 dB | ff, gain 2.1 | -66.64 | -65.33 | -66.26 |
| thd_fft_loaded | at most -45 dB | ff, gain 2.5 | -60.03 | -59.68 | -56.62 |
| hd2 | at most -55 dB (stretch) | tt, gain 2.1 | -123.5 | -112.7 | -80.15 |
| hd2 | at most -55 dB (stretch) | tt, gain 2.5 | -123.4 | -112.3 | -77.86 |
| hd2 | at most -55 dB (stretch) | ss, gain 2.1 | -123.4 | -113.1 | -76.95 |
| hd2 | at most -55 dB (stretch) | ss, gain 2.5 | -123.4 | -111.8 | -74.30 |
| hd2 | at most -55 dB (stretch) | ff, gain 2.1 | -123.4 | -109.8 | -79.84 |
| hd2 | at most -55 dB (stretch) | ff, gain 2.5 | -123.4 | -110.2 | -78.86 |
| halfpath_mismatch | none (3 sigma, %) | tt, gain 2.5 | 1.704 | 1.273 | 1.382 |
## The crossings

Every bench was run once outside CI on the extracted block, with capacitance
only, at the four crossings of signoff/crossings.toml: `signoff sim
signoff/crossings.toml tune supply startup ac noise thd thd_loaded mc --corner
ss_cold,ff_hot,ss_rhigh,ff_rlow` at commit e2fc883. The offset rows give the
end of mean +/- 3 sigma that lies further from zero.

| Row | Limit | Gain | ss_cold | ff_hot | ss_rhigh | ff_rlow |
|---|---|---|---|---|---|---|
| gain_span_low | at most 2.1 | - | 0.063 | 0.058 | 0.061 | 0.060 |
| gain_span_high | at least 2.5 | - | 5.136 | 3.469 | 3.528 | 6.498 |
| gain_monotonic | at least 1 | - | 1 | 1 | 1 | 1 |
| phase_lag_12m | at most 30 deg | 2.1 | 18.99 | 23.90 | 23.64 | 18.38 |
| phase_lag_12m | at most 30 deg | 2.5 | 20.20 | 25.24 | 25.07 | 19.48 |
| thd_fft | at most -45 dB | 2.1 | -60.76 | -56.09 | -60.40 | -62.56 |
| thd_fft | at most -45 dB | 2.5 | -54.40 | -49.54 | -52.68 | -55.46 |
| thd_poly | at most -45 dB | 2.1 | -62.52 | -58.89 | -64.44 | -64.31 |
| thd_poly | at most -45 dB | 2.5 | -55.49 | -50.91 | -54.19 | -56.41 |
| thd_agree | at most 3 dB | 2.1 | 1.757 | 2.806 | 4.036 | 1.757 |
| thd_agree | at most 3 dB | 2.5 | 1.090 | 1.363 | 1.507 | 0.951 |
| noise_1m | at most 20 pA/rtHz | 2.1 | 5.541 | 5.694 | 5.685 | 5.616 |
| noise_1m | at most 20 pA/rtHz | 2.5 | 4.937 | 5.070 | 5.075 | 4.985 |
| supply_current | at most 1.5 mA | - | 0.345 | 0.362 | 0.351 | 0.365 |
| startup | at least 1 | - | 1 | 1 | 1 | 1 |
| offset_diff | within 3 uA | 2.5 | -3.07 | -2.31 | -2.31 | -3.09 |
| offset_cm | within 3 uA | 2.5 | -1.61 | 1.26 | -0.87 | -1.37 |
| thd_fft_loaded | at most -45 dB | 2.1 | -60.00 | -54.47 | -57.93 | -61.78 |
| thd_fft_loaded | at most -45 dB | 2.5 | -53.86 | -48.46 | -51.08 | -54.95 |
| hd2 | at most -55 dB (stretch) | 2.1 | -114.4 | -110.9 | -110.0 | -115.1 |
| hd2 | at most -55 dB (stretch) | 2.5 | -113.5 | -110.6 | -109.4 | -114.5 |
| halfpath_mismatch | none (3 sigma, %) | 2.5 | -1.58 | -1.31 | -1.33 | -1.57 |

Two rows miss. The differential offset reaches -3.07 uA at ss_cold and
-3.09 uA at ff_rlow, against 3 uA. On the schematic those crossings gave 2.95
uA, and the extracted block reads about 0.5 uA higher at every corner (First
figures, above), a shift whose cause we have not analysed yet. thd_agree reads
4.04 dB at ss_rhigh and gain 2.1, where the static HD3 is near its null (-64.4
dB), as at tt and 2.1. Neither is mended yet and neither crossing is a corner
of the configuration. The crossings have not been run with wire resistance.

## Matched nets

The two halves of the block are drawn as mirror images, so each net of one half has a partner in the other. We compare eight such pairs on the netlist that the sign-off extracts with wire resistance (`parasitics = "rc"`): iinp/iinn, xp/xn, vop/von, sip/sin, sop/son, ncp/ncn, pcp/pcn and ioutp/ioutn. `make matched` extracts the block and prints two figures for each net:

| Figure | What it is |
|---|---|
| capacitance | the sum of every capacitor from a piece of the net (the node named as the net, or one named NET__something) to any other net |
| series resistance | the resistance from the net's own node, where the top cell's label sits, to all of the net's device terminals shorted together |

The device terminals are the nodes of the net that appear on a device line (X, M, D, Q or J, or an R line that names a model rather than giving a value). The series resistance is found by grounding them, injecting 1 A at the net's node and eliminating the inner nodes of the net's resistor network one at a time. We do not use the sum of the net's resistors, because the extractor reduces Magic's network by eliminating inner nodes, which leaves dense meshes of large resistors whose sum means nothing. On cccs_sf the sums of mirror-image nets differ by 45 to 107 % although Magic's raw network gives equal sums, while the series resistance of the same nets agrees to the last printed digit.

A pair fails when its two figures differ by more than 2 % of their mean or a floor, whichever is larger. The floor is 0.2 fF for capacitance and 0.2 ohm for resistance, so a via's worth of difference does not fail a pair of short nets. A net that is missing, has no capacitor, has no node of its own name, has no device terminal, or whose node reaches no terminal through its wires fails its pair with a line naming the net.

`make matched` at commit 07c8e95, whose layout is that of commit 4f47be0,
prints the following, and no pair fails.

| Pair | C p (fF) | C n (fF) | C mismatch (%) | R p (ohm) | R n (ohm) | R mismatch (%) |
|---|---|---|---|---|---|---|
| iinp/iinn | 84.448 | 83.931 | +0.61 | 18.384 | 18.439 | -0.30 |
| xp/xn | 169.410 | 170.122 | -0.42 | 9.775 | 9.781 | -0.06 |
| vop/von | 147.793 | 147.910 | -0.08 | 7.248 | 7.252 | -0.06 |
| sip/sin | 75.584 | 76.150 | -0.75 | 13.129 | 13.147 | -0.14 |
| sop/son | 75.584 | 76.150 | -0.75 | 13.129 | 13.147 | -0.14 |
| ncp/ncn | 75.240 | 75.759 | -0.69 | 19.743 | 19.743 | -0.00 |
| pcp/pcn | 74.058 | 74.058 | -0.00 | 13.507 | 13.534 | -0.20 |
| ioutp/ioutn | 34.473 | 34.473 | +0.00 | 17.622 | 17.622 | +0.00 |

At commit fd7b633 the two cccs_rdeg were drawn unmirrored, and the ends of
sip and sin crossed the axis on separate tracks. Their capacitances then
differed by 1.98 %, 0.014 fF inside the limit. Drawn mirrored, each end stays
on its own side and shares its twin's track, and the difference is 0.75 %.

cccs_rin is not symmetric inside. Its a1 and b1 strips lie at different
heights and its A ends sit on the outer bars, so the cell alone gave iinp and
iinn 3.35 and 2.19 fF to vss. The cell is not changed, so the asymmetry is
still there, but in the block the two nets' totals agree within 0.52 fF
(0.61 %), inside the limit. We have not split the 0.52 fF into its parts.

The series resistance of all sixteen nets was checked once against a dense solve (numpy) of the same conductance matrix, and the two agreed within 1e-6 ohm. The report's tests also hold two small networks whose resistance is worked out by hand.

### Capacitance of ioutp by hand

We checked the extracted 34.47 fF of ioutp against an estimate from its drawn wire and the kit's values in Magic's tech file for sky130A (extract section, in aF/um² for area and aF/um for fringe and sidewall). Sidewall coupling between two parallel edges of one layer is the file's value divided by the spacing plus the file's offset, so metal2 at 0.3 um spacing gives 50 / (0.3 + 0.3) = 83.3 aF/um. We confirmed that law with Magic on three parallel metal2 wires before using it.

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
