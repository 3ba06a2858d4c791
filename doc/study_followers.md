# Follower choice for the cccs buffers

We compare two flipped followers for the cccs buffers here, the native
nfet_03v3_nvt of the first cut and an nfet_01v8_lvt, at the three corners of
the specification and the four crossings. Every figure was made by
`tclsh sizing/study/followers.tcl` on 2026-12-22, which runs one ngspice deck a
choice and corner in build/study/followers/ with the kit's continuous models.

Each deck holds one half of the first cut (sizing/study/cccs_first_cut.sub),
built of kit devices only. It contains the signal-ground buffer and its
reference, Rin (res_high_po, W = 1.41 um, 5 kOhm at tt), the follower M1 with
its shunt device M2 (nfet_01v8, 24/2 um) and its 50 uA degenerated
pfet_01v8_lvt source, and the output source with its PMOS cascode. The output
is held by a voltage source at the input level. M3 and the NMOS cascode are
left out. Every bias comes from a 10 uA reference as in the first cut. M1 has
18 um2 of gate area in both choices, with its body at vss.

## The two choices

The native choice is the first cut's. M1 is an nfet_03v3_nvt of 30/0.6 um,
and the signal-ground buffer is a flipped follower of the same kind whose
gate sits on a 50 uA nfet_01v8 diode. The input level comes out near 0.5 V.

The lvt choice has an nfet_01v8_lvt M1 of 60/0.3 um, and its Vgs puts the
input level at 0.9 to 1.0 V. An n-channel flipped follower cannot put that
out at the signal ground, because its output stays below Vgs(M2) - Vdsat(M1),
about 0.5 V. Its signal-ground buffer is therefore a p-channel flipped
follower, made of a pfet_01v8_lvt follower of 60/0.6 um, a pfet_01v8_lvt
shunt device of 6/1 um to vdd and a 50 uA nfet_01v8 sink. The follower has
twice M1's area so that its Vgs at ss cold leaves the sink under its copy in
the reference saturated, which also brings its pair term close to the native
one.

The reference of the p-channel buffer is fed by two 50 uA sources into node
vt. A copy of M1 standing on a 7 kOhm res_high_po sets vt at the input
level that puts the buffer output near 0.35 V. A copy of the p-channel
follower with its own 50 uA sink takes one Vgs off vt for the buffer's gate,
and the buffer adds it back at the signal ground. Both p-channel devices sit
in their own n-well tied to their source, so body effect does not upset the
match. The reference draws 100 uA, twice the native one, and both halves of
the block can share it.

## Conditions and figures

The four numbered rows are the level conditions, as margins that must be
positive.

1. M2's margin at the negative peak is the buffer output minus Vdsat2 minus
   50 mV. The peak is 5 uA drawn out of the input node (about 25 mV across
   Rin) together with the Rmos current at a gain of 2.5, which is 12.5 uA
   into the buffer output.
2. The signal-ground buffer's margin is the smallest Vds over Vdsat, with
   zero input, of its follower, its bias device and the source and sink of
   its reference.
3. The room above the output is vdd minus the degeneration drop, the Vdsat
   of the output source and of its cascode, and the highest output (the
   input level plus 2.5 x 5 uA x Rin). The two Vdsat values are read with the
   output held at 0.2 V, where both devices are saturated, and the script
   fails if they are not.
4. M1's margin at the positive peak (the same currents reversed) is node X
   minus the buffer output minus Vdsat1.

The input level of the lvt choice moves M2's margin and the room by about
the same amount in opposite directions. Their sum therefore shows whether any
value of the reference resistor could meet both. The row below it gives the
PMOS cascode's Vds over Vdsat at the input level with the first cut's cascode
gate, which was set for the native level.

The gm rows are M1's at zero input. sigmaVth is the kit's matching constant
(8.22 mV um for nfet_03v3_nvt, 5.456 mV um for nfet_01v8_lvt and 10.89 mV um
for pfet_01v8_lvt) over the square root of the gate area. A pair of followers
gives sqrt2 sigmaVth x 2.5 / Rin at the outputs at a gain of 2.5, as in
doc/study_offset.md, and this holds for the signal-ground pair as well. The
cgg row is ngspice's operating-point value, which leaves out the overlap
capacitance. The row below it is taken from a 1 MHz AC run of a copy of M1
held at M1's terminal voltages, as its gate current over 2 pi f.

### Native nfet_03v3_nvt follower

| Quantity | tt | ss | ff | ss cold | ff hot | ss, res high | ff, res low |
|---|---|---|---|---|---|---|---|
| Rin (kOhm) | 5.27 | 4.61 | 5.88 | 4.34 | 6.24 | 6.15 | 4.41 |
| input level (V) | 0.498 | 0.497 | 0.5 | 0.479 | 0.518 | 0.497 | 0.5 |
| buffer output (V) | 0.386 | 0.395 | 0.37 | 0.307 | 0.457 | 0.395 | 0.37 |
| node X (V) | 0.745 | 0.742 | 0.754 | 0.788 | 0.706 | 0.741 | 0.755 |
| signal-ground buffer, inner node (V) | 0.938 | 0.958 | 0.915 | 0.948 | 0.918 | 0.956 | 0.916 |
| swing 2.5 x 5 uA x Rin (mV) | 65.9 | 57.6 | 73.5 | 54.3 | 78 | 76.8 | 55.1 |
| 1: M2 margin at the negative peak (mV) | 132 | 113 | 151 | 92.4 | 172 | 107 | 156 |
| 2: signal-ground buffer margin (mV) | 216 | 97.1 | 345 | 179 | 69.1 | 54.3 | 357 |
| 3: room above the output swing (mV) | 415 | 305 | 540 | 458 | 180 | 241 | 601 |
| 4: M1 margin at the positive peak (mV) | 228 | 195 | 278 | 380 | 89.1 | 187 | 284 |
| M2 margin plus room (mV) | 548 | 417 | 691 | 550 | 353 | 348 | 758 |
| PMOS cascode margin at the input level, first-cut gate bias (mV) | 377 | 238 | 554 | 424 | 167 | 238 | 554 |
| follower gm (mS) | 0.771 | 0.68 | 0.921 | 0.89 | 0.694 | 0.677 | 0.925 |
| follower gm per gate area (uS/um2) | 42.8 | 37.8 | 51.2 | 49.4 | 38.6 | 37.6 | 51.4 |
| follower sigmaVth (mV) | 1.94 | 1.94 | 1.94 | 1.94 | 1.94 | 1.94 | 1.94 |
| follower pair term, sqrt2 sigmaVth x 2.5 / Rin (uA) | 1.3 | 1.49 | 1.16 | 1.58 | 1.1 | 1.11 | 1.55 |
| signal-ground follower sigmaVth (mV) | 1.94 | 1.94 | 1.94 | 1.94 | 1.94 | 1.94 | 1.94 |
| signal-ground pair term (uA) | 1.3 | 1.49 | 1.16 | 1.58 | 1.1 | 1.11 | 1.55 |
| M1 gate capacitance, cgg (fF) | 24 | 23.4 | 25.1 | 24.9 | 23.8 | 23.4 | 25.1 |
| M1 gate capacitance with overlap (fF) | 40.9 | 39.6 | 42.7 | 41 | 41.5 | 39.6 | 42.8 |

### nfet_01v8_lvt follower

| Quantity | tt | ss | ff | ss cold | ff hot | ss, res high | ff, res low |
|---|---|---|---|---|---|---|---|
| Rin (kOhm) | 5.27 | 4.61 | 5.88 | 4.34 | 6.24 | 6.15 | 4.41 |
| input level (V) | 0.95 | 0.885 | 1.02 | 0.938 | 0.933 | 0.963 | 0.924 |
| buffer output (V) | 0.355 | 0.305 | 0.402 | 0.286 | 0.393 | 0.371 | 0.32 |
| node X (V) | 0.745 | 0.743 | 0.754 | 0.788 | 0.706 | 0.742 | 0.755 |
| signal-ground buffer, inner node (V) | 0.507 | 0.371 | 0.634 | 0.274 | 0.51 | 0.354 | 0.638 |
| swing 2.5 x 5 uA x Rin (mV) | 65.9 | 57.6 | 73.5 | 54.3 | 78 | 76.8 | 55.1 |
| 1: M2 margin at the negative peak (mV) | 97.5 | 17.3 | 180 | 69.3 | 103 | 78.8 | 103 |
| 2: signal-ground buffer margin (mV) | 203 | 117 | 250 | 34.5 | 50.6 | 43.6 | 164 |
| 3: room above the output swing (mV) | -35.8 | -83.5 | 21.4 | -1.57 | -234 | -225 | 178 |
| 4: M1 margin at the positive peak (mV) | 279 | 314 | 256 | 412 | 184 | 239 | 346 |
| M2 margin plus room (mV) | 61.7 | -66.1 | 201 | 67.7 | -132 | -146 | 281 |
| PMOS cascode margin at the input level, first-cut gate bias (mV) | -71.2 | -146 | 36.7 | -32.7 | -242 | -221 | 131 |
| follower gm (mS) | 1.09 | 0.944 | 1.28 | 1.21 | 0.971 | 0.944 | 1.29 |
| follower gm per gate area (uS/um2) | 60.7 | 52.5 | 71.3 | 67.5 | 53.9 | 52.4 | 71.4 |
| follower sigmaVth (mV) | 1.29 | 1.29 | 1.29 | 1.29 | 1.29 | 1.29 | 1.29 |
| follower pair term, sqrt2 sigmaVth x 2.5 / Rin (uA) | 0.862 | 0.987 | 0.773 | 1.05 | 0.728 | 0.74 | 1.03 |
| signal-ground follower sigmaVth (mV) | 1.81 | 1.81 | 1.81 | 1.81 | 1.81 | 1.81 | 1.81 |
| signal-ground pair term (uA) | 1.22 | 1.39 | 1.09 | 1.48 | 1.03 | 1.04 | 1.45 |
| M1 gate capacitance, cgg (fF) | 76.1 | 74.7 | 78.9 | 78.9 | 74.6 | 74.6 | 78.9 |
| M1 gate capacitance with overlap (fF) | 107 | 105 | 111 | 109 | 107 | 105 | 111 |

## Result

The native choice meets all four level conditions at every corner, with no
margin below 54 mV (the signal-ground buffer's margin at ss with high sheet
resistance). In the lvt choice the room above the output is negative at five
of the seven corners, down to -234 mV at ff hot, and since M2's margin and the
room add up to less than zero at ss, ff hot and ss with high sheet resistance,
no input level meets both there. The lvt follower is better on offset, with a
pair term of 0.73 to 1.05 uA against 1.10 to 1.58 uA, and the native follower
on capacitance, with 40 to 43 fF at the input node against 105 to 111 fF.
