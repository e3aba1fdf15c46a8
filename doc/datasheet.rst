shutterhold
===========

shutterhold is one column channel of a time-gated fluorescence-lifetime imager on IHP SG13G2 (sg13_lv
devices, 1.2 V core, 1.08 to 1.32 V and -40 to 105 C). It reads a pair of n-well/p-substrate photodiodes of
200 fF a node, whose photocurrent discharges the node, and holds half of signal minus reset, differentially,
on a follower that drives the next converter's 1 pF inputs. A SystemVerilog sequencer runs each frame at
200 MHz. Its main figure is the readout noise referred to the diode node: 134.4 e- rms at the worst corner
(ss, 1.08 V, 105 C) against 250 e-.

Every figure below carries its view and its run. "Schematic, extracted core" is the schematic channel
(xschem netlists with junction areas and estimated wire loads, kit standard cells as drivers, the Icarus
sequencer in the loop) with the extracted layouts of sh_cds and sh_bootswitch inside it. "Extracted" is a
drawn cell alone, in its own configuration. "Model" is the real-number model (model/sh_channel_model.sv)
with parameters from block runs at the same corner. Unless another run is named, figures come from
the fresh-clone CI run of commit b3b3e3b ("the CI run" below): `signoff run` of signoff/shutterhold.toml,
signoff/sh_cds.toml and signoff/sh_bootswitch.toml inside .ci/run.

Design
------

The pixel transconductor is a source-degenerated pair (M1A/B 20/1 um, rppd 2 kOhm between the sources).
Its drains join the folding nodes of a folded-cascode OTA whose input stage is a copy of the pixel's, so the
column gain is a ratio of two matched transconductors times a ratio of capacitors (C_F 25 fF, C_A 113 fF),
and their curvature cancels. While the laser fires, each diode is held in active reset through the pixel's
own feedback switch M3 to its own OTA output. The reset level is sampled on C_R in that loop ten clocks
before the laser, and a clamp ties the diodes and the OTA outputs to VCMO from the laser marker until two
clocks before release. After the gated integration the signal is sampled on C_S. Four bootstrapped NMOS
switches do the sampling. C_R and C_S then share antiparallel across the follower's gates, which leaves
half their difference there, and the plates' unequal parasitics cancel to first order. This active reset
with the floating antiparallel share follows A 0.18-um CMOS Array Sensor for Integrated Time-Resolved
Fluorescence Detection, Section III.A and III.B.

The folded cascode runs its fold sources and sinks in weak inversion. Both cascode biases come from
V_DSAT replicas: a narrow device whose gate is the bias itself, under a diode at the cascode's own current
density, so that the fold node sits about five thermal voltages under VDD and the sinks' drain about five
over VSS at every process, resistor and temperature corner. The switched-capacitor CMFB senses each column
through 96 fF into a light CMC node (fold sinks 12/0.5 um). A 54 fF capacitor across the columns sets
the column's noise bandwidth (tau_col 37 ns at tt, 49 ns at ss_cold and 105 C), and the light degeneration
keeps G_m of the pixel near 0.25 mS, which refers the column's noise to the diode. Each sampler runs its
clock logic on inner rails from a MOS divider and opens its input gate, grounds its bottom plate and only
then discharges its gate, so that no device sees more than 1.32 V between two terminals.

While the diodes float, the photocurrent's slow common-mode diffusion tail and half of each signal
discharge both of them, by some 0.15 V after a bright gate-8 release, which would take the pixel tails out
of saturation. sh_diode_cm holds their common mode: it compares the midpoint of the pixel's degeneration
with that of the OTA input pair's and lifts both diodes through 88 fF caps until the two agree, so that
at the signal sample the pixel pair runs at the OTA pair's operating point whatever the light. The
midpoints are virtual grounds for the difference, which the loop leaves alone. In reset its drive rests
at an NMOS gate voltage of 0.18 to 0.37 V and can rise to about 0.9 V at 1.08 V, which takes up some
50 fC of common-mode charge a node after release.

.. list-table:: Signal chain at tt, 1.2 V, 27 C
   :header-rows: 1

   * - Stage
     - Relation
     - Value
     - View and run
   * - Diode node
     - junction capacitor plus the pixel's input (Miller term and coupling caps included), for a difference
     - 200 fF, of which 175.9 fF is the pixel's
     - noise deck's integrate state in the model bench; schematic, extracted core; the CI run
   * - Column
     - A_q = A_col (1 - f) / C_PD, f the share of q/C_PD that the difference loses for a charge q on PDA
     - A_col -8.20 V/V, f 0.000, A_q 41.01 mV/fC
     - the same run
   * - Share
     - V_G = k_sh (V_S - V_R), samplers included
     - k_sh 0.416
     - benches/blocks/cds_follower.sp in the model bench; schematic, extracted core
   * - Follower
     - V_out = A_sf V_G
     - A_sf 0.878
     - the same block bench
   * - Conversion gain
     - A_q k_sh A_sf q, for a charge packet after release
     - 2.417 uV/e- (transistors), 2.398 uV/e- (model)
     - model bench; schematic with extracted core, and model

Ports
-----

.. list-table:: Cells
   :header-rows: 1

   * - Cell
     - Ports
     - Contents
   * - sh_pixel_gm
     - PDA PDB DA DB COLA COLB RST CLAMP VCL VBN VSS SM X
     - M1A/B 20/1 um at 15 uA with RDEG 2 kOhm between the sources in two halves (midpoint SM) and 15 uA tails (80/4 um); reset switches M3A/B (4/0.3 um) to the OTA outputs; clamps M5A/B (diodes, 1/0.3 um) and M6A/B (OTA outputs, 4/0.3 um) to VCL; 88 fF caps CCA/CCB from each diode to X
   * - sh_tia
     - COLA COLB FA FB VCMO VICM XR CM1 CM2 VBPS VBP VBPC VBNC VBNT VBNCM VDD VSS TM
     - folded-cascode OTA whose folding nodes FA/FB take the pixel's drains; weak-inversion fold sources M5/M9 (96/1 um) and top cascodes M10 (40/0.5 um); fold sinks M12 (12/0.5 um); input pair copies the pixel's (RDO 2 kOhm in two halves, midpoint TM); C_F 25 fF, C_A 113 fF; 54 fF across the columns; SC-CMFB with 96 fF sense and 45 fF refresh caps
   * - sh_bootswitch
     - IN OUT CLK VDD VSS
     - 1.6/0.13 um NMOS with its own 0.2 pF boost capacitor, clock logic on inner rails from a MOS divider, output dummy; drawn (layout/sh_bootswitch.tcl)
   * - sh_cds
     - RT RB ST SB GP GN SHRB SHSB CLRB VCMC VDD VSS
     - C_R and C_S 0.2 pF as 4 + 4 common-centroid units with 16 dummies, 50 fF share caps, PMOS share switches with their own lines for C_R (SHRB) and C_S (SHSB), PMOS clear switches (CLRB); all three lines active low; drawn (layout/sh_cds.tcl)
   * - sh_follower
     - GP GN OUTP OUTN VBN VSS VDD
     - NMOS followers 30/2 um and sinks 30/4 um at 25 uA
   * - sh_diode_cm
     - SM TM RST VBPM X VDD VSS
     - symmetrical OTA at 8 uA (PMOS pair 4/1 um, NMOS mirrors 2/1 um, PMOS output mirror 6/1 um) that drives X until SM equals TM; MX ties X to the gate of MNB while RST is high
   * - sh_bias
     - IBIAS VCMO VBNPIX VBPS VBP VBPC VBNC VBNT VBNCM VDD VSS VBPM
     - mirrors from the bench's 10 uA, cascode biases from V_DSAT replicas (MPR, MNR), and the replica column that sets the CMFB reference, decoupled by 0.5 pF
   * - sh_channel (SPICE)
     - PDA PDB OUTP OUTN RST CLAMP XR SRT SRB SST SSB CLR SH CM1 CM2 IBIAS VCMO VCMC VDD VSS
     - the cells above with sg13g2_stdcell drivers on every control input; SH drives both share lines through their own inverters
   * - sh_sequencer (SystemVerilog)
     - clk rst_n start gate_delay[5:0] int_len[6:0] → laser rst xr sr_b sr_t ss_b ss_t clr sh cm1 cm2 clamp valid
     - frame table below, 200 MHz


Besides its signal ports, sh_pixel_gm brings out its drains DA/DB, which join the OTA's folding nodes
FA/FB, and the clamp's control and level (CLAMP, VCL). sh_cds has separate share lines for C_R and C_S, so
that a later digital-CDS mode can share one capacitor alone. SHRB, SHSB and CLRB are active low, for the
PMOS switches of sh_cds. The channel ties the OTA's V_ICM to VCMO, the diodes' own reset level, and
sh_diode_cm drives X from the midpoints SM and TM; its bias VBPM is the gate of sh_bias's PMOS master.

sh_channel (spice/sh_channel.spice) holds the seven leaf cells with kit standard-cell drivers on every
control input. The sequencer's outputs drive its control inputs one for one.

.. list-table:: sh_channel
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - PDA, PDB
     - in
     - photodiode nodes (n-well cathodes); each totals 200 fF for a difference, with the pixel's input
   * - OUTP, OUTN
     - out
     - held output, differential, into the converter's 1 pF each
   * - RST
     - in
     - reset switches M3A/B closed (active reset) while high
   * - CLAMP
     - in
     - diodes and OTA outputs tied to VCMO while high
   * - XR
     - in
     - OTA inputs reset to VCMO while high
   * - SRT, SRB, SST, SSB
     - in
     - samplers of C_R and C_S, top and bottom plates, tracking while high
   * - CLR
     - in
     - share nodes GP and GN cleared to VCMC while high
   * - SH
     - in
     - C_R and C_S shared onto GP and GN while high (two share lines inside, driven together)
   * - CM1, CM2
     - in
     - the switched-capacitor CMFB's refresh phases
   * - IBIAS
     - in
     - 10 uA into the channel, the reference of every bias
   * - VCMO
     - in
     - 0.55 V, the OTA's output common mode and the diodes' reset level
   * - VCMC
     - in
     - 0.92 V, the share capacitors' common mode
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V

.. list-table:: sh_sequencer (rtl/sh_sequencer.sv)
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk, rst_n
     - in
     - 200 MHz clock; asynchronous reset, active low
   * - start
     - in
     - starts a frame on the next rising edge when no frame runs; ignored during a frame
   * - gate_delay[5:0]
     - in
     - D, clocks from the laser marker to release; raised to 8 if lower
   * - int_len[6:0]
     - in
     - L, clocks from release to the signal sample; raised to 76 if lower
   * - laser, rst, xr, sr_b, sr_t, ss_b, ss_t, clr, sh, cm1, cm2, clamp
     - out
     - the channel's controls, each from a flop
   * - valid
     - out
     - the held output may be converted

Timing
------

.. list-table:: Frame, in clocks of 5 ns from the rising edge that takes start
   :header-rows: 1

   * - Clock
     - Event
   * - 0 to 3
     - SH and CLR on (both capacitors emptied into VCMC), RST and XR on
   * - 1 to 18
     - CM1 (k = 1, 5, ..., 17) and CM2 (k = 3, 7, ..., 15) refresh the CMFB; the phase restarts with each frame
   * - 4, 5
     - SH off, then SR_T and SR_B close on C_R
   * - 24, 25
     - reset sample: SR_B opens, then SR_T
   * - 26
     - SS_T and SS_B close on C_S
   * - 35
     - laser marker; CLAMP on
   * - 33 + D
     - CLAMP off
   * - 35 + D
     - release (RST off), D = 8 to 63
   * - S = 35 + D + L
     - signal sample: SS_B opens, SS_T a clock later; L = 76 to 127
   * - S + 2, S + 3
     - CLR off, then SH on (share and hold)
   * - S + 13 to S + 22
     - valid

A frame occupies clocks 0 to S + 22, and the next can start two clocks later. After a full-scale packet the
column settles with a time constant of 50 ns at ss, 1.08 V, 105 C and comes within 0.1% of its step 71
clocks after release (probe frame, schematic), so 76 clocks is the shortest integration for a settled
column, and the sequencer raises a shorter int_len to it.

Characteristics
---------------

.. list-table::
   :header-rows: 1
   :widths: 26 16 20 38

   * - Parameter
     - Typical (tt, 1.2 V, 27 C)
     - Worst over the corners run
     - Conditions, view and run
   * - Readout noise, diode reset excluded, referred to 200 fF
     - 117.8 e- rms
     - 134.4 e- rms (ss_cold at 105 C); limit 250, own limit 200
     - .noise estimate of frozen frame states at tt, ss_cold and ff_hot, each at -40 and 105 C; schematic,
       extracted core; the CI run
   * - Conversion gain, charge packet after release
     - 2.417 uV/e-
     - 2.272 (ss_cold) to 2.581 (ff_hot)
     - model bench's transistor frame; schematic, extracted core; the CI run
   * - Full scale
     - +-150 mV differential, 62,100 e- (9.9 fC)
     -
     - from the conversion gain
   * - Gain of a gated 10 ns decay against a charge packet
     - 1.152
     - 1.135 (ss_cold) to 1.181 (ff_hot)
     - model bench's transistor frame, gate delay 8, with the decay bench's diffusion tail; the reset
       loop's frozen term, the same for every gate of a single exponential; schematic, extracted core; the
       CI run
   * - Tracking of a gated decay at gate delays 8, 10, 12, after dark subtraction and a fitted gain
     - 0.10 %FS
     - 0.26 %FS (ff_hot); 0.43 %FS at ff, 105 C, 1.08 V; limit 0.5
     - decay bench, full-scale frame first, gate 8 reading 148 to 172 mV; diffusion tail of 230 fC a node
       with a 9 ns diffusion constant (below); schematic, extracted core; the CI run
   * - Nonlinearity over exactly +-150 mV held
     - 0.06 %FS
     - 0.14 %FS (ss_cold); limit 0.5
     - linearity bench, ten packets scaled per corner; schematic, extracted core; the CI run
   * - Held output settling, 0.1% of a 150 mV step
     - 21.2 ns at -40 C, 30.4 ns at 105 C
     - 30.5 ns (ss_cold at 105 C); limit 50
     - settle bench, timed from the SH input's 50% point; schematic, extracted core; the CI run
   * - Held output settling, 0.01% of 150 mV
     -
     - 38.4 ns (ff_hot)
     - settle bench; stretch row, limit 50; the CI run
   * - Shortest integration for a settled column
     - 76 clocks (380 ns)
     -
     - probe frame at ss, 1.08 V, 105 C, schematic (tau_col at most 49 ns there in the noise bench)
   * - Hold droop over 2 us, +-150 mV held
     -
     - 0.30 mV (ff_hot, 105 C); limit 1
     - droop bench; schematic, extracted core; the CI run
   * - CDS pedestal at the output, follower offset included, untrimmed
     - mean 0.04 mV, sigma 0.92 mV
     - mean + 3 sigma 3.57 mV (ff_hot, mean 0.15, sigma 1.14); limit 6, own limit 4.8
     - pedestal bench, 30 mismatch samples at each of tt, ss_cold, ff_hot; schematic, extracted core; the
       CI run
   * - Follower sink V_DS - V_DSAT over the swing
     -
     - 237 mV (ss_cold); limit 0
     - follower bench, gates 0.72 to 0.97 V; schematic; the CI run
   * - Supply current
     - 0.256 mA
     -
     - power bench, two frames with light; schematic, extracted core; limit 1.2 mA; the CI run
   * - Phase margins: OTA in the integration state, its common mode, the reset loop
     -
     - 87.9, 90.9, 75.6 deg; limits 55, 55, 45
     - stability bench with the hold load, at -40 and 105 C; schematic, extracted core; the CI run. The
       OTA's margin is its loop broken at its inputs with RST off and C_S on the columns; the reset
       states (RST on, C_R the hold load) have no OTA figure of their own.
   * - Phase margin of the diodes' common-mode loop (sh_diode_cm), integration state
     -
     - 76.7 deg (ff_hot, -40 C), crossover 19 to 32 MHz; own limit 55
     - stability bench, loop between the diodes' common mode and PDCM, at -40 and 105 C; schematic,
       extracted core; the CI run
   * - Least V_DS of the pixel's tails over 4 kT/q, release to signal sample of the full-scale decay frame
     - 53.9 mV
     - 16.5 mV (ss_cold); own limit 0
     - decay bench; schematic, extracted core; the CI run
   * - Tracking of an 8 ns decay at full scale, gate delays 8, 10, 12
     -
     - 0.45 %FS (ff, 105 C, 1.08 V), 0.06 %FS at ss_cold; own limit 0.5
     - overrange bench, 132 uA drift peak; schematic, extracted core; the CI run
   * - Four times the full-scale light against the full-scale frame
     -
     - 0.15 (ss_cold), 0.91 at ff, 105 C, 1.08 V; own limit 1, not met
     - overrange bench; schematic, extracted core; the CI run; in signoff/pending
   * - Full-scale frame after four times the light, against one after a lit frame
     -
     - -1.05 %FS (ff, 105 C, 1.08 V), -0.22 %FS at ss_cold; own limit 0.5, not met
     - overrange bench; schematic, extracted core; the CI run; in signoff/pending
   * - Start-up from a supply ramp, every capacitor discharged
     - started
     - started at every corner
     - startup bench; schematic, extracted core; the CI run
   * - Share gain k_sh of the drawn sh_cds
     -
     - 0.4170 (ff_hot) to 0.4265; 0.40 to 0.48
     - signoff/sh_cds.toml; extracted; the CI run
   * - Sampler tracking error of the drawn sh_bootswitch
     -
     - 4.05 mV (ff_hot), 1.98 mV at least; limit 7
     - signoff/sh_bootswitch.toml, 0.36 to 0.74 V onto 0.2 pF; extracted; the CI run
   * - Largest voltage between two terminals of any device of the sampler, input 0.3 to 1.22 V
     -
     - 1.299 V (ff_hot, -40 C); own limit 1.32
     - stress bench, edges of both directions, -40 and 105 C; extracted sampler; the CI run

The decay rows hold with the benches' photodiode model (benches/lib/photodiode.spice): a drift current of 46
uA peak falling with a 10 ns lifetime out of PDA, and out of each node a common-mode diffusion tail of half
the drift charge (230 fC) with a 9 ns diffusion constant, that is the drift convolved with exp(-t/9 ns)/9
ns, of which 8.3% (19 fC a node) arrives after the gate-8 release. A tail of the same charge falling with 50
ns from the laser brings some 100 fC a node after the gate-8 release, twice what sh_diode_cm takes up, and
fails. In a probe copy of the decay bench at tt on the channel of commit 8f9e410 (55 fF coupling caps)
gate 8 read 14 mV where the diffusion tail gives 159 mV, a tracking error of 23 %FS; that probe was not run
on the present channel. The overrange bench (benches/overrange.sp) runs an 8 ns decay at full scale, which
brings 33 fC a node after release, four times the decay bench's light, and the full-scale frame after it.

The pedestal's sigma comes mostly from the column's own CDS difference, which follows the column
difference at the reset sample, since the clamp wipes the loop's offset after the reset sample and the
loop has two clocks to restore it before release (design_notes.rst), and from the follower's offset (sigma
about 0.7 mV), by the terms that the pedestal bench prints per sample.

Noise budget
~~~~~~~~~~~~

budget/budget.py sums the thermal and kT/C terms by hand formula at each corner's operating point (A 0.18-um
CMOS Array Sensor for Integrated Time-Resolved Fluorescence Detection, Section IV, Eq. 11 to 18) and sets
each beside the matching term of the noise bench's .noise runs. The table below was written by ``make
budget`` (mk/budget.mk) from the noise bench at the three corners, each at its own temperature (27, -40 and
105 C), on the schematic channel with the extracted core, on commit 8f9e410, before the coupling caps grew
to 88 fF and the drive's tail to 8 uA (not run again; the CI run reads 117.8 e- at tt and 134.4 e- at the
worst corner, as that commit's did); both columns are estimates. The hand formulas treat the two CDS samples
as independent and open loop and take the column's bandwidth from C_R or C_S, C_F in series with C_A, the
CMFB sense caps and the cap across the columns, so they err high (170.8 e- at ff_hot against 126.0 e- from
.noise). They refer every term to the diode on 200 fF, so they did not move when the noise deck came to take
that 200 fF for a difference (junction 137 to 56 fF), while the .noise column fell 11 to 12%. The follower
term is the one where .noise is higher, since its sinks add to kT/C of the 1 pF load.

.. list-table::
   :header-rows: 1

   * - Corner
     - Term
     - Estimate (e- rms)
     - .noise (e- rms)
     - .noise / estimate
   * - tt
     - pixel pair, rppd and tails
     - 63.2
     - 37.4
     - 0.592
   * - tt
     - OTA, column sources and CMFB
     - 125.4
     - 95.4
     - 0.761
   * - tt
     - kT/C of C_R and C_S
     - 30.8
     - 20.3
     - 0.659
   * - tt
     - share and CLR kT/C
     - 37.8
     - 26.0
     - 0.689
   * - tt
     - follower and its load
     - 38.7
     - 47.8
     - 1.236
   * - tt
     - sum of squares
     - 153.6
     - 117.8
     - 0.767
   * - ss_cold
     - pixel pair, rppd and tails
     - 55.6
     - 34.6
     - 0.622
   * - ss_cold
     - OTA, column sources and CMFB
     - 110.6
     - 86.7
     - 0.784
   * - ss_cold
     - kT/C of C_R and C_S
     - 27.2
     - 18.0
     - 0.661
   * - ss_cold
     - share and CLR kT/C
     - 32.9
     - 25.6
     - 0.777
   * - ss_cold
     - follower and its load
     - 35.3
     - 42.9
     - 1.217
   * - ss_cold
     - sum of squares
     - 135.6
     - 107.4
     - 0.792
   * - ff_hot
     - pixel pair, rppd and tails
     - 70.8
     - 41.6
     - 0.588
   * - ff_hot
     - OTA, column sources and CMFB
     - 139.6
     - 101.2
     - 0.724
   * - ff_hot
     - kT/C of C_R and C_S
     - 34.0
     - 22.5
     - 0.661
   * - ff_hot
     - share and CLR kT/C
     - 42.4
     - 26.2
     - 0.617
   * - ff_hot
     - follower and its load
     - 41.3
     - 52.0
     - 1.260
   * - ff_hot
     - sum of squares
     - 170.8
     - 126.0
     - 0.737

The largest term at every corner is the OTA's, with the column and fold sources that carry the pixel's and
the OTA pair's DC in weak inversion. Each column node carries 0.78 mS of noise conductance at tt (budget
script), well above the 0.3 mS of the first plan, because the fold sources keep no degeneration for the
column's headroom at 1.08 V. The noise is held down instead by G_m of the pixel (247 uS at tt with 2 kOhm
between the sources, against about 140 uS with 8 kOhm), which refers the column's noise to the diode, and
by the column's bandwidth, which the CMFB sense caps and the cap across the columns set (tau_col 37 ns at
tt). The noise bench's total at every corner and temperature is in the characteristics above.

.. image:: frame_tt.png

A frame at gate delay 8 after a dark frame: diodes, columns, share nodes, held output and controls (decay
bench at tt, schematic with the extracted core; doc/plots/frame.py).

.. image:: noise_terms.png

Readout noise by term at each corner and temperature (noise bench, .noise estimate, schematic with the
extracted core; doc/plots/noise_terms.py).

.. image:: linearity_residual.png

Residual of the held output against a straight line over +-150 mV (linearity bench, schematic with the
extracted core; doc/plots/linearity_residual.py).

.. image:: settling.png

Error of the held output after the share edge, against its final value (settle bench, schematic with the
extracted core; doc/plots/settling.py).

.. image:: phase_margins.png

Phase margins of the three loops by corner and temperature (stability bench, schematic with the extracted
core; doc/plots/phase_margins.py).

Model
-----

model/sh_channel_model.sv is a real-number model of the channel, driven by the sequencer's outputs and by
the charge drawn from each diode node. While the clamp is on, the diode differential relaxes to -Z_clamp I
with tau_clamp; in reset it relaxes to -Z_loop I with tau_loop; after release it integrates -(1 - f) I /
C_PD, where f is the share of q/C_PD that the difference loses for a charge q on one diode (zero,
since C_PD is taken for a difference). The column follows the diode in reset and relaxes to A_col times it
after release, with tau_col. The
bottom plates' opening samples the column on C_R and C_S, the share leaves k_sh (V_S - V_R) plus the
pedestal on the gates, the gates droop with tau_droop, and the output relaxes to A_sf times them with
tau_out. Noise (NOISE_E, referred to C_PD) is drawn once a frame at the signal sample, and the pedestal's
spread once a channel, both seeded.

model/bench.py takes the parameters at each corner from block runs through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST: the noise deck's frozen states for the pixel and TIA in reset, in the clamp and in
integration (Z, tau, A_col, f, tau_col, and NOISE_E from its .noise terms), the share and follower block
bench (k_sh, A_sf, the dark pedestal, tau_out from the time to 0.1%, and the droop of a held output over
2 us), and 16 mismatched copies of the reset switches' kick and of the follower for the pedestal's spread.
It then runs the same frames in Icarus and on the transistor channel (model/frame.sp) and compares them.
No parameter is taken from that frame.

.. list-table:: Model parameters and agreement (model bench, the CI run)
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - Z_loop, tau_loop
     - 5.05 kOhm, 2.96 ns
     - 4.99 kOhm, 1.12 ns
     - 5.93 kOhm, 3.19 ns
   * - Z_clamp, tau_clamp
     - 1125 Ohm, 0.31 ns
     - 3646 Ohm, 0.73 ns
     - 831 Ohm, 0.24 ns
   * - A_col, f, tau_col
     - -8.20, 0.000, 37.3 ns
     - -7.82, 0.000, 35.3 ns
     - -8.78, 0.000, 43.6 ns
   * - k_sh, A_sf, tau_out
     - 0.416, 0.878, 3.19 ns
     - 0.421, 0.880, 2.56 ns
     - 0.411, 0.877, 3.95 ns
   * - Pedestal, its sigma, droop time constant
     - -0.35 mV, 0.86 mV, 7.9 ms
     - -0.32 mV, 0.73 mV, 36.0 ms
     - -0.39 mV, 1.06 mV, 1.0 ms
   * - NOISE_E
     - 117.8 e-
     - 107.4 e-
     - 126.0 e-
   * - Conversion gain, model against transistors
     - 2.398 against 2.417 uV/e-
     - 2.319 against 2.272 uV/e-
     - 2.535 against 2.581 uV/e-
   * - gain_err_pct (row model_gain, at most 3)
     - 0.75
     - 2.08
     - 1.81
   * - Decay-to-packet ratio at 10 ns, model against transistors
     - 1.141 against 1.152
     - 1.120 against 1.135
     - 1.164 against 1.181
   * - Decay-to-packet ratio at 3 ns, light 22 ns after the laser marker, model
     - 2.247
     - 1.567
     - 2.504

The model's loop is first order with the corner of the AC run, while the clamp hands the diode to the loop
only 10 ns before release, so at 3 ns its decay ratio is an estimate (the transistor figure was not rerun
for this release; `make model-short` makes it). The pedestal's spread in the model (0.86 mV at tt) leaves
out the clamp's release kick, and the pedestal row's 0.92 mV sigma at tt stands. doc/model_records.rst holds the records made
on the model (`make records`): 64 packets over +-150 mV, the gain against lifetimes from 1 to 20 ns, and
10,000 dark frames against the .noise estimate. The model is linear, so its linearity record checks
sequencing and scaling only.

.. list-table:: Gain of a gated decay against a charge packet by lifetime (model, committed tt parameters, ``make records`` on commit 8f9e410)
   :header-rows: 1

   * - Lifetime (ns)
     - 1
     - 2
     - 3
     - 5
     - 7
     - 10
     - 12
     - 15
     - 20
   * - Ratio
     - 29.2
     - 6.14
     - 2.24
     - 1.40
     - 1.23
     - 1.139
     - 1.110
     - 1.084
     - 1.060

The light arrives six lifetimes before release at gate delay 8, but not before the laser marker's clock, so
from 7 ns up it arrives 1 ns after the marker as in the decay bench. The ratio is the reset loop's frozen
term: the loop holds each diode at Z_loop times the photocurrent, with a lag of tau_loop, and what it holds
at release adds to the gated charge. Below about 5 ns the drift current needed is far more than the loop
holds in its linear range, so those ratios are the model's linear extrapolation.

The sequencer's bench around the model (tb/sh_sequencer_model_tb.sv) runs 14 frames at gate delays 8 to
63 and int_len 76 to 127, with the floors and back-to-back frames, checks every output at every cycle
against the frame table, and checks each held output against the charge that the table's window lets in.
It found no failure in 29,201 checks, and the held outputs lay within 0.007 %FS of a straight line.

Sequencer layout
----------------

flow/run.sh takes rtl/sh_sequencer.sv through the stock OpenROAD flow for ihp-sg13g2 (area mapping, the
slow and fast Liberty corners, a clock tree in clusters of eight) to a routed and filled block, and then
times each corner alone on the routed design with the flow's extracted parasitics and a 5% derate. The SDC
gives 1 ns of input and output delay, 15 fF loads and 0.2 ns of setup uncertainty, and times rst_n for
recovery and removal, which assumes that reset is released in step with clk ahead of the block.

.. list-table:: Routed sequencer (flow bench, CI run)
   :header-rows: 1

   * - Figure
     - Value
   * - Cells (flip-flops)
     - 623 (39), with 2,834 fill cells
   * - Core and die
     - 17,026 um2 at 42% use, 28,281 um2
   * - Routing and DRC violations (detailed route, and the platform's KLayout deck without its density rules)
     - 0
   * - Antenna violations
     - 0
   * - Setup and hold slack, slow_1p08V_125C
     - 0.440 ns, 0.332 ns
   * - Setup and hold slack, fast_1p32V_m40C
     - 2.411 ns, 0.110 ns

The density rules of the KLayout deck hold for a chip after its own fill and are left out for the block.
The worst setup path runs from start through the frame decode into the output flops.

Layout
------

sh_cds (69.85 by 59.15 um) places C_R and C_S as a common-centroid array of 4 + 4 units of 50 fF in a ring
of 16 dummies; each share island carries one top and one bottom plate, and the extracted islands GP and GN
each see 30.09 fF to everything else. sh_bootswitch (2121.4 um2) places its devices in columns with packed
tracks, the MOS decoupling of its inner rails under the rows and its 0.2 pF boost capacitor beside them. Both are drawn by Magic Tcl scripts (layout/, `make layout`) and pass DRC and LVS.

.. image:: sh_cds_layout.png

.. image:: sh_bootswitch_layout.png

Crossed corners
---------------

`make crossed` runs the block benches and the channel's benches at crossings of the corners, outside CI
(doc/crossed_corners.rst has every figure). The table gives the main figures of the run on commit 8f9e410
(99 runs, none failed, no row missed), schematic with the extracted core, on the channel before the 88 fF
coupling caps, the drive's 8 uA tail and the rows added since; it was not run again; the sampler's stress is its
block deck on the extracted cell.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Decay tracking (%FS)
     - Nonlinearity (%FS)
     - Noise (e-)
     - Settling 0.1% (ns)
     - Margins OTA (integration state) / CM / reset / diodes' CM (deg)
     - Sink margin (mV)
     - Sampler stress (V)
   * - ss, 105 C, 1.08 V
     - 0.200
     - 0.140
     - 134
     - 30.4
     - 90.0 / 91.2 / 81.8 / 92.6
     - 220
     - 1.26
   * - ff, -40 C, 1.32 V
     - 0.227
     - 0.074
     - 99.7
     - 21.1
     - 87.9 / 90.7 / 75.6 / 88.5
     - 313
     - 1.30
   * - ff, 105 C, 1.08 V
     - 0.439
     - 0.327
     - 124
     - 30.5
     - 89.0 / 91.0 / 77.4 / 92.8
     - 292
     - 1.24
   * - sf, -40 C, 1.08 V
     - 0.094
     - 0.054
     - 105
     - 21.9
     - 89.0 / 91.5 / 77.2 / 89.8
     - 255
     - 1.27
   * - sf, 105 C, 1.08 V
     - 0.227
     - 0.151
     - 132
     - 31.0
     - 89.8 / 90.8 / 80.5 / 92.6
     - 239
     - 1.25
   * - fs, -40 C, 1.08 V
     - 0.176
     - 0.074
     - 102
     - 21.0
     - 88.6 / 91.7 / 77.5 / 89.8
     - 291
     - 1.27
   * - fs, 105 C, 1.08 V
     - 0.321
     - 0.159
     - 128
     - 30.1
     - 89.3 / 91.0 / 79.5 / 92.7
     - 275
     - 1.25
   * - ss MOS, bcs passives, -40 C, 1.08 V
     - 0.100
     - 0.130
     - 108
     - 21.8
     - 89.2 / 92.5 / 74.4 / 90.8
     - 237
     - 1.28
   * - ss MOS, bcs passives, 105 C, 1.08 V
     - 0.288
     - 0.249
     - 136
     - 31.4
     - 90.0 / 91.6 / 79.2 / 93.9
     - 220
     - 1.26
   * - ff MOS, wcs passives, 105 C, 1.32 V
     - 0.208
     - 0.066
     - 126
     - 29.5
     - 88.6 / 90.4 / 79.5 / 90.4
     - 298
     - 1.29
   * - ff MOS, wcs passives, 105 C, 1.08 V
     - 0.290
     - 0.130
     - 124
     - 29.6
     - 89.1 / 90.7 / 80.0 / 91.5
     - 292
     - 1.24

Every crossing meets every row. The decay at ff, 105 C, 1.08 V reads 0.439 %FS, the least margin of any
crossing, where gate 8 reads 169 mV, above the 150 mV full scale.

Limits of this release
----------------------

The model is linear and its gain agrees with the transistors within 0.75 to 2.1% over the corners; its
pedestal spread leaves out the clamp's release kick. The kit's standard-cell drivers in the channel see up
to 1.36 V between two terminals during edges at 1.32 V (make stress); the analog cells stay within 1.30 V.
The pixel's input takes some 176 fF of each 200 fF node for a difference, 88 fF of it the common-mode
coupling caps, which leaves 24 fF for the junction; a larger diode lowers the conversion gain in
proportion. A common-mode tail that brings more than some 50 fC a node after release (one of the same
charge falling with 50 ns, for example) still takes the pixel tails out of saturation. Light above about
twice full scale folds back toward dark, and a full-scale frame after four times full scale reads low at
ff, 105 C, 1.08 V (rows overload_reads_full_scale and after_overload, in signoff/pending).
The column converter and the digital-CDS mode are not built yet; signoff/pending lists them.
