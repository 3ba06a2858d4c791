# Two cccs blocks in series

In a filter each cccs feeds the inputs of the next, so a stage's common-mode
output offset flows into both inputs of the following stage. At a held vctrl
that common-mode current moves the second stage's gain (finding C1 of
"Common-mode input current of the cccs"). The cascade bench measures this on
two extracted blocks wired as the filter wires them. The common-mode loop that
is planned for the signal-ground buffer will be judged against it.

## The bench

benches/cascade.sp places two blocks. ioutp of block 1 drives iinp of block 2,
and ioutn drives iinn, each through a 0 V source (vlinkp, vlinkn). With the
port senses of the block page ("cccs: balanced gain-adjustable current
amplifier", Ports), positive into an input and positive out of an output, each
link source reads block 1's output current and block 2's input current at
once. Every block has its own vctrl source and its own 10 uA ibias source, and
both share vdd and vss. Block 2's outputs are held at its own input level,
read with no input current as benches/hold.inc reads it.

Both blocks are trimmed to a gain of 2.5, each alone, by the method of
benches/trim.inc. That is regula falsi with the Illinois step on [0, vdd],
which stops once vctrl moves by less than vdd / 2^21, takes at most 60 steps
and quits with an error when 2.5 lies outside the gains at the two ends.
trim.inc names its sources, so the deck repeats its steps in a loop over the
two blocks. The trims run on the cascade's own two instances, so that each
block would keep its own mismatch in a sampled run. During the trims the links
are opened by 1e12 Ohm, and block 1's outputs go through 1 mOhm to hold
sources of its own at its own input level. For the cascade the links close
through 1 mOhm, which drops 5 nV at the largest link current, and block 1's
hold sources are cut off.

Block 1's input is then stepped by +/-0.2 uA on iin1, which is 0.8 uA of
differential input, the trim's step divided by the gain. Block 2 thus sees
close to the 2 uA span of differential input that its own trim used. We first
ran the bench with the trim's full step at block 1 (`signoff sim
signoff/cascade.toml cascade --corner tt,ss,ss_cold` at commit 75e5404).
Block 2 was then read over a span 2.5 times wider, and its third-order
curvature moved the gain by about as much as the common-mode current does. At
ss its shift read 0.004 % in place of 0.065 %.

The deck prints these figures:

| Figure | Meaning |
|---|---|
| level1, level2 | input level of each block alone with no input (V) |
| vctrl_trim1, vctrl_trim2 | vctrl at each block's trim (V) |
| gain_trim1, gain_trim2 | gain at each block's trim |
| cm_offset_ua | block 1's common-mode output current with no input, which is the common-mode current into each input of block 2 (uA, positive into block 2) |
| diff_offset_ua | block 1's differential output current with no input (uA) |
| input_shift_mv | block 2's input common mode in the cascade less its level alone (mV) |
| link_p_low_ua, link_n_low_ua, link_p_high_ua, link_n_high_ua | link currents at the low and the high end of the step (uA) |
| gain1 | block 1's gain in the cascade, read at the links |
| gain2 | block 2's gain, d(i_out2p - i_out2n) / d(i_in2p - i_in2n) with the inputs read at the links |
| gain2_shift_pct | gain2 / 2.5 - 1 (%) |
| gain_cascade | block 2's differential output over block 1's differential input |
| gain_cascade_shift_pct | gain_cascade / 6.25 - 1 (%) |

## Results

The extracted block (capacitance only) was run with `taskset -c 6,7 signoff sim
signoff/cascade.toml cascade --corner tt,ss,ss_cold` and the schematic with
`taskset -c 6,7 signoff sim signoff/cascade.toml cascade --corner tt
--schematic`, both at commit 9aa4c5f. No mismatch is drawn, so both blocks are
alike and their trims agree.

| Quantity | tt | ss | ss_cold | tt, schematic |
|---|---|---|---|---|
| vctrl at the trim of either block (V) | 1.1797 | 1.3632 | 1.1041 | 1.1812 |
| input level, level2 (V) | 0.4826 | 0.4775 | 0.4663 | 0.4826 |
| common-mode current into block 2, cm_offset_ua (uA) | -0.0545 | -0.0813 | -0.570 | -0.0575 |
| block 2's input common mode, input_shift_mv (mV) | -0.306 | -0.411 | -2.63 | -0.323 |
| block 1's gain in the cascade, gain1 | 2.4956 | 2.4952 | 2.4963 | 2.4956 |
| block 2's gain, gain2 | 2.5021 | 2.5016 | 2.5230 | 2.5022 |
| block 2's gain against its trim, gain2_shift_pct (%) | 0.0829 | 0.0650 | 0.921 | 0.0866 |
| gain of the cascade, gain_cascade | 6.2442 | 6.2422 | 6.2982 | 6.2445 |
| cascade against 6.25, gain_cascade_shift_pct (%) | -0.0925 | -0.125 | 0.771 | -0.0878 |

The block was then resized (M2 and M3 at 19.2/2 um, the block's layout page,
thd_agree on the layout), and the extracted run was repeated at commit
859f065 with `taskset -c 2,3 signoff sim signoff/cascade.toml cascade --corner
tt,ss,ss_cold` (150 s for the command):

| Quantity | tt | ss | ss_cold |
|---|---|---|---|
| vctrl at the trim of either block (V) | 1.1770 | 1.3614 | 1.1012 |
| common-mode current into block 2, cm_offset_ua (uA) | -0.0261 | -0.0104 | -0.556 |
| block 2's input common mode, input_shift_mv (mV) | -0.146 | -0.052 | -2.56 |
| block 1's gain in the cascade, gain1 | 2.4952 | 2.4947 | 2.4960 |
| block 2's gain, gain2 | 2.5010 | 2.5002 | 2.5227 |
| block 2's gain against its trim, gain2_shift_pct (%) | 0.039 | 0.0076 | 0.908 |
| gain of the cascade, gain_cascade | 6.2404 | 6.2373 | 6.2965 |
| cascade against 6.25, gain_cascade_shift_pct (%) | -0.154 | -0.203 | 0.744 |

The figures below are read from the first table, and the second moves none of
them by more than 0.1 percentage point except the cascade at ss, whose loss
grew from 0.13 to 0.20 %.

Block 1's common-mode output offset is small at tt and ss, where the width
compensation of M3 nulls it (block page, Offset), and block 2's gain moves by
less than 0.1 % there. The study's table of levers, made before the width
compensation (commit 1ba82f2), gives -0.766 uA and 1.17 % at tt, and no longer
describes the block. At ss_cold the offset is -0.57 uA, and block 2's gain
rises by 0.92 %, close to the 1 % that the row cm_gain_shift allows for up
to 3 uA. The current flows out of block 2's inputs, so its input level falls
while the Rmos gate stays at vctrl, and Rmos gains overdrive as the study
describes.

Block 1 gives 0.15 to 0.19 % less than its trimmed gain in the cascade. Its
outputs are no longer held but move with block 2's inputs, by about the link
current times Rin, and we put the loss down to block 1's finite output
resistance. The cascade's gain is therefore 0.09 to 0.13 % low at tt and ss.
At ss_cold block 2's rise outweighs the loss, and the cascade reads 0.77 % high.

Each run of the extracted block took 65 s at tt, 18 s at ss and 60 s at
ss_cold, with two runs at once on two cores, and the whole command 85 s. At tt
and ss_cold ngspice started gmin stepping at almost every point of the sweeps
(40 and 29 times), at ss only 4 times. The schematic run took under 1 s.

## Cross-check

tests/cases/cascade_ideal.sp holds block 2 alone. It is trimmed by
benches/trim.inc itself, and its inputs are then driven by two ideal current
sources that carry the four link currents that the cascade printed at the same
corner:

```
signoff sim signoff/cascade.toml cascade_ideal --corner tt --at gain_target=2.5 \
    --at link_p_low=-0.552954 --at link_n_low=0.445293 \
    --at link_p_high=0.445293 --at link_n_high=-0.552954
```

and likewise at ss and ss_cold with their own link currents, at commit
9aa4c5f. The same deck with -3.5, -2.5, -2.5 and -3.5 uA gives the gain
change at -3 uA of common-mode current per input on the extracted block. The
last prediction scales the study's gain change at -3 uA ("Common-mode input
current of the cccs", Result, 2.5 trim, schematic at commit 6659538) linearly
to cm_offset_ua.

| Quantity | tt | ss | ss_cold |
|---|---|---|---|
| gain2_shift_pct, cascade (%) | 0.08291 | 0.06497 | 0.92098 |
| gain2_shift_pct, block 2 fed by ideal sources (%) | 0.08291 | 0.06498 | 0.92098 |
| vctrl of block 2's trim by benches/trim.inc (V) | 1.1797 | 1.3632 | 1.1041 |
| gain change at -3 uA per input, extracted block, ideal sources (%) | 4.64 | 2.43 | 4.87 |
| gain change at -3 uA per input, the study on the schematic (%) | 4.58 | 2.4 | 4.77 |
| gain2_shift_pct predicted from the study's figure (%) | 0.083 | 0.065 | 0.906 |

The ideal sources give block 2's gain shift to within 1e-5 %, so the
links read what block 2 receives, and trim.inc finds the same vctrl as the
deck's own loop. The prediction from the study agrees within 0.015 %. The
extracted block is 1 to 2 % more sensitive than the schematic of the study,
and scaled by the extracted slope the prediction at ss_cold is 0.926 %.

## Not run

The bench was run without mismatch. signoff sim draws samples only for rows
that have them, and no row reads this bench. The block page gives a
common-mode offset of up to 0.87 uA (|mean| + 3 sigma at tt on the schematic,
Offset), which at the
slope above would move block 2's gain by about 1.3 %. The ff corner, the other
crossings, the gain of 2.1 and the extraction with wire resistance were not
run.
