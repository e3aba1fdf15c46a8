Design notes
============

Each entry is a failure met while bringing the channel up, with its cause and the fix. Figures name the
run that showed them, at tt unless a corner is named. The sections up to the open items are from the
schematic (xschem netlists with estimated wire loads) before the photodiode's polarity was reversed; the
later ones are from the schematic channel with the extracted sh_cds and sh_bootswitch and the n-well
diode's polarity.

Reset loop and level shift
--------------------------

Pixel transconductor out of saturation at full scale
  With each diode reset to its own column (0.55 V), M1's V_DS at reset is only its V_GS (0.31 V at tt,
  0.22 V at ff_hot). A full-scale column swing of 0.2 V plus the source's rise left M1 in triode at tt and
  below zero at ff_hot (hand sweep of M1 20/1 um at 15 uA over the three corners). Fix: a level shift in the
  reset path (RLSA/B and the sinks M4A/B), whose current comes from a replica in sh_bias (ML1 to ML5) that
  holds the pixel sources near 0.17 V at every corner. The run that checked it put the sources at 0.162,
  0.159 and 0.175 V at tt, ss_cold and ff_hot (core bench, pixel, TIA and bias only).

Slow diode common mode behind a 42 kOhm level shift
  The first level-shift resistor (42 kOhm at 2.5 uA) put a 17 MHz pole in the reset path, and after the
  clamp the diodes' common mode took 8 ns per time constant to return. Gate 8 then integrated with M1 in
  triode and read 6% low (decay frames with rough stand-in back-end cells). Fix: 12 kOhm at about 8 uA.

Column common mode pulled down by the level-shift current
  The sinks' current (0 to 16 uA, set by the replica) came out of the column nodes, which the fixed column
  sources could not follow, and the column common mode fell to 0.47 V at tt and 0.38 V at ff_hot. Fix at the
  time: PMOS sources returned a copy of that current to each column node.

Level shift made redundant, and the noisiest part of the column
  Once the pixel's drains moved to the folding nodes (below), M1's V_DS no longer depends on the column, and
  the level shift only added noise current to the column nodes: its sinks and return sources gave 58 and 93
  e- of the 237 e- at ff_hot, 105 C (noise bench). Fix: the level shift, its replica and V_ICM's own branch
  were removed; each diode resets to its own OTA output through M3, and the OTA inputs reset to VCMO, the
  diodes' reset level. The noise bench then gave 131 to 156 e- over the corners and temperatures it runs.

Column transimpedance
---------------------

OTA input pair saturated by its own feedback factor
  With beta 0.5 the OTA's differential input is half the column swing, 0.15 to 0.2 V at full scale, which
  saturates a weak-inversion pair. The first whole-channel decay read gate 8 11% high against gates 10 and 12
  (track_err_pct 2.56 at tt), and the OTA tail sat at the edge of triode, so the gain also moved with the
  input common mode from frame to frame. Fix: the OTA input stage is a copy of the pixel's (20/1 um pair,
  8 kOhm rppd between split 15 uA tails) and beta is about 0.12.

Input capacitance of the OTA pair in the feedback factor
  The 20/1 um pair adds about 100 fF of gate capacitance that changes with signal, so beta moved by 30% over
  the range and the charge gain expanded (front-end packet sweep: 31 to 41 mV/fC). Fix: C_A + C_F is made
  equal to the diode's junction capacitance, so the pair's gate charge enters the pixel and the OTA in the
  same way and cancels in the charge gain.

Pixel output conductance on a swinging column
  With the pixel's drains on the OTA outputs, M1's output conductance (about 12 uS at L = 1 um) sat beside a
  100 kOhm transimpedance on a node swinging 0.2 V, and both the pixel current and the transimpedance
  compressed by 20 to 27% over the range (front-end packet sweep with the pixel current measured by 0 V
  sources). Fix: the pixel's drains join the OTA's folding nodes (FA, FB), which sit near 0.89 V and move
  little, so the pair acts as a second input of the folded cascode and M1's V_DS stays near 0.7 V. The
  reset path still reads the OTA outputs. The same sweep then gave G_m,pix constant to 0.3% and a residual of
  0.1% of the column's 0.4 V full scale.

Level-shift sink in triode at the lowest column
  The level-shift sinks (2/4 um at 8 uA) had a V_DSAT of 0.36 V and left saturation when the column fell below
  0.45 V, which bent the top of the transfer. Fix at the time: 4/4 um; the sinks went with the level shift.

Tails 24% above their design current
  The pixel and OTA tails (40/2 um in four fingers) mirrored a single 8/2 um diode and carried 18.6 uA, not
  15 uA, so the column sources and the fold sources had only 1.3 uA left for the fold sinks and the CMFB ran
  out of range at ff_hot (column common mode 102 mV low). Fix: each bias diode is one finger of the device
  it sets (10/2 um), so the mirror ratio is exact; the column common mode then sat within 1 mV of VCMO at tt
  and 42 mV below it at ff_hot (front-end bench).

Fold sources near triode
  The column sources M5A/B with 0.13 V of rppd degeneration and the fold node at 0.91 V had 0.16 V of V_SD,
  so they gave less current than the CMFB replica expected and the column common mode sat 21 mV low. Fix:
  70 mV of degeneration, twice the width, and the top cascode's gate lowered (RPC) so the fold node sits
  near 0.89 V.

Column common mode off 0.55 V at the corners
  The switched-capacitor CMFB holds CMC - V(COL) at V(VBNCM) - VCMO, so the column common mode is off by
  whatever the fold sinks' required gate voltage differs from the bias's reference. The first reference, a
  replica of the column's currents with every device's drain at the reference node, missed by +24 mV at
  ss_cold and -46 mV at ff_hot, and the start-up rows failed there (start-up bench: column common mode 0.576
  and 0.504 V at 3 us). Cause: the replica tails sat at the reference's 0.18 to 0.32 V while the real tails sit
  under M1 at VCMO less its V_GS, and the replica sources saw 0.9 V of V_SD against 0.25 to 0.35 V. Fix: the
  replica column now has an input device with its gate at VCMO over one tail, and a copy of the top cascode
  under the sources, so every replica device sits at its real counterpart's bias; the front-end bench then
  put the column common mode at -3, 0 and -13 mV from VCMO at tt, ss_cold and ff_hot.

Switches and sequencing
-----------------------

PMOS input reset could not pass V_ICM
  A PMOS XR switch with its bulk at VDD stayed off at 0.5 V (body effect), so the OTA inputs kept their
  start-up charge (core bench: input 0.25 V against V_ICM 0.50 V). Fix: NMOS switches with L = 0.3 um.

Reset switch too resistive at ss_cold
  M3 at L = 0.13 um passes the diode level (0.55 V) with little overdrive at 1.08 V and -40 C, and the decay's
  gain ratio to a charge packet rose to 2.16 (decay at ss_cold). Fix: L = 0.3 um, whose threshold is 0.14 V
  lower.

Clamp released while the loop still had 15 uA to absorb
  With the clamp dropping 4 clocks before release, the drift current at that moment (about 15 uA at gate 8)
  slewed the loop, and gate 8 read 22% high against gates 10 and 12 (track_err_pct 7.2 at tt). Fix: the
  sequencer drops the clamp 2 clocks before release (CLAMP_LEAD), leaving the loop about 3 uA, a linear
  transient that scales with the gated charge. The decay then gave track_err_pct 0.086 at tt.

Simulation
----------

Operating point of the whole channel
  The bootstrapped switches' floating boost capacitors and the switched-capacitor nodes left ngspice without
  an operating point ('transient op failed'). Fix: every channel deck starts from 0 V with the supply on
  (uic) and runs 350 ns of start-up before its first frame.

Run time
  A 50 ps time step made the six-frame decay take 9 minutes. Fix: a 0.5 ns maximum step; the decay takes
  about 5 minutes at tt.

Open items seen on the way
--------------------------

Bootstrapped switch stress during edges
  In the sampler's block bench, a few devices see 0.09 to 0.24 V more than VDD for tens of picoseconds
  during clock edges (the gate-discharge cascode's drain at turn-off, a bottom-plate undershoot at
  turn-on); in settled phases nothing exceeds VDD. The main, bottom-plate and cascode NMOS also see about
  IN + VDD from gate to bulk while on. No row judges this yet.

Real diode polarity and slow-hot headroom
-----------------------------------------

Top cascode in triode at the high column
  With every photocurrent drawn from its node (n-well/p-substrate diode), linearity at ss, 1.08 V, 105 C
  read 1.37 %FS and the decay 1.80 %FS. A probe frame there put the fold node FA at 0.82 V and COLA at
  0.75 V at full scale, so M10A had 0.06 V of V_SD against a V_DSAT of 0.15 V. A DC sweep of every device's
  V_DS - V_DSAT with the columns forced to 0.76 and 0.34 V showed the cause: M9 (24/2 um at 19 uA) needed
  0.23 V, and M5 0.21 V plus its 70 mV of rppd degeneration, so the fold node could not rise. The bottom
  cascode M11B also sat 36 mV short at 0.34 V. Fix: M5 and M9 as 96/1 um in weak inversion with no
  degeneration (V_DSAT 0.15 V at 105 C), M10 40/0.5 um, RPC shortened to 110 um so FA sits about 0.17 V
  under VDD, M11 16/0.5 um, M12 24/1 um and RNC at 90 um. The same sweep then left 14 to 28 mV of margin on
  every device at 0.76 and 0.34 V, and the linearity bench read 0.22 %FS over exactly +-150 mV at ss, 1.08 V,
  105 C (column from 0.36 to 0.77 V). The noise rose, since the fold sources are no longer degenerated:
  189.6 e- at tt against 142.8 before, 210 e- at worst (noise bench, ss_cold at 105 C).

Column common mode moving with the diodes' common mode
  A packet drawn from PDA lowers the pixel's input common mode by 29 mV, and the column common mode rose
  by 22 mV at ss, 105 C and stayed there, which the top of the swing cannot afford. Cause: the pixel tails
  (40/2 um near their V_DSAT) lost 0.36 uA each when their sources fell, and the CMFB's sense caps drove a
  CMC node loaded by 0.77 pF of fold-sink gate, so the loop gave back little. Fix: pixel and OTA tails
  80/4 um (half the current change), fold sinks at L = 1 um (a quarter of the gate area per W/L). The
  shift fell to 6 mV at ss_cold and 15 mV at ff, 1.08 V, 105 C (probe frames).

Degeneration of the pair, tried and kept
  Halving RDEG and RDO to 4 kOhm lowered the noise at tt from 189.6 to 162.4 e- and the column's time
  constant at slow-hot from 50 to 42 ns, but linearity at ss, 1.08 V, 105 C rose from 0.22 to 0.29 %FS
  (run in a copy of the tree). The 8 kOhm pair was kept for the nonlinearity row's margin; the noise row
  keeps about 40 e- of margin, and the 150 e- stretch row is missed either way.

Reset switch on-resistance at ss_cold
  With the headroom repaired, the decay's tracking error at ss_cold was 0.60 %FS: gate 8 read 2% low
  against gates 10 and 12. The reset loop holds each diode at Z I_ph below its reset level, and the
  frame freezes that term at release. M3 (2/0.3 um) has little overdrive at 1.08 V and -40 C, so Z rose
  with the photocurrent and the frozen term was not proportional to the gated charge. Fix: M3A/B 4/0.3 um.
  The decay at ss_cold then read 0.18 %FS (run in a copy of the tree), and 0.30 %FS in the whole sign-off
  run with the refresh fix below.

Gate 8 compressed at ff, 1.08 V, 105 C
  In the crossed-corner runs on commit 88993c6 the decay at ff, 105 C, 1.08 V read 0.521 %FS: gate 8 (150
  mV) was 1.6% low against gates 10 and 12. The cause first given here (the high column meeting the top
  cascode's V_DSAT) did not separate the miss, since the same crossing with wcs passives passed at 0.441
  %FS with less DC room on the cascodes. Probe frames of commit dc24cec (decay deck with the fold, column,
  sink and source nodes saved, schematic with the extracted core) show the real cause. At the gate-8 signal
  sample the diodes' common mode has fallen 98 mV (the common-mode tail, the signal on PDA and the release
  charge), the pixel tails' sources follow it down by 76 mV, and each tail (gds 7.8 uS at ff, 105 C) gives
  up 0.6 uA. The CMFB took that back only through a column common mode 27 mV above its reset level,
  because its 50 fF sense caps reached a CMC node loaded by 0.3 pF of fold-sink gate. The high column stood
  at 0.793 V with 0.115 V of V_SD on M10A. The passives set how far the bench's fixed light drives the
  column: wcs capacitors lower the column gain by 5%, so gate 8 read 142.5 mV and the column stopped at
  0.770 V. With the light raised 5.4% so that gate 8 reads 150.0 mV at wcs, the decay there read 0.520
  %FS, the same miss. The resistor corner moved the fold node and the sinks' drain by about 25 mV through
  the rppd drops of the cascode biases, which is why the DC margins looked worse at wcs.

  Fix, in the circuit: V_DSAT replicas for both cascode biases (below), CMFB sense caps of 96 fF and fold
  sinks of 12/0.5 um, so the same gate-8 frame raises the column common mode by 12 mV and leaves M10A
  0.140 V of V_SD (probe frame, commit 66324cb). The decay there reads 0.414 %FS (0.376 with wcs passives),
  and it is now a row of the project's own (function_ff_hot_low_supply). Gate 8 still reads about 1% low
  against gates 10 and 12 at tt too (0.9% on commit dc24cec), a bend that no supply or corner removes.

Frame timing
------------

CMFB refresh edges in the reset sample
  The CMFB refresh ran through k = 25 on a free-running phase, so a CM1 or CM2 edge could land on the
  edge that opens SR_B (k = 24) or SR_T (k = 25). Shifting a dark frame by one or two clocks moved its
  pedestal from -0.16 to -0.76 and -0.62 mV at tt (pedestal bench, no mismatch), and frames 150 clocks
  apart alternated between two pedestals. The decay bench saw it as an offset of 0.5 to 1 mV between its
  dark frame and its gated frames, and its tracking error read 0.52 to 0.58 %FS at ss_cold and ff_hot.
  Fix: the refresh phase restarts with each frame at a low cycle, and the last CM2 pulse comes at k = 15,
  nine clocks before SR_B opens.

Column slower than the integration
  After a packet the column settles with a time constant of 50 ns at ss, 1.08 V, 105 C (fit to a probe
  frame), so the 48-clock integration left it 1% short, and the settle bench's 16 clocks 10 to 30%. The
  column reaches 0.1% of a full-scale step 71 clocks after release. Fix: the sequencer's floor for int_len
  is 76 clocks, and every channel bench runs at it.

Frames 144 clocks apart dropped the gate-12 frame
  At int_len 76 a frame of D = 12 lasts 145 clocks, and the next start pulse fell while the sequencer was
  still busy, so the decay bench's gate-12 frame never ran and its release measure found the next frame's
  (track_err_pct 35.7). Fix: the decay bench's frames are 150 clocks apart, and measure/decay.py refuses a
  release more than 320 ns after its shot.

Settle step short of 150 mV
  The held step depends on the conversion gain, which moves with the corner and temperature (102 to
  138 mV before). Fix: the settle bench stops after a first frame, scales the second frame's packet so its
  held step is 150 mV (149.93 mV at ss, 1.08 V, 105 C), and measure/settle.py fails outside 2%. The
  linearity bench scales its nine packets the same way from a tenth frame.

Benches
-------

Share common mode under VCMC
  In the block bench a dark share leaves GP and GN 104 mV under VCMC at tt. Runs with edited copies of the
  extracted sh_cds split it: 37 mV is the share switches' channel charge at turn-on, 40 mV the plates'
  capacitance to the substrate, and the rest other capacitance charged at the column level, mostly the
  samplers' junctions. Full-scale shares of either sign move the common mode by +-4 mV, linear in the
  signal, because the bottom plates carry 11.0 fF to the substrate and the top plates 7.9 fF. The follower
  bench sweeps the gates from 0.72 to 0.97 V, which covers what full-scale shares leave at ss_cold.

Start-up before the first frame
  The column common mode settles to within 0.5 mV only 600 to 700 ns after the supply rises (pedestal
  bench at tt), so at 350 ns of start-up it read 7.6 mV short at the reset sample. The pedestal bench waits
  450 ns, where its figure agrees with a 950 ns start-up within 0.01 mV at tt, ss_cold and ff_hot.

Sampler gates not saved in the stability bench
  The new operating-point check read xch.xsrt.gate, which the bench's save list left out, and ngspice
  voided the run. Fix: the save list names the four samplers' gates.

Phase margin method
  The stability bench takes each loop gain as the return ratio of the nonreciprocal part of the impedance
  matrix between the gate side x and the column side y of the loop, T = z12 (z12 - z21)/(z11 z22 - z12^2),
  with nothing cut. The formula, the crossover search and the margin arithmetic are kept in
  benches/lib/loop_margin, which both the bench and tests/cases/stability/two_pole.sp call. That case holds
  two loops of a transconductor, RC poles at both probe nodes and a feedback resistor, sized in closed form
  for margins of 60 and 45 degrees. They read 60.00 and 45.01 degrees, and make test requires 1 degree. A
  halved return ratio or one of the wrong sign moves both readings out of that band, and the test checks
  this too. At tt the bench's figures were compared with Middlebrook's double injection (voltage and
  current injected in two runs at the gates of the input pair of each loop, combined as
  T = (Tv Ti - 1)/(Tv + Ti + 2)) in the same operating states, with a hand-run deck outside CI, on the
  design before the headroom changes above:

  ====================================== ======= ===================== =====================
  Loop (injected at)                      Temp    Return ratio (bench)  Middlebrook
  ====================================== ======= ===================== =====================
  OTA differential, integrate (M7 gates)  -40 C   89.32 deg, 4.308 MHz  89.44 deg, 4.300 MHz
  OTA differential, integrate (M7 gates)  27 C    89.29 deg, 3.735 MHz  89.40 deg, 3.728 MHz
  OTA differential, integrate (M7 gates)  105 C   89.33 deg, 3.112 MHz  89.43 deg, 3.107 MHz
  Reset loop (M1 gates)                   -40 C   84.78 deg, 24.41 MHz  84.78 deg, 24.42 MHz
  Reset loop (M1 gates)                   27 C    84.15 deg, 21.44 MHz  84.15 deg, 21.45 MHz
  Reset loop (M1 gates)                   105 C   83.53 deg, 18.21 MHz  83.54 deg, 18.22 MHz
  Common mode, integrate (M12 gates)      -40 C   96.36 deg, 24.34 MHz  96.50 deg, 23.77 MHz
  Common mode, integrate (M12 gates)      27 C    96.32 deg, 18.93 MHz  96.47 deg, 18.55 MHz
  Common mode, integrate (M12 gates)      105 C   96.03 deg, 13.70 MHz  96.22 deg, 13.46 MHz
  ====================================== ======= ===================== =====================

  The two methods agree within 0.2 degrees in margin and 2.5% in crossover. All three loops are near
  single-pole at crossover, so the 45 and 60 degree cases carry the check of loops closer to instability.

Final channel: headroom and noise
--------------------------------

The entries below are from single benches at single corners (signoff sim) and probe decks on copies of
the channel, schematic with the extracted core, between commits dc24cec and 66324cb.

Cascode biases from rppd drops
  The top cascode's gate came from a 57 kOhm rppd drop under VDD and the bottom cascode's from a 23 kOhm
  drop over VSS, so the fold node and the sinks' drain moved with the resistor corner. A DC deck with the
  columns forced to 0.76 and 0.34 V at 1.08 V and 105 C gave M10A +3.6 mV and M11B +3.8 mV of V_DS over
  V_DSAT with bcs resistors, -21 and -22 mV with wcs, while the fold sources kept +29 to +52 mV and the sinks
  +55 to +80 mV. Fix: each drop is a narrow PMOS or NMOS (MPR 1.3/0.5 um, MNR 0.7/0.5 um) whose gate is the
  bias itself, under a diode at the cascode's own current density (MP5 30/0.5, MN7 12/0.5 um). In weak
  inversion the narrow device's V_DS tracks U_T, as the V_DSAT of the devices it stands for does. The same
  DC deck now gives M10A +10.7 mV, M11B +21.5 mV, fold sources +22 mV and sinks +36 mV at ff, 105 C, 1.08 V
  with either resistor corner, and every device at least +6 mV at tt and ss_cold. The bottom gained 18 mV
  (bcs) and 44 mV (wcs); the top gained 7 and 32 mV. The top cannot gain more: at 1.08 V a column at 0.76 V
  leaves 0.32 V for two weak-inversion saturation voltages of 0.150 and 0.137 V at 105 C. M10 at 80/0.5 um
  moved 2 mV of it from the fold sources to the cascode and was not kept.

Bottom cascode bias that stopped the stability bench
  MNR at 1 um and 0.8 um (sinks 12 to 28 mV over V_DSAT) made the stability bench's first transient stop
  at 0.5 ps with 'timestep too small' at one or two of its six corner and temperature points (tt at -40 C,
  tt and ss_cold at 105 C), while the explicit operating point before it was sound (columns at 0.554 V).
  No circuit fault was found. MNR at 0.7 um leaves the sinks 36 mV and runs at every point.

Readout noise, three attempts
  The noise bench on commit dc24cec gave 189.1 e- at tt, of which the OTA term 165.6 e-. Its largest
  contributors were the fold sources M5 and M9 (39 uA a side in weak inversion), the fold sinks and the two
  pairs with their tails. The column's noise is integrated over its own bandwidth in the integrate state
  (tau_col 41 ns at tt), and is referred to the diode through G_m of the pixel pair, which the 8 kOhm
  degeneration held at about 0.14 mS.
  Attempt 1, RDEG and RDO at 4 kOhm: 161.9 e- at tt, tau_col 32 ns.
  Attempt 2, both at 2 kOhm (G_m near 0.25 mS): 146.7 e- at tt, tau_col 27.5 ns. The faster column lets
  more noise through.
  Attempt 3, 2 kOhm with the column's bandwidth brought back by load capacitance: 134.7 e- at tt with 216
  fF CMFB sense caps (tau_col 35 ns), and 133.5 e- at tt as kept (96 fF sense caps and 54 fF across the
  columns, tau_col 36 ns at tt and 49 ns at ss_cold, 105 C). With the sampler and clamp changes below, the
  CI run of commit 8a210b7 reads 132.9 e- at tt and 152.0 e- at worst (ss_cold, 105 C), so both targets
  are met: 150 e- at tt and 200 e- at every corner.
  The OTA input pair copies the pixel's, so the column gain stays a ratio of capacitors and the
  pair's curvature still cancels. The conversion gain per charge packet moved from 2.045 to about 2.12
  uV/e- at tt, since G_m now holds a smaller frozen term at release (decay-to-packet ratio 1.165 against
  1.233). Linearity and the function rows kept their margin (0.25 and 0.35 %FS at worst).

Pixel input capacitance with less degeneration
  With 2 kOhm between the sources the pair's gate-source capacitance is bootstrapped less, and the
  pixel's input capacitance measured by the noise bench rose from 58.8 to 67 fF at tt (65 to 70 fF over
  the corners). The photodiode model's junction is 200 fF less that figure, as its comment requires, so
  c_in_pix is now 67 fF and each diode node totals 200 fF again. The noise bench sets the junction per
  corner from its own measurement and was not affected.

CMFB refresh that did not converge before the first frame
  With 216 fF sense caps and 103 fF refresh caps behind 0.5/0.3 um switches, the linearity bench's first
  frame at ss, 105 C read 0.41 %FS low: the refresh switches (about 30 kOhm) did not settle the refresh caps
  in a 5 ns phase, and the column common mode was still 28 mV low at the first frame. Refresh switches of
  2/0.3 um settled it, but their charge made a 30 mV ripple on the column common mode while the sequencer
  idles, and the start-up row was missed at every corner (20 to 47 mV against 20 mV). The 103 fF refresh
  caps also kicked the CMFB reference VBNCM to -0.14 V each cycle, so VBNCM has a 0.5 pF decoupling cap
  now. Kept: sense caps 96 fF, refresh caps 45 fF, 0.5/0.3 um switches, and the noise bandwidth from a 54
  fF cap across the columns, which the CMFB does not see. Start-up reads 15 to 16 mV of late deviation.

Sampler stress, pedestal and the frozen states
---------------------------------------------

The entries below are from block decks of the drawn sampler (extracted), the pedestal bench and the noise
and stability benches, between commits 66324cb and 79e6e9d.

Sampler over-stress at turn-off
  The drawn sampler put 20 of its 21 devices over 1.32 V at ff, -40 C, 1.32 V, worst 1.642 V (MGC, the
  gate-discharge cascode, with the input at 1.1 V), and 1.386, 1.260 and 1.504 V at tt, ss_cold and ff_hot
  in its block bench. The gate was pulled down through MGC while its bottom plate still sat at the input,
  and BB undershot below VSS when the discharge cascode let go. Fix: the clock logic runs on inner rails
  from a MOS divider (VDDB, VDDM, VDDL, VSSL, about 8 uA a sampler at tt), at turn-off the input
  transmission gate opens first, the bottom plate is grounded next, and only then is the gate discharged
  through a device held on VDDM; at turn-on the discharge node is lifted first. A dummy on the output
  driven from VSSL to VDD takes back the main switch's charge. The stress deck
  (benches/blocks/bootswitch_stress.sp) steps the input from 0.3 V to 1.22 V, the highest level the column
  reaches at 1.32 V (overload frames at four times full scale: 1.219 V at ff, -40 C, a clip), and reads
  1.252 to 1.299 V over the corners at -40 and 105 C. The cost is a larger cell (2121 um2 against 448),
  33 uA more supply current in the channel, an opening that moves with the input (0.16 to 0.8 ns after the
  clock edge on the schematic) and slower closing (settling 6.3 to 11.8 ns against 4.4 to 5.5). The
  tracking error improved (3.47 mV at tt, worst 4.05 mV against 5.57).

Sampler versions that did not work
  A version whose gate fed the bottom plate through a latch was bistable and pulled VDDL down. A resistor
  divider for the inner rails failed extraction (Magic dropped the resistor layers). A PMOS dummy leaked.
  2.4 fF of wiring between the input and the bottom plate raised the extracted tracking error to 6.7 mV,
  which a smaller, long-channel transmission gate removed.

Standard-cell drivers over the supply
  The whole-channel stress listing (make stress: one full-scale frame at ff, -40 C, 1.32 V, every device's
  largest |V_GS|, |V_GD| and |V_DS|) finds 42 of 311 devices over 1.32 V, worst 1.362 V, all in the kit's
  standard-cell drivers (sg13g2_buf_4, buf_1, inv_2, inv_4), mostly V_DS of 1.33 to 1.36 V during edges.
  The worst device of the sampler reads 1.296 V. The kit's cells are used as they are. At four times full
  scale with the schematic sh_cds the share step pulled SB to -0.13 V and the sampler's dummy to 1.417 V;
  with the extracted sh_cds, which the channel uses, SB stays at +0.012 V and the sampler's worst device is
  1.299 V, so the margin there is thin.

Frozen states that no longer converged
  With the new sampler the noise bench's operating points failed at -40 C (tt or ff, depending on small
  changes): gmin and source stepping gave up, ngspice fell back to a transient operating point, and the
  columns sat 188 to 205 mV off VCMO, which the bench's own check caught. The sampler's bootstrap is a latch
  in DC (PG low holds GATE high), and the bench held only the boost capacitor. The helpers now hold the
  closed samplers' gates, and the boost counts only where the plates follow their columns. The stability
  bench still failed at ff, -40 C, where a first plain Newton pass ended in a point that neither gmin nor
  source stepping could leave; it now starts from gmin stepping (option noopiter), and no operating point
  of either bench falls back to a transient one at any corner.

Pedestal spread from the clamp
  The clamp pulls both diodes to VCL after the reset sample, and the loop has two clocks to restore its
  offset before release, so the column's CDS difference is 0.85 to 1.06 times the column difference at
  the reset sample, half or more of the pedestal's variance (pedestal bench, 8 samples at each corner,
  hand-run copies of the same draws). A weaker diode clamp (M5 1/0.3 um against 8/0.3) kicks the diodes
  less at release, while the column clamp through M3 still takes the drift current: sigma at ff_hot 1.102
  to 1.016 mV over the 8 samples, and the 30 fixed samples read -4.47, -4.34 and -3.82 mV at ff_hot, tt and
  ss_cold on the channel before the column's new biasing. Also tried: M3 at 2/0.3 um (sigma 1.039 mV, decay
  0.599 %FS at ss_cold, R_on 9.3 kOhm), M3 3/0.3 with M5 1/0.3 (2 to 4% less sigma for a more resistive
  reset switch, not taken), both clamps out (sigma 0.767 mV, decay 6.11 %FS), and a slow release through
  300 kOhm in the reset gates (sigma 0.92 to 1.0 mV, decay 0.499 %FS at tt, since M3 then turns off at a
  moment that follows the diode level). A larger follower lowered k_sh of the share block bench to 0.375
  to 0.391 at ff_hot, too close to the share_gain row's 0.40, and was not taken. One more clock between
  clamp and release (CLAMP_LEAD 3) cut sigma to 0.61 to 0.64 mV on a copy of the tree, but gate 8 then
  reached 158 mV at ff_hot, past full scale, and the sequencer's benches and the model were not rerun; it
  is not taken.

Model and the benches around it
-------------------------------

The entries below are from the model bench (`signoff sim signoff/shutterhold.toml model`), the sequencer's
bench around the model and runs on copies of the project, on the schematic channel with the extracted core.

Model frames compared with noise in them
  The first model bench at tt compared a model whose signal sample carried its seeded noise draw (189 e-,
  about 0.38 mV at the output) with a noiseless transient, so the dark and packet frames each moved by a
  random 0.4 mV and the gain error read 1.10% where the noiseless model gives 0.86%. Fix: the model has a
  NOISY parameter, and the frames that are compared with the transistors, and the sequencer's bench, run it
  off. The noise record runs it on.

Charge lost between the model's steps
  The photodiode stimulus first gave currents that the model sampled once a step, so the charge it took
  depended on where the steps fell: the 10 ns and 3 ns decay frames moved by 0.1% and 0.3% between a 10 ps
  and a 50 ps update of the currents. Fix: sh_photodiode gives the charge drawn from each node since time
  zero, in closed form, updated 1 ps ahead of each model step, so every step takes exactly the charge of
  its interval.

Column gain without its sign
  The noise deck printed the column's gain per volt of PDA - PDB as a magnitude, so the first model held
  the output with the wrong sign. The deck now also prints its real part at 200 kHz (a_col_real, -7.43 at
  tt), and model/params.py takes the sign from it and fails if the gain is not nearly real there.

ngspice crashed on a measure of a complex vector
  The column's corner was first measured on mag(v) * 2 pi * frequency, which is complex in an AC plot, and
  ngspice 45 stopped with a segmentation fault in the next `meas`. Fix: real(frequency).

Share gain of the block bench below the channel's
  The share and follower block bench (benches/blocks/cds_follower.sp, columns through 5 kOhm) gives k_sh =
  0.4134 at tt, while a probe of the transistor frame gives 0.4167 against the column's CDS difference
  (samplers 0.984, share 0.4233). The model's gain therefore reads 0.86% low at tt, and 1.6% low at ss_cold.
  Left as is: the rest of the chain agrees within 0.1% (A_q 34.856 mV/fC from the noise deck against 34.860
  in the frame, A_sf 0.8784 against 0.8787), and the row's 3% holds at every corner.

Pedestal spread of the model below the pedestal row's
  The model's pedestal sigma comes from two fixtures in mismatched copies (model/spread.sp): the reset
  switches' kick on the floating diodes (sigma 0.17 mV differential at tt, 0.46 mV at the output) and the
  follower's offset (sigma 0.77 mV). Together they give 0.90 mV, against 1.26 mV in the pedestal row's 30
  samples at tt, whose terms put 2.92 mV of sigma on the column's own CDS difference. The clamp's release
  kick, which the reset loop absorbs only in part in the two clocks before release, is not in the fixture.
  Left as an estimate; the pedestal row, not the model, judges the pedestal.

Decay ratio at 3 ns
  With light 22 ns after the laser marker and a 3 ns lifetime (`make model-short`, tt), the model's
  decay-to-packet ratio is 3.473 and the transistors' 3.650: the model is 4.9% low, and its frozen term
  (2.473 against 2.650) 6.7% low. At 10 ns the two agree within 0.6% (1.2262 against 1.2326). The model's
  loop is first order with the corner of the AC run, while the clamp hands the diode to the loop only 10 ns
  before release, so at 3 ns the loop's second pole and the clamp's release kick matter. Left as is and
  recorded.

A halved feedback capacitor lowers the noise
  On a copy with C_F drawn 4.2 by 2.1 um, the column gain doubles (63.1 mV/fC) and the noise at tt falls to
  136 e-, under the 150 e- stretch row, since the sampling and follower terms are then referred through
  twice the gain (noise bench). It halves the full scale in electrons and slows the column to tau_col = 75
  ns, so the int_len floor would nearly double, and the decay bench's light then drives the column past its
  swing (track error 0.91 %FS at tt). The model followed it (gain error 0.83% at tt). Not taken; it shows
  where the stretch row could be reached.

Planted circuit fault for the model
  The halved C_F above was the first fault planted to move a model figure, and the decay bench caught it.
  A command fault runs its bench on a clean and on a planted copy, and the decay bench takes over 3 minutes
  at tt, so it cost CI about 5 minutes. The planted fault is now follower_sink_swapped: the sinks drawn 4/30
  um in place of 30/4 um carry 0.44 uA, the share and follower block bench's A_sf falls from 0.878 to 0.351
  and its output never settles to 0.1%, and the droop row at ff_hot reads 115.6 mV (a 21 s bench).

Linear model
  The model has no term for the transistors' curvature, so its 64-point linearity record reads 0 %FS and
  checks only the sequencing and scaling. A hand-run deck at tt (the channel with its sequencer at int_len
  127, a constant current drawing 12 fC out of PDA in one frame and out of PDB in the next, the column's
  lag taken out with tau_col) gave 34.73 mV/fC and cubic terms that move the column by less than 0.1% at
  full scale (0.42 V), while the lag correction left 0.37 mV rms of residue. No curvature term was added;
  the linearity bench measures the channel's curvature.

Redrawn schematics
------------------

Netlist kept while the cells were redrawn
  The six leaf cells were redrawn as circuit diagrams and compared, netlist line by line after sorting,
  with `make netlists` before. Three slips of the drawing showed up there and were fixed before anything
  else ran: the pixel's source nets SA and SB came out as net1 and net2 because only a wire-load capacitor
  carried their labels (a label on the wire itself fixed it), sh_bootswitch's MCH had drain and source
  swapped, and one TIA feedback capacitor was rotated twice and shorted COLB to itself.

xschem drops instances whose symbol it can't find
  The MOS devices use the project's symbols cells/sh_nmos.sym and cells/sh_pmos.sym, which carry the
  junction-area format once. xschem started outside the project's root found no symbol and wrote netlists
  without transistors, with no message. Fix: the Makefile adds the project's root to XSCHEM_LIBRARY_PATH and
  fails if a netlist has fewer MOS lines than its schematic has MOS instances.

Planted fault on the old drawing
  tests/faults/follower_sink_gate.patch patched labels of the old drawing and no longer applied; it was
  written again for the wired follower (the sinks' gate wire replaced by labels GP and GN) and is still
  caught by the follower row (-286 mV at ss_cold on a copy).

Sequencer through the stock flow
--------------------------------

The entries below are from flow/run.sh (`make flow`), the stock OpenROAD flow for ihp-sg13g2 at 200 MHz.

Density markers on a block
  The first run gave 12 markers from the platform's KLayout deck, all density rules (global Activ,
  GatPoly and Metal1 to Metal5 density, and the 800 um window checks), each over the whole 168 um die.
  These rules hold for a chip after its own fill, so the script runs the deck with densityRules=false and
  says so. The larger deck (sg13g2_maximal), run once by hand on the same GDS without density rules, found
  no marker either.

Speed mapping made the routing slow
  Synthesis mapped for speed gave 730 cells and 227 repair buffers, and detailed routing took 5 minutes
  (7.5 minutes in all). Area mapping (ABC_AREA = 1) gives 520 cells, about 2 minutes of routing, and
  raises the slow corner's setup slack from 0.24 to 0.44 ns.

Critical path through the frame decode
  The worst setup path runs from the start input through frame_start, the floors on gate_delay and
  int_len, the adders of the sample clock and the comparators into the output flops: about 3.6 ns of logic
  at the slow corner, since the decode works on the next-state values in the cycle that takes the inputs.
  It meets timing with 0.44 ns to spare at the slow corner. Left as is; registering the three inputs would
  remove the path at the cost of a clock of latency on start.

OpenROAD crash on a fanout count
  In this OpenROAD build, sta::max_fanout_violation_count with no argument stops OpenROAD with signal 11.
  flow/figures.tcl uses report_check_types instead.

Diffusion tail and the diodes' common mode
------------------------------------------

The entries below are from single benches at single corners (signoff sim) and probe decks on copies of
the channel, schematic with the extracted core, from commit 6bc4099 on.

Diffusion tail drawn faster than the light
  pd_shot started the common-mode tail at the laser and let it fall with 9 ns, while the drift current it
  belongs to falls with the 10 ns lifetime. A diffusion current is the light convolved with the diffusion
  response, so it cannot fall faster than the light. Redrawn with the same charge (half the drift charge a
  node) and diffusion constant as (i_fl tau_fl / 2) (exp(-t/tau_fl) - exp(-t/tau_cm)) / (tau_fl - tau_cm),
  two exponential sources a node, in benches/lib/photodiode.spice and model/sh_photodiode.sv. 8.3% of the
  tail's 230 fC is still to come at the gate-8 release, 19 fC a node or 95 mV on 200 fF, against 1.3%
  before. The decay bench on the channel as it was then read 1.12, 3.15, 1.00 and 1.09 %FS at tt, ss_cold,
  ff_hot and ff, 105 C, 1.08 V, every one over the 0.5 %FS rows.

Pixel tails out of saturation after release
  Probe frames at ss_cold: between release and the gate-8 signal sample the diodes' common mode fell
  143 mV, and it had already sagged 40 mV in reset, where the tail's current reaches the diodes through M3
  and pulls the column common mode down against the CMFB. The pixel sources fell from 0.158 to 0.040 V.
  The 80/4 um tails carry 89% of their current at 0.12 V and 65% at 0.04 V (g_ds 9.5 uS at 15 uA), so
  gate 8 read 11% low against gates 10 and 12. At tt the sources fell from 0.226 to 0.094 V, the tails'
  lost current went to the fold, the column common mode rose 61 mV, and gate 8 read 4% low.

What could not give the room
  About 80 to 100 mV of source room was missing at ss_cold. A higher diode reset level needs the OTA's
  output common mode above 0.55 V, which the specification sets, or a level shift in the M3 path. By hand,
  a resistive shift of 0.1 V (20 kOhm at 5 uA) puts some 18 nV/rtHz into the reset sample over the reset
  loop's 80 MHz, near 200 e-, and sizing gives 30 to 40 mV at most: M1 at a lower density or longer
  (reverse short-channel effect) takes more of the node's 200 fF than there is, tails at a lower density
  gain 10 to 15 mV, and less pixel current costs noise.

Diodes' common mode held while they float
  Fix: sh_diode_cm, a symmetrical OTA of 2 uA, compares the midpoint SM of the pixel's degeneration (RDEG in
  two halves) with the midpoint TM of the OTA input pair's (RDO in two halves) and drives a line PDCM that
  lifts both diodes through 55 fF caps (CCA, CCB). The midpoints are virtual grounds for the difference, so
  the loop sees the common mode alone, and at the signal sample the pixel pair sits at the OTA pair's
  operating point whatever the light. In reset MX ties PDCM to the gate of MNB, where MNOB matches MNB. A
  probe deck with an ideal transconductor in its place read 0.093 and 0.046 %FS at tt and ss_cold. The
  first cut tied PDCM to VSS in reset and used 45 fF caps (decay 0.098, 0.051, 0.236 and 0.323 %FS at tt,
  ss_cold, ff_hot and ff, 105 C, 1.08 V), but in a dark frame PDCM rests some 60 mV over VSS, where MNOB
  leaves saturation and the loop keeps little gain. With the reset level at MNB's gate PDCM rose from
  0.36 to 0.82 V in the full-scale frame at ss_cold, and SM settled 10 mV under TM.

Margin of a loop with two active devices
  The stability bench's return ratio of the nonreciprocal part assumes that every active device lies on
  one side of its two ports. With the ports at SM and PDCM the pixel's source follower and sh_diode_cm
  were on opposite sides and the loop read 33 deg. With the diodes' common mode as the first port and PDCM
  as the second, both active devices are on the forward side and the coupling caps form the return, and
  the loop reads 92 deg at tt, -40 C, a single pole as the circuit suggests.

Node capacitance taken on the difference
  The noise deck set the junction from a current into PDA alone, with PDB floating. With the common mode
  held, PDB moves against PDA and that figure no longer describes the node, so the deck now takes the
  pixel's input from a differential current: 144 fF at tt, of which 55 fF are the coupling caps, leaving
  56 fF of junction. The difference takes q/C_PD for a charge on either diode whether the drive works or
  not, so the charge gain rose 12% (A_q 36.4 to 41.0 mV/fC) and every noise term fell 11 to 12% in electrons
  because the junction fell from 137 to 56 fF. sh_diode_cm itself leaves the gain for a difference
  unchanged. The full scale in electrons fell by the same share, so the dynamic range did not move.

Bench faults met while adding the cell
  Four bench faults, each seen as a failed or absurd run at tt. The noise deck first read pdb_follow as
  1.0, since it scaled by the voltage of a B-source that holds c_node, and an AC analysis sees that node
  at zero; it now takes c_node from the operating point. Its integrate state then stopped at -40 C with
  the drive's helper at a fixed 0.1 V, where the cell's output NMOS leaves saturation; the helper now sits
  50 mV above MNB's gate, as in a dark frame. The stability deck read its OTA margins from the plot of the
  last AC run, which the two new runs moved, and printed no figure; it now names that plot. The model
  bench's spread deck still placed sh_pixel_gm with its old ports and ngspice stopped; the fixture now
  holds the drive at its reset level. The noise post script fails a run whose pdb_ratio (PDB's move per
  PDA's for a charge on PDA, integration state) is not below -0.3: it reads -0.77 at tt with the drive
  working and +0.13 with PDCM held still (tests/cases/noise), with the same charge gain.

Review of the common-mode drive
  The review of sh_diode_cm (design_review.rst, R5 to R9) showed four faults with failing cases. Each got
  a row first (pixel_tail_headroom in the decay bench, and the overrange bench: an 8 ns decay at full
  scale, four times the full-scale light, and the full-scale frame after it, at ss_cold and at ff, 105 C,
  each at 1.08 V), then the repairs below.

Pixel tails under V_DSAT while the drive slews
  At release of a full-scale frame the diffusion tail draws some 1.5 uA from each diode, and holding both
  takes 3 uA through the coupling caps plus the current that charges PDCM. The drive's 2 uA tail slewed
  PDCM at about 10 mV/ns, the pixel sources fell, and at ss_cold one tail sat 9.5 mV under 4 kT/q for some
  15 ns (decay bench). Fix: MT 8/2 um, 8 uA; the row reads +16.5 mV at ss_cold.

Drive's reach at a short lifetime
  An 8 ns decay at full scale brings 33 fC of common mode a node after the gate-8 release against 24 fC
  for 10 ns. Through 55 fF PDCM had to rise some 1.1 V from its reset level, MPO left saturation near
  0.88 V at 1.08 V, and the gate-8 frame read low: 0.82 %FS at ff, 105 C, 1.08 V. Fix: CCA/CCB 88 fF
  (7.6 x 7.6 um), so PDCM swings 1.6 times less, and MPD/MPO 6/1 um. The pixel's input rose from 144 to
  176 fF a node for a difference at tt, which leaves 24 fF of junction in the benches' photodiode model.
  The row reads 0.45 %FS; the diodes' common-mode loop lost some 12 deg of margin (76.7 deg at ff_hot).

Overload folds back
  Four times the full-scale light: the excitation (800 fC) and its tail drag the diodes and columns down
  in reset, the diodes start some 0.2 V low at release, the drive reaches its rail, both pixel halves cut
  off, and the column keeps no difference. It read 0.0003 of the full-scale frame at ss_cold and 0.070 at
  ff, 105 C, 1.08 V, and 0.151 and 0.915 after the fix above (attempt 1). A probe that held the drive at
  its reset level folded at lower light, so the drive is not its cause. Larger coupling caps cannot reach
  it, since the pixel's input would take the whole 200 fF. Open: an overload flag to the readout, or a
  path that keeps the pair conducting. The row stands in signoff/pending.

Frame after an overload
  The overload leaves the column common mode some 45 mV high at the next reset sample, and the
  switched-capacitor CMFB restores it over several frames, so a full-scale frame after it read 1.63 %FS
  low at ff, 105 C, 1.08 V, and -1.05 %FS after the fix above (attempt 1). Open, in signoff/pending.

CI time
-------

Bench order does not set the start order
  The configuration listed the longest benches first, so that the last ones would end together. The
  sign-off run on commit 378de16 showed that signoff starts the benches in the order of the locked rows
  instead: the noise, settle and linearity runs first, then the 90 pedestal samples, and the decay,
  start-up and model benches only after 17 to 19 minutes. With a decay bench planted twice as a fault (a
  command fault runs on a clean and on a planted copy) and the drawn cells' runs after the channel's, CI
  would have taken over 30 minutes. Fix: the circuit fault for the model is aimed at the droop bench, and
  .ci/run starts the drawn cells' configurations beside the channel's. The fresh-clone CI of commit a574501
  took 1,313 s.

Fresh-clone CI over its 30-minute aim
  .ci/run on a fresh clone of commit 8f9e410 took 3,212 s, against 1,408 s for commit 8a210b7 on an
  earlier day. The 90 pedestal samples took 1,730 s of it at about 125 s each, eight runs at once, and the
  decay, start-up and model benches start only after them. Run side by side on an otherwise idle machine,
  one pedestal sample took 100 s with this channel and 113 s with the channel of the commit before, so the
  added cell does not slow that deck; the rest of the difference was not traced to a cause. Nothing was
  shortened, since coverage stays, and the time stays over the aim. The overrange bench added two
  transients at the end; the fresh-clone runs of commits 3c4be53 and b3b3e3b took 3,149 and 3,005 s.

Model bench's log split by a note
  The fresh-clone CI of commit 3c4be53 failed the model_gain row at ss_cold with no value. The noise deck's
  log in the model bench read "a_col = 7.8220168850e+0Note: Starting dynamic gmin stepping": the bench
  started ngspice with its stdout to a file, block-buffered, while ngspice's notes on stderr went straight
  in, and a later operating point of the channel with 88 fF caps needs gmin stepping at ss_cold. Fix: the
  model bench starts ngspice under stdbuf -oL, as signoff does.
