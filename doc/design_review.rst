Design review
=============

The plan was read before any circuit existed, and read again later against the specification; both
readings worked concrete cases through it by hand and simulated nothing. Each finding is kept below with the
test or run that covers it now. Where that part is not built yet, the finding stands in signoff/pending with
the part it waits for.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - 1
     - Pixel tails leave saturation at ss_cold: an 8/0.5 um M1 at 30 uA needs 0.40 to 0.47 V of V_GS, so
       the sources reach 0.02 to 0.07 V and the nonlinearity is 1.1 to 3.5 %FS.
     - High
     - M1 20/1 um at 15 uA in weak inversion, tails 40/2 um. The pixel's drains join the OTA's folding
       nodes, so the diodes can reset to the column level (0.55 V) and the sources sit 0.17 to 0.30 V up.
     - Bench linearity prints tail_vds_min_mv, tail_margin_mv and m1_vds_min_mv (tails at least 50 mV above
       4 kT/q at ss_cold at full scale); rows nonlinearity (worst 0.138 %FS) and function_corners (worst
       0.259 %FS), CI run of commit 8f9e410.
   * - 2
     - OTA noise left out the column current sources: 0.9 mS of noise conductance per column node gives
       277 e- at 105 C.
     - High
     - Pixel DC from rppd-degenerated PMOS sources, fold branches at a few uA. As built the fold sources
       keep no degeneration, for the column's headroom at 1.08 V, and each column node carries 0.78 mS at
       tt; the noise is held down by G_m of the pixel (247 uS with 2 kOhm between the sources) and by the
       column's bandwidth (design_notes.rst, three attempts).
     - Bench noise prints each term beside readout_e; make budget sets the estimates of budget/budget.py
       beside the .noise terms. Rows readout_noise and readout_noise_margin (worst 134.4 e-, at ss_cold, 105 C;
       117.8 e- at tt), CI run of commit 8f9e410.
   * - 3
     - OTA input pair on the column nodes: unity feedback needs a 280 um pair, 1.8 to 3.4 pF per column,
       and a full-scale frame leaves 9 to 37 %FS in the next.
     - High
     - Capacitive feedback with the inputs reset to V_ICM by XR. Beta is 0.12, not 0.5, and the pair copies
       the pixel's (design_notes.rst, column transimpedance).
     - Bench decay runs a full-scale frame first; bench stability prints tau_l_ns (2.56 to 3.40 ns over the
       corners at -40 and 105 C, CI run of commit 8f9e410).
   * - 4
     - Reset loop about as slow as the decay (tau_L 8 to 14 ns), so the frozen diode error differs by gate.
     - High
     - C_R alone before the reset sample and C_S alone after, OTA pair off the column nodes; the clamp
       leaves the loop only the last few uA.
     - Bench stability prints tau_l_ns: 2.56 to 3.40 ns, within 4.5 ns at every corner since the pixel's
       G_m rose. Rows function_typical and function_corners are met at every corner (worst 0.259 %FS, CI run
       of commit 8f9e410), and the crossed decay at ss, 105 C, 1.08 V gives 0.200 %FS (make crossed
       on commit 8f9e410).
   * - 5
     - Reset-sample kicks frozen into the diodes when SR opens 5 to 10 ns before release.
     - Medium
     - Reset sample at clocks 24 and 25, ten clocks before the laser.
     - Both sequencer benches check those edges; row pedestal over 30 mismatch samples at each of three
       corners (worst mean minus three sigma -4.64 mV, ff_hot). The planted fault reset_sample_near_release
       moves the reset sample next to release and is caught by the sequencer's Icarus bench; its effect on
       the pedestal row is not simulated.
   * - 6
     - Photocurrent held by the reset loop adds Z C / tau_fl to a decay that began in reset; a model built as
       A_col k_sh A_sf misses by five to seven times the 3% row.
     - High
     - Conversion gain defined on a charge packet after release; the model must carry Z and tau_L.
     - The model carries Z_loop and tau_loop from the noise deck's reset state (7.89 kOhm, 4.64 ns at tt) and
       the clamp's. The model bench prints the decay-to-packet ratio of the model and of a transistor frame
       at 10 ns (1.226 against 1.233 at tt, 1.232 against 1.219 at ss_cold, 1.253 against 1.274 at ff_hot);
       at 3 ns, once outside CI, 3.473 against 3.650 (make model-short). Row model_gain (worst 1.62%,
       ss_cold).
   * - 7
     - Frame timing contradicted itself (laser at clock 8, release at 9 + D).
     - High
     - Frame table with the reset sample at clock 24, the laser at 35 and release at 35 + D, D at least 8.
     - tb/sh_sequencer_tb.sv checks every output at every cycle of 15 frames (make tb), and
       tb/sh_sequencer_model_tb.sv every output of 14 frames around the model with each held output against
       its window's charge (row sequencer_bench, 0 failures of 29,201 checks); the decay bench runs the
       full-scale frame first.
   * - 8
     - Gain chain left out the pixel's output conductance and the follower's input.
     - Medium
     - Gains from joint block runs. The pixel's drains now join the folding nodes, so its output
       conductance no longer sits on the transimpedance.
     - The model takes A_col and the share of a PDA step that PDB follows from the noise deck (which sets
       each node to 200 fF) and k_sh with the follower's input from the share block bench. Row model_gain
       (0.86% at tt, 1.62% at ss_cold, 0.58% at ff_hot; the block bench's k_sh is 0.8% under the channel's,
       design_notes.rst).
   * - 9
     - Follower sink margin near zero at ss_cold with a 20/2 um follower at 40 uA.
     - Medium
     - Followers 30/2 um and sinks 30/4 um at 25 uA.
     - Row follower_saturation (237 mV at ss_cold).
   * - 10
     - A full-scale decay at gate 8 needs about 58 uA at the laser; the reset loop can absorb about 20 uA,
       slews for most of the 40 ns and freezes a large error, and a decay bench with a weak I_fl hides it.
     - High
     - Clamp switches (M5A/B on the diodes, M6A/B on the OTA outputs) tie both to VCMO from the laser until
       2 clocks before release; the decay bench sets I_fl so that gate 8 reads close to 150 mV.
     - Bench decay sets I_fl so that gate 8 reads about 149 mV; rows function_typical and function_corners
       (met at every corner).
   * - 11
     - Pixel pair leaves saturation at ff_hot: with the diode reset to the column, M1's V_DS is only its V_GS,
       and the threshold moves 0.21 V between the corners.
     - High
     - The pixel's drains join the OTA's folding nodes (near 0.9 V), so M1's V_DS no longer follows the
       column and stays above 0.45 V at every corner. A replica-controlled level shift in the reset path was
       built first and then removed, since the folded drains made it redundant and it was the largest noise
       source (design_notes.rst).
     - Bench linearity prints m1_vds_min_mv at every corner (641 mV at ff_hot at full scale) and the tails'
       margin; row nonlinearity met at ff_hot (0.033 %FS).

Second reading, of the channel as built
----------------------------------------

The first cut changed the architecture (the pixel's drains on the OTA's folding nodes, an OTA input stage
that copies the pixel's, clamps, a replica column for the CMFB reference), so its netlists, benches and a
clean sign-off run were read again and worked by hand. Numbering continues the table above. Figures in the
last column come from the runs named in README.md unless a run is named here.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - 12
     - The noise was referred through A_col per volt of PDA - PDB, while PDB follows PDA by 6 to 7%, and
       the diode nodes totalled 196 to 202 fF. Every noise figure read 3 to 8% low.
     - Medium
     - The noise bench measures the column's gain per charge drawn from the diode (col_mv_per_fc) in the
       same deck and refers every term through it; it first measures the pixel's input capacitance in the
       integrate state and sets both junction capacitors so each node totals 200 fF at that corner.
     - Row readout_noise at every corner and temperature; tests/test_noise.py checks that a known charge
       gain gives the known noise and that a gain off by 2 moves it by 2.
   * - 13
     - The settle bench timed a 102 to 138 mV step, not 150 mV, and the column settles with a 40 to 50 ns
       time constant, so int_len 16 left it 10 to 30% short.
     - High
     - The settle bench runs a first frame for the gain, stops, and scales the second frame's packet so
       its held step is 150 mV; measure/settle.py fails outside 2% of 150 mV. The column's 0.1% settling
       after a packet at ss, 1.08 V, 105 C takes 71 clocks from release, so the sequencer's floor for
       int_len is 76 clocks and every channel bench runs at it.
     - Rows settling and settling_stretch (step_mv printed); the decay, linearity, pedestal and power
       benches at int_len 76; tests/test_measure.py for the 2% check.
   * - 14
     - At ss, 1.08 V, 105 C the fold node sat 0.26 V under VDD, so the top cascode M10A kept 0.06 V of V_SD
       against a V_DSAT of 0.15 V at the high column, and linearity read 0.81 %FS.
     - High
     - Weak-inversion fold sources without degeneration (M5 and M9 96/1 um, V_DSAT 0.15 V at 105 C), top
       cascodes 40/0.5 um, bottom cascodes and fold sinks widened. Pixel and OTA tails at L = 4 um. Later
       (row 23) both cascode biases came from V_DSAT replicas in place of rppd drops, and the CMFB was
       made to hold the column common mode.
     - make crossed on commit 8f9e410 (doc/crossed_corners.rst): 99 runs, every row met at every
       crossing, linearity at most 0.327 %FS and the decay at most 0.439 %FS; the linearity bench prints
       the column's highest and lowest node.
   * - 15
     - Every light source raised the diode node, while an n-well/p-substrate diode is discharged.
     - High
     - Every source of the photodiode model draws current from its node; the junction capacitors stay from
       the node to VSS.
     - Every channel row; the linearity bench's tail margin and M1 V_DS.
   * - 16
     - A full-scale share left GP at 0.758 V and GN at 0.897 V at tt, the common mode 93 mV under VCMC with
       about 40 mV of it moving with the signal, below the follower bench's sweep.
     - Medium
     - Bounded, and its signal part removed. In the block bench the dark share sits 104 mV under VCMC at
       tt: 37 mV from the share switches' channel charge, 40 mV from the plates' capacitance to the
       substrate, the rest from the samplers' junctions charged at the column level. The part that moves
       with the signal there is +-4 mV, from the bottom plates' 11.0 fF against the top plates' 7.9 fF.
       The larger movement seen in the channel came from the column common mode rising with the diodes'
       common mode, which the longer tails and lighter CMFB node cut (design_notes.rst).
     - Bench blk_cds prints the G-node common mode for dark and full-scale shares of both signs; the
       follower bench sweeps the gates from 0.72 to 0.97 V, which covers the 0.76 to 0.94 V that full-scale
       shares leave at ss_cold; row follower_saturation.
   * - 17
     - Benches tie helpers to nets inside sh_bootswitch (xch.xsrt.bt); extraction renames an unlabelled
       net and ngspice silently makes a floating node.
     - High
     - Every internal net of the drawn sh_bootswitch is labelled (bt, bb, gate, pg, mid, clkb, clkx, clkd).
       The noise and stability benches check that the closed samplers' gates sit at least 0.6 VDD above
       their inputs and that the column gain lies in its band, and fail otherwise.
     - Rows readout_noise and the three phase-margin rows, on the extracted sh_cds and sh_bootswitch;
       tests/test_noise.py covers the failing cases.
   * - 18
     - The pedestal's mismatch run was held at tt only.
     - Medium
     - The locked row draws its 30 samples at tt, ss_cold and ff_hot.
     - Row pedestal, with the terms that explain its sigma printed per sample.
   * - 19
     - One share line closed all four share switches, so no sample could reach the follower alone, as the
       later digital-CDS mode needs.
     - Medium
     - sh_cds has SHRB for C_R and SHSB for C_S, drawn as separate lines in the layout; the channel drives
       them together from the sequencer's SH.
     - Bench blk_cds shares each capacitor alone once and prints its G-node differential.
   * - 20
     - The stability bench's return ratio of the nonreciprocal part of the impedance matrix was never
       shown to give a known margin.
     - Medium
     - The margin arithmetic sits in benches/lib/loop_margin, which the bench and a test case share.
       Two-pole loops of 60 and 45 degrees read 60.00 and 45.01 degrees, and a halved or sign-swapped
       return ratio is caught. At tt Middlebrook's double injection agrees within 0.2 degrees on all
       three loops (design_notes.rst).
     - make test (tests/test_stability_method.py); the stability bench.
   * - 21
     - A fresh clone took 1,423 s, with the three-corner pedestal and the extracted core still to come.
     - Medium
     - The pedestal and start-up benches were shortened (record length, a 2 ns step where the figures do not
       move, a clock that falls slowly between its rising edges, XSPICE's trtol back at 7), and the other
       channel benches take the same clock and trtol. signoff starts the benches in the order of the locked
       rows, so the long decay, start-up and model benches start last; the drawn cells' configurations run
       beside the channel's, and the circuit fault that moves the model is aimed at the 20 s droop bench.
       Coverage is unchanged: 90 pedestal samples, every corner and temperature of each row.
     - CI time on a fresh clone, stated in README.md (3,212 s on 8 cores for commit 8f9e410, with the model
       bench at three corners, the sequencer's bench around the model, its OpenROAD flow, the sampler's
       stress row and the decay at ff, 105 C, 1.08 V; 1,408 s for commit 8a210b7 on an earlier day).
   * - 22
     - The sampler's gate-discharge cascode MGC reached 1.36 to 1.65 V of V_DS at turn-off (ff, -40 C, 1.32
       V, input 0.76 to 1.10 V), BB undershot to -0.11 V so that MBB saw 1.43 V, and MGD, MCL and MPK reached
       1.38 to 1.40 V; no row judged it.
     - High
     - The sampler's clock logic runs on inner rails from a MOS divider; at turn-off the input gate opens
       first, the bottom plate is grounded, then the gate is discharged through a device held on VDDM
       (design_notes.rst). Redrawn: DRC clean, LVS match, track_error 4.05 mV at worst.
     - Row sampler_stress of signoff/shutterhold.toml on the extracted sampler (bench stress, input 0.3 V
       to 1.22 V, the column's clip at 1.32 V), at every corner at -40 and 105 C, limit 1.32 V; make stress
       lists every device of the channel over a full-scale frame at ff, -40 C, 1.32 V (design_notes.rst).
   * - 23
     - The crossed miss at ff, 105 C, 1.08 V (0.521 %FS) was blamed on the top cascode, but the same
       crossing with wcs passives passed with less cascode room; at +-150 mV held M10B kept +22 / -2 mV and
       M11A +2 / -25 mV of V_DS over V_DSAT (bcs / wcs).
     - High
     - Probe frames: the diodes' common mode falls 98 mV, the pixel tails give up 0.6 uA each, and the weak
       CMFB let the column common mode rise 27 mV, so gate 8 at full scale put the high column at 0.793 V;
       wcs capacitors only lowered the column gain 5% (the same light scaled to 150 mV at wcs read 0.520
       %FS). Fix: cascode biases from V_DSAT replicas (no rppd drop), CMFB sense caps 96 fF and fold sinks
       12/0.5 um (rise 12 mV). DC margins at 0.76/0.34 V, ff, 105 C, 1.08 V: M10A +10.7 mV, M11B +21.5 mV
       at either resistor corner.
     - Row function_ff_hot_low_supply (decay at ff, 105 C, 1.08 V, limit 0.5 %FS) in CI; make crossed adds ff
       with wcs passives and ss with bcs passives at 105 C and 1.08 V (doc/crossed_corners.rst).

Third reading, of the converter's plan
--------------------------------------

Findings 24 to 28 were worked by hand on part 2 of the plan, the column converter and the digital-CDS
mode, before any of it was built. Neither is built yet, so no test covers them, and each stands in
signoff/pending with the part it waits for.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - 24
     - Digital CDS as planned adds the two samples and doubles the offsets.
     - High
     - A crossed pair of share switches on C_R, planned; not built.
     - None yet; digital_cds_mode in signoff/pending.
   * - 25
     - The converter's zero code folds, and the calibration cannot measure R as planned.
     - High
     - Signed offset and latency, three-conversion calibration rounds, planned; not built.
     - None yet; column_converter in signoff/pending.
   * - 26
     - The coarse stop does not fit the fine window.
     - High
     - A wideband coarse path and a 128-count fine counter, planned; not built.
     - None yet; column_converter in signoff/pending.
   * - 27
     - Back-to-back analog-CDS frames at the floors are shorter than a conversion.
     - Medium
     - The logic takes a start only when the conversion under way ends first, planned; not built.
     - None yet; column_converter and digital_cds_mode in signoff/pending.
   * - 28
     - The converter's chain benches would push CI far past 30 minutes.
     - Medium
     - A CI budget for each bench and statistics on block decks, planned; not built.
     - None yet; column_converter in signoff/pending.

Reports on the signed-off channel
---------------------------------

Faults reported against the channel after sign-off, each in at most one row.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - R1
     - The datasheet's opening gave 209 e- against its table's 152.0 e-; the OTA's 87.8 deg was not named
       as the integration state's.
     - Low
     - Both corrected; the reset states have no OTA figure.
     - Stability bench, the CI run.
   * - R2
     - A diffusion tail following the light (19 fC a node after the gate-8 release) took the pixel tails
       out of saturation: decay 3.15 %FS at ss_cold.
     - High
     - sh_diode_cm holds the diodes' common mode.
     - Decay bench; row diode_cm_phase_margin.
   * - R3
     - The noise post script's check on the diodes' common mode passed with PDCM held still (pdb_follow
       is zero by construction).
     - Low
     - It checks pdb_ratio, below -0.3.
     - tests/test_noise.py on two real runs at tt.
   * - R4
     - The documents credited the 12% rise in charge gain to sh_diode_cm; the junction's fall (137 to 56 fF)
       made it. A README row was spliced.
     - Low
     - Cause and table corrected.
     - Noise bench at tt, drive working and held.

Review of the diodes' common-mode drive
---------------------------------------

sh_diode_cm and its loop were reviewed as a change of the architecture, in three parts worked apart from
the design notes and this file: headroom and range at the worst corners, stability and start-up with the
real loads, and the sequences around reset and release. Each part ran copies of the project's benches and
decks of its own through the whole channel with the sequencer (64 simulations in all) at the three corners
and at crossings of process, 1.08/1.32 V and -40/105 C. Not run: the pedestal bench, mismatch of the
drive's own pair, sf/fs transients, and any layout of the change, which is not drawn. The cases that showed
no fault include the loop's margin at 13 crossings (90.6 to 96.0 deg by injection at MA's gate), start-up
from ramped supplies, recovery of PDCM and DB after dark, full-scale and overload frames, the longest gate
delay and window, and coupling caps 3 sigma apart (dark frame 0.45 mV, decay gain 1.75%).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - R5
     - Full-scale decay at ss_cold: the drive's 2 uA tail slews PDCM at 10 mV/ns, so one pixel tail sits
       9.5 mV under 4 kT/q for some 15 ns after release.
     - Low
     - Drive tail 8 uA.
     - Row pixel_tail_headroom (decay bench, every corner).
   * - R6
     - An 8 ns decay at full scale at ff, 105 C, 1.08 V: PDCM needs 1.1 V of swing and meets its rail;
       tracking 0.82 %FS.
     - Medium
     - Coupling caps 55 to 88 fF, drive mirror 6/1 um.
     - Row function_short_lifetime (overrange bench, ss_cold and ff_hot at 1.08 V).
   * - R7
     - Four times the full-scale light reads 0.0003 of full scale at ss_cold: the reset loop loses the
       excitation and both pixel halves cut off. The channel folded without the drive too.
     - Medium
     - None yet; R6 raised it to 0.15. An overload flag or a path that keeps the pair conducting is not
       built.
     - Row overload_reads_full_scale, in signoff/pending.
   * - R8
     - A full-scale frame after an overload reads 1.63 %FS low at ff, 105 C, 1.08 V: the column common
       mode is still high at the next reset sample.
     - Medium
     - None yet; R6 brought it to -1.05 %FS.
     - Row after_overload, in signoff/pending.
   * - R9
     - The drive settles SM 7 to 27 mV above TM: MNOA and MPO work at larger V_DS than MNA and MPD.
     - Low
     - None. The offset raises the pixel's sources, where the tails want room, and no row depends on it.
     - Stability bench; row pixel_tail_headroom.
