# Single-device cells

Ten cells of the cccs hold one transistor each, drawn by the fet primitive,
`cacimo::draw_fet` in cacimo/primitives.tcl, from their dicts in
cells/cccs.tcl. They are the bias chain, the signal-ground buffer and the
output cascodes.

| Cell | Role | Device | Fingers | Ring |
|---|---|---|---|---|
| cccs_nref | ibias diode | nfet_01v8 | 1 of 3/2 um | p-tap on vss |
| cccs_nmul | mirror of ibias to the branch current | nfet_01v8 | 4 of 3/2 um | p-tap on vss |
| cccs_pbias | single degenerated sources and the reference diode | pfet_01v8_lvt | 28 of 5/1 um | n-tap in n-well on vdd |
| cccs_nsg | signal-ground reference diode | nfet_01v8 | 30 of 4.8/2 um | p-tap on vss |
| cccs_ncb | NMOS cascode bias diode | nfet_01v8 | 2 of 3/2 um | p-tap on vss |
| cccs_pcb | PMOS cascode bias diode | pfet_01v8_lvt | 2 of 3/1 um | n-tap in n-well on vdd |
| cccs_sgf | signal-ground follower | nfet_03v3_nvt | 6 of 5/0.6 um | p-tap on vss |
| cccs_sgs | signal-ground shunt device | nfet_01v8 | 4 of 3/2 um | p-tap on vss |
| cccs_ncas | NMOS output cascode | nfet_01v8 | 16 of 3/1 um | p-tap on vss |
| cccs_pcas | PMOS output cascode | pfet_01v8_lvt | 16 of 3/1 um | n-tap in n-well on vdd |

The block's own mirror M2/M3, cccs_m23, is drawn by the mirror primitive (see below).

## Arrangement

All fingers of a cell stand in one island, with contacted strips that
alternate source and drain, starting with the source. The gates meet in one
poly bar above the island. The source and drain have a metal2 track each below
it, and the drain, source and gate spines stand on metal3 to the right, as in
fet_n (doc/mirror_routing.md). The guard ring runs around the island and the
spines and carries the body net of the dict. The cells have no dummies, and
`make check` checks them as single cells.

An island is 0.29 um longer than its fingers at a pitch of L + 0.29 um, so
cccs_nsg, with 30 fingers, is 69.0 um long and its cell 73.2 um by 8.1 um. Around an nfet
island, the ring, its margins and the spines add 4.18 um to the length, and the
tracks, the bar and the ring 3.31 um to the finger width. The pfets add
0.36 um more each way for the n-well around their ring.

## Latch-up

A tap contact must lie within 15 um of every point of diffusion (LU.2 and
LU.3). In a single row the ring's long sides run along the whole island a few
um away, so no point of diffusion in these cells lies more than 4 um from a
ring contact, however long the row. The follower pairs need tap strips in their
dummy rows because their arrays are over 30 um both long and tall, where a row
of fingers is only 3.31 um taller than its fingers.

`draw_array` takes a point as out of reach only when it lies beyond the reach
of both sides of the ring in x and of both sides in y, as Magic grows the reach
from the taps. Before, it asked only that the diffusion reach past each of the
four limits, which a row of tall fingers does without any point being out of
reach. The mirrors and follower pairs are drawn as before. A single fet has no
dummy row for a strip, so where its fingers are too tall for the ring the build
stops with one line that names w. The ring's sides must then lie more than
30 um apart both ways, which for a fet takes fingers of 26.7 um or more on an
island over 25.8 um long (tests/build.test, cases fet_tall and fet_long).

## Matching

We drew each cell as its dict asks, one island per device. Three points of that
are weaker than an array would be.

- cccs_nref and the two cccs_nmul form the 1:4 mirrors of ibias, and three of
  the four cccs_pbias mirror the fourth, the reference diode xpref. Each device
  is a cell of its own, so the devices of a mirror share no centroid and have
  no dummies, and their ratio takes the gradient between the cells wherever
  the block places them.
- The end fingers of an island have its edge on one side, where the others
  have a neighbour. The one finger of cccs_nref has the edge on both sides and
  two of the four of cccs_nmul on one, so the two sides of the ibias mirror see
  different stress from the island's ends.
- cccs_nsg was first one island 110 um long, with 48 fingers of 3/2 um, a
  cell of 18 to 1 and longer than the block is wide. For the block's bias
  rows it is now 30 fingers of 4.8/2 um, the same W and L, in a cell 73.2 um
  by 8.1 um that fills a bias row of its own (doc/cccs_layout.md). Fingers of
  4.8 um stay in the model's W bin of 3 to 5 um, as 3 um fingers are, while a
  first fold to 9 um fingers moved vb by up to 12 mV (doc/design_review.rst,
  row B5). It matches no other device, so the wider fingers cost no matching.

One array for cccs_nref with its two cccs_nmul, and one for the four
cccs_pbias, would put each mirror on one centroid between dummies. That needs a
primitive or keys that the library does not have yet, and new dicts, which we
leave to the sizing.

## cccs_m23

cccs_m23 is M2 and M3 of one half, drawn by the mirror primitive like
mirror_n: four units of two 2.7/2 um fingers each side, ABBA/BAAB, with M3's
fingers 2.78 um wide. The mirror dict check first refused it, because the
ratio was written as 1.0296 and 2700 x 1.0296 = 2779.92 nm is no whole width on
the grid. The sizing now rounds the output finger to 10 nm, as before, and
writes the ratio with twelve digits (1.02962962963), which gives the 2.78 um
finger back to within 1e-6 nm. The width changed by 0.003 %. tests/routing.test
counts da and db alike, as in the mirrors.

## Area

The area is the sign-off's CELL.area_um2 from
`signoff run signoff/cccs.toml --only drc,lvs,pex,lef,rebuilt` at commit
98d5288 (cccs_m23 at commit 0c943c6), and the size is that of the cell's LEF. The gate area is W x L summed
over the fingers.

| Cell | LEF size | Area | Gate W x L | Gate over area | Instances |
|---|---|---|---|---|---|
| cccs_nref | 6.76 x 6.31 um | 45.99 um2 | 6 um2 | 13.0 % | 1 |
| cccs_nmul | 13.63 x 6.31 um | 91.05 um2 | 24 um2 | 26.4 % | 2 |
| cccs_pbias | 40.95 x 8.67 um | 355.04 um2 | 140 um2 | 39.4 % | 4 |
| cccs_nsg | 73.17 x 8.11 um | 593.41 um2 | 288 um2 | 48.5 % | 1 |
| cccs_ncb | 9.05 x 6.31 um | 61.01 um2 | 12 um2 | 19.7 % | 1 |
| cccs_pcb | 7.41 x 6.67 um | 49.42 um2 | 6 um2 | 12.1 % | 1 |
| cccs_sgf | 9.81 x 8.31 um | 90.86 um2 | 18 um2 | 19.8 % | 1 |
| cccs_sgs | 13.63 x 6.31 um | 91.05 um2 | 24 um2 | 26.4 % | 1 |
| cccs_ncas | 25.11 x 6.31 um | 166.36 um2 | 48 um2 | 28.9 % | 2 |
| cccs_pcas | 25.47 x 6.67 um | 169.88 um2 | 48 um2 | 28.3 % | 2 |
| cccs_m23 | 37.15 x 23.32 um | 881.52 um2 | 87.68 um2 | 9.9 % | 2 |

The fixed margins of the ring, tracks and spines dominate the small cells, and
the long ones come to 28 to 49 % gate. The block places the ten cells 16 times,
3206 um2 in all for 1154 um2 of gate, and the two cccs_m23 take 1763 um2. The
31 instances of the block cover 14776 um2 (doc/cccs_layout.md, Area).
