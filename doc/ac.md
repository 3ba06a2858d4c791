# AC bench of the cccs

The ac bench (benches/ac.sp) measures the differential current gain
(ioutp - ioutn) / (iinp - iinn) of the block over frequency, in the senses of
doc/cccs.md. Both outputs are held at the block's own input level
(benches/hold.inc), and the gain is trimmed to the row's gain_target first
(benches/trim.inc). The floating input source iin carries ac 1 from iinn to
iinp, so iinp - iinn is 2, and the output sources take the currents that flow
out of the block. benches/ac.tcl turns the sweep into figures.

## Method

The deck sweeps from 1 kHz to 1 GHz at 100 points a decade and writes the
frequency and the real and imaginary parts of the gain into ac.dat. The phase
is unwrapped along the sweep, and 1 kHz is its reference. At 1 kHz the phase
of the block is 0.0014 degrees from zero (tt, gain 2.1), so the reference
costs nothing.

| Figure | Meaning |
|---|---|
| phase_lag_deg | phase at 1 kHz less the phase at 12 MHz, interpolated linearly in log frequency between the two nearest points |
| bandwidth_mhz | lowest frequency where the gain has fallen to half power (3.01 dB) below its value at 1 kHz, interpolated in log frequency and dB |
| peaking_db | highest gain over the gain at 1 kHz, in dB, and 0 when no point is higher by 0.001 dB |
| gain_lf | magnitude of the gain at 1 kHz |

The post script refuses a sweep that starts above 1 kHz, has a step wider than
a twentieth of a decade, ends below 12 MHz or before the gain falls to half
power, turns the phase by more than 90 degrees between two points, or does not
rise in frequency, and any missing, empty or garbled file. tests/ac.test holds
each limit with a case just past it. It also holds a single pole, a
second-order response with Q = 2, an inverted gain and three poles with more
than 180 degrees of lag to their hand values. At 100 points a decade the
interpolation is within 0.002 degrees of a single pole.

## Check against a spot AC deck

tests/cases/phase_ac.sp measures the lag apart from the bench. It drives the
inputs from two grounded sources, turns the output sources round, sets vctrl
to the bench's trimmed value and takes ngspice's own phase at exactly 1 kHz
and 12 MHz, with no sweep and no interpolation. At commit 45ccf2a we ran
`signoff sim tests/cases/benches.toml phase_ac --schematic --corner CORNER
--at vctrl_at=VCTRL` with each vctrl_trim of the results below.

| Corner, gain | vctrl (V) | ac bench (deg) | spot deck (deg) |
|---|---|---|---|
| tt, 2.1 | 1.1352 | 17.2902 | 17.2898 |
| tt, 2.5 | 1.18574 | 18.2091 | 18.2088 |
| ss, 2.1 | 1.28201 | 19.6435 | 19.6432 |
| ss, 2.5 | 1.37287 | 20.8640 | 20.8637 |
| ff, 2.1 | 1.03811 | 15.3178 | 15.3176 |
| ff, 2.5 | 1.06619 | 15.9893 | 15.9890 |

The two agree within 0.0004 degrees. The test phase-1.1 of tests/benches.test
holds them within 0.05 degrees at tt and gain 2.1.

## Results on the block's schematic

From `signoff sim signoff/cccs.toml ac --schematic` at commit 45ccf2a. The
limit of phase_lag_12m is 30 degrees.

| Corner, gain | phase_lag_deg | bandwidth_mhz | peaking_db | gain_lf |
|---|---|---|---|---|
| tt, 2.1 | 17.29 | 66.7 | 0 | 2.099 |
| tt, 2.5 | 18.21 | 61.4 | 0 | 2.499 |
| ss, 2.1 | 19.64 | 55.2 | 0 | 2.100 |
| ss, 2.5 | 20.86 | 50.3 | 0 | 2.500 |
| ff, 2.1 | 15.32 | 79.3 | 0 | 2.097 |
| ff, 2.5 | 15.99 | 73.8 | 0 | 2.498 |

The row is met at every corner and gain, with 9.1 degrees to spare at ss and
gain 2.5. The lag grows with the gain, and the operating-point study's 21.0 to
25.3 degrees at vctrl = vdd, the highest gain (doc/study_offset.md), lies
above every trimmed figure as it should. The gain falls more slowly than one
pole would let it. A single pole with 17.29 degrees of lag at 12 MHz sits at
38.6 MHz, but the gain at tt and 2.1 falls to half power only at 66.7 MHz. The
lag is therefore the sum of several poles well above 12 MHz, those of node X
and of the input node (doc/operating_point.md), and not one dominant pole.

The bench takes 4.1 to 4.3 s at three corners and two gains on two cores
(`taskset -c 0,1 signoff sim signoff/cccs.toml ac --schematic`), timed at
commit 45ccf2a.
