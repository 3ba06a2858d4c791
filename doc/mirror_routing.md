# Mirror routing

mirror_n and mirror_p are drawn by `cacimo::draw_array` in cacimo/array.tcl.
Each active row has three metal2 tracks on one side of its units and the gate
bar on the other. The source track is the outermost, and the two drain tracks
lie between it and the units. The drain nearest the units changes from row to
row, so the strips of A reach the nearer track in one row and the farther one in
the next, and the strips of B do the opposite.

The rows of the lower half are drawn upside down, with their tracks above the
units. In the mirrors the tracks of both active rows then meet in the middle of
the array, where their two source tracks lie side by side, and the gate bars lie
next to the dummy rows.

The da spine stands on the right of the array and the db spine on the left, each
first beside the array. The source and gate spines follow beyond them on both
sides, so the source tracks run across the whole array under both drain spines,
and each drain track runs only from the far edge of the array to its own spine.
Both drain spines span the same rows.

Turned half a turn about its centre, the array gives itself back with A and B
swapped. The ABBA/BAAB pattern does so, and the wiring above was laid out to do
the same, so each drain has around it what the other one has. What is left is
the device itself. A unit of B is 3 % wider, so each of its strips covers 90 nm
more diffusion, and its contacts start 45 nm nearer the track.

The fet cells keep one row with the drain spine on the right, then the source
and gate spines. For later arrays, two drains get equal wiring when every row
holds as many units of each and the active rows are even in number.

## Counts per half

The counts come from `tclsh tests/wiring.tcl mag/mirror_n.mag da db`, with the
script of commit f09a8fd, run on mag/mirror_n.mag of commit c0b3456 (before)
and of f09a8fd (after). tests/routing.test checks that the two halves of both
mirrors count the same.

| Per half | da before | db before | da after | db after |
|---|---|---|---|---|
| Drain strips | 4 | 4 | 4 | 4 |
| Strip run beyond the contacts, total | 6.60 um | 4.66 um | 3.96 um | 3.78 um |
| Own strips crossing other tracks | 8 (db 4, s 4) | 4 (s 4) | 2 (db) | 2 (da) |
| Strips of other nets crossing its tracks | 0 | 4 (da) | 18 (db 2, s 16) | 18 (da 2, s 16) |
| Tracks, total length | 2, 66.06 um | 2, 67.46 um | 2, 63.26 um | 2, 63.26 um |
| Spine length | 5.66 um | 5.66 um | 2.65 um | 2.65 um |
| Spine crossings | 3 (g, s, db) | 3 (g, s, da) | 2 (s) | 2 (s) |
| Via1, via2 | 4, 2 | 4, 2 | 4, 2 | 4, 2 |

Before, every strip of A ran one track pitch further than a strip of B and
crossed the db and source tracks, and the db tracks ran 700 nm further to their
spine. The 180 nm between the strip runs after the change is the taller B units
(45 nm for each of 4 strips). The source strips now cross both drain tracks, the
same number of times for each.

## Extracted capacitance of mirror_n

Coupling capacitance of da and db in fF, from the Cw lines of
build/extracted/mirror_n.spice written by `make all` and then
`signoff extract signoff/cccs.toml mirror_n`. Before is at commit c0b3456, after
at commit f09a8fd.

| Neighbour | da before | db before | da after | db after |
|---|---|---|---|---|
| db or da | 8.20 | 8.20 | 7.16 | 7.16 |
| g | 3.75 | 2.30 | 2.71 | 2.78 |
| s | 2.01 | 8.45 | 5.43 | 5.45 |
| vss | 3.89 | 1.67 | 1.42 | 1.41 |
| Total | 17.85 | 20.63 | 16.72 | 16.80 |

The two drains now differ by 0.08 fF in total and by at most 0.07 fF to any
neighbour, against 2.78 fF and 6.44 fF before. We also ran `make all` and
`signoff extract signoff/cccs.toml mirror_p mirror_n` on a copy of commit
f09a8fd with `ratio 1` in cells/mirror_n.tcl and cells/mirror_p.tcl (not
committed). There da and db came out equal to every neighbour in all six digits
that the extraction prints, in both mirrors, so the remaining difference is the
3 % wider B units.

The two middle rows face each other across both of their track sets, so they
sit further apart than two rows that face the same way. Every other step
between rows is padded by the difference (970 nm in the mirrors), which keeps
the dummy rows at the array's own pitch, as the invariant check asks. The
padding did not move any capacitance above, which we extracted again after it
at commit c9817d9.

The second pair of spines and the padding make the array larger. The sign-off's
area figure of mirror_n goes from 816.46 um2 at c0b3456 to 855.34 um2 at
f09a8fd and 927.89 um2 at c9817d9, and that of mirror_p from 822.91 to 861.98
and 934.75 um2, from `signoff run signoff/cccs.toml --only
drc,lvs,pex,lef,rebuilt,faults` at each commit.
