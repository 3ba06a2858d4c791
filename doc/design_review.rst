Design review of the CCCS
=========================

This table lists every finding of the design review of the CCCS, which was made on the architecture before any design work started. Each row gives the case that fails, how severe it is, the fix that went into the architecture (or why there is none), and the test or run that covers it. Figures in the failing cases are the review's own, from hand calculation and from single-device or half-circuit ngspice probes on the kit models, and the operating-point study will replace them with ours.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 33 12 28 22

   * - ID
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Covered by
   * - R1
     - The signal-ground buffer could not produce the input level first planned (0.95 V). An nfet_01v8_lvt follower with its source there needs 0.73 to 0.82 V of Vgs over the corners, so its gate would sit at 1.68 to 1.77 V, above vdd. An n-channel flipped follower can put out at most Vgs(M2) - Vdsat(M1), which is about 0.5 V.
     - High. The block has no valid operating point.
     - The DC levels are now set by four written conditions (the architecture, section DC levels). Both buffers use a native nfet_03v3_nvt follower by default, which puts the input near 0.5 to 0.6 V.
     - `tclsh sizing/study/levels.tcl` (doc/study_levels.md) on the block's schematic at every corner and crossing. The signal-ground follower keeps 161 to 299 mV over its Vdsat and the input level sits at 0.47 to 0.50 V. The script fails when a figure is missing, but it reports a broken condition as a negative margin and does not fail on it. `tclsh sizing/study/followers.tcl` (doc/study_followers.md) shows that the lvt follower has no input level that meets the conditions at 1.4 V.
   * - R2
     - With the buffer output only 50 mV above Vdsat2 (0.27 V), the negative peak of a 10 uA input pulls it down by 75 to 98 mV while M2 carries Ib plus 12.5 uA. M2 enters triode, but M3 does not because the cascode holds its drain. In the review's probe the M3/M2 ratio moved from 1.03 to 1.13 and then 1.16 at ss 85 C, a forced mirror pair gave -26 dB THD against the -45 dB limit, and the fundamental came out 30 % above the hand formula.
     - High. The mirror alone misses the THD limit by a wide margin.
     - Condition 1 now asks for Vds2 of at least Vdsat2 at peak current, plus the peak swing at the highest Rin, plus 50 mV (about 0.4 V). Rin is lowered to 5 to 10 kOhm. Mirror tracking is counted in the THD budget and in the hand-sizing model.
     - `tclsh sizing/study/levels.tcl` (doc/study_levels.md), condition 1: M2 keeps 127 to 237 mV over Vdsat2 plus 50 mV at the negative peak at every corner and crossing. tests/sizing.test (sizing-3.3) holds the hand gain prediction, which counts M3's gm shortfall under the cascode as the mirror-tracking term, within 10 % of ngspice at tt (6.8 % and 7.0 % at vctrl of 1.5 and 1.2 V). The thd rows of the dynamic benches are not built yet.
   * - R3
     - The benches held the outputs at vdd/2 (0.7 V), which leaves the PMOS side 0.7 V. In the filter an output sits at the next stage's input level (0.95 V as first planned) with 0.1 V of swing. That leaves the PMOS source and cascode 0.45 V at 1.4 V, while they need 0.5 V. No bench would have shown it.
     - Medium. The block passes alone and fails as soon as one stage drives another.
     - Condition 3 keeps the input level and its swing inside the output window at every corner. Every bench holds the outputs at the block's input level, read from the operating point with zero input (the architecture, section DC levels). S1 below finds that the swing in this condition is still too small.
     - `tclsh sizing/study/levels.tcl` (doc/study_levels.md), condition 3 with the amplified swing: at least 40 mV on the low side and 28 mV on the high side (ff hot). The tune, supply and startup benches hold the outputs at the input level and pass at every corner and crossing (`signoff sim` runs in doc/operating_point.md, Benches). The loaded THD row of the dynamic benches is not built yet.
   * - R4
     - The outputs are held by ideal voltage sources, which have no noise voltage, so .noise reads 0 or nan and the 20 pA/rtHz row passes with nothing measured. A floating source between the inputs also reads a factor of 2 off against iin+ - iin-.
     - High. The noise row would pass whatever the circuit does.
     - Current-controlled voltage sources turn the output currents into a free node voltage, and .noise is referred to iin+ - iin-. The reading is compared once with the hand estimate of 4 to 5 pA/rtHz at gain 2.1 (the architecture, section Benches).
     - The noise bench (benches/noise.sp, doc/noise.md): in_pa of 4.70 to 6.19 pA/rtHz on the block's schematic at every corner and gain. At tt and gain 2.1 it reads 5.73 pA/rtHz against a hand estimate of 4.28 from the operating point, 1.34 times, inside the factor of 1.5. tests/noise.test fails a zero or nan reading (noise-3.x) and holds the factor of 2 of the referral (noise-1.2).
   * - R5
     - The invariant script finds devices as poly over diffusion and groups them by drain. A res_high_po body is xhrpoly over field, with no diffusion and no drain, so the script finds nothing in the resistor pair. The pair also had dummies on two sides, while the invariant asks for four.
     - Medium. The matching of Rin would go unchecked.
     - Resistor bodies are recognised and grouped by their terminal nets. Bar arrays get dummy bars at both ends as well as at both sides. A device the script cannot classify fails the cell (the architecture, section Layout invariants).
     - Layout invariant check (cacimo/invariants.tcl), tests/invariants.test on the cases that tests/cases/make_cases.tcl draws: inv-7.1 and inv-7.2 (a clean res_high_po pair with end and side dummies passes), inv-7.3 (one bar moved 5 nm fails centroid), inv-7.4 and inv-7.5 (one end dummy missing fails dummies), inv-8.1 and inv-8.2 (a device the check cannot classify fails the cell). The res_high_po pair primitive itself is not built yet (pending row cacimo:cell:rin_pair).
   * - R6
     - The offset budget had no term for the follower pair and named no gain. The follower mismatch reaches the output as 2 sqrt2 sigmaVth1 / Rmos, which the review puts at 0.29 uA with Rmos of 12 kOhm and M1 of 20 um2, and up to 0.9 uA at ff with vctrl = vdd. The 0.8 uA sigma budget, raised by 15 % for the higher gm/Id at ff and by the 18 % that a 40-sample sigma can read high, comes to 3.3 uA before the mean is added.
     - Medium. The offset rows could fail inside the tuning range.
     - The offset rows are judged at a gain of 2.5, with each sample trimmed to it first. The sigma budget is 0.65 uA at ff -40 C with every term counted, the follower pair included (the architecture, section Budgets).
     - `tclsh sizing/study/offset.tcl` (doc/study_offset.md) gives the budget by term at every corner and crossing. On the first cut the case held and was worse than the review found (3 sigma of 5.4 to 7.4 uA), which led to the changes in doc/cccs.md and to the review rows D1 to D5 below. On the block as sized, 3 sigma is 1.9 to 2.6 uA. The mc bench (benches/mc.sp, doc/offset_mc.md) gives |mean| + 3 sigma of 2.45 to 2.75 uA for the differential offset and 0.83 to 0.93 uA for the common mode on the block's schematic, 40 samples at tt, ss and ff at commit 1ba82f2, and 200 samples put sigma 5 % above the hand budget. With the resistor bars split in two and the sources widened (commit 6850590) the 40 samples give 1.98 to 2.06 uA. The hand budget hardly moved (doc/study_offset.md), so we read most of the change as a new draw of 40 samples, whose sigma has a standard error of 11 %. At the crossings, run outside CI, the differential offset reaches 2.95 uA (ss cold), so the margin is thin.
   * - R7
     - At vctrl = vdd an nfet_01v8 resistor gives 102.6 uS at ss 85 C and 259 uS at ff -40 C, a spread of 2.5. Sized to reach a gain of 2.5 at ss, it is left with about 0.15 V of overdrive at gain 2.1 at ff. With a 20 kOhm Rin a balanced DC sweep then gave -40.1 dB THD for nfet_01v8 and -48.4 dB for nfet_01v8_lvt.
     - High. This is the binding THD risk of the design.
     - Rin of 5 to 10 kOhm cuts the swing across Rmos, and the lvt device is preferred. Rmos is sized from both the reach at ss and the THD at ff. The first lever the study tries is tying the resistor's body to the common mode of the buffer outputs. The review's survey of the fixed half-circuit gave -40.3 dB at 10 kOhm, -46.8 dB at 5 kOhm and -53.7 dB at 5 kOhm with the body tie (the design review, section Check of the fixes).
     - Issue 4, operating-point study (doc/operating_point.md), with the balanced DC-sweep THD of each candidate resistor at ff and gain 2.1. Item 4 of the order of work, dynamic benches (thd rows at ff). Not built yet.
   * - R8
     - A sigma of 0.8 uA needed nfet_01v8_lvt M2 and M3 of at least 34 um2 even with ideal PMOS sources, but a node-X pole above 150 MHz allowed at most 32 um2. At 60 um2 the pole falls to 78 to 88 MHz, about 8 to 9 deg of lag at 12 MHz. The phase budget also counted the buffer loop and the mirror as two poles, though both are node X.
     - High. No sizing could meet both budgets.
     - M2 and M3 are nfet_01v8 (sigmaVth of 3.36 mV um against 5.46 for the lvt). The PMOS sources get res_high_po degeneration. The phase budget has one node-X pole near 90 MHz, about 8 deg (the architecture, section Budgets).
     - `tclsh sizing/study/offset.tcl` (doc/study_offset.md): M2 and M3 are nfet_01v8 of 24/2 um, their term is 0.38 to 0.51 uA of sigma, and an AC run at vctrl = vdd gives 21 to 25 degrees of lag at 12 MHz, 45 degrees at 22 to 26 MHz. The dominant pole therefore sits lower than the architecture's 90 MHz, and the margin to the 30 degree row is smaller than planned. The ac bench (benches/ac.sp, doc/ac.md) reads the row at the trimmed gains, where the lag is lower: 15.3 to 20.9 degrees on the block's schematic, worst at ss and gain 2.5, against 30.
   * - R9
     - One sign-off run starts about 150 ngspice processes and the spec faults about 120 more. Each spends about 4 s parsing the ss models, which is over 18 core-minutes before any simulation. The budget also left out the physical checks, and a 2-core machine takes about four times the wall time of the 8-core one.
     - Medium. CI could run past its 60 minutes on a small machine.
     - The first landing times one whole sign-off run pinned to two cores, and every later part gets its own budget in minutes (the architecture, section Sign-off).
     - doc/ci_budget.md, with the timed runs and their commit. It is renewed whenever a bench or cell is added.

Second review of the architecture
---------------------------------

A second review found two more cases by reading the architecture and the specification, with nothing simulated. Neither has a bench or study to run against yet.

.. list-table::
   :header-rows: 1
   :widths: 5 33 12 28 22

   * - ID
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Covered by
   * - S1
     - In the filter each output drives the next stage's Rin. With Rin of 5 kOhm, gain 2.5 and a 10 uA peak differential input, each output delivers 12.5 uA, which is +/-62 mV at the next input. Condition 3 reserves only 5 uA x Rin, which is +/-25 mV (+/-125 mV against +/-50 mV at 10 kOhm). Every bench pins the output voltage with a source, so a block with 30 mV of margin on its output cascode or p-channel source passes every row, and then leaves saturation at each signal peak once a second block loads it.
     - High. The block distorts in the filter it is built for, and no row can see it.
     - Condition 3 is to be sized for the peak output current, 2.5 x 5 uA x Rin,high. A THD row at every corner is to load the outputs with a second cccs, or with Rin to the input level. This is the review's suggested rule, and the study may find another fix at the cause.
     - sizing/study/levels.tcl (doc/study_levels.md) checks condition 3 with the amplified swing at every corner and crossing. The case held for the first cut with 24/1 um output devices (the PMOS source left saturation at every corner). The block as sized meets it with at least 40 mV on the low side and 28 mV on the high side. The loaded THD row thd_fft_loaded (signoff/cccs.toml) runs the thd_loaded bench, with each output into a resistor of the block's own cccs_rin cell to a source at the input level. On the block's schematic it gives -50.0 dB at worst (ss, gain 2.5) against -45 dB, and the load costs at most 1.4 dB (doc/thd.md). The extracted block is not built yet.
   * - S2
     - The architecture does not say which way positive input and output currents flow. Current into iinp raises that buffer's output, so its M2 and M3 carry less and more current leaves that half's output. Counted out of the pin the gain is +2.5, but with the SPICE convention (every current into its pin) the same circuit reads -2.5 and gain_span_high fails. Swapping ioutp and ioutn then makes every row pass, because the phase row is relative to the DC phase and THD, noise and offset ignore polarity. A filter with ioutp wired to the next iinp then gets K = -2.5, and an equal-R, equal-C Sallen-Key with Q = 1/(3 - K) gets 0.18 instead of 2. The first design review found the sign positive with current into the inputs and out of the outputs (section Checked and sound), but the architecture does not state it.
     - High. A block with inverted gain can pass sign-off and wreck the filter's Q.
     - The Ports table is to state that positive iin flows into the block, positive iout flows out of it, and A is positive. The tune bench reports the signed gain in that convention, not its magnitude.
     - benches/tune.sp reports the signed gain in the block's senses, and tests/benches.test fails if the sign at tt is not positive and compares the gain with an AC run at 1 kHz within 2 %. On the first-cut schematic the gain is positive at every corner (doc/operating_point.md, Benches).

Review of the changes for offset
--------------------------------

The first cut missed the offset row by a factor of two, so the architecture was changed (doc/cccs.md, Changes from the architecture): one shared signal-ground buffer, larger native followers, 0.3 V source degeneration with a replica-biased PMOS cascode, 40 uA branches and a body tie of Rmos through a resistor pair. Before the change was built, a design review that saw only the requirements and the changed architecture worked cases through it at the worst corners with ngspice on the kit models, using sizes of its own choosing where the architecture gave none (M2 and M3 of 16/2 um, cascodes of 0.5 um length, ideal bias sources). Its figures are its own. The rows below give each finding and what the block as built shows.

.. list-table::
   :header-rows: 1
   :widths: 5 33 12 28 22

   * - ID
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Covered by
   * - D1
     - A 160/0.9 um native follower at 40 uA runs in weak inversion, so its Vgs is only 8 mV at ff 85 C 1.4 V and 150 mV at ss -40 C. With M3's drain at the buffer output, the NMOS cascode then has -156 mV of margin at the low output peak at ff 85 C, and -96 mV with no swing at all.
     - High. The output window fails when one stage drives the next.
     - None needed in the block as drawn: M3's drain is not at the buffer output but under the NMOS cascode, whose gate has its own bias from ibias (vcn). M3's drain sits at 0.17 to 0.22 V, about 0.2 V below M2's, and the width compensation is sized for that difference (sizing/params.tcl, m_ratio).
     - `tclsh sizing/study/levels.tcl` (doc/study_levels.md): the low side of the window keeps 40 to 49 mV with the amplified swing at every corner and crossing.
   * - D2
     - Read as a plain diode at the cascode's current density, the replica-biased PMOS cascode leaves the output source with 64 mV across it against a Vdsat of 0.20 V at ss 85 C 1.4 V with high sheet resistance, and the source delivers 33.5 uA instead of 38.6 uA. Without a cascode on the follower's source too, that is a common-mode output offset of 5 to 6 uA.
     - High. The common-mode offset row would fail.
     - The cascode bias diode is a 6/1 um pfet_01v8_lvt at the full 40 uA, far narrower than the 120/1 um source, so its larger Vsg sets the cascode gate low enough. The level study reads the source's and the cascode's margins at the high output peak.
     - `tclsh sizing/study/levels.tcl` (doc/study_levels.md): the high side of the window keeps 28 to 121 mV, thinnest at ff 85 C 1.4 V, and the common-mode output offset is -0.45 to -1.5 uA with the width compensation. A stacked replica that tracks better over corners was not tried.
   * - D3
     - M1's saturation margin at the positive input peak is thin at ff 85 C 1.4 V: X at 0.675 V, the buffer output at 0.562 V and Vdsat1 of 80 mV leave 31 mV, and 3 uA of common-mode input current per pin takes another 13 mV. Judged by 4kT/q in weak inversion the margin is already negative.
     - Medium.
     - None needed so far. With M2 and M3 at 21.6/2 um (row T1) X sits about 10 mV higher, and the block keeps 29.2 mV at ff 85 C 1.4 V with no common-mode input current. With 3 uA per pin it keeps 15.5 mV at vctrl = vdd, the worst case, and 29.6 mV at the gain-2.5 trim. Letting the signal-ground level follow the native's Vgs, or a longer M2 that raises X, are the levers if the extracted block loses it.
     - `tclsh sizing/study/levels.tcl` (doc/study_levels.md), condition 4, and `tclsh sizing/study/cm_input.tcl` (doc/study_cm_input.md), which sweeps -3 to +3 uA per pin at every corner and crossing. The same sweep found row C1.
   * - D4
     - With Rmos, a pair of res_xhigh_po resistors and the kit's p-well to deep n-well diode, the operating point put the p-well at 0.531 V with both Rmos terminals at 0.476 V, and with linear resistors it did not finish in 10 minutes. The diode alone behaves.
     - Medium for the extracted netlist, which will carry the diode.
     - The body-tie pair is res_high_po, not res_xhigh_po: on the block's schematic the res_xhigh_po model overflowed ("out of range for ^") during gmin stepping at ss and the tune run failed. The layout of cccs_rmos (doc/cells_rmos.md) puts the p-well over deep n-well with an n-tap ring on vdd, and Magic's extraction carries the junction as 72.5 fF from body to vdd and no diode device, so the schematic gets a vdd pin and no device.
     - The tune bench with the extracted cccs_rmos in the block (tests/cases, commit cdb1017) converges at tt, ss and ff. gain_high moves by +0.96 %, +0.62 % and +1.59 %, and the gain at vctrl = 1 V by +0.14 to +0.27 %, all from the diffusion resistance that the schematic gives Rmos and the extraction leaves out. The false operating point that the kit's p-well to deep n-well diode gave comes from the kit's combined model set, whose pw2dn subcircuit has rs = 900e-12 against an area in um2. That is a series resistance of 2e-12 Ohm, which leaves the p-well voltage to rounding. With the junction written as a diode with rs = 900 on the drawn p-well, `signoff sim tests/cases/rmos_pw2dn.toml` ran tune, ac and thd on the extracted block at tt and ss, at commit 34794f8. Every tune and ac figure equals the extraction's, thd_fft moves by at most 0.17 dB, and thd_agree reads 2.5 to 5.6 % lower because of the junction's capacitance (MOSFET resistor cell, The extracted cell in the block).
   * - D5
     - The offset budget left out the degeneration resistors' own mismatch. With the kit's coefficients (2.06 % um for the body, 6.3 % um for each head) a 7.5 kOhm, 1.41/31 um bar is off by about 0.3 %, or 0.11 uA of a 40 uA source, next to 0.17 uA from its threshold. The review's total came to 3 sigma of 2.47 uA, about 2.9 uA once a 40-sample sigma reads 18 % high.
     - Low. The offset row closes only narrowly.
     - The hand sizing and the offset study both count the resistor term now (sizing/size.tcl, sizing/study/offset.tcl), and the follower term is taken at the low sheet resistance.
     - `tclsh sizing/study/offset.tcl` (doc/study_offset.md): the resistor term is 0.27 to 0.28 uA of sigma, and 3 sigma in all is 1.9 to 2.6 uA. The mc bench, which varies every res_high_po bar on its own, gives 2.45 to 2.75 uA (doc/offset_mc.md).


Probes of the invariant check and the mirror routing
----------------------------------------------------

The layout invariant check was probed on mirror_n with faults drawn at random and with cases found by reading the check, and five cases passed it. The mirrors' routing was read against the rule that both halves of a matched pair see the same wiring. Each case is now drawn by tests/cases/make_cases.tcl into tests/cases/inv and tested in tests/invariants.test.

.. list-table::
   :header-rows: 1
   :widths: 5 33 12 28 22

   * - ID
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Covered by
   * - P1
     - One side of the guard ring keeps its tap diffusion but loses its row of tap contacts. The check flood-filled the tap diffusion only, so the ring read as closed and tied. The kit's DRC caught it on mirror_n only through the latch-up tap-distance rule, which a smaller cell never reaches.
     - Medium. A ring that does not tie its side passes.
     - No side of the ring may run more than 2 um without a stack of tap contact and mcon, counted along the side of the ring's outline that each stack lies nearest. The library's own rings leave 0.49 um at the corners.
     - inv-11.1 (ring_bare_left, the left side bare, fails), inv-11.2 (ring_bare_2000, 2 um bare, passes) and inv-11.3 (ring_bare_2005, 2.005 um bare, fails). inv-25.1 to inv-25.3 test the gap measure on its own, with the long gap first and last.
   * - P2
     - A dummy with gate, source and drain all on the gate net g counted as tied, and one on da or db would have too. It passed the check, DRC and LVS.
     - Medium. A dummy that conducts or loads a signal net passes.
     - A dummy must be off, with gate, source and drain (a resistor: both ends) on the ring net.
     - inv-12.1 (dummy_on_g fails), inv-26.1 to inv-26.4 on the terminal rule alone.
   * - P3
     - A dummy of another width or length, or one a few microns away from the array, counted as the array's dummy, because any tied device within 5 um was accepted.
     - Medium. The edge units lose the surroundings that the dummies are there to give them.
     - A dummy unit must have the array's model, a member unit's finger count, and each gate's W and L equal to a member's. On each axis the check finds the pitch and offset that put the most member units on one lattice, and each edge unit needs a dummy centred exactly one pitch out.
     - inv-12.2 (0.5 um narrower), inv-12.3 (50 nm longer), inv-12.6 (5 nm west of its site) and inv-12.7 (2 um out) fail. inv-12.5 (moved by 0) passes. inv-12.9 (a resistor end dummy 5 nm east) fails. inv-23.1 to inv-23.6 test the lattice on its own.
   * - P4
     - The ring's net was accepted by prefix, so vssa, vss_sense or vdd3v3 passed as vss or vdd.
     - Medium. A ring on a separate supply passes.
     - `make check` reads the ring net from each cell's dict and passes it to the check, which compares it exactly. The check itself reads no dict.
     - inv-13.1 to inv-13.3 (ring_vssa, ring_vss_sense, ring_vdd3v3 fail), inv-14.1 (ring_vssa passes when vssa is named, clean_n fails when vdd is named).
   * - P5
     - An extra dummy with a floating gate next to the array was ignored by the check. LVS caught it only because the floating gate was an unmatched net.
     - Medium.
     - Every device must be a member of a matched array or a correct dummy, and a single cell may hold its one device. Any other device fails the dummies line.
     - inv-12.8 (dummy_extra_floating fails), inv-12.4 (a dummy whose drain is cut from its bar fails), inv-14.2.
   * - P6
     - mirror_n and mirror_p routed their two halves differently. The da track was the lowest of each row's three metal2 tracks, so every A drain's metal1 ran one track pitch further than a B drain's and crossed the db and source tracks, and the db track ran 700 nm further to its spine. Extracted, da had 17.85 fF and db 20.63 fF, with 2.01 fF against 8.45 fF to the source.
     - Medium. The two halves of a matched pair see different capacitance.
     - The drain tracks alternate their order from row to row, the lower rows are drawn upside down, and the da and db spines stand on opposite sides of the array with source and gate spines beyond both (doc/mirror_routing.md). Extracted, da has 16.72 fF and db 16.80 fF, and the rest is the 3 % wider B units.
     - tests/routing.test counts the strips, crossings, tracks, spines and vias of da and db in both committed mirrors. `signoff run` keeps both mirrors clean in DRC, LVS and the invariant check.

Three weaknesses of the check remain after these fixes, found by reading it. They are listed here and not drawn as cases yet.

- Along an axis with one row or one column, for example the end bars of a resistor pair, there is no pitch to test, so a dummy there is checked only for alignment, size and a reach of 5 um.
- A correct dummy two or more pitches out is accepted. Only the site next to each edge unit must hold one.
- The ring net is compared with the dict by name only. The old prefix rule also caught an n-tap ring on vss, and neither the check nor the dict check now compares the ring net with the tap type.

Findings of the THD bench
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 33 12 28 22

   * - ID
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Covered by
   * - T1
     - With M2 and M3 at 24/2 um, the FFT of the transient and the polynomial fit of the static transfer differed by 3.54 dB at tt and gain 2.1, over the 3 dB row. The static HD3 there is a near-null between the Rmos and follower term and M3's tracking error under its cascode, and at 2.4 MHz the gate capacitance of node X carries X's square-law swing into M2 and turns the phase of the third harmonic.
     - Medium. A binding row failed, and the static figure read 3.5 dB better than the block does at 2.4 MHz.
     - M2 and M3 are 21.6/2 um (sizing/size.tcl), which moves the static null below gain 2.1 at tt at an unchanged offset budget. Two attempts that removed M3's tracking error (a cascode on M2, a higher M3 drain) moved the null onto other points, and halving the gate area at the same W/L took 3 sigma of offset to 2.91 uA (doc/thd.md, Static against dynamic distortion). The transient's own X-node term was not lowered.
     - `signoff sim signoff/cccs.toml thd --schematic`: worst agreement 2.20 dB (tt, 2.1), THD -50.7 dB at worst. The extracted block will move the null and is not built yet.
   * - T2
     - On the extracted block (commit 9475883) the FFT and the fit differed by 3.26 dB at tt and gain 2.1, and by 4.02 dB at the crossing ss_rhigh (a1626e8). The wiring adds 164 to 171 fF to node X, and a copy of the netlist without the capacitors on xp and xn gave 2.18 dB, the schematic's figure.
     - Medium. A binding row failed in CI.
     - M2 and M3 are 19.2/2 um, resized through sizing/size.tcl, which lowers Cx times X's swing and moves the static null further below 2.1; the followers' sources stand next to the follower, which takes 12 fF off X. The miss at ss_rhigh (3.24 dB) is out of reach of the width, because the ff null then walks onto gain 2.1, and the gate area is held by the offset margin (doc/cccs_layout.md, thd_agree on the layout).
     - `signoff run signoff/cccs.toml` at commit 1b256cc: worst 2.30 dB (tt, 2.1). `signoff sim signoff/crossings.toml ... --corner ss_cold,ff_hot,ss_rhigh,ff_rlow`: 3.24 dB at ss_rhigh, listed in signoff/pending.

Findings of the common-mode input study
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 33 12 28 22

   * - ID
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Covered by
   * - C1
     - With vctrl held at its trim, 3 uA of common-mode input current per pin changes the differential gain by 2.4 to 10.5 % at every corner and crossing (worst ff, gain 2.1), and by 0.8 to 3.5 % per uA. The current drops across each Rin and lifts both inputs by 14 to 20 mV. The followers pass the lift to both ends of Rmos and to its body, while its gate stays at vctrl, so Rmos loses overdrive. At K = 2.5 the Q of an equal-R, equal-C Sallen-Key section moves by five times the gain's change, 12 to 44 % here. The block's own common-mode output offset of -0.15 to -1.34 uA already moves the next stage's gain by 0.25 to 2.2 %.
     - High for the filter. No row of the specification sees it, because every bench drives a balanced input.
     - Not fixed. More overdrive is not available, because at ss the 2.5 trim already puts vctrl at 1.37 V with vdd at 1.4 V. Holding the common mode of the inputs in place of the signal-ground node still leaves 0.53 to 1.22 % and adds 0.49 to 0.67 uA of offset sigma. Driving the Rmos gate from vctrl plus the movement of the buffer outputs' common mode leaves at most 0.73 % with an ideal source, and needs another buffer and branch. Either is a change of the architecture and needs its design review first. A tuning loop that sees the same common-mode current would trim the error out, which the filter's architecture must then provide.
     - `tclsh sizing/study/cm_input.tcl` (doc/study_cm_input.md), at every corner and crossing, with the two levers as variants. Listed in signoff/pending under the operating-point study.


Review of the block layout and the common-mode loop
---------------------------------------------------

The architecture's sections on the block layout and on the common-mode input current were reviewed before either was built, by one reviewer who had the requirements and the whole plan and worked cases from the block's studies, the cell sizes and one run of the kit's pw2dn model. The rows give the reviewer's failing cases and figures, and what covers each one now. L1 and L2 are about the common-mode loop of the signal-ground buffer, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 33 12 28 22

   * - ID
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Covered by
   * - L1
     - With a loop that holds the common mode of Rmos at a reference Vref, the input level is Vref + Vgs(M1), and Vgs(M1) runs from 127 mV at ss cold to -10 mV at ff hot. The output windows at those crossings admit input levels of 0.428 to 0.545 V and 0.466 to 0.530 V, so Vref would have to be at most 0.418 V and at least 0.476 V at once. A fixed level of 0.447 V misses both windows by 29 mV, a threshold-based reference moves 90 mV from 85 C to -40 C, and ibias times a res_high_po resistor leaves the window by 40 mV at ss with high sheet resistance.
     - High. The filter's stages could not drive each other at the crossings.
     - The reference is a replica of today's chain (vb, a native copy of the signal-ground follower and a native copy of M1 at M1's current density), so that the loop removes only what the common-mode current does. The claim that the loop flattens the tuning curve over corners is withdrawn, and all four level conditions are checked again with the loop in place (the architecture, section Common-mode input current).
     - Not built yet. The loop, its reference and the rerun of the level and cm_input studies with it come with the common-mode loop. Until then the row cm_gain_shift and finding C1 stand in signoff/pending.
   * - L2
     - Magic extracts the p-well of Rmos over its deep n-well as about 47 fF of area capacitance, while the kit's pw2dn junction model gives 132 fF at tt and 167 fF at ss for the same well (394 um2, 87 um of edge). With the 47.7 kOhm of the body pair at ss and high sheet resistance, the sense pole of the loop falls from 43 MHz on the extracted block to 17 MHz with the junction, so a loop set to 60 degrees of margin on the extracted block keeps 34.
     - Medium. The loop could ring or oscillate in silicon while passing on the extracted netlist.
     - The loop's stability deck adds a pw2dn diode sized from the drawn p-well on the body node, anode on the p-well and cathode on the deep n-well at vdd, and the margin is held with it as well as on the extracted block.
     - Not built yet: the stability deck comes with the common-mode loop. Row D4 found the cause of the false operating point that the kit's diode gave, and tests/cases/rmos_pw2dn.tcl writes a diode that works. The drawn p-well is 491.4 um2 with 95.24 um of edge, and its junction is 160 fF at tt and 203 fF at ss at the operating point, more than the figures above assume.
   * - L3
     - The eight cells that hold both halves are 294 um tall stacked on the axis with no spacing, the M2/M3 row is 92 um wide and cccs_nsg alone was 114 um long. The box is then at least 0.027 mm2, while the 31 instances cover 0.0149 mm2 and would need a fill of 75 % to meet the 0.02 mm2 stretch row.
     - Medium, on a stretch row.
     - The area is estimated from the cells' LEF sizes and a fill factor before drawing, and the floorplan may merge the two cccs_psrc into one array of four devices and the two cccs_rdeg likewise, fold long cells, and stand centred cells in two columns (the architecture, section Floorplan). The block as drawn takes none of these moves. Only cccs_nsg is folded, to 30 fingers of 4.8/2 um, so that it fits a bias row. Its box is 119.4 by 503.2 um, 0.0601 mm2 at 25 % fill, which misses the stretch row by a factor of 3.0 (doc/cccs_layout.md, Area).
     - The stretch row area on the extracted block, printed by every `signoff run` and gating nothing, and the estimate and measured box in doc/cccs_layout.md.
   * - L4
     - A settle test on device currents (@m probes) voids every run on the extracted netlist, which renumbers its devices. The startup bench as first built reads only pins and the supply current, so it runs, but a 10 uA bias branch that fails to start moves the supply current by about 3 %, inside the 5 % test.
     - Low, in part. The row would pass a block with one bias branch dead.
     - The startup bench also reads the bias nets that the top cell labels (vbp, vb, vcn, vcp, xs, sg and body), each within 5 % of its operating point or 10 mV, whichever is larger, and a net the block does not label voids the run. No bench probes a device.
     - The startup row on the extracted block (settled = 1 at tt, ss and ff). tests/benches.test holds one bias net 16 mV and 11 mV off past the limit (settled = 0) and 14 mV and 9 mV off inside it (settled = 1), and a deck that reads a net the block does not have fails its run (startup-3.1 to 3.7 and 4.1).

Review of the block as laid out
-------------------------------

The block as first laid out changed the plan in five ways: the order of its rows (Rmos right over the follower pair, the bias rows between the body-tie pair and the sources), its channel routing, the fold of cccs_nsg, a sign-off in CI on the extraction with capacitance only, and a matched-net report on series resistance in place of the sum of a net's resistors. One reviewer who had no part in the layout got the requirements and those changes, and worked cases through them on the block at commit d062641 with `signoff sim` at the corners and crossings, ngspice reruns of the sign-off's run folders and a resistance solve of the extracted network. The figures in the failing cases are the reviewer's.

.. list-table::
   :header-rows: 1
   :widths: 5 33 12 28 22

   * - ID
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Covered by
   * - B1
     - The extracted block misses the differential offset row at two crossings. With capacitance only, |mean| + 3 sigma of 40 samples is 3.074 uA at ss cold and 3.089 uA at ff with low sheet resistance, where the schematic gave 2.949 and 2.943 uA. Eight paired samples with wire resistance move every sample by +0.20 and +0.19 uA, so the wire-resistance estimate is 3.04 and 3.05 uA.
     - Medium to high. The offset budget is exceeded at combinations that the corner ranges allow, and CI does not run them.
     - Not mended yet. After cccs_nsg was refolded (B5, commit a1626e8) the same run gives -2.71 and -2.73 uA at those crossings. The extracted netlist numbers its devices anew with each layout, so that run is a new draw of 40 samples, and the 0.35 uA between the two draws is the spread of the figure. The margin at these crossings is nil. The extracted block also reads about 0.4 to 0.5 uA higher than the schematic at tt, ss and ff, and that cause is not analysed yet. Removing the offset of B2 would give back about 0.2 uA, and a higher Rin is the block's next lever (doc/cccs.md).
     - The crossing run of every bench on the extracted block (doc/cccs_layout.md, The crossings), and the pending row cacimo:study:crossings with the two figures.
   * - B2
     - With wire resistance and no mismatch, ioutp - ioutn is 0.234, 0.200 and 0.319 uA at tt, ss and ss cold, where the schematic and the capacitance-only extraction give below 1e-8 uA. Shorting selected nets' wire resistors leaves 0.111 uA with an ideal vdd, 0.137 uA with an ideal vbp and 0.024 uA with vdd, vss and vbp all ideal. The bias diode's current flows in the vbp trunks, so the p-side source gates sit 0.57 mV and the n-side ones 1.91 mV below the vbp label. The unmirrored bias cells draw their current through the vdd trunks, so the vdd ends of the degeneration resistors sit 5.03 mV (sip) and 4.23 mV (sin) below the pin.
     - Medium. It is 7 to 11 % of the offset budget, the same in every copy of the block, and likely the source of the HD2 of -74 dB with wire resistance against -112 dB without.
     - Not mended yet. The fix is routing: the source pairs' vbp gates tapped from one point on the axis on a branch that carries no DC current, and the degeneration pairs' vdd ends fed by a mirrored branch of their own. CI's extraction has no wire resistance, so no row of CI can see this offset.
     - Not covered. The reviewer's operating point with wire resistance at tt is the only run that shows it.
   * - B3
     - About 80 of the 100 ohm that the extraction puts inside cccs_rmos, from each unit's terminal to its spine, comes from how the extractor attaches a transistor terminal. It puts the terminal at one node in the middle of the 4.35 um gate edge and reaches the diffusion through 70.3 and 174.9 ohm, where the channel's current really leaves along the whole edge into about 12 contacts (about 18 to 21 ohm by hand). With physical terminals the follower-to-Rmos path falls from 70.9 to 32 ohm and gain_high at ss rises from 2.551 to 2.635. Multiplying every wire resistor by 1.4, near the kit's high-resistance case, gives 2.5055, 0.2 % over the row.
     - Medium. The reach at ss reads lower than the silicon will give, and the floorplan was moved for it.
     - None in the block. The extraction is the sign-off's own, and CI judges the block on its capacitance-only netlist, where gain_high at ss is 2.67. The wire-resistance figures in doc/cccs_layout.md carry the artefact, and the page says so.
     - The wire-resistance run outside CI (doc/cccs_layout.md, First figures of the extracted block).
   * - B4
     - The matched-net report measures each net from its label to all its device terminals shorted together, which is not the path that sets the gain. Adding 40 ohm to each p-side Rmos unit raises the follower-to-Rmos resistance from 70.9 to 90.9 ohm, about 1 % of gain at ss by hand, but moves the report's vop figure only from 7.248 to 7.316 ohm (+0.94 %, under both limits). The shared nets vbp, vdd and sg, where B2's asymmetries lie, are not in the report.
     - Medium to low. The eight pairs do agree device to device within 1.5 % today.
     - Not mended yet. The report needs resistances between the devices of each pair (the follower sources to each Rmos unit) and each half's taps on the shared nets (the vbp gates, the degeneration vdd ends, the M2 and M3 sources, the Rin ends on sg).
     - tests/matched_nets.test holds the report as built. No test covers the missing paths.
   * - B5
     - cccs_nsg folded to 16 fingers of 9/2 um falls in another W bin of the nfet_01v8 model than its 3 um fingers. It lowered vb by 7.7 to 11.9 mV and the signal ground by 6.0 to 9.3 mV over the seven corners, the M2 margin at ss cold by 7 mV, and left doc/study_levels.md stale.
     - Low. Every level condition still held.
     - Refolded at commit a1626e8 to 30 fingers of 4.8/2 um, in the same W bin of 3 to 5 um as the first fingers, alone in a bias row. On the schematic vb now sits 5.0, 6.8 and 3.4 mV and sg 3.9, 5.3 and 2.7 mV below the first drawing's at tt, ss and ff: the bin matches, and the rest is the model's width terms inside the bin. We accept that rest, because every margin keeps at least 31 mV.
     - `tclsh sizing/study/levels.tcl` rerun at commit a1626e8 (doc/study_levels.md), every margin positive at every corner and crossing; `signoff sim signoff/cccs.toml startup --schematic` for vb and sg.
   * - B6
     - With wire resistance the noise bench gives no value at ss and gain 2.5. The flicker term of X802, a dummy unit of the follower pair whose terminals the extraction puts on separate pieces of vss, reads -nan, and the post script fails on it, although the total spectra are finite.
     - Low for the filter designer, medium for a sign-off with wire resistance.
     - None yet. The post script fails on any nan by design, so that a broken run never reads as low noise, and on the capacitance-only netlist that CI judges the term is finite. A rule that drops devices whose every terminal is on one supply net would have to be written and tested first.
     - The wire-resistance noise run at commit d062641. At commit a1626e8, whose extraction numbers the devices anew, the same point gives 5.514 pA/rtHz (doc/cccs_layout.md, First figures), so the case depends on the draw and is not covered by any run now.
