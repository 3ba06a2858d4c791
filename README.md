# cacimo

cacimo is a Tcl library of Magic layout primitives for SKY130 (sky130A) and the
analog blocks built from them. Each primitive draws one matched structure from a
dict, with common-centroid placement, dummies and a guard ring, so that the same
structures can be reused in every variant of a current-mode MOSFET-C Sallen-Key
filter. The first block is a balanced, gain-adjustable current amplifier (cccs).

```
make        # every layout, netlist and view from source, into build/
make test   # the project's tests, then the sign-off
```

`make gds` writes build/gds/cccs.gds from the .mag tree (GDS is never
committed), `make picture` draws doc/pictures/cccs.png from it with KLayout, and
`make matched` prints the matched-net report of the extracted block.

## Requirements

Magic, xschem, netgen, ngspice, tclsh with tcllib, and the sky130A kit under
`PDK_ROOT` (default `/opt/pdk`). The sign-off is the `signoff` command, a tool
this project needs but does not contain. `make test` ends with
`signoff run signoff/cccs.toml`, and only a last line of `SIGNOFF PASS` means
signed off. `SIGNOFF OPEN` means every failing item is listed in
`signoff/pending`, which is the list of what is not met or not built yet.

## Checks

`make check` reads three invariants from every generated layout. The gate
centroids of the devices of each matched array must coincide. Resistor bars in
series count as one resistor, and resistors whose bodies interleave as one
array. Every matched array needs a dummy on each of its four sides, and a dummy
is a unit of the array's own device, W and L, placed at the array's pitch, with
every terminal on the ring net. Any other device, such as a dummy with a floating gate, fails
the cell. The guard ring must be closed, and no side of it may go more than
2 um without a tap contact up to metal1. It must carry exactly the net that
the cell's dict names as its ring, which `make check` passes to the check.
Two transistors of one model and size on different gate nets, whose gates lie
among each other, are a pair with gates of their own. Along each row of a pair
no more than two units of one device may stand side by side, and the check
prints a fourth line for such a cell.
A transistor made of units in parallel, as the MOSFET resistor is, has its two
ends matched instead, and the gate edges that each end owns must share a
centroid. A cell with a deep n-well prints a line of its own, well. The deep
n-well must reach under the whole p-tap ring, and an n-tap ring on vdd must
enclose the p-tap ring, closed and contacted as the guard ring is.
The check prints one line per cell and invariant and fails on any violation,
and `make test` runs it.

A block gets four lines of its own from cacimo/check_block.tcl. The top cell
may paint only metal1 to metal3, via1 and via2 (paint). Every instance that the
floorplan centres must be centred on the axis to the 5 nm grid (centred). The
two instances of every per-half cell must be mirror images about the axis, the
p instance left (mirrored). Every instance's cell must be among the cells that
the same run checks (cells).

The matched-net report (benches/matched_nets.tcl, `make matched`) reads the
block's extracted netlist and compares eight pairs of nets of the two halves:
iinp/iinn, xp/xn, vop/von, sip/sin, sop/son, ncp/ncn, pcp/pcn and ioutp/ioutn.
For each net it prints the capacitance to other nets and the series resistance
from the net's labelled node to its device terminals, and it fails a pair whose
figures differ by more than 2 % or 0.2 fF (0.2 ohm), whichever is larger
(doc/cccs_layout.md, Matched nets). `make test` runs it before the sign-off.

## Folders

| Folder | Contents |
|---|---|
| cacimo/ | the Tcl package: rules, dict checks, drawing |
| cells/ | one dict file per cell, read by the generators and by xschem |
| xschem/ | schematics and symbols with their generators, and an xschemrc that loads the dicts |
| mag/ | committed layouts, compared with the ones `make` builds |
| signoff/ | sign-off configuration, the locked specification and the pending list |
| sizing/ | hand sizing of the cccs, operating-point study scripts and the first-cut study circuit |
| tests/ | tcltest suites, with inputs in tests/cases/ and planted faults in tests/faults/ |
| doc/ | block description, block layout, study and bench results, mirror routing, follower pair, resistor, MOSFET resistor and single-device cells, design review table, CI time budget |

## The cccs

The block's schematic, xschem/cccs.sch, places primitive cells (follower pair,
mirrors, source pairs, MOSFET resistor, resistor pairs and single devices)
whose sizes are stated once, in cells/cccs.tcl. That file is written by the
hand sizing from the block's budgets:

```
tclsh sizing/params.tcl   # device parameters from single-device runs, into sizing/params.txt
tclsh sizing/size.tcl     # sizes from the budgets, into cells/cccs.tcl, and the predicted gain at tt
```

The schematics and symbols of the primitive cells come from
`tclsh xschem/primitive_sch.tcl CELL [sym]`, and cccs.sch from
`tclsh xschem/cccs_sch.tcl`; tests hold the committed files to their
generators. doc/cccs.md describes the block, and doc/operating_point.md its
study. Every cell of the block is laid out and signed off.

## The block layout

The top cell cccs holds the 31 instances of the schematic and adds only metal2,
metal3, via1 and via2. Its floorplan is the dict `cells(cccs)` in
cells/cccs_floorplan.tcl, which names the rows from the bottom edge up and
whether each is a centred cell, a per-half pair or a row of bias cells.
`cacimo::generate_block` (cacimo/block.tcl) reads the instances and nets from
xschem/cccs_sch.tcl, places the rows about the axis at x = 0 and routes every
pin through the channels between them, so a resized cell moves its neighbours
when `make` runs again. CI runs the block's sign-off on its extraction with
capacitance only, and signoff/cccs_rc.toml adds wire resistance for runs
outside CI.

| Pin | Where |
|---|---|
| iinp, iinn | bottom edge, metal2, p left of the axis |
| ioutp, ioutn | top edge, metal2, p left of the axis |
| vctrl, ibias | left edge, metal2 |
| vss | metal3 strap across the bottom edge |
| vdd | metal3 strap across the top edge |

The inner nets vbp, vb, vcn, vcp, xs, sg, body, xp, xn, vop, von and the rest of
the schematic's nets are labelled on the top cell's metal, so that benches can
read them on the extracted netlist. doc/cccs_layout.md describes the floorplan,
the routing, the area and the first figures of the extracted block.

## Cells

| Cell | Primitive | Device | Units | Ports |
|---|---|---|---|---|
| mirror_n | mirror | nfet_01v8, 3/2 um fingers, output widened 3 % | 4 + 4, ABBA/BAAB | da db g s vss |
| mirror_p | mirror | pfet_01v8_lvt, 3/2 um fingers, output widened 3 % | 4 + 4, ABBA/BAAB | da db g s vdd |
| fet_n, fet_nlvt | fet | nfet_01v8 (2/0.5 um, 4 fingers), nfet_01v8_lvt (2/0.5 um, 2 fingers) | 1 | d g s vss |
| fet_nvt | fet | nfet_03v3_nvt, 2/0.6 um, 2 fingers | 1 | d g s vss |
| fet_plvt | fet | pfet_01v8_lvt, 2/0.35 um, 3 fingers | 1 | d g s vdd |
| cccs_sf | sfpair | nfet_03v3_nvt, 5/0.9 um, 2 fingers a unit | 20 + 20, ABBA.../BAAB... | da db ga gb sa sb vss |
| cccs_psrc | sfpair | pfet_01v8_lvt, 5/1 um, 2 fingers a unit | 16 + 16, ABBA.../BAAB... | da db ga gb sa sb vdd |
| cccs_nref, cccs_nmul, cccs_sgs, cccs_ncb | fet | nfet_01v8, 3/2 um fingers (1, 4, 4 and 2) | 1 | d g s vss |
| cccs_nsg | fet | nfet_01v8, 4.8/2 um, 30 fingers | 1 | d g s vss |
| cccs_ncas | fet | nfet_01v8, 3/1 um, 16 fingers | 1 | d g s vss |
| cccs_sgf | fet | nfet_03v3_nvt, 5/0.6 um, 6 fingers | 1 | d g s vss |
| cccs_pbias | fet | pfet_01v8_lvt, 5/1 um, 32 fingers | 1 | d g s vdd |
| cccs_pcb, cccs_pcas | fet | pfet_01v8_lvt, 3/1 um fingers (2 and 16) | 1 | d g s vdd |
| cccs_m23 | mirror | nfet_01v8, 2.4/2 um fingers, output 2.48/2 um | 4 + 4, ABBA/BAAB | da db g s vss |
| cccs_rin | respair | res_high_po, 1.41 x 9.65 um bars | 2 + 2 in series, ABBA | a1 a2 b1 b2 vss |
| cccs_rdeg | respair | res_high_po, 1.41 x 15.075 um bars | 2 + 2 in series, ABBA | a1 a2 b1 b2 vss |
| cccs_rbody | respair | res_high_po, 0.69 x 41.57 um bars | 4 + 4 in series, ABBAABBA | a1 a2 b1 b2 vss |
| cccs_rdeg1 | res | res_high_po, 1.41 x 15.075 um bars | 2 in series | a b vss |
| cccs_rmos | rmos_array | nfet_01v8_lvt, 4.47/2 um, 1 finger | 2 in parallel, A/B | a b g body vdd |

A mirror has a common gate (g) and source (s). Device A is the reference and
drains into da. Device B is the output, drains into db, and each of its units
is wider by the ratio. The guard ring is the body connection and carries the
supply named by the dict's ring key. A follower pair (sfpair) holds two
separate devices, A on da, ga and sa and B on db, gb and sb, interdigitated on a
common centroid (doc/cells_sfpair.md). The single devices of the cccs (fet)
hold all their fingers in one island (doc/cells_single.md).

A resistor pair runs resistor A from a1 to a2 and B from b1 to b2, each through
its bars in series, with dummy bars on both sides and short ones at both ends
(doc/cells_resistors.md). Its dict keys are primitive, device (res_high_po), w
and l of one bar, units (bars of each resistor, even), dummies and ring. A
single resistor (res) has the same keys without dummies.

A MOSFET resistor (rmos_array) runs its units in parallel from a to b with
gate g, half of them turned, in a p-well of its own over deep n-well. Its ring
is the p-well's tap ring, on the dict's ring net, and an n-tap ring on vdd
stands around it (doc/cells_rmos.md). Its dict keys are primitive, device
(nfet_01v8 or nfet_01v8_lvt), w, l, fingers, units (an even number), series
(1), dummies and ring.

## Dicts

A dict file sets `cells(NAME)`. The keys of a mirror are:

| Key | Meaning |
|---|---|
| primitive | `mirror` (or `fet` for one unit transistor) |
| device | nfet_01v8, nfet_01v8_lvt, nfet_03v3_nvt or pfet_01v8_lvt |
| w, l | finger width and gate length in um, on the 5 nm grid |
| fingers | gates per unit, sharing diffusion |
| units | units of each device |
| ratio | output width over reference width, at least 1 |
| pattern | rows of A and B separated by `/`, common-centroid (ABBA/BAAB) |
| dummies | rows and columns of tied-off dummy units on every side |
| ring | net of the guard ring |

An sfpair has the keys of a mirror without ratio, and its pattern may put no
more than two units of a device side by side. A bad dict stops the build with
one line that names the key and the value, and no file is written.
