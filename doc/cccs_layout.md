# cccs layout

## Matched nets

The two halves of the block are drawn as mirror images, so each net of one half has a partner in the other. We compare eight such pairs on the netlist that the sign-off extracts with wire resistance (`parasitics = "rc"`): iinp/iinn, xp/xn, vop/von, sip/sin, sop/son, ncp/ncn, pcp/pcn and ioutp/ioutn. `make matched` extracts the block and prints two figures for each net:

| Figure | What it is |
|---|---|
| capacitance | the sum of every capacitor from a piece of the net (the node named as the net, or one named NET__something) to any other net |
| series resistance | the resistance from the net's own node, where the top cell's label sits, to all of the net's device terminals shorted together |

The device terminals are the nodes of the net that appear on a device line (X, M, D, Q or J, or an R line that names a model rather than giving a value). The series resistance is found by grounding them, injecting 1 A at the net's node and eliminating the inner nodes of the net's resistor network one at a time. We do not use the sum of the net's resistors, because the extractor reduces Magic's network by eliminating inner nodes, which leaves dense meshes of large resistors whose sum means nothing. On cccs_sf the sums of mirror-image nets differ by 45 to 107 % although Magic's raw network gives equal sums, while the series resistance of the same nets agrees to the last printed digit.

A pair fails when its two figures differ by more than 2 % of their mean or a floor, whichever is larger. The floor is 0.2 fF for capacitance and 0.2 ohm for resistance, so a via's worth of difference does not fail a pair of short nets. A net that is missing, has no capacitor, has no node of its own name, has no device terminal, or whose node reaches no terminal through its wires fails its pair with a line naming the net.

At commit 75b868a, whose layout is that of commit fd7b633, `make matched` prints the following, and no pair fails.

| Pair | C p (fF) | C n (fF) | C mismatch (%) | R p (ohm) | R n (ohm) | R mismatch (%) |
|---|---|---|---|---|---|---|
| iinp/iinn | 84.448 | 83.931 | +0.61 | 18.384 | 18.439 | -0.30 |
| xp/xn | 169.247 | 169.919 | -0.40 | 9.775 | 9.781 | -0.06 |
| vop/von | 147.793 | 147.910 | -0.08 | 7.248 | 7.252 | -0.06 |
| sip/sin | 75.028 | 76.530 | -1.98 | 13.342 | 13.367 | -0.19 |
| sop/son | 75.028 | 76.530 | -1.98 | 13.342 | 13.367 | -0.19 |
| ncp/ncn | 75.384 | 75.903 | -0.69 | 19.752 | 19.752 | +0.00 |
| pcp/pcn | 73.963 | 73.924 | +0.05 | 13.513 | 13.540 | -0.20 |
| ioutp/ioutn | 34.473 | 34.473 | +0.00 | 17.622 | 17.622 | +0.00 |

Note that sip/sin and sop/son are only just inside the capacitance limit. Their 1.502 fF difference leaves 0.014 fF of the 1.516 fF allowed, so a small change to the wiring around the current sources can fail them.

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
