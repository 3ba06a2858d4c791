# Rmos operating-point study

The CCCS sets its gain with one triode MOSFET resistor (Rmos) between the two buffer outputs, and the linearity of that resistor at the ff corner and a gain of 2.1 is the binding THD risk of the block (Design review of the CCCS plan, finding R7). We compared nfet_01v8, nfet_01v8_lvt and pfet_01v8_lvt as Rmos, each at the survey size and at a size that just reaches the gain at ss, with the body on its rail and tied to the common mode of the two terminals. We would use an nfet_01v8_lvt of 7.42/2 um with its body tied.

## Test setup

Every figure was made by `tclsh sizing/study/rmos.tcl` on 2026-12-22 with ngspice-45. Each run has its own folder under build/study/rmos/, named after the candidate and the corner (for example `nlvt_sized_ff`), with the deck, the corner's model include and the ngspice log. The derived figures are collected in build/study/rmos/values.txt.

Each device is simulated alone. Its two terminals are driven by ideal sources at Vcm + vd/2 and Vcm - vd/2 with Vcm = 0.42 V, which is where the buffer outputs sit. The n devices have their body at vss and are full on at vctrl = vdd. The p device needs its channel near vdd, so it is the mirror image: terminals at vdd - 0.42 V, body at vdd, and vctrl swept downward, full on at vctrl = 0. In the tables "rail" means vss for the n devices and vdd for the p device, and "tied" puts the body at the common mode of the two terminals. For an n device the tie needs the resistor in its own p-well over deep n-well.

The quantities are found as follows.

- The threshold is the BSIM4 operating-point value (`[vth]` of the device in ngspice) at vd = 0 with the source-bulk voltage at Vcm. It is not a constant-current extraction.
- The overdrive at full on is vdd - Vcm - Vth.
- The body-effect slope is the threshold change when the body is moved 50 mV either side of its rail, given per 0.1 V of source-bulk voltage around Vsb = Vcm.
- The conductance G is the terminal conductance from differential steps of plus and minus 1 mV around vd = 0.
- The gain reach is A = 2 k a Rin G at full on, with k = 1 and a = 0.9.
- For THD and HD3, vctrl is trimmed by 40 bisection steps until G = 2.1 / (2 k a Rin), which is 233.3 uS for 5 kOhm. Then vd = a Rin 10 uA sin(theta) (45 mV peak for 5 kOhm) is applied at 64 equally spaced points over one period, and the current is taken through a DFT. THD covers harmonics 2 to 9.

The DFT is checked in tests/thd.test against a pure cubic i = g1 v + g3 v^3 driven with A sin(theta). Note that the exact HD3 of that cubic is g3 A^2 / (4 g1 + 3 g3 A^2), because the fundamental also picks up 3 g3 A^3 / 4. The familiar g3 A^2 / (4 g1) holds only for a weak cubic, and the test checks both within 1 %.

The corners pair ss with low and ff with high sheet resistance, so Rin moves as well. Rin is modelled as a res_high_po of 1.41/20.5 um, scaled to 5 kOhm at tt. Reach and THD are given twice, once with Rin fixed at 5 kOhm as in the gain formula of the architecture, and once with the corner's Rin, where the trim target and the swing both follow Rin. The resistor and capacitor corners do not touch the MOSFET, so in every table that holds the device alone, "ss, res high" and "ff, res low" repeat ss and ff.

## Candidates

| Candidate | W/L (um) | How it was sized |
|---|---|---|
| nfet_01v8 | 10/2 | survey size |
| nfet_01v8_lvt | 10/2 | survey size |
| pfet_01v8_lvt | 42.2/2 | same full-on G at ss as nfet_01v8_lvt 10/2 |
| nfet_01v8 | 10.02/2 | reach of 2.75 at ss with the ss Rin |
| nfet_01v8_lvt | 7.42/2 | reach of 2.75 at ss with the ss Rin |
| pfet_01v8_lvt | 31.23/2 | reach of 2.75 at ss with the ss Rin |

The sized rows aim at 10 % over the gain of 2.5 at ss (85 C, 1.4 V, low sheet resistance). The architecture asks for margin there but gives no figure, so 10 % is our choice. The sizing settles nfet_01v8 back at its survey size.

## Results

### Corners

| Corner | FET models | Temperature | vdd | Resistor and capacitor models | Rin |
|---|---|---|---|---|---|
| tt | tt | 27 C | 1.5 V | nom | 5.00 kOhm |
| ss | ss | 85 C | 1.4 V | low | 4.37 kOhm |
| ff | ff | -40 C | 1.6 V | high | 5.58 kOhm |
| ss cold | ss | -40 C | 1.4 V | low | 4.12 kOhm |
| ff hot | ff | 85 C | 1.4 V | high | 5.92 kOhm |
| ss, res high | ss | 85 C | 1.4 V | high | 5.83 kOhm |
| ff, res low | ff | -40 C | 1.6 V | low | 4.18 kOhm |

### Threshold at full on (V)

| Candidate | tt | ss | ff | ss cold | ff hot | ss, res high | ff, res low |
|---|---|---|---|---|---|---|---|
| nfet_01v8 10/2 | 0.646 | 0.603 | 0.699 | 0.729 | 0.573 | 0.603 | 0.699 |
| nfet_01v8_lvt 10/2 | 0.538 | 0.511 | 0.571 | 0.611 | 0.472 | 0.511 | 0.571 |
| pfet_01v8_lvt 42.2/2 | 0.582 | 0.564 | 0.617 | 0.798 | 0.383 | 0.564 | 0.617 |
| nfet_01v8 10.02/2 | 0.646 | 0.603 | 0.699 | 0.729 | 0.573 | 0.603 | 0.699 |
| nfet_01v8_lvt 7.42/2 | 0.538 | 0.512 | 0.571 | 0.611 | 0.472 | 0.512 | 0.571 |
| pfet_01v8_lvt 31.23/2 | 0.582 | 0.564 | 0.617 | 0.798 | 0.383 | 0.564 | 0.617 |

### Overdrive at full on (V)

| Candidate | tt | ss | ff | ss cold | ff hot | ss, res high | ff, res low |
|---|---|---|---|---|---|---|---|
| nfet_01v8 10/2 | 0.434 | 0.377 | 0.481 | 0.251 | 0.407 | 0.377 | 0.481 |
| nfet_01v8_lvt 10/2 | 0.542 | 0.469 | 0.609 | 0.369 | 0.508 | 0.469 | 0.609 |
| pfet_01v8_lvt 42.2/2 | 0.498 | 0.416 | 0.563 | 0.182 | 0.597 | 0.416 | 0.563 |
| nfet_01v8 10.02/2 | 0.434 | 0.377 | 0.481 | 0.251 | 0.407 | 0.377 | 0.481 |
| nfet_01v8_lvt 7.42/2 | 0.542 | 0.468 | 0.609 | 0.369 | 0.508 | 0.468 | 0.609 |
| pfet_01v8_lvt 31.23/2 | 0.498 | 0.416 | 0.563 | 0.182 | 0.597 | 0.416 | 0.563 |

### Body-effect slope (mV of threshold per 0.1 V of source-bulk voltage)

| Candidate | tt | ss | ff | ss cold | ff hot | ss, res high | ff, res low |
|---|---|---|---|---|---|---|---|
| nfet_01v8 10/2 | 20.8 | 21.7 | 19.8 | 19.8 | 21.7 | 21.7 | 19.8 |
| nfet_01v8_lvt 10/2 | 17.2 | 17.7 | 16.5 | 16.5 | 17.7 | 17.7 | 16.5 |
| pfet_01v8_lvt 42.2/2 | 23.6 | 24.7 | 22.4 | 22.4 | 24.7 | 24.7 | 22.4 |
| nfet_01v8 10.02/2 | 20.8 | 21.7 | 19.8 | 19.8 | 21.7 | 21.7 | 19.8 |
| nfet_01v8_lvt 7.42/2 | 17.2 | 17.7 | 16.5 | 16.5 | 17.7 | 17.7 | 16.5 |
| pfet_01v8_lvt 31.23/2 | 23.6 | 24.7 | 22.4 | 22.4 | 24.7 | 24.7 | 22.4 |

### Conductance at full on (uS)

| Candidate | tt | ss | ff | ss cold | ff hot | ss, res high | ff, res low | ff / ss |
|---|---|---|---|---|---|---|---|---|
| nfet_01v8 10/2 | 558 | 349 | 961 | 498 | 388 | 349 | 961 | 2.75 |
| nfet_01v8_lvt 10/2 | 760 | 473 | 1330 | 816 | 528 | 473 | 1330 | 2.81 |
| pfet_01v8_lvt 42.2/2 | 709 | 473 | 1116 | 335 | 639 | 473 | 1116 | 2.36 |
| nfet_01v8 10.02/2 | 559 | 350 | 962 | 499 | 389 | 350 | 962 | 2.75 |
| nfet_01v8_lvt 7.42/2 | 563 | 350 | 987 | 603 | 392 | 350 | 987 | 2.82 |
| pfet_01v8_lvt 31.23/2 | 525 | 350 | 826 | 248 | 473 | 350 | 826 | 2.36 |

### Gain reach at full on, Rin of 5 kOhm

| Candidate | tt | ss | ff | ss cold | ff hot | ss, res high | ff, res low |
|---|---|---|---|---|---|---|---|
| nfet_01v8 10/2 | 5.02 | 3.14 | 8.65 | 4.48 | 3.49 | 3.14 | 8.65 |
| nfet_01v8_lvt 10/2 | 6.84 | 4.26 | 11.97 | 7.34 | 4.76 | 4.26 | 11.97 |
| pfet_01v8_lvt 42.2/2 | 6.38 | 4.26 | 10.04 | 3.02 | 5.75 | 4.26 | 10.04 |
| nfet_01v8 10.02/2 | 5.03 | 3.15 | 8.66 | 4.49 | 3.50 | 3.15 | 8.66 |
| nfet_01v8_lvt 7.42/2 | 5.07 | 3.15 | 8.88 | 5.43 | 3.53 | 3.15 | 8.88 |
| pfet_01v8_lvt 31.23/2 | 4.72 | 3.15 | 7.43 | 2.23 | 4.26 | 3.15 | 7.43 |

### Gain reach at full on, the corner's Rin

| Candidate | tt | ss | ff | ss cold | ff hot | ss, res high | ff, res low |
|---|---|---|---|---|---|---|---|
| nfet_01v8 10/2 | 5.02 | 2.75 | 9.64 | 3.69 | 4.14 | 3.66 | 7.23 |
| nfet_01v8_lvt 10/2 | 6.84 | 3.72 | 13.35 | 6.05 | 5.63 | 4.96 | 10.01 |
| pfet_01v8_lvt 42.2/2 | 6.38 | 3.72 | 11.20 | 2.48 | 6.81 | 4.96 | 8.40 |
| nfet_01v8 10.02/2 | 5.03 | 2.75 | 9.66 | 3.70 | 4.14 | 3.67 | 7.25 |
| nfet_01v8_lvt 7.42/2 | 5.07 | 2.75 | 9.91 | 4.47 | 4.18 | 3.67 | 7.43 |
| pfet_01v8_lvt 31.23/2 | 4.72 | 2.75 | 8.29 | 1.84 | 5.04 | 3.67 | 6.22 |

### Overdrive at gain 2.1, body on its rail (V)

| Candidate | tt | ss | ff | ss cold | ff hot | ss, res high | ff, res low |
|---|---|---|---|---|---|---|---|
| nfet_01v8 10/2 | 0.188 | 0.261 | 0.116 | 0.119 | 0.256 | 0.261 | 0.116 |
| nfet_01v8_lvt 10/2 | 0.164 | 0.232 | 0.101 | 0.104 | 0.225 | 0.232 | 0.101 |
| pfet_01v8_lvt 42.2/2 | 0.201 | 0.229 | 0.167 | 0.132 | 0.271 | 0.229 | 0.167 |
| nfet_01v8 10.02/2 | 0.187 | 0.261 | 0.116 | 0.119 | 0.255 | 0.261 | 0.116 |
| nfet_01v8_lvt 7.42/2 | 0.220 | 0.311 | 0.137 | 0.142 | 0.300 | 0.311 | 0.137 |
| pfet_01v8_lvt 31.23/2 | 0.260 | 0.297 | 0.215 | 0.173 | 0.347 | 0.297 | 0.215 |

### Overdrive at gain 2.1, body tied (V)

| Candidate | tt | ss | ff | ss cold | ff hot | ss, res high | ff, res low |
|---|---|---|---|---|---|---|---|
| nfet_01v8 10/2 | 0.192 | 0.267 | 0.118 | 0.121 | 0.262 | 0.267 | 0.118 |
| nfet_01v8_lvt 10/2 | 0.165 | 0.231 | 0.103 | 0.105 | 0.226 | 0.231 | 0.103 |
| pfet_01v8_lvt 42.2/2 | 0.233 | 0.261 | 0.199 | 0.157 | 0.310 | 0.261 | 0.199 |
| nfet_01v8 10.02/2 | 0.192 | 0.267 | 0.118 | 0.120 | 0.262 | 0.267 | 0.118 |
| nfet_01v8_lvt 7.42/2 | 0.221 | 0.308 | 0.140 | 0.143 | 0.299 | 0.308 | 0.140 |
| pfet_01v8_lvt 31.23/2 | 0.299 | 0.335 | 0.253 | 0.203 | 0.393 | 0.335 | 0.253 |

### THD at gain 2.1, body on its rail (dB)

| Candidate | tt | ss | ff | ss cold | ff hot | ss, res high | ff, res low |
|---|---|---|---|---|---|---|---|
| nfet_01v8 10/2 | -46.2 | -48.2 | -44.7 | -45.1 | -47.7 | -48.2 | -44.7 |
| nfet_01v8_lvt 10/2 | -48.0 | -50.3 | -46.1 | -46.3 | -49.8 | -50.3 | -46.1 |
| pfet_01v8_lvt 42.2/2 | -44.9 | -45.7 | -43.4 | -42.8 | -46.2 | -45.7 | -43.4 |
| nfet_01v8 10.02/2 | -46.2 | -48.2 | -44.7 | -45.1 | -47.7 | -48.2 | -44.7 |
| nfet_01v8_lvt 7.42/2 | -52.9 | -56.6 | -49.7 | -50.1 | -55.8 | -56.6 | -49.7 |
| pfet_01v8_lvt 31.23/2 | -46.8 | -47.9 | -45.2 | -44.8 | -48.1 | -47.9 | -45.2 |

### THD at gain 2.1, body tied (dB)

| Candidate | tt | ss | ff | ss cold | ff hot | ss, res high | ff, res low |
|---|---|---|---|---|---|---|---|
| nfet_01v8 10/2 | -45.1 | -46.9 | -43.9 | -44.2 | -46.5 | -46.9 | -43.9 |
| nfet_01v8_lvt 10/2 | -52.4 | -53.5 | -53.5 | -53.5 | -53.0 | -53.5 | -53.5 |
| pfet_01v8_lvt 42.2/2 | -45.7 | -46.2 | -44.7 | -43.7 | -47.0 | -46.2 | -44.7 |
| nfet_01v8 10.02/2 | -45.1 | -46.9 | -43.9 | -44.2 | -46.5 | -46.9 | -43.9 |
| nfet_01v8_lvt 7.42/2 | -58.6 | -61.4 | -58.6 | -58.9 | -60.4 | -61.4 | -58.6 |
| pfet_01v8_lvt 31.23/2 | -47.6 | -48.4 | -46.5 | -45.7 | -48.8 | -48.4 | -46.5 |

### HD3 at gain 2.1, body on its rail (dB)

| Candidate | tt | ss | ff | ss cold | ff hot | ss, res high | ff, res low |
|---|---|---|---|---|---|---|---|
| nfet_01v8 10/2 | -46.4 | -48.4 | -44.9 | -45.2 | -47.8 | -48.4 | -44.9 |
| nfet_01v8_lvt 10/2 | -48.2 | -50.5 | -46.3 | -46.5 | -50.0 | -50.5 | -46.3 |
| pfet_01v8_lvt 42.2/2 | -45.0 | -45.8 | -43.5 | -42.9 | -46.3 | -45.8 | -43.5 |
| nfet_01v8 10.02/2 | -46.3 | -48.3 | -44.9 | -45.2 | -47.8 | -48.3 | -44.9 |
| nfet_01v8_lvt 7.42/2 | -53.0 | -56.8 | -49.9 | -50.3 | -55.9 | -56.8 | -49.9 |
| pfet_01v8_lvt 31.23/2 | -46.9 | -48.0 | -45.3 | -44.9 | -48.2 | -48.0 | -45.3 |

### HD3 at gain 2.1, body tied (dB)

| Candidate | tt | ss | ff | ss cold | ff hot | ss, res high | ff, res low |
|---|---|---|---|---|---|---|---|
| nfet_01v8 10/2 | -45.2 | -47.0 | -44.0 | -44.3 | -46.6 | -47.0 | -44.0 |
| nfet_01v8_lvt 10/2 | -52.5 | -53.6 | -53.7 | -53.8 | -53.1 | -53.6 | -53.7 |
| pfet_01v8_lvt 42.2/2 | -45.8 | -46.3 | -44.8 | -43.8 | -47.1 | -46.3 | -44.8 |
| nfet_01v8 10.02/2 | -45.2 | -47.0 | -44.0 | -44.3 | -46.6 | -47.0 | -44.0 |
| nfet_01v8_lvt 7.42/2 | -58.8 | -61.5 | -58.9 | -59.3 | -60.6 | -61.5 | -58.9 |
| pfet_01v8_lvt 31.23/2 | -47.7 | -48.5 | -46.6 | -45.8 | -48.9 | -48.5 | -46.6 |

### THD at gain 2.1 with the corner's Rin, body on its rail (dB)

| Candidate | tt | ss | ff | ss cold | ff hot | ss, res high | ff, res low |
|---|---|---|---|---|---|---|---|
| nfet_01v8 10/2 | -46.2 | -51.9 | -42.8 | -49.0 | -43.9 | -44.6 | -48.2 |
| nfet_01v8_lvt 10/2 | -48.0 | -53.9 | -44.4 | -49.9 | -46.1 | -46.8 | -49.3 |
| pfet_01v8_lvt 42.2/2 | -44.9 | -47.8 | -41.9 | -45.6 | -43.8 | -43.5 | -45.9 |
| nfet_01v8 10.02/2 | -46.2 | -51.9 | -42.8 | -49.0 | -43.8 | -44.6 | -48.2 |
| nfet_01v8_lvt 7.42/2 | -52.9 | -61.5 | -47.5 | -54.9 | -50.9 | -52.0 | -53.9 |
| pfet_01v8_lvt 31.23/2 | -46.8 | -50.1 | -43.7 | not reached | -45.6 | -45.5 | -47.8 |

### THD at gain 2.1 with the corner's Rin, body tied (dB)

| Candidate | tt | ss | ff | ss cold | ff hot | ss, res high | ff, res low |
|---|---|---|---|---|---|---|---|
| nfet_01v8 10/2 | -45.1 | -50.3 | -42.1 | -47.9 | -42.9 | -43.6 | -47.2 |
| nfet_01v8_lvt 10/2 | -52.4 | -57.4 | -51.8 | -57.3 | -49.0 | -49.7 | -56.8 |
| pfet_01v8_lvt 42.2/2 | -45.7 | -48.3 | -43.1 | -46.5 | -44.5 | -44.0 | -47.2 |
| nfet_01v8 10.02/2 | -45.1 | -50.2 | -42.0 | -47.9 | -42.9 | -43.5 | -47.2 |
| nfet_01v8_lvt 7.42/2 | -58.6 | -68.0 | -55.9 | -66.1 | -54.7 | -55.8 | -64.6 |
| pfet_01v8_lvt 31.23/2 | -47.6 | -50.5 | -44.9 | not reached | -46.4 | -46.0 | -49.0 |

### THD at ff and gain 2.1 against the common mode (dB)

| Candidate | 0.37 V, body rail | 0.42 V, body rail | 0.51 V, body rail | 0.37 V, body tie | 0.42 V, body tie | 0.51 V, body tie |
|---|---|---|---|---|---|---|
| nfet_01v8 10/2 | -44.7 | -44.7 | -44.9 | -43.9 | -43.9 | -43.9 |
| nfet_01v8_lvt 10/2 | -46.6 | -46.1 | -45.3 | -53.5 | -53.5 | -53.5 |
| pfet_01v8_lvt 42.2/2 | -43.5 | -43.4 | -43.2 | -44.7 | -44.7 | -44.7 |
| nfet_01v8 10.02/2 | -44.6 | -44.7 | -44.9 | -43.9 | -43.9 | -43.9 |
| nfet_01v8_lvt 7.42/2 | -50.3 | -49.7 | -48.8 | -58.6 | -58.6 | -58.6 |
| pfet_01v8_lvt 31.23/2 | -45.4 | -45.2 | -45.0 | -46.5 | -46.5 | -46.5 |

## Choice

We would use nfet_01v8_lvt at 7.42/2 um with its body tied to the common mode of the buffer outputs. At ff and gain 2.1 it gives -58.6 dB THD with the tie and -49.7 dB without it, and -55.9 dB and -47.5 dB when Rin is at its ff value. Over every corner with the corner's Rin the tied device is never worse than -54.7 dB (ff hot), so it meets the Rmos budget of -50 dB (Cacimo architecture, section Budgets). It still reaches a gain of 2.75 at ss with the ss Rin (3.15 with 5 kOhm), and its full-on conductance spreads by 2.82 times from ss to ff, between the 2.5 and 3.6 that the architecture quotes from the survey.

The body tie is needed. Without it the chosen device gives -49.7 dB at ff with 5 kOhm and -47.5 dB with the ff Rin, both short of the budget. The tie also makes THD independent of the common mode, because the device then sees the same voltages relative to its body wherever the buffer outputs sit. With the body on the rail, THD at ff moves from -50.3 dB at 0.37 V to -48.8 dB at 0.51 V.

The survey size of 10/2 um is too wide for the lvt device. It reaches 4.26 at ss with 5 kOhm, so at ff the trim to gain 2.1 leaves only 0.101 V of overdrive and THD is -46.1 dB on the rail and -53.5 dB tied. These agree within 1 dB with the survey's -46.8 and -53.7 dB for the same size, but the survey's reach of 2.50 for this size is not reproduced by the device alone. Narrowing to 7.42 um raises the overdrive at ff to 0.137 V.

The other two devices are worse. The nfet_01v8 at 10/2 gives -44.7 dB at ff on the rail, and its body tie does not help (-43.9 dB). The pfet_01v8_lvt has the largest body-effect slope (22.4 mV per 0.1 V at ff) and gives -45.2 dB on the rail and -46.5 dB tied, even with more overdrive than the n devices. Its weakest corner is ss cold rather than ss. There its threshold rises to 0.798 V and the reach with the corner's Rin falls to 1.84, below the gain of 2.1. It would also need the channel near vdd, which no planned buffer provides.

## Not covered

These are device figures with ideal sources. The buffer gain a is taken as 0.9 at every corner, and the buffers' output resistance, the output mirror and layout are left out. The body tie is driven by an ideal source, so the driver that must produce the mean of the two buffer outputs without loading them, and the deep n-well's capacitance and leakage, are not in these figures. Mismatch was not run. The transient THD at 2.4 MHz belongs to the block's own bench and was not run here. We could not find why the survey's half-circuit gave a reach of 2.50 for the 10/2 um lvt device where the device alone gives 4.26.
