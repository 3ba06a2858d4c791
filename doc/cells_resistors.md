# Resistor cells

The cccs has four res_high_po cells, all drawn by `cacimo::draw_bars` in
cacimo/bars.tcl from their dicts in cells/cccs.tcl. cccs_rin (the input
resistors), cccs_rdeg (the degeneration of a pair of sources) and cccs_rbody
(the body-tie pair) are resistor pairs, primitive respair. cccs_rdeg1, the
degeneration of a single source, is one resistor, primitive res.

## The bar

A bar is a body of xhrpoly between two heads of xpc. Each head is 2.16 um long,
the shortest that holds the kit's 2 um contact slot (licon.1c). Magic extracts
the L of a bar as its body plus 80 nm into each head, so a bar of length L in
the dict is drawn with a body of L - 0.16 um, and LVS reads back the dict's L.
The kit draws res_high_po at five widths only (0.35, 0.69, 1.41, 2.85 and
5.73 um), and the dict check accepts no other.

Bars stand 0.48 um apart. NPC grows 95 nm around each bar, and its pieces must
stay 270 nm apart (npc.2).

## Arrangement

A resistor pair puts the bars of its two resistors A and B in one row, ABBA for
two bars each and ABBAABBA for four, so both have their centroid in the middle
of the row. Each resistor's bars, taken from the left, are in series. The first
is entered at its bottom head and joined to the second at the top, the second
to the third at the bottom, and so on. With an even number of bars both ports
of each resistor are at the bottom. A runs from a1 to a2 and B from b1 to b2.

The dummies are bars of the same device. Beside the row stand `dummies` full
bars on each side. Above and below every bar, side dummies included, stands a
short dummy of the bar's width, in line with it and 0.48 um beyond its head,
with a body of 0.5 um. Every dummy is tied to the guard ring through li over
its whole length. The ring is a p-tap on the dict's ring net (vss), the
substrate the bars sit on. A single resistor (res) is drawn the same way with
neither dummies nor end dummies.

| Cell | Bars per resistor | Bar W x L (um) | Active bars | Dummies each side |
|---|---|---|---|---|
| cccs_rin | 2 | 1.41 x 9.65 | ABBA | 1 |
| cccs_rdeg | 2 | 1.41 x 15.075 | ABBA | 1 |
| cccs_rbody | 4 | 0.69 x 41.57 | ABBAABBA | 1 |
| cccs_rdeg1 | 2 | 1.41 x 15.075 | AA | none |

cccs_rin and cccs_rdeg were a single bar per resistor, which a pair cannot put
on a common centroid. sizing/size.tcl now splits each into two bars in series
and sets the length of a bar from half the target value less its two heads
(rh_end), so Rin stays 5.0 kOhm and Rdeg 7.5 kOhm at tt. cccs_rdeg1 takes the
bars of cccs_rdeg, so the single sources are degenerated as the pair's are.

## Wiring

Every head carries a metal1 strip over its whole length, contacted to the head
along it. The metal2 tracks of one end run across the strips of that end, one
track for each net and every track as long as the row of active bars. A via1
joins each strip to its own net's track. So all strips have one length, every
strip crosses every other track of its end, and each resistor has as many
tracks, vias and crossings as the other. The ports are labelled on their
tracks, and the nets between bars carry the schematic's names (A_1, B_1 and
so on) without being ports.

What can still differ is how far out each via sits. The tracks of each end are
ordered from the bars outwards, links before ports, and of the two nets of one
role the resistor whose vias so far lie further out takes the nearer track. In
cccs_rin the vias of each resistor then lie 2.64 um from the bodies in total.

Counts per resistor come from `tclsh tests/wiring.tcl mag/CELL.mag`, with the
script of commit 10f5e5c (which reads labels on metal2) run on the layouts of
commit 280e33a, summed over each resistor's nets. tests/routing.test checks
that the two resistors of each pair count the same.

| Per resistor | cccs_rin A | cccs_rin B | cccs_rbody A | cccs_rbody B |
|---|---|---|---|---|
| Strips, total length | 4, 8.64 um | 4, 8.64 um | 8, 21.12 um | 8, 21.12 um |
| Tracks, total length | 3, 21.24 um | 3, 21.24 um | 5, 44.40 um | 5, 44.40 um |
| Via1 | 4 | 4 | 8 | 8 |
| Own strips crossing other tracks | 8 | 8 | 32 | 32 |

cccs_rdeg counts as cccs_rin.

The wiring does not make the two resistors' capacitance equal. In the
extraction of `signoff extract signoff/cccs.toml cccs_rin cccs_rbody` at commit
280e33a, the nets of A have 3.35 fF to vss against 2.19 fF for B in cccs_rin,
and 5.17 fF against 2.63 fF in cccs_rbody. Their coupling to each other is
5.89 and 11.28 fF. In a row ABBA the bars of A stand at both ends, and their
strips and heads face the dummies or open field, where those of B face A. We
also drew the row of cccs_rin without any dummies, with a scratch script that
calls `cacimo::draw_bars` (not committed), and extracted it with Magic, which
gives the full cell the figures above. A still had 2.97 fF to vss and B
2.08 fF, so the difference comes from the pattern, not from the dummies.
Against 5 kOhm, 1.2 fF is a time constant of 6 ps.

## Layout check

The invariant check groups resistor bodies by the terminal nets of their
resistor. Bars joined by a net that is no port and reaches nothing but the ends
of those two bars count as one resistor, so A and B of a pair are two groups,
each of its bars in series. Resistors of one model whose bodies interleave form
one matched array even with no net in common, as the two resistors of each of
these pairs have. All three invariants hold on the four cells (`make check`).

## Area

The sign-off's area figure (CELL.area_um2) of each cell, from `signoff run
signoff/cccs.toml --only drc,lvs,pex,lef,rebuilt` at commit 280e33a, against
the poly of its active bars, bodies as drawn and both heads.

| Cell | Bars | Bodies (um2) | Heads (um2) | Devices (um2) | Cell (um2) | Devices / cell |
|---|---|---|---|---|---|---|
| cccs_rin | 4 | 53.52 | 24.36 | 77.89 | 340.81 | 23 % |
| cccs_rdeg | 4 | 84.12 | 24.36 | 108.49 | 410.74 | 26 % |
| cccs_rbody | 8 | 229.38 | 23.85 | 253.23 | 775.19 | 33 % |
| cccs_rdeg1 | 2 | 42.06 | 12.18 | 54.24 | 113.34 | 48 % |

Most of the rest is dummies. The rows of end dummies add 10.6 um to the height
of each pair, and the side dummies two columns to its width. The ring and its
margins add 1.78 um each way. The block places cccs_rin once, cccs_rdeg twice,
cccs_rbody once and cccs_rdeg1 five times, 2504 um2 in all, against the
stretch row's 20000 um2 for the whole block.
