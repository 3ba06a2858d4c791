# Noise bench of the cccs

The noise bench (benches/noise.sp) measures the noise current of the block at
1 MHz, referred to its differential input iinp - iinn. Both outputs are held
at the block's own input level (benches/hold.inc), and the gain is trimmed to
the row's gain_target first (benches/trim.inc). benches/noise.tcl turns the
spectra into figures.

## Method

The held outputs carry no noise voltage, so .noise cannot read them directly.
Two current-controlled voltage sources turn the currents of the output
sources into one free node, v(nout) = ioutp - ioutn at 1 V per A. The deck
runs .noise on v(nout) from 100 kHz to 10 MHz at 10 points a decade, with the
input source iin as its reference, and keeps each device's terms. It writes
the spectra, device terms included, as an ASCII raw file (noise.raw), and the
post script reads the point at 1 MHz.

ngspice divides the output noise by the gain from iin to the output. The
floating source iin drives iinp - iinn by twice its own current, so the noise
referred to iinp - iinn is twice ngspice's input noise, and the post script
prints that figure.

| Figure | Meaning |
|---|---|
| in_pa | input noise current at 1 MHz, referred to iinp - iinn, in pA/rtHz |
| flicker_pct | share of the noise power at 1 MHz made by the flicker terms of every device |
| in_white_pa | in_pa without the flicker terms |
| gain_1m | differential gain at 1 MHz, the output noise over in_pa |

The post script refuses a run with no point within 1e-6 of 1 MHz, an input or
output noise at 1 MHz that is zero or negative, a nan anywhere in the spectra,
no flicker terms (a .noise run without its points per summary), flicker terms
that add up to more than the output noise, and any missing, empty or garbled
file. tests/noise.test holds each case and reads a known spectrum back to its
hand values, the factor of 2 included.

## Results on the block's schematic

From `signoff sim signoff/cccs.toml noise --schematic` at commit 45ccf2a. The
limit of noise_1m is 20 pA/rtHz.

| Corner, gain | in_pa | in_white_pa | flicker_pct | gain_1m |
|---|---|---|---|---|
| tt, 2.1 | 5.73 | 5.03 | 23.0 | 2.099 |
| tt, 2.5 | 5.10 | 4.56 | 20.3 | 2.499 |
| ss, 2.1 | 6.19 | 5.67 | 16.1 | 2.100 |
| ss, 2.5 | 5.60 | 5.20 | 13.8 | 2.500 |
| ff, 2.1 | 5.36 | 4.37 | 33.6 | 2.097 |
| ff, 2.5 | 4.70 | 3.92 | 30.5 | 2.498 |

The row is met at every corner and gain, with a factor of 3.2 to spare at ss
and gain 2.1. The noise is higher at gain 2.1 than at 2.5, because most of it
is made at the outputs and is divided by the gain. The row names the white
noise, while in_pa also holds the flicker noise at 1 MHz, 14 to 34 % of the
power, so in_pa reads above the white noise and is the safe side of the row.
At tt and gain 2.1 the input noise falls from 8.83 pA/rtHz at 100 kHz to
5.15 pA/rtHz at 10 MHz, with a flicker share of 68 % and 4 %.

## Where the noise comes from

The device terms of noise.raw at 1 MHz, from the tt run at gain 2.1 above, are
referred to iinp - iinn by the gain and summed in power over the instances of
each term. The hand column is the estimate of the next section. Every entry is
in pA/rtHz, and the entries of a column add in power.

| Term | Instances | hand | simulated, thermal | simulated, flicker | simulated |
|---|---|---|---|---|---|
| Rin | xrin | 2.57 | 2.57 | 0.00 | 2.57 |
| Rmos and the body-tie pair | xrmos, xrbody | 2.06 | 1.73 | 0.00 | 1.73 |
| M2 and M3 | xm23p, xm23n | 2.05 | 3.39 | 2.73 | 4.35 |
| followers M1 | xsf | 1.00 | 1.41 | 0.33 | 1.45 |
| follower sources and their degeneration | xpsi, xrdi | 1.26 | 1.20 | 0.11 | 1.20 |
| output sources and their degeneration | xpso, xrdo | 0.86 | 0.87 | 0.07 | 0.87 |
| cascodes, bias and signal ground | the rest | 0 | 0.09 | 0.09 | 0.13 |
| total | | 4.28 | 5.03 | 2.75 | 5.73 |

M2 and M3 make 58 % of the noise power and almost all of its flicker part,
Rin 20 % and Rmos 9 %. The current sources make 7 %, although the
architecture expected them to dominate. Each source drops 0.3 V across its
7.5 kOhm degeneration (change 3 of doc/cccs.md), so gm Rdeg is about 4 and a
source carries little more than the noise of its resistor.

## Hand estimate

We estimated the white noise at tt and gain 2.1 from the operating point that
`signoff sim tests/cases/benches.toml noise_op --schematic --corner tt --at
gain_target=2.1` printed at commit 45ccf2a, with T = 300.15 K, A = 2.1 and a
channel noise of 4kT (2/3) gm for every saturated device. The mirror's small
signal ratio is k = gm3 / gm2 = 0.977.

| Quantity | Value |
|---|---|
| gm and gmbs of M1 | 0.876 mS, 0.140 mS |
| gm of M2 and of M3 | 0.433 mS, 0.423 mS |
| branch current | 39.3 uA |
| Rmos, 1 / gds | 3.47 kOhm |
| gm of a follower source and of an output source | 0.524 mS, 0.508 mS |
| Rin, Rdeg, one body-tie resistor | 5.01, 7.51 and 82.3 kOhm |

Each term below is one half's noise power referred to iinp - iinn, and both
halves add.

- Rin. Its noise current is an input current of its own, 4kT / Rin.
- Rmos. Its noise current flows between the two followers and reaches the
  outputs as 2k times itself, so the whole device gives 4kT gds (2k / A)^2,
  and the body-tie pair in parallel adds 4kT / (2 Rbody) (2k / A)^2.
- M2 and M3. The follower loop holds M2's current, so M2's noise moves node X
  and reaches the output through M3 as k times itself, and M3 adds its own.
  Together they give 4kT (2/3) gm3 (1 + k) / A^2.
- M1. Its noise is a gate voltage of 4kT (2/3) / gm1, which acts like an
  input current of that voltage over Rin.
- Follower source. Its current flows through M1 into M2 and so to the output
  (k / A at the input), and it moves M1's Vgs (1 / (gm1 Rin) at the input).
  Both act in phase, so the source's noise current is multiplied by
  k / A + 1 / (gm1 Rin) = 0.693.
- Output source. Its noise current is output current, 1 / A at the input.
- A degenerated source carries
  4kT [(2/3) gm / (1 + gm Rdeg)^2 + (gm Rdeg / (1 + gm Rdeg))^2 / Rdeg].

The cascodes are left out, because the high output resistance of M3 and of
the output source at their sources divides their noise by their own gain.
The signal-ground buffer and the bias lines move both halves together, and
leave no differential output.

The estimate gives 4.28 pA/rtHz, where the bench gives 5.73 pA/rtHz in all and
5.03 pA/rtHz white. The bench is 1.34 times the estimate, and 1.17 times it
without flicker, inside the factor of 1.5 that we allowed. The estimate is low
for M2 and M3 and for M1 because the kit's models use the holistic thermal
noise model (tnoimod = 1). Read from the device terms against the gm of the
operating point, it gives M2 and M3 a channel noise of 1.7 to 1.9 times 4kT gm
and M1 one of 1.3 times, where the estimate takes 2/3. It gives the triode
Rmos 0.70 times 4kT gds, where the estimate takes 1. The architecture put the
noise at 4 to 5 pA/rtHz at gain 2.1. The bench reads 15 % above that range in
all and at its top without flicker, but the split among the devices is not
the architecture's.

The bench takes 4.5 to 5.0 s at three corners and two gains on two cores
(`taskset -c 0,1 signoff sim signoff/cccs.toml noise --schematic`), timed at
commit 45ccf2a.
