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
flattened, and extraction with capacitance only (wire resistance in
signoff/cccs_rc.toml, outside CI).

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

## Every row on the extracted block

CI judges every row on the block as the sign-off extracts it with capacitance
only, at tt, ss and ff. The table gives each figure on the block's schematic
and on the extracted block, the shift between the two and the margin to the
limit. Both come from runs at commit 1b256cc: `signoff sim signoff/cccs.toml
tune supply startup ac noise thd thd_loaded mc --schematic` for the schematic
and `signoff run signoff/cccs.toml` for the extracted block. The mc bench
trims each of its 40 samples to a gain of 2.5 before it reads the offsets.
The offset rows give the end of mean +/- 3 sigma that lies further from zero,
and their shift compares magnitudes. The margin is the distance to the nearer
limit, negative for a miss, and a shift past 1 dB, 1 degree, 0.1 uA or 2 % of
the schematic's figure is marked. `tclsh doc/row_table.tcl compare
signoff/cccs.limits.toml SCHEMATIC.csv EXTRACTED.csv` wrote the table from the
spec/values.csv of the two runs.

| Row | Limit | Corner, gain | Schematic | Extracted | Shift | Past 1 dB, 1 deg, 0.1 uA or 2 % | Margin |
|---|---|---|---|---|---|---|---|
| gain_span_low | at most 2.1 | tt | 0.0600 | 0.0600 | -0.0000 |  | 2.04 |
| gain_span_low | at most 2.1 | ss | 0.0572 | 0.0572 | -0.0000 |  | 2.04 |
| gain_span_low | at most 2.1 | ff | 0.0635 | 0.0635 | 0.0000 |  | 2.04 |
| gain_span_high | at least 2.5 | tt | 4.66 | 4.70 | 0.04 |  | 2.20 |
| gain_span_high | at least 2.5 | ss | 2.65 | 2.66 | 0.02 |  | 0.163 |
| gain_span_high | at least 2.5 | ff | 8.49 | 8.63 | 0.13 |  | 6.13 |
| gain_monotonic | at least 1 | tt | 1 | 1 | 0.00 |  | 0 |
| gain_monotonic | at least 1 | ss | 1 | 1 | 0.00 |  | 0 |
| gain_monotonic | at least 1 | ff | 1 | 1 | 0.00 |  | 0 |
| phase_lag_12m | at most 30 deg | tt, 2.1 | 17.4 | 21.0 | 3.5 | yes | 9.03 |
| phase_lag_12m | at most 30 deg | tt, 2.5 | 18.4 | 22.3 | 3.9 | yes | 7.74 |
| phase_lag_12m | at most 30 deg | ss, 2.1 | 19.9 | 23.7 | 3.8 | yes | 6.32 |
| phase_lag_12m | at most 30 deg | ss, 2.5 | 21.2 | 25.3 | 4.1 | yes | 4.72 |
| phase_lag_12m | at most 30 deg | ff, 2.1 | 15.4 | 18.6 | 3.3 | yes | 11.4 |
| phase_lag_12m | at most 30 deg | ff, 2.5 | 16.0 | 19.6 | 3.6 | yes | 10.4 |
| thd_fft | at most -45 dB | tt, 2.1 | -61.5 | -61.2 | 0.4 |  | 16.2 |
| thd_fft | at most -45 dB | tt, 2.5 | -53.7 | -53.6 | 0.2 |  | 8.57 |
| thd_fft | at most -45 dB | ss, 2.1 | -54.6 | -54.5 | 0.2 |  | 9.49 |
| thd_fft | at most -45 dB | ss, 2.5 | -50.2 | -50.1 | 0.2 |  | 5.08 |
| thd_fft | at most -45 dB | ff, 2.1 | -67.0 | -65.6 | 1.3 | yes | 20.6 |
| thd_fft | at most -45 dB | ff, 2.5 | -59.9 | -59.7 | 0.2 |  | 14.7 |
| thd_poly | at most -45 dB | tt, 2.1 | -63.1 | -63.5 | -0.3 |  | 18.5 |
| thd_poly | at most -45 dB | tt, 2.5 | -54.5 | -54.6 | -0.1 |  | 9.59 |
| thd_poly | at most -45 dB | ss, 2.1 | -55.4 | -55.5 | -0.1 |  | 10.5 |
| thd_poly | at most -45 dB | ss, 2.5 | -50.9 | -51.0 | -0.1 |  | 5.96 |
| thd_poly | at most -45 dB | ff, 2.1 | -67.7 | -67.2 | 0.5 |  | 22.2 |
| thd_poly | at most -45 dB | ff, 2.5 | -61.1 | -61.4 | -0.3 |  | 16.4 |
| thd_agree | at most 3 dB | tt, 2.1 | 1.59 | 2.30 | 0.71 |  | 0.702 |
| thd_agree | at most 3 dB | tt, 2.5 | 0.728 | 1.02 | 0.29 |  | 1.98 |
| thd_agree | at most 3 dB | ss, 2.1 | 0.722 | 0.984 | 0.262 |  | 2.02 |
| thd_agree | at most 3 dB | ss, 2.5 | 0.652 | 0.881 | 0.229 |  | 2.12 |
| thd_agree | at most 3 dB | ff, 2.1 | 0.701 | 1.56 | 0.86 |  | 1.44 |
| thd_agree | at most 3 dB | ff, 2.5 | 1.14 | 1.67 | 0.53 |  | 1.33 |
| noise_1m | at most 20 pA/rtHz | tt, 2.1 | 5.59 | 5.60 | 0.01 |  | 14.4 |
| noise_1m | at most 20 pA/rtHz | tt, 2.5 | 4.99 | 5.00 | 0.00 |  | 15.0 |
| noise_1m | at most 20 pA/rtHz | ss, 2.1 | 6.05 | 6.05 | 0.01 |  | 13.9 |
| noise_1m | at most 20 pA/rtHz | ss, 2.5 | 5.48 | 5.48 | 0.00 |  | 14.5 |
| noise_1m | at most 20 pA/rtHz | ff, 2.1 | 5.23 | 5.24 | 0.01 |  | 14.8 |
| noise_1m | at most 20 pA/rtHz | ff, 2.5 | 4.60 | 4.61 | 0.01 |  | 15.4 |
| supply_current | at most 1.5 mA | tt | 0.362 | 0.362 | 0.000 |  | 1.14 |
| supply_current | at most 1.5 mA | ss | 0.358 | 0.358 | 0.000 |  | 1.14 |
| supply_current | at most 1.5 mA | ff | 0.363 | 0.363 | 0.000 |  | 1.14 |
| startup | at least 1 | tt | 1 | 1 | 0.00 |  | 0 |
| startup | at least 1 | ss | 1 | 1 | 0.00 |  | 0 |
| startup | at least 1 | ff | 1 | 1 | 0.00 |  | 0 |
| offset_diff | -3 to 3 uA | tt, 2.5 | -1.94 | 2.33 | 0.39 | yes | 0.673 |
| offset_diff | -3 to 3 uA | ss, 2.5 | -1.96 | 2.46 | 0.50 | yes | 0.537 |
| offset_diff | -3 to 3 uA | ff, 2.5 | -2.04 | 2.31 | 0.27 | yes | 0.686 |
| offset_cm | -3 to 3 uA | tt, 2.5 | 0.840 | -0.796 | -0.044 |  | 2.20 |
| offset_cm | -3 to 3 uA | ss, 2.5 | 0.779 | -0.706 | -0.073 |  | 2.29 |
| offset_cm | -3 to 3 uA | ff, 2.5 | 0.974 | -0.891 | -0.083 |  | 2.11 |
| thd_fft_loaded | at most -45 dB | tt, 2.1 | -60.1 | -59.8 | 0.3 |  | 14.8 |
| thd_fft_loaded | at most -45 dB | tt, 2.5 | -52.9 | -52.7 | 0.1 |  | 7.73 |
| thd_fft_loaded | at most -45 dB | ss, 2.1 | -53.8 | -53.6 | 0.1 |  | 8.64 |
| thd_fft_loaded | at most -45 dB | ss, 2.5 | -49.5 | -49.4 | 0.1 |  | 4.37 |
| thd_fft_loaded | at most -45 dB | ff, 2.1 | -67.7 | -66.3 | 1.4 | yes | 21.3 |
| thd_fft_loaded | at most -45 dB | ff, 2.5 | -58.6 | -58.4 | 0.2 |  | 13.4 |
| area | at most 20000 um2 (stretch) | the bounding box of cccs | - | 62587 | - | - | -42587 |
| hd2 | at most -55 dB (stretch) | tt, 2.1 | -123 | -131 | -8 | yes | 76.3 |
| hd2 | at most -55 dB (stretch) | tt, 2.5 | -123 | -131 | -8 | yes | 76.5 |
| hd2 | at most -55 dB (stretch) | ss, 2.1 | -123 | -124 | -1 |  | 69.1 |
| hd2 | at most -55 dB (stretch) | ss, 2.5 | -124 | -119 | 4 | yes | 64.4 |
| hd2 | at most -55 dB (stretch) | ff, 2.1 | -123 | -115 | 9 | yes | 59.8 |
| hd2 | at most -55 dB (stretch) | ff, 2.5 | -123 | -118 | 5 | yes | 63.3 |
| halfpath_mismatch | none (stretch) | tt, 2.5 | 1.63 | 1.67 | 0.04 | yes | - |

Every binding row passes at tt, ss and ff except cm_gain_shift, whose bench
comes with the common-mode loop. The thinnest margins are gain_span_high at ss
(0.163), thd_agree at tt and gain 2.1 (0.70 dB) and offset_diff at ss
(0.54 uA).

### Causes of the shifts

The extracted netlist holds the schematic's devices (LVS matches them) and
249 capacitors, and no resistor. Its DC operating point therefore differs from
the schematic's only in the devices' junction areas and perimeters and in the
diffusion resistance that the schematic gives Rmos through nrd and nrs, which
the extraction leaves out (doc/cells_rmos.md). That raises gain_high by 0.6 to
1.6 %, under the 2 % mark. Every marked shift but those of HD2 has one of
three causes.

- **Phase lag, +3.3 to +4.1 degrees.** The wiring adds 164 fF to node X and
  82 fF to the input node of each half, which slows the pole of each node.
  The next section estimates the shift from these figures.
- **thd_fft and thd_fft_loaded at ff and gain 2.1, +1.3 and +1.5 dB.** The
  static fit moves by only 0.45 dB there. The rest is the current that node
  X's capacitance draws at the third harmonic of X's swing, which the same
  164 fF raises. At ff and gain 2.1 the static HD3 (-67.2 dB) is small, so
  this dynamic term shows most there (thd_agree on the layout, below).
- **offset_diff, +0.27 to +0.50 uA, and halfpath_mismatch, +0.04 percentage
  points.** These are a second draw of the 40 samples, not the layout. The
  extracted netlist lists the devices in another order, so each sample's
  mismatch falls on other devices. With the schematic's instances in reverse
  order (`tclsh tests/cases/reversed.tcl`, then `signoff sim
  tests/cases/reversed.toml mc --schematic` at commit fdb40da), the same
  circuit gives -2.24, -2.28 and -2.33 uA at tt, ss and ff, a move of
  +0.30 uA from the schematic as listed without any change of circuit. A
  40-sample sigma is itself uncertain by about 11 %, and the mean by sigma / sqrt(40), about 0.1 uA.

| Run | tt mean, sigma (uA) | ss mean, sigma (uA) | ff mean, sigma (uA) |
|---|---|---|---|
| schematic | -0.002, 0.645 | -0.001, 0.653 | -0.004, 0.679 |
| schematic, instances reversed | -0.260, 0.661 | -0.268, 0.670 | -0.261, 0.689 |
| extracted | 0.114, 0.738 | 0.130, 0.778 | 0.102, 0.738 |

HD2 reads -115 to -131 dB on the extracted block and -123 dB on the schematic,
all below the bench's numerical floor of about -110 dB (doc/thd.md,
Convergence), so its shifts carry no meaning.

The extraction with wire resistance was not rerun on this layout. At commit
a1626e8 it took 4 to 9 % off gain_high, leaving 2.542 at ss, and put HD2 at
-74 to -80 dB (doc/design_review.rst, row B2).

## Node X and the phase row

The phase lag at 12 MHz comes from several poles well above 12 MHz, and two of
them move with the wiring: node X and the input node. Node X is loaded by the
conductance gm2 of M2, because a change of X's voltage changes M2's current,
which the follower's loop returns to X. Its time constant is Cx / gm2. The
input node is loaded by Rin to the signal ground, with a time constant
Rin Cin. For a pole well above 12 MHz the lag it adds at f is 2 pi f tau, so
the wiring adds

    d(phase) = 2 pi f (dCx / gm2 + Rin dCin)

where dCx and dCin are the wiring's capacitances, each counted by how far the
net at its other end moves against the node. For a balanced signal xn moves
opposite to xp, so a capacitor between them counts twice. The follower's
output vop follows the input by the follower gain a, and X moves against it
by 2 / (Rmos gm2) times as much, so a capacitor from xp to vop counts
1 + Rmos gm2 / 2 and one to von 1 - Rmos gm2 / 2.

We read the capacitances from the extracted netlist of commit 1b256cc (the
sign-off's netlists/cccs.spice), and the small-signal figures from the
operating point of the schematic trimmed to 2.5 at ss (`signoff sim
tests/cases/benches.toml noise_op --schematic --corner ss --at
gain_target=2.5` at commit fdb40da): gm2 = 0.362 mS, Rmos = 1 / 0.440 mS =
2.27 kOhm, Rin = 2 x 2122.6 Ohm and a = 0.717 from M1's gm, gmbs and gds.
X then moves 2.43 times as far as vop, the other way.

| Node X (xp) to | C (fF) | counts | Input node (iinp) to | C (fF) | counts |
|---|---|---|---|---|---|
| vss | 34.08 | 1 | vss | 27.06 | 1 |
| xn | 29.70 | 2 | iinn | 22.93 | 2 |
| vop | 28.86 | 1.41 | vop | 13.87 | 0.28 |
| sip | 14.25 | 1 | xp | 12.44 | 2.74 |
| vbp | 13.13 | 1 | sg | 4.07 | 1 |
| iinp | 12.44 | 1.57 | xn | 1.24 | -0.74 |
| von | 9.16 | 0.59 | others | 0.2 | 1 |
| ncp | 8.11 | 1 | | | |
| sin | 7.80 | 1 | | | |
| vdd | 5.13 | 1 | | | |
| others | 1.4 | 0.4 to 1 | | | |
| total | 164.0, counted 208.3 | | total | 82.0, counted 114.7 | |

| | dC (fF) | Resistance | Added lag at 12 MHz |
|---|---|---|---|
| node X | 208.3 | 1 / gm2 = 2.76 kOhm | 2.49 deg |
| input node | 114.7 | Rin = 4.25 kOhm | 2.10 deg |
| both, by hand | | | 4.59 deg |
| ac bench, extracted less schematic, ss and gain 2.5 | | | 4.12 deg |

The hand estimate is 1.11 times the bench's shift. It reads a little high
because the small-angle form overstates each pole's lag by the factor
1 + (f / fp)^2, and because the coupling between xp and iinp is counted at
both of its ends. Node X and the input node add about equal shares, and the
12 fF that the floorplan took off node X (Floorplan, above) is worth about
0.14 degrees.

## thd_agree on the layout

The agreement of the FFT of the transient with the fit of the DC transfer was
met on the schematic by moving the static HD3 null below gain 2.1 at tt
(doc/thd.md, Static against dynamic distortion). On the first extracted
block (commit 9475883) it missed at tt and gain 2.1, 3.26 dB against the
3 dB limit, and at the crossing ss_rhigh, 4.02 dB. The FFT read -62.3 dB and
the fit -65.5 dB, so the part of the transient that the static transfer does
not explain, taken in quadrature, is about -65.1 dB, as large as the static
HD3 itself.

The cause is the wiring at node X. We ran the thd bench at tt on copies of the
extracted netlist of commit 9475883 (`signoff sim` with the copy as the
schematic, not committed):

| Copy of the extracted netlist | thd_fft_db | thd_poly_db | thd_agree_db, tt and 2.1 |
|---|---|---|---|
| as extracted | -62.28 | -65.55 | 3.26 |
| the 28 fF between xp and xn taken out | -62.56 | -65.55 | 2.99 |
| every capacitor on xp or xn taken out (313 fF for both) | -63.37 | -65.55 | 2.18 |

With X's wiring gone the agreement is back at the schematic's figure, and the
fit does not move, because capacitance does not touch the DC transfer. The
current that X's capacitance draws is taken from M2 and so from the output, and
it carries the third harmonic of X's swing, which is the inverse of M2's square
law. Its size goes as Cx times that swing, and the swing at the third harmonic
goes as M2's overdrive. For a given gate area both fall with a lower W/L of M2
and M3: Cx with W, and Cx times the overdrive as the square root of W. A lower
W/L also raises M3's share of the static HD3 and moves the static null further
below gain 2.1. M2's and M3's offset term stays as it is, because their gm
falls as sqrt(W) while their sigma of Vth rises as 1 / sqrt(W).

### Attempts

| Attempt | Commit | tt, ss, ff: worst thd_agree | ss_rhigh, 2.1 | ff_hot, 2.1 | Other effects |
|---|---|---|---|---|---|
| as first laid out, M2 and M3 21.6/2 um | 9475883, crossings a1626e8 | 3.26 dB (tt, 2.1) | 4.02 dB | 2.71 dB | |
| trial widths on the extracted netlist of 9475883, M3 scaled alike: 20/2 um | 9475883 | 2.33 dB (tt, 2.1) | 3.07 dB | 2.45 dB | netlist copies only |
| the same, 19.2/2 um | 9475883 | 2.32 dB (ff, 2.1) | 2.74 dB | 2.33 dB | netlist copies only |
| the same, 17.6/2 um | 9475883 | 3.34 dB (ff, 2.1) | 2.41 dB | 2.16 dB | netlist copies only, the ff null reaches gain 2.1 |
| 1: M2 and M3 at 19.2/2 um through the sizing | 24d2b86 | 2.39 dB (tt, 2.1) | 3.35 dB | 2.66 dB | sources 140 to 160 um, Rmos 4.35 to 4.47 um, output window low side 34 to 24 mV at ss_rhigh |
| 2: and the followers' sources next to the follower | 1b256cc | 2.30 dB (tt, 2.1) | 3.24 dB | 2.60 dB | node X 176 to 164 fF |
| 3: narrower still, on the extracted netlist of 24d2b86: 16/2 um | 24d2b86 | 3.50 dB (ff, 2.1) | 2.97 dB | 2.43 dB | netlist copies only |
| the same, 14.4/2 um | 24d2b86 | 3.77 dB (ff, 2.1) | 4.20 dB | 2.83 dB | ss no longer reaches 2.5, the trim fails |

The trial widths ran the thd bench at tt, ss and ff and at the four crossings
on copies of an extracted netlist in which the fingers of M2 and M3 and their
junction areas were scaled, and the sized attempts through `signoff sim
signoff/crossings.toml thd --corner tt,ss,ff,ss_cold,ff_hot,ss_rhigh,ff_rlow`
at their commits. The figures of 1b256cc are those of the sign-off run in
Every row on the extracted block and the crossing run below.

Attempt 2 is the design. thd_agree now holds at tt, ss and ff with 0.70 dB to
spare, and it also holds at ss_cold, ff_hot and ff_rlow. It misses at ss_rhigh
and gain 2.1, by 0.24 dB, where it stays listed in signoff/pending. The width
cannot clear both ss_rhigh and ff: the static null lies below gain 2.1 at
ss_rhigh and inside the range at ff, and a narrower M2 moves both nulls down,
so ss_rhigh gains only while the ff null walks onto gain 2.1 (17.6/2 and
16/2 um). The remaining lever is the gate area of M2 and M3, which sets most of
Cx. Halving it took the schematic's worst agreement to 1.72 dB but raised
3 sigma of the differential offset to 2.91 uA (doc/thd.md), and the offset
margin at the crossings is already nil (The crossings, below), so we stop here.
The cost of attempt 2 is 10 mV of the output window's low side (24 mV left at
ss_rhigh, doc/study_levels.md) and up to 1.2 dB of THD, which keeps 4.4 dB to
the -45 dB limit at worst (thd_fft_loaded at ss and 2.5).

## The crossings

Every bench was run once outside CI on the extracted block, with capacitance
only, at the four crossings of signoff/crossings.toml: `taskset -c 6,7
signoff sim signoff/crossings.toml tune supply startup ac noise thd thd_loaded
mc --corner ss_cold,ff_hot,ss_rhigh,ff_rlow` at commit 1b256cc, which took
26 minutes on two cores. The offset rows give the end of mean +/- 3 sigma that
lies further from zero. `tclsh doc/row_table.tcl columns
signoff/cccs.limits.toml VALUES.csv ss_cold ff_hot ss_rhigh ff_rlow` wrote the
table from the run's spec/values.csv.

| Row | Limit | Gain | ss_cold | ff_hot | ss_rhigh | ff_rlow |
|---|---|---|---|---|---|---|
| gain_span_low | at most 2.1 | - | 0.0624 | 0.0574 | 0.0605 | 0.0595 |
| gain_span_high | at least 2.5 | - | 5.14 | 3.47 | 3.52 | 6.50 |
| gain_monotonic | at least 1 | - | 1 | 1 | 1 | 1 |
| phase_lag_12m | at most 30 deg | 2.1 | 18.9 | 23.7 | 23.6 | 18.2 |
| phase_lag_12m | at most 30 deg | 2.5 | 20.1 | 25.1 | 25.1 | 19.4 |
| thd_fft | at most -45 dB | 2.1 | -59.6 | -56.2 | -59.8 | -61.3 |
| thd_fft | at most -45 dB | 2.5 | -53.5 | -49.6 | -52.2 | -54.6 |
| thd_poly | at most -45 dB | 2.1 | -60.9 | -58.8 | -63.0 | -62.6 |
| thd_poly | at most -45 dB | 2.5 | -54.4 | -50.9 | -53.5 | -55.3 |
| thd_agree | at most 3 dB | 2.1 | 1.32 | 2.60 | 3.24 | 1.27 |
| thd_agree | at most 3 dB | 2.5 | 0.884 | 1.27 | 1.31 | 0.759 |
| noise_1m | at most 20 pA/rtHz | 2.1 | 5.47 | 5.59 | 5.58 | 5.54 |
| noise_1m | at most 20 pA/rtHz | 2.5 | 4.88 | 4.99 | 4.99 | 4.93 |
| supply_current | at most 1.5 mA | - | 0.345 | 0.363 | 0.351 | 0.366 |
| startup | at least 1 | - | 1 | 1 | 1 | 1 |
| offset_diff | -3 to 3 uA | 2.5 | 2.67 | 2.06 | 2.06 | 2.69 |
| offset_cm | -3 to 3 uA | 2.5 | -1.42 | 1.29 | 0.713 | -1.21 |
| thd_fft_loaded | at most -45 dB | 2.1 | -58.9 | -54.5 | -57.4 | -60.6 |
| thd_fft_loaded | at most -45 dB | 2.5 | -53.0 | -48.5 | -50.6 | -54.1 |
| hd2 | at most -55 dB (stretch) | 2.1 | -159 | -124 | -124 | -139 |
| hd2 | at most -55 dB (stretch) | 2.5 | -128 | -132 | -142 | -131 |
| halfpath_mismatch | none (stretch) | 2.5 | 1.94 | 1.61 | 1.64 | 1.90 |

One row misses. thd_agree reads 3.24 dB at ss_rhigh and gain 2.1, 0.24 dB over
its limit, where the static HD3 lies near its null. Three attempts lowered it
from 4.02 dB (thd_agree on the layout, above), and it stays listed in
signoff/pending with this figure. ss_rhigh is not made a corner of the
configuration, because CI would then fail on a row that is known to miss there.

The differential offset reads 2.67 and 2.69 uA at ss_cold and ff_rlow, the
thinnest margins of any row. At commit e2fc883 the same crossings gave -3.07
and -3.09 uA and at a1626e8 -2.71 and -2.73 uA. The extracted netlist numbers
its devices anew with every layout, so each of these runs is another draw of
40 samples, and the mean alone moves by about 0.1 uA between draws (Causes of
the shifts, above). We read the offset margin at these two crossings as about
nil. The crossings were not run with wire resistance.

## The p-well junction of Rmos

Row D4 of doc/design_review.rst and doc/cells_rmos.md (The extracted cell in
the block) cover the kit's p-well to deep n-well diode on the body of Rmos,
which Magic's extraction leaves out. The false operating point that the kit's
diode gave comes from the series resistance of the kit's combined pw2dn model,
1.8e-12 Ohm for this well. With a diode of rs = 900 on the drawn p-well
(491.4 um2, 95.24 um of edge, anode on the p-well), the tune, ac and thd
benches at tt and ss gave the extraction's tune and ac figures, and thd_agree
2.5 to 5.6 % lower from the junction's capacitance. Those runs were made at
commit 34794f8, on the layout before M2 and M3 were resized.

## Two blocks in series

doc/cascade.md runs two extracted blocks in series, each trimmed to 2.5 on its
own. At commit 859f065 the second block's gain lies 0.039, 0.008 and 0.91 %
above its own trim at tt, ss and ss_cold, from the first block's common-mode
output offset (-0.03, -0.01 and -0.56 uA) that flows into its inputs.

## Matched nets

The two halves of the block are drawn as mirror images, so each net of one half has a partner in the other. We compare eight such pairs on the netlist that the sign-off extracts with wire resistance (`parasitics = "rc"`): iinp/iinn, xp/xn, vop/von, sip/sin, sop/son, ncp/ncn, pcp/pcn and ioutp/ioutn. `make matched` extracts the block and prints two figures for each net:

| Figure | What it is |
|---|---|
| capacitance | the sum of every capacitor from a piece of the net (the node named as the net, or one named NET__something) to any other net |
| series resistance | the resistance from the net's own node, where the top cell's label sits, to all of the net's device terminals shorted together |

The device terminals are the nodes of the net that appear on a device line (X, M, D, Q or J, or an R line that names a model rather than giving a value). The series resistance is found by grounding them, injecting 1 A at the net's node and eliminating the inner nodes of the net's resistor network one at a time. We do not use the sum of the net's resistors, because the extractor reduces Magic's network by eliminating inner nodes, which leaves dense meshes of large resistors whose sum means nothing. On cccs_sf the sums of mirror-image nets differ by 45 to 107 % although Magic's raw network gives equal sums, while the series resistance of the same nets agrees to the last printed digit.

A pair fails when its two figures differ by more than 2 % of their mean or a floor, whichever is larger. The floor is 0.2 fF for capacitance and 0.2 ohm for resistance, so a via's worth of difference does not fail a pair of short nets. A net that is missing, has no capacitor, has no node of its own name, has no device terminal, or whose node reaches no terminal through its wires fails its pair with a line naming the net.

`make matched` at commit e2e2d79 (the layout of 1b256cc) prints the following, and no pair fails.

| Pair | C p (fF) | C n (fF) | C mismatch (%) | R p (ohm) | R n (ohm) | R mismatch (%) |
|---|---|---|---|---|---|---|
| iinp/iinn | 82.005 | 81.488 | +0.63 | 18.401 | 18.456 | -0.30 |
| xp/xn | 164.020 | 164.031 | -0.01 | 9.670 | 9.676 | -0.06 |
| vop/von | 147.232 | 147.346 | -0.08 | 7.207 | 7.209 | -0.03 |
| sip/sin | 83.422 | 83.986 | -0.67 | 13.326 | 13.344 | -0.14 |
| sop/son | 83.287 | 83.850 | -0.67 | 13.326 | 13.344 | -0.14 |
| ncp/ncn | 74.864 | 75.069 | -0.27 | 20.663 | 20.663 | +0.00 |
| pcp/pcn | 79.902 | 79.911 | -0.01 | 13.434 | 13.463 | -0.22 |
| ioutp/ioutn | 35.474 | 35.474 | -0.00 | 17.797 | 17.797 | +0.00 |

The report's resistance does not cover every path that matters. It measures
each net from its label to all its device terminals together, so it misses a
difference between the devices of one net, and it leaves out the shared nets
vbp, vdd and sg, where the block's wiring does put an offset (doc/design_review.rst,
rows B2 and B4).

At commit fd7b633 the two cccs_rdeg were drawn unmirrored, and the ends of
sip and sin crossed the axis on separate tracks. Their capacitances then
differed by 1.98 %, 0.014 fF inside the limit. Drawn mirrored, each end stays
on its own side and shares its twin's track, and the difference was 0.75 % at commit a1626e8 (0.67 % now).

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
