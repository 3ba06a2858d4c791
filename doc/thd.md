# THD benches of the cccs

The thd bench (benches/thd.sp) measures the distortion of the block for the
specification's rated signal, a 10 uA peak differential sine at 2.4 MHz: 5 uA
peak into iinp and the same out of iinn, from one floating source. Both outputs
are held at the block's own input level (benches/hold.inc), and the gain is
trimmed to the row's gain_target first (benches/trim.inc). The thd_loaded bench
(benches/thd_loaded.sp) is the same measurement with each output driving one
resistor of the block's own Rin cell (cccs_rin) to a source at the input level,
as the next stage's input would in the filter. Both benches share
benches/thd.inc, and benches/thd.tcl turns what they write into figures.

## Method

The deck writes three files into its run folder. thd_setup.txt holds the
fundamental, the peak, the settling time, the step, the number of periods in
the window and the order of the fit. thd_dc.dat is a DC sweep of the input
source from -5 uA to +5 uA in 101 points. thd_tran.dat is the transient
window, resampled by `linearize` onto the fixed step.

| Setting | Value |
|---|---|
| settling before the window | 4 periods (1.667 us) |
| window | 2 periods, 256 points |
| step | T / 128 = 3.255 ns, with the transient's own step at most a quarter of it |
| harmonics in THD | 2 to 9, at their exact bins |
| polynomial fit | order 7 in iin / 5 uA, Householder least squares, driven by a 256-point sine |

thd_fft_db is the THD of the window. hd2_db and hd3_db are single harmonics of
the same window. thd_poly_db is the THD of the fitted static transfer under the
same sine, the method of "A Continuously Adjustable Video-Frequency Current
Amplifier for Filter Applications". poly_residual_pct is the RMS fit residual as
a share of the fundamental, so a poor fit shows. thd_agree_db is the magnitude
of the difference of the two THD figures.

The post script refuses a run that cannot give a true figure: fewer than 64
points per period, less than 2 periods of settling, a window that is not a whole
number of periods (within 1e-5 of its length), a fit below order 5 or a sweep
with fewer than four points per coefficient, and any missing, empty or garbled
file. tests/thd.test holds each limit with a case just past it, and holds the
harmonics of a known cubic to the hand calculation within 0.1 dB.

ngspice runs the transient on the step that it echoes with six digits, so the
window misses two whole periods by about 2.6 parts in 1e6 at 128 points a
period. That leaks about -110 dB of the fundamental into each harmonic bin,
which is where hd2_db sits on the symmetric schematic.

## Convergence

At tt, on the block's schematic at commit 2e42c4b, we ran the bench through
`signoff sim signoff/cccs.toml thd --schematic --corner tt` once as it is, once
with 256 points a period and once with 8 periods of settling, each on a copy of
benches/thd.inc with that one line changed.

| Run | thd_fft_db, gain 2.1 | thd_fft_db, gain 2.5 |
|---|---|---|
| as in the bench | -63.252 | -54.866 |
| step halved | -63.230 | -54.855 |
| settling doubled | -63.251 | -54.866 |

Halving the step moves the figure by 0.022 dB and doubling the settling by
0.001 dB. hd2_db moves from -123 dB to -109 dB with the halved step, because
the window's length error grows with the step count. It is a numerical floor,
not a property of the circuit.

## Check against ngspice's fourier

On a copy of benches/thd.inc with `fourier 2.4e6 idiff` added after the window
is written, `signoff sim signoff/cccs.toml thd --schematic` at commit 2e42c4b
printed ngspice's own THD next to the post script's figure from the same run.
ngspice's fourier takes the last period with its own interpolation.

| Corner, gain | fourier THD (%) | fourier THD (dB) | thd_fft_db | Difference (dB) |
|---|---|---|---|---|
| tt, 2.1 | 0.0686715 | -63.26 | -63.252 | 0.012 |
| tt, 2.5 | 0.180332 | -54.88 | -54.866 | 0.013 |
| ss, 2.1 | 0.16872 | -55.46 | -55.445 | 0.012 |
| ss, 2.5 | 0.283393 | -50.95 | -50.940 | 0.012 |
| ff, 2.1 | 0.0520818 | -65.67 | -65.631 | 0.035 |
| ff, 2.5 | 0.0818157 | -61.74 | -61.730 | 0.013 |

## Results on the block's schematic

From `signoff sim signoff/cccs.toml thd --schematic` and
`signoff sim signoff/cccs.toml thd_loaded --schematic` at commit c0c0e04, with
M3's ratio at 1.0296 (doc/offset_mc.md). The limit of thd_fft, thd_poly and
thd_fft_loaded is -45 dB and that of thd_agree is 3 dB.

| Corner, gain | thd_fft_db | thd_poly_db | thd_agree_db | hd2_db | loaded thd_fft_db |
|---|---|---|---|---|---|
| tt, 2.1 | -62.85 | -65.05 | 2.20 | -123.5 | -61.42 |
| tt, 2.5 | -54.60 | -55.49 | 0.89 | -123.4 | -53.76 |
| ss, 2.1 | -55.18 | -56.01 | 0.83 | -123.4 | -54.36 |
| ss, 2.5 | -50.69 | -51.42 | 0.73 | -123.4 | -50.01 |
| ff, 2.1 | -65.77 | -66.19 | 0.42 | -123.4 | -66.75 |
| ff, 2.5 | -61.34 | -62.92 | 1.58 | -123.4 | -60.00 |

The distortion is almost all HD3, and it is largest at ss and gain 2.5. The
load costs at most 1.4 dB (tt, 2.1, and ff, 2.5). The bench takes 4.4 s at
three corners and two gains on two cores (`taskset -c 0,1`), and the loaded
bench 6.2 s, timed at commit 62855b4. The convergence and fourier runs above
were made at commit 2e42c4b, with M3's ratio at 1.0481.

## Static against dynamic distortion

With M2 and M3 at 24/2 um, as first sized, the two methods differed by 3.54 dB
at tt and gain 2.1 (thd_fft_db -64.85 dB, thd_poly_db -68.39 dB, at commit
62855b4). We traced where the difference is made by probing each stage with
series sources in a copy of the netlist (not committed), and comparing the
third harmonic of each branch in the transient with that of the DC sweep.

- The voltage across Rmos and the Rmos current agree within 1.2 dB between the
  two methods, and so does the M2 current.
- M3 sits only about 48 mV above its Vdsat under the NMOS output cascode (gds
  of 21 uS against 3.2 uS for M2), and its tracking error adds a third harmonic
  of the opposite sign to that of the Rmos and follower term. In the static
  transfer the two nearly cancel at tt and gain 2.1.
- Node X carries the gates of M2 and M3, about 0.56 pF a side, and swings with
  the inverse of M2's square law (HD3 of -48 dB). The current that this
  capacitance draws at 2.4 MHz is taken from M1 and so from M2, and it turns the
  phase of the third harmonic, so the static cancellation does not hold at
  2.4 MHz. With the same trim, the transient THD is -68.2 dB at 240 kHz,
  -67.1 dB at 1.2 MHz, -64.8 dB at 2.4 MHz and -60.8 dB at 4.8 MHz, against
  -68.4 dB for the static fit.

We then changed one thing at a time in copies of the netlist at commit 62855b4.
The first two were run at tt and gain 2.1 alone and read only for the
transient. The next two were read with the same DFT and an order-7 fit of the
same files in a short script of their own, and the last two through the thd
bench itself (`signoff sim signoff/cccs.toml thd --schematic`).

| Attempt | Result |
|---|---|
| every junction capacitance set to zero | transient -65.6 dB at tt, 2.1, so the junctions are not the source |
| Rmos body driven by an ideal common-mode source | transient -63.9 dB at tt, 2.1, so the body tie is not the source |
| M2 cascoded as M3 is, M3 as wide as M2 | the mirror error is gone, but the static null moves: 16.6 dB apart at tt, 2.5 |
| M3's drain raised by a one-finger cascode bias diode | the same, the null moves: 15.5 dB apart at ss, 2.1 |
| M2 and M3 of half the gate area at the same W/L | worst 1.72 dB, but the offset term of M2 and M3 grows by 1.4 and 3 sigma reaches 2.91 uA (doc/study_offset.md method) |
| M2 and M3 at 21.6/2 um, W/L 1.35 a finger, other sizes as they were | worst 1.95 dB, offset budget unchanged |

The last was taken into sizing/size.tcl, which then also sized the rest of the
block around it (Rmos 4.26 um wide, M3 ratio 1.0481), with a worst agreement
of 2.21 dB at commit 2e42c4b. With the later ratio of 1.0296 it is 2.20 dB, in
the table above. A lower W/L of M2 and M3 raises
their overdrive and moves the static null below gain 2.1, so no point of the
tuning range at tt sits on it, and the gate area falls by 10 %. It costs about
1 dB of THD at each point and 7 mV of the low side of the output window
(33.1 mV at ss with high sheet resistance, doc/study_levels.md), and it gains
7 mV of M1's margin at ff hot. The gain reach at ss stayed at 2.61. On the
extracted block the wiring of node X raised the dynamic term again, and M2 and
M3 are now 19.2/2 um (the block's layout page, thd_agree on the layout).
