# Follower pair cells

cccs_sf and cccs_psrc are drawn by the sfpair primitive,
`cacimo::draw_sfpair` in cacimo/primitives.tcl, which uses the same
`cacimo::draw_array` as the mirrors. An sfpair holds two separate transistors.
Device A has its drain, gate and source on da, ga and sa, and device B on db, gb
and sb. cccs_sf is the native follower pair M1, and cccs_psrc the pair of
sources that the block places twice, as xpsi and xpso.

| Cell | Device | Unit | Units | Pattern | Ring |
|---|---|---|---|---|---|
| cccs_sf | nfet_03v3_nvt | 2 fingers of 5/0.9 um | 20 + 20 | ABBAABBAABBAABBAABBA/BAABBAABBAABBAABBAAB | p-tap on vss |
| cccs_psrc | pfet_01v8_lvt | 2 fingers of 5/1 um | 14 + 14 | ABBAABBAABBAAB/BAABBAABBAABBA | n-tap in n-well on vdd |

## Arrangement

The two pattern rows are framed by a dummy unit at each end and a dummy row
above and below, each dummy with gate, source and drain on the ring net. Along a
row the devices take turns in twos, so no more than two units of one device
stand side by side. The second row is the first with A and B swapped, which puts
both devices on one centroid.

The gates of the two devices cannot share a poly bar, so every unit has a bar of
its own. The bar rises on metal1 from the middle of the unit to its device's
gate track. Each active row has four metal2 tracks on one side of its units,
the two sources outermost and the two drains nearer the units, and two gate
tracks beyond the bars on the other side. The device whose tracks lie nearer the
units changes from one row to the next, for the gates as well.

As in the mirrors (doc/mirror_routing.md), the lower row is drawn upside down.
The source and drain tracks of the two rows then meet in the middle of the array
and the gate tracks lie next to the dummy rows. The spines of A stand on the
right of the array, da first, then sa and ga, and those of B on the left in the
same order. Turned half a turn about its centre, the array gives itself back
with A and B swapped, wiring included.

The native units are drawn as in fet_nvt, on Magic's nnfet gate type over
mvndiff, and the GDS that Magic writes grows the LVID and LVTN layers that the
native device needs from that gate type. Their islands stand 0.30 um apart, the 3.3 V
diffusion spacing, where the pfet units of cccs_psrc stand 0.27 um apart.

Both arrays are taller than twice the 15 um that a tap may be from any
diffusion (LU.2 and LU.3), so the ring alone would leave the middle rows out of
reach. Where that happens `draw_array` puts a contacted tap strip into the empty
track band of each dummy row and ties it to the ring at both ends on metal1. The
mirrors are short enough to need none and come out as before.

`make check` proves the three invariants on both cells, and that their devices
are interdigitated (README, Checks).

## Wiring per half

The counts come from `tclsh tests/wiring.tcl mag/cccs_sf.mag da db ga gb sa sb`,
and the same for cccs_psrc, at commit f4cea9c. A gate's strips are the bars with
their rises to the gate track. tests/routing.test checks that every net of A
counts the same as its partner in B, with the nets it crosses named by device.

| cccs_sf, per net | da | db | ga | gb | sa | sb |
|---|---|---|---|---|---|---|
| Strips | 20 | 20 | 20 | 20 | 40 | 40 |
| Strip length, total | 116.50 um | 116.50 um | 19.90 um | 19.90 um | 268.20 um | 268.20 um |
| Strip run beyond the contacts, total | 18.90 um | 18.90 um | 16.50 um | 16.50 um | 73.00 um | 73.00 um |
| Tracks, total length | 2, 132.20 um | 2, 132.20 um | 2, 135.00 um | 2, 135.00 um | 2, 133.60 um | 2, 133.60 um |
| Spine length | 3.53 um | 3.53 um | 16.89 um | 16.89 um | 1.77 um | 1.77 um |
| Via1, via2 | 20, 2 | 20, 2 | 20, 2 | 20, 2 | 40, 2 | 40, 2 |
| Own strips crossing other tracks | 10 (db) | 10 (da) | 10 (gb) | 10 (ga) | 100 (da 40, db 40, sb 20) | 100 (da 40, db 40, sa 20) |
| Strips of other nets crossing its tracks | 90 (db 10, sa 40, sb 40) | 90 (da 10, sa 40, sb 40) | 10 (gb) | 10 (ga) | 20 (sb) | 20 (sa) |
| Own tracks crossing other spines | 0 | 0 | 0 | 0 | 2 (da) | 2 (db) |
| Other tracks crossing its spine | 2 (sa) | 2 (sb) | 0 | 0 | 0 | 0 |

| cccs_psrc, per net | da | db | ga | gb | sa | sb |
|---|---|---|---|---|---|---|
| Strips | 14 | 14 | 14 | 14 | 28 | 28 |
| Strip length, total | 81.55 um | 81.55 um | 13.93 um | 13.93 um | 187.74 um | 187.74 um |
| Strip run beyond the contacts, total | 13.23 um | 13.23 um | 11.55 um | 11.55 um | 51.10 um | 51.10 um |
| Tracks, total length | 2, 102.06 um | 2, 102.06 um | 2, 104.86 um | 2, 104.86 um | 2, 103.46 um | 2, 103.46 um |
| Spine length | 3.53 um | 3.53 um | 16.89 um | 16.89 um | 1.77 um | 1.77 um |
| Via1, via2 | 14, 2 | 14, 2 | 14, 2 | 14, 2 | 28, 2 | 28, 2 |
| Own strips crossing other tracks | 7 (db) | 7 (da) | 7 (gb) | 7 (ga) | 70 (da 28, db 28, sb 14) | 70 (da 28, db 28, sa 14) |
| Strips of other nets crossing its tracks | 63 (db 7, sa 28, sb 28) | 63 (da 7, sa 28, sb 28) | 7 (gb) | 7 (ga) | 14 (sb) | 14 (sa) |
| Own tracks crossing other spines | 0 | 0 | 0 | 0 | 2 (da) | 2 (db) |
| Other tracks crossing its spine | 2 (sa) | 2 (sb) | 0 | 0 | 0 | 0 |

The cccs_psrc counts are from the same script on the layout of 14 units a
device, which the resistor bars' sizing asked for (doc/cells_resistors.md),
at commit e924cf2.

The gate spines are the longest because the gate tracks of the two rows lie at
the top and bottom of the array. Only the source tracks pass under a drain
spine, since the gate tracks lie beyond the span of the drain spines.

## Extracted capacitance of cccs_sf

Coupling capacitance in fF, from the Cw lines of build/extracted/cccs_sf.spice
written by `make all` and then `signoff extract signoff/cccs.toml cccs_sf cccs_psrc`
at commit f4cea9c.

| Neighbour | da | db | ga | gb | sa | sb |
|---|---|---|---|---|---|---|
| Same terminal of the other device | 15.87 | 15.87 | 20.24 | 20.24 | 39.28 | 39.28 |
| Own drain | | | 12.37 | 12.37 | 16.11 | 16.11 |
| Own gate | 12.37 | 12.37 | | | 13.02 | 13.02 |
| Own source | 16.11 | 16.11 | 13.02 | 13.02 | | |
| Drain of the other device | | | 1.18 | 1.18 | 9.15 | 9.15 |
| Gate of the other device | 1.18 | 1.18 | | | 0.18 | 0.18 |
| Source of the other device | 9.15 | 9.15 | 0.18 | 0.18 | | |
| vss | 1.62 | 1.62 | 21.43 | 21.43 | 6.22 | 6.22 |
| Total | 56.30 | 56.30 | 68.41 | 68.41 | 83.96 | 83.96 |

The two devices agree in all six digits that the extraction prints, in
cccs_psrc as well.

## Area

The area is the sign-off's CELL.area_um2 from
`signoff run signoff/cccs.toml --only drc,lvs,pex,lef,rebuilt`, at commit
f4cea9c for cccs_sf and at commit e924cf2 for cccs_psrc of 14 units. The gate area is the sum of W x L over the fingers of both devices,
and the diffusion area that of the unit islands, each as wide as its fingers
and strips and as tall as W.

| Cell | Area | Gate W x L | Diffusion, active units | Diffusion, with dummies | Gate over area |
|---|---|---|---|---|---|
| cccs_sf | 2674.62 um2 | 360.0 um2 (80 fingers of 5 x 0.9 um) | 534.0 um2 (40 of 2.67 x 5 um) | 1174.8 um2 (88 units) | 13.5 % |
| cccs_psrc | 2103.4 um2 | 280.0 um2 (56 fingers of 5 x 1 um) | 401.8 um2 (28 of 2.87 x 5 um) | 918.4 um2 (64 units) | 13.3 % |

A row repeats every 9.02 um, of which the units take 5 um. The rest holds the
four source and drain tracks (1.61 um), the bar and its gap to the units
(0.50 um), the two gate tracks (0.88 um), and the spacing between them. Over
half the units are dummies, 48 of 88 in cccs_sf and 36 of 64 in cccs_psrc,
and three spines with their margin stand on each side.

The block places cccs_sf once and cccs_psrc twice, 6881 um2 together, against
the 20000 um2 of the whole block in the area stretch row of
signoff/cccs.limits.toml.
