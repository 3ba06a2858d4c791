# MOSFET resistor cell

cccs_rmos is the gain-setting resistor Rmos of the cccs, a triode
nfet_01v8_lvt between the two buffer outputs with vctrl on its gate. It is
drawn by the rmos_array primitive, `cacimo::draw_rmos_array` in
cacimo/primitives.tcl, which uses the same `cacimo::draw_array` as the
mirrors. Its body is the p-well of change 5 of doc/cccs.md, which the body-tie
pair cccs_rbody drives from the common mode of the two buffer outputs, so the
units stand in a p-well of their own over deep n-well.

| Cell | Device | Unit | Units | Rows | Rings |
|---|---|---|---|---|---|
| cccs_rmos | nfet_01v8_lvt | 1 finger of 4.47/2 um | 2 in parallel from a to b | A/B | p-tap on body, inside an n-tap on vdd |

## Arrangement

A unit of A has a on its left and b on its right, and a unit of B the other way
round. The upper row holds A and the lower row B, so both ends own one edge of
a gate in each row, and the edges of a and those of b share a centroid. A
systematic difference between the two sides of a gate, such as an implant
shadow, then acts on both ends alike. With more units the rows alternate A and
B, the second row being the first with A and B swapped, which is why the dict
check asks for an even number of units.

The two rows are framed by a dummy unit at each end and a dummy row above and
below, 10 dummies in all, each with gate, source and drain on the body net. As
in the mirrors (doc/mirror_routing.md), the lower row is drawn upside down, so
the metal2 tracks of both rows meet in the middle of the array and the gate
bars lie next to the dummy rows. Each row has a track for a and one for b, and
the end whose track lies nearer the units changes from the upper row to the
lower. Each side of the array has a metal3 spine of a and of b, with the gate
spine outermost.

## Wells and rings

The p-tap ring of `draw_array` carries the dict's ring net, body, and ties the
p-well. Around it `cacimo::deep_well` draws:

| Layer | Where | Rule |
|---|---|---|
| n-well ring | from 0.13 um outside the p-tap ring, 1.43 um wide | p-tap to n-well 0.13 um (difftap.11) |
| deep n-well | under the p-well and the n-well ring, its edge 0.4 um inside the ring's outer edge | n-well over the deep n-well's edge, 0.4 um outside and 1.03 um inside (nwell.5, nwell.6) |
| n-tap ring | inside the n-well ring next to the p-well, 0.18 um from its edge | n-well over n-tap (difftap.10) |

The n-tap ring ties the n-well ring and the deep n-well to vdd, which the cell
labels as its fifth port, and cccs.sch connects it to the block's vdd. The
block has to keep any other n-well 4.5 um from this deep n-well (nwell.7) and
another deep n-well 6.3 um from it (dnwell.3).

Magic's extraction of the kit puts no device between the p-well and the deep
n-well. Its p-well diodes, sky130_fd_pr__diode_pw2nd_05v5 and its kin, are n+
diffusion in p-well, drawn on Magic's diode layers. The kit models this
junction as sky130_fd_pr__model__parasitic__diode_pw2dn, which the extraction
never writes. The extracted cell carries the junction as capacitance only, so
the schematic of rmos_array (xschem/primitive_sch.tcl) has a vdd pin and no
device on it, and LVS matches 1 device and 5 ports.

## Wiring of the two ends

The counts come from `tclsh tests/wiring.tcl mag/cccs_rmos.mag a b` on the
layout of commit 1d5c1a2. tests/routing.test checks that a and b count the
same, with a and b swapped in what they cross.

| Per end | a | b |
|---|---|---|
| Strips, total length | 2, 12.11 um | 2, 12.11 um |
| Strip run beyond the contacts, total | 3.65 um | 3.65 um |
| Tracks, total length | 2, 21.96 um | 2, 21.96 um |
| Spines, total length | 2, 3.54 um | 2, 3.54 um |
| Via1, via2 | 2, 4 | 2, 4 |
| Own strips crossing the other end's tracks | 1 | 1 |
| Own tracks crossing the other end's spines | 2 | 2 |

From `signoff extract signoff/cccs.toml cccs_rmos` at the same commit, in fF:

| Neighbour | a | b |
|---|---|---|
| b or a | 4.373 | 4.373 |
| body | 2.260 | 2.260 |
| g | 1.101 | 1.101 |
| substrate | 0.022 | 0.022 |
| vdd | 0.007 | 0.007 |

The p-well has 72.5 fF to vdd and the deep n-well 81.2 fF to the substrate.

## Layout check

A transistor made of units in parallel has one group of devices and nothing
to match it with, so `make check` matches its two ends instead. Magic lists
the terminals of a gate from the leftmost, so the first end of each unit owns
the left edge of its gate, and the check asks that the edges of the two ends,
weighted by their width, share a centroid. Both units turned the same way put
the ends one gate length apart, which the case rmos_one_way shows. A single
device of several fingers is one unit and is left alone.

A cell with a deep n-well gets a fourth line, well. The deep n-well must reach
under the whole p-tap ring, and an n-tap ring must enclose the p-tap ring,
with no side over 2 um without a tap contact up to metal1, on the net vdd.
Magic names that net from a point of the n-tap ring after the extraction.
tests/invariants.test holds the cases of tests/cases/make_cases.tcl, among
them the n-tap ring cut, the p-tap ring on vss, the n-tap ring on vss or on no
label, and the deep n-well gone or with its edge 5 nm inside the p-tap ring.

## The extracted cell in the block

Row D4 of doc/design_review.rst left open how the block behaves once the
p-well to deep n-well junction is in its netlist. We ran the tune bench on the
block's netlist with cccs_rmos replaced by its extraction, at commit cdb1017:

```
make netlists
signoff extract signoff/cccs.toml cccs_rmos
tclsh tests/cases/rmos_extracted.tcl
signoff sim tests/cases/rmos_extracted.toml tune --schematic --corner ss -D variant=extracted
signoff sim signoff/cccs.toml tune --schematic --corner ss
```

The script writes three variants. extracted is the cell as Magic writes it.
diode adds the kit's pw2dn diode from the p-well to vdd, with the p-well's
area and perimeter from the layout (491.4 um2 and 95.24 um). diode_probe puts
a 0 V source in series with that diode. The gain at vctrl = 1 V is read from
the tune.dat of each run.

| Corner | Netlist | gain_low | gain_high | Gain at vctrl = 1 V | monotonic |
|---|---|---|---|---|---|
| tt | schematic | 0.0604 | 4.6186 | 0.9969 | 1 |
| tt | extracted | 0.0604 | 4.6630 | 0.9988 | 1 |
| tt | diode | 0.0606 | 5.2944 | 1.8294 | 1 |
| tt | diode_probe | 0.0604 | 4.6630 | 0.9988 | 1 |
| ss | schematic | 0.0576 | 2.6197 | 0.6749 | 1 |
| ss | extracted | 0.0576 | 2.6360 | 0.6759 | 1 |
| ss | diode | 0.0566 | 3.6913 | 0.1153 | 0 |
| ss | diode_probe | 0.0576 | 2.6360 | 0.6759 | 1 |
| ff | schematic | 0.0639 | 8.4409 | 1.5753 | 1 |
| ff | extracted | 0.0639 | 8.5747 | 1.5796 | 1 |
| ff | diode | 0.8219 | 11.332 | 5.3949 | 1 |
| ff | diode_probe | 0.0639 | 8.5747 | 1.5796 | 1 |

Every operating point converges. The extracted cell raises gain_high by
0.62 % at ss and 1.59 % at ff, and the gain at vctrl = 1 V by 0.14 % and
0.27 %. All of it comes from the diffusion resistance that the schematic's
nrd and nrs give each end and the extraction leaves out: a scratch copy of
the block's netlist with nrd and nrs taken off Rmos (not committed) gives
gain_high of 2.6360 at ss and 8.5747 at ff, as the extracted cell does.

With the kit's diode added this way, ngspice converged to an operating point
that is wrong, with currents that do not balance at the p-well. The rest of
this section gives the cause and the block's figures with a diode that works.

### The p-well junction

The junction is a diode with its anode on the p-well (body) and its cathode on
the deep n-well, which the n-tap ring ties to vdd. The p-well is the hole of
the n-well ring, 15.12 by 32.50 um, so 491.4 um2 with 95.24 um of edge. This
is the rectangle that the earlier script took, the p-tap ring grown by its
0.13 um spacing to the n-well, and the .ext that `signoff extract
signoff/cccs.toml cccs_rmos` leaves in its run folder gives the p-well node
the same area and perimeter. Of the 72.5 fF that the extraction puts between
body and vdd, 59.0 fF is the p-well over the deep n-well at Magic's
120 aF/um2, and the other 13.5 fF is coupling between the wiring of the two
nets. The 47 fF, 394 um2 and 87 um in row L2 of the design review are
therefore not the drawn well. At the operating point, with about 1 V of
reverse bias, the kit's model makes the junction 160 fF at tt and 203 fF at
ss (the scratch decks below), against 80.8 fF from body to vdd in the
extracted block.

### Why the operating point was false

The sign-off loads the kit's combined model set. There,
sky130_fd_pr__model__parasitic__diode_pw2dn is not a model but a subcircuit
with ports a and c and parameters area and perim, around a level-3 diode whose
model has rs = 900e-12. The X line of the earlier study was a correct call of
it, and ngspice expanded it to

```
d.xdut.xwell.dsky130_fd_pr__model__parasitic__diode_pw2dn xdut.body vdd xdut.xwell:diodeint area=491.4 pj=95.24
```

ngspice scales the area of a level-3 diode by the square of its scale option,
but the device reads back 491.4 as its area, and cj (3.824e-16 at tt) and js
are per um2, so the area is taken in um2 as the model expects. The diode
divides rs by its area, and `showmod` prints rs = 9e-10, so the series
resistance is 1.8e-12 Ohm, or 5.5e11 S between the p-well and the diode's
inner node. The last bit of that diagonal entry is worth 6.1e-5 S, while the
two 17 kOhm halves of the body-tie pair give the p-well 1.2e-4 S of its own,
and a step of one in the last digit of the p-well voltage drives 60 uA through
the series resistance. The p-well's current law is then met only to some tens
of uA, and the p-well voltage is left to rounding.

Scratch decks made from the run folder of `signoff sim` (not committed) show
this. With vctrl = vdd and no input, the p-well sat at 0.354 V at tt and
0.696 V at ss, where both ends of Rmos were at 0.429 V and 0.446 V. Each half
of the body-tie pair carried 0.93 uA and 3.56 uA, and the diode 1.2 pA and
8.6 pA. The subcircuit alone, with 50 kOhm to a 0.45 V source, stopped with
"singular matrix: check node p" after gmin and source stepping, and the same
deck with rs = 900 gave 0.450 V. The 0 V source of diode_probe puts the large
conductance on a node of its own, whose current the source's branch carries,
which is why that variant agreed with the extracted cell.

A D line on the kit's name does not help. The sign-off turned `dwell body vdd
sky130_fd_pr__model__parasitic__diode_pw2dn area=491.4 pj=95.24` into an X
call of the same subcircuit, which takes no pj, and in a scratch listing the
diode's perimeter fell back to 1 um. tests/cases/rmos_pw2dn.tcl therefore copies the subcircuit's
model under the name pw2dn_rs with rs = 900, the value of the kit's ngspice
model set, which gives 1.8 Ohm for this well. Its capacitance still follows
the corner through sw_pw_dnw_cj, as the subcircuit's does. The script places
`dwell body vdd pw2dn_rs area=491.4 pj=95.24` on the Rmos body in the
extracted block.

### The block with the junction

We ran the tune, ac and thd benches at tt and ss on the extracted block, with
capacitance only, at commit 34794f8:

```
make
signoff extract signoff/cccs.toml cccs
tclsh tests/cases/rmos_pw2dn.tcl
signoff sim signoff/cccs.toml BENCH --corner CORNER
signoff sim tests/cases/rmos_pw2dn.toml BENCH --schematic --corner CORNER -D variant=VARIANT
```

BENCH is tune, ac and thd, CORNER is tt and ss, and VARIANT is extracted,
diode and kit. ff was not run. The extracted variant, the block's netlist as
Magic writes it, gave every figure of the sign-off's own extraction run to the
printed digit, so the table shows the latter as the extraction. Every trim met
its gain target, so gain_trim is left out.

| Figure | tt, extraction | tt, diode | tt, kit | ss, extraction | ss, diode | ss, kit |
|---|---|---|---|---|---|---|
| tune.gain_low | 0.060477 | 0.060477 | 0.060431 | 0.057761 | 0.057761 | 0.057687 |
| tune.gain_high | 4.6853 | 4.6853 | 4.5888 | 2.6558 | 2.6558 | 2.8897 |
| tune.monotonic | 1 | 1 | 1 | 1 | 1 | 1 |
| ac.vctrl_trim at 2.1 | 1.1299 | 1.1299 | 1.1449 | 1.2738 | 1.2738 | 1.2178 |
| ac.phase_lag_deg at 2.1 | 21.037 | 21.037 | 21.198 | 23.704 | 23.704 | 23.144 |
| ac.bandwidth_mhz at 2.1 | 52.12 | 52.12 | 51.643 | 44.392 | 44.391 | 45.734 |
| ac.peaking_db at 2.1 | 0 | 0 | 0 | 0 | 0 | 0 |
| ac.gain_lf at 2.1 | 2.0987 | 2.0987 | 2.0985 | 2.0998 | 2.0998 | 2.1001 |
| ac.vctrl_trim at 2.5 | 1.1797 | 1.1797 | 1.1948 | 1.3632 | 1.3632 | 1.3066 |
| ac.phase_lag_deg at 2.5 | 22.307 | 22.307 | 22.473 | 25.285 | 25.285 | 24.713 |
| ac.bandwidth_mhz at 2.5 | 48.034 | 48.034 | 47.606 | 40.464 | 40.464 | 41.627 |
| ac.peaking_db at 2.5 | 0 | 0 | 0 | 0 | 0 | 0 |
| ac.gain_lf at 2.5 | 2.4994 | 2.4994 | 2.4992 | 2.5003 | 2.5003 | 2.5004 |
| thd.vctrl_trim at 2.1 | 1.1299 | 1.1299 | 1.1449 | 1.2738 | 1.2738 | 1.2178 |
| thd.thd_fft_db at 2.1 | -62.285 | -62.451 | -55.942 | -55.031 | -55.078 | -56.522 |
| thd.hd2_db at 2.1 | -112.3 | -112.42 | -78.441 | -112.52 | -112.56 | -76.058 |
| thd.hd3_db at 2.1 | -62.522 | -62.718 | -56.359 | -55.033 | -55.081 | -56.691 |
| thd.thd_poly_db at 2.1 | -65.547 | -65.547 | -68.621 | -56.189 | -56.189 | -55.698 |
| thd.poly_residual_pct at 2.1 | 0.0024193 | 0.0024194 | 0.0028026 | 0.0005762 | 0.00057631 | 0.00011522 |
| thd.thd_agree_db at 2.1 | 3.2624 | 3.0959 | 12.679 | 1.1588 | 1.1114 | 0.8237 |
| thd.vctrl_trim at 2.5 | 1.1797 | 1.1797 | 1.1948 | 1.3632 | 1.3632 | 1.3066 |
| thd.thd_fft_db at 2.5 | -54.396 | -54.467 | -52.332 | -50.53 | -50.555 | -51.89 |
| thd.hd2_db at 2.5 | -111.7 | -111.76 | -82.917 | -111.09 | -111.11 | -89.377 |
| thd.hd3_db at 2.5 | -54.405 | -54.478 | -52.414 | -50.531 | -50.555 | -51.951 |
| thd.thd_poly_db at 2.5 | -55.669 | -55.669 | -56.357 | -51.546 | -51.546 | -51.864 |
| thd.poly_residual_pct at 2.5 | 0.0011552 | 0.0011557 | 0.0014427 | 8.7286e-06 | 1.5051e-05 | 0.00025946 |
| thd.thd_agree_db at 2.5 | 1.2736 | 1.202 | 4.0255 | 1.0154 | 0.9905 | 0.026251 |

With the diode, every tune and ac figure equals the extraction's, but for
0.001 MHz of bandwidth at ss. In thd, thd_poly does not move, while thd_fft
reads 0.03 to 0.17 dB lower. That is within 1 %, but thd_agree, the
difference of the two, reads 2.5 to 5.6 % lower (3.10 against 3.26 dB at tt
and gain 2.1). The cause is the junction's capacitance on the p-well, which
follows the common mode of the two buffer outputs in the transient. The
leakage variant, the same diode with cj and cjsw at 0, gave the extraction's
thd_fft, hd2, hd3 and thd_agree to within 0.0002 dB at both corners (commit
4cbebf2, `signoff sim tests/cases/rmos_pw2dn.toml thd --schematic --corner
CORNER -D variant=leakage`). The only other figure off by more than 1 % is
poly_residual_pct at ss and gain 2.5, 1.5e-5 % against 8.7e-6 %, a residual
of about 4 pA against 2 pA in a 25 uA fundamental. The leakage variant reads
the same 1.5e-5 %, so the change comes from the junction's DC current, 8.8 pA
at ss.

The junction therefore leaves the block's DC behaviour and its small-signal
response as the extraction has them, and makes thd_agree slightly better. The
kit column shows the false point. gain_high is off by -2.1 % at tt and +8.8 %
at ss, the trims move by 15 and -56 mV, and the FFT finds HD2 at -78 dB where
the block has -112 dB.

## Area

The sign-off's area figure, from `signoff run signoff/cccs.toml --only
drc,lvs,pex,lef,rebuilt` at commit 1d5c1a2, against the gates of the active
units:

| Cell | Active gates (um2) | All 12 gates (um2) | p-tap ring outline (um2) | Cell (um2) | Active gates / cell |
|---|---|---|---|---|---|
| cccs_rmos | 17.40 | 104.40 | 479.09 | 635.77 | 2.7 % |

The cell is 17.98 by 35.36 um. The n-well ring and the n-tap ring add 1.56 um
on each side of the p-tap ring, 156.7 um2 or 25 % of the cell. Most of the
rest is the dummy frame, which holds five units for each active one, and the
spines on both sides.
