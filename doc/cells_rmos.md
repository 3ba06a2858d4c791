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

With the diode, ngspice converges to an operating point that is wrong. A
scratch deck through `signoff sim` (not committed) printed the p-well at
-0.588 V at ss and 1.206 V at ff, with vctrl = vdd and no input, where both
buffer outputs sit at 0.45 V and 0.41 V. At ss 14.8 uA then flows into the
p-well through each half of the body-tie pair, while the diode carries 9.8 pA,
so the point breaks the current law at the p-well. With the 0 V source in
series the p-well sits at 0.450 V, the diode carries 9.3 pA, and the gain is
the extracted cell's to every printed digit. The junction itself does not
move the gain. Setting vntol or abstol in the configuration did not change
the wrong point, and we have not found what in the diode model lets ngspice
stop there.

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
