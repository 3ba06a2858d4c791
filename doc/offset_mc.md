# Offset and half-path mismatch of the cccs

The mc bench (benches/mc.sp) measures the output offsets of the block and the
gain mismatch of its two half-paths, one mismatch sample a run. The sign-off
supplies the kit's mismatch models, the section of each corner with `_mm`
appended and `MC_MM_SWITCH=1`, and a fixed seed for each sample, 1 to 40 for
the 40 samples that the rows ask for. The rows offset_diff and offset_cm take
|mean| + 3 sigma over the 40 samples at tt, ss and ff, and the stretch row
halfpath_mismatch takes mean +/- 3 sigma at tt. The sign-off computes these
statistics itself, with the sample sigma (n - 1).

## Method

Each run holds both outputs at the input level (benches/hold.inc) and trims the
gain to 2.5 (benches/trim.inc). It then sets the input to zero and reads both
output currents, positive out of the block:

    offset_diff_ua = ioutp - ioutn
    offset_cm_ua   = (ioutp + ioutn) / 2

Last it steps iin from -0.5 uA to +0.5 uA, which moves iinp - iinn by 2 uA, and
reads each half's change of output:

    gain_p = d(ioutp) / d(iinp - iinn)
    gain_n = -d(ioutn) / d(iinp - iinn)
    halfgain_mismatch_pct = (gain_p - gain_n) / ((gain_p + gain_n) / 2) * 100

The two half gains add up to the trimmed gain, so each is 1.25 on a matched
block. The trim sets the sum and not the halves, so the mismatch figure shows
how unequal the two halves are at the gain the filter uses.

tests/benches.test holds the signs of these figures on the block as drawn,
with no mismatch. One more microampere into ioutp must add 1 uA to the
differential offset and 0.5 uA to the common mode, and a source that makes the
ioutp half 1 % stronger must read +1.005 % of half-path mismatch.

## Mismatch in the runs

We printed a few device and resistor values at seeds 1 and 2 from a copy of
benches/mc.sp with print lines added, run by `signoff sim` at tt with
`--samples 2` at commit 1d0344d (the copy is not committed). The nominal
column is an operating point of the same netlist with the plain tt models.

| Value | nominal | seed 1 | seed 2 |
|---|---|---|---|
| delvto of M2, positive half (mV) | 0 | -0.362 | -0.340 |
| delvto of M3, positive half (mV) | 0 | 0.122 | -0.755 |
| delvto of M1, positive half (mV) | -37.54 | -38.33 | -36.63 |
| delvto of the output source, positive half (mV) | 0 | 0.840 | -1.249 |
| Rin body, positive half (ohm) | 4786.7 | 4758.6 | 4752.9 |
| Rin body, negative half (ohm) | 4786.7 | 4810.4 | 4774.5 |
| Rin head, positive half (ohm) | 221.0 | 250.0 | 211.5 |
| Rin head, negative half (ohm) | 221.0 | 213.3 | 247.6 |
| degeneration body of the follower sources, positive / negative half (ohm) | 7290.5 | 7280.5 / 7290.6 | 7245.9 / 7324.1 |

Every transistor and every res_high_po bar draws its own values. A transistor
draws one threshold shift for all its fingers, with a sigma of the kit's
constant over sqrt(W L mult), times the model's size factor where it has one.
The res_high_po model does vary in the kit's mismatch section. Each bar draws
its body sheet resistance (sigma 2.06 % over sqrt(W L)) and its one head
(221 ohm at tt, sigma 6.3 % over sqrt(W) of the drawn width) independently.
Over 40 samples at tt, from the same copy at the same commit, the heads of Rin
had a sigma of 11.9 and 14.2 ohm, against 11.7 ohm from the model's
coefficient.

## Results

From `signoff sim signoff/cccs.toml mc --schematic` at commit 1ba82f2, 40
samples at each corner, in uA and percent:

| Corner | diff mean | diff sigma | diff \|mean\| + 3 sigma | cm mean | cm sigma | cm \|mean\| + 3 sigma | halfgain mean | halfgain sigma |
|---|---|---|---|---|---|---|---|---|
| tt | 0.088 | 0.816 | 2.536 | -0.069 | 0.266 | 0.868 | 0.106 | 0.585 |
| ss | 0.112 | 0.880 | 2.752 | -0.101 | 0.242 | 0.828 | 0.133 | 0.647 |
| ff | 0.068 | 0.794 | 2.451 | -0.022 | 0.303 | 0.930 | 0.095 | 0.628 |

Both offset rows are met on the schematic. The differential offset is worst at
ss with 2.75 uA, 8 % under the 3 uA limit. The half-path mismatch row reads
-1.65 % to +1.86 % (mean +/- 3 sigma) at tt.

The crossings are no rows, but we ran them too with
`signoff sim signoff/crossings.toml mc --schematic --corner ss_cold,ff_hot,ss_rhigh,ff_rlow`
at commit 1d0344d:

| Crossing | diff sigma | diff \|mean\| + 3 sigma | cm mean | cm \|mean\| + 3 sigma |
|---|---|---|---|---|
| ss cold | 0.946 | 2.949 | -0.597 | 1.478 |
| ff hot | 0.718 | 2.227 | 0.495 | 1.225 |
| ss, res high | 0.720 | 2.239 | -0.080 | 0.784 |
| ff, res low | 0.946 | 2.943 | -0.327 | 1.253 |

At ss cold and at ff with low sheet resistance the differential offset comes
within 2 % of the limit. These are the two crossings where the hand budget is
worst too (doc/study_offset.md), because Rin is lowest there and the follower
term grows as 1 / Rin. The extracted block will be run at the crossings
(pending row cacimo:study:crossings), and this is where its margin is least.

## Against the hand budget

The hand budget of doc/study_offset.md predicts the sigma of both offsets at
every corner. We compare it with the 40-sample runs above and with 200 samples
from `signoff sim signoff/cccs.toml mc --schematic --samples 200` at commit
1ba82f2, whose sigma has a standard error of 5 % against 11 % for 40 samples.
Each cell is the sigma of the differential offset, then that of the common
mode, in uA.

| Corner | hand budget | 40 samples | 200 samples | hand with the kit's size factors |
|---|---|---|---|---|
| tt | 0.721 / 0.259 | 0.816 / 0.266 | 0.757 / 0.271 | 0.755 / 0.276 |
| ss | 0.755 / 0.240 | 0.880 / 0.242 | 0.794 / 0.247 | 0.784 / 0.256 |
| ff | 0.731 / 0.290 | 0.794 / 0.303 | 0.766 / 0.307 | 0.771 / 0.310 |

The 40-sample runs read 9 to 17 % above the hand budget for the differential
offset, and the 200-sample runs 5 % above. The hand budget leaves out two
things that the kit models. The threshold shift of each nfet_01v8 is scaled
by size factors, 1.09 for M2 and M3 at 2.7/2 um fingers, and that of the native
M1 by 1.03 beyond the 1.37 that sizing/mismatch.tcl already takes. The kit
also gives each res_high_po bar one head of 221 ohm whose sigma goes as
1 / sqrt(W), where the hand budget takes two heads that share the whole end
resistance, which puts the degeneration term 4 % low. The last column applies
these factors to the terms of doc/study_offset.md. It lies within 2 % of the
200-sample sigma of the differential offset and within 4 % of that of the
common mode, so the hand budget holds as a model of the block once the size
factors are in. The hand sizing still uses the bare constants
(sizing/mismatch.tcl), so every sigma that it budgets reads about 5 % low.

## Width compensation

The common-mode mean depends on the ratio of M3, which doc/operating_point.md
(Width compensation) sets from its cause. From the same bench:

| M3 ratio | commit | tt | ss | ff |
|---|---|---|---|---|
| 1.0481, M3's drain alone | 2808f97 | -0.776 / 1.578 | -0.805 / 1.535 | -0.743 / 1.655 |
| 1.0333, with the output source's shortfall | c4d7fee | -0.210 / 1.010 | -0.242 / 0.969 | -0.166 / 1.075 |
| 1.0296, with the cascode bias as the block makes it | 1ba82f2 | -0.069 / 0.868 | -0.101 / 0.828 | -0.022 / 0.930 |
| 1, the planted fault | 1d0344d | 1.065 / 1.863 | 1.026 / 1.751 | 1.133 / 2.042 |

Each cell is the common-mode mean, then |mean| + 3 sigma, in uA, over 40
samples. The ratio moves |mean| + 3 sigma of the differential offset by less
than 0.02 uA, and the sigma of the common mode by at most 0.001 uA.

## The planted fault no_width_compensation

tests/faults/no_width_compensation.patch sets the ratio of cccs_m23 back to 1,
and signoff/cccs.toml holds it to fail the row offset_cm. The last row of the
table above is that faulted copy, from
`signoff run signoff/cccs.toml --only faults` at commit 1d0344d. Without the
compensation the common-mode mean moves to about +1.1 uA, but |mean| + 3 sigma
stays at 1.75 to 2.04 uA, under the 3 uA limit, so the fault is not caught on
the schematic. The sign-off reports it as

    fail no_width_compensation: spec:offset_cm fails without the fault too, so it can catch nothing: list cccs:faults:no_width_compensation as pending until it passes

because the row offset_cm fails on the clean copy while the block has no
layout, and a fault is judged only on an item that passes without it.

## Run time

The bench runs 120 samples at tt, ss and ff, each a trim of 22 DC sweeps and
two more analyses, and one run takes about 0.4 s of one core on the schematic.
Pinned to two cores, `taskset -c 0,1 signoff sim signoff/cccs.toml mc
--schematic -j 2` took 27 to 37 s in four runs at commits 2808f97 to 1d0344d,
and the 200-sample run took 69 s on four cores. doc/ci_budget.md has what this
means for CI.
