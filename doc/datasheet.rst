shutterhold datasheet
=====================

shutterhold is one column channel of a time-gated fluorescence-lifetime imager: a differential pixel
transconductor with active reset, a folded-cascode OTA as the column transimpedance, four bootstrapped
samplers, an analog CDS share network and a differential source follower into 1 pF, on IHP SG13G2 at
1.08 to 1.32 V and -40 to 105 C. A SystemVerilog sequencer runs each frame at 200 MHz. The channel serves
an n-well/p-substrate photodiode pair of 200 fF a node, whose photocurrent discharges the node.

Every figure below names its view and its run. "Schematic, extracted core" is the schematic channel with
the extracted layouts of sh_cds and sh_bootswitch inside it; "extracted" is a drawn cell's own
configuration. Unless another run is named, figures are from `signoff run signoff/shutterhold.toml -j 8`
of 2026-12-20 04:36 on commit 88993c6 and from `signoff run` of signoff/sh_cds.toml and
signoff/sh_bootswitch.toml on the same tree. None is from the model, which is not built yet.

Characteristics
---------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Typical (tt, 1.2 V, 27 C)
     - Worst over the corners run
     - Conditions and view
   * - Readout noise, diode reset excluded, referred to 200 fF (.noise estimate)
     - 189.1 e- rms
     - 209.3 e- rms (ss_cold at 105 C)
     - noise bench, tt, ss_cold, ff_hot, each at -40 and 105 C; schematic, extracted core
   * - Conversion gain, charge packet after release
     - 2.05 uV/e-
     - 2.01 to 2.09 uV/e-
     - decay bench; schematic, extracted core
   * - Gain of a gated 10 ns decay against a charge packet
     - 1.23
     - 1.22 to 1.28
     - decay bench; the reset loop's frozen term, the same for every gate of a single exponential
   * - Full scale
     - +-150 mV differential, about 73,000 e-
     -
     -
   * - Tracking of a gated decay at gate delays 8, 10, 12 after dark subtraction and a fitted gain
     - 0.28 %FS
     - 0.30 %FS (ss_cold); 0.29 at ff_hot
     - decay bench, full-scale frame first; schematic, extracted core
   * - Nonlinearity over exactly +-150 mV at the output
     - 0.14 %FS
     - 0.18 %FS (ss_cold)
     - linearity bench, ten packets scaled per corner; schematic, extracted core
   * - Held output settling after the share, 0.1% of a 150 mV step
     - 21.1 ns at -40 C, 30.4 ns at 105 C
     - 30.4 ns (tt and ss_cold at 105 C)
     - settle bench, step held at 150 mV within 2%; schematic, extracted core
   * - Held output settling, 0.01% of 150 mV
     - 32.4 ns
     - 38.6 ns (ff_hot)
     - settle bench, at each corner's own temperature
   * - Shortest integration for a settled column (int_len floor)
     - 76 clocks (380 ns)
     -
     - column within 0.1% of a full-scale step 71 clocks after release at ss, 1.08 V, 105 C (probe frame,
       schematic); the sequencer raises a shorter int_len to 76
   * - Hold droop over 2 us
     -
     - 0.29 mV
     - droop bench, ff_hot, 105 C, +-150 mV held; schematic, extracted core
   * - CDS pedestal at the output, follower offset included, untrimmed
     - mean -0.85 mV, sigma 1.26 mV
     - mean - 3 sigma -4.64 mV (ff_hot)
     - pedestal bench, 30 mismatch samples at each of tt, ss_cold, ff_hot; schematic, extracted core
   * - Follower sink V_DS - V_DSAT over the swing
     -
     - 237 mV (ss_cold)
     - follower bench, gates 0.72 to 0.97 V; schematic
   * - Supply current
     - 0.205 mA
     -
     - power bench, two frames with light; schematic, extracted core
   * - Phase margins: OTA, its common mode, the reset loop
     - 89.1 to 89.5, 96.0 to 96.4, 84.4 to 85.4 deg (-40 and 105 C)
     - 88.3, 95.5, 80.9 deg
     - stability bench with the hold load, at -40 and 105 C; schematic, extracted core
   * - Share gain k_sh of the drawn sh_cds
     - 0.4223
     - 0.4170 (ff_hot)
     - signoff/sh_cds.toml, extracted
   * - Sampler tracking error of the drawn sh_bootswitch
     - 5.16 mV
     - 5.57 mV (ss_cold)
     - signoff/sh_bootswitch.toml, 0.36 to 0.74 V onto 0.2 pF, extracted

The pedestal's sigma comes mostly from the column's own CDS difference (sigma 2.8 mV at the columns,
about 1.0 mV at the output through k_sh and A_sf) and from the follower's offset (sigma 0.68 mV). The
samplers' charge injection is about 1.3 to 2.0 mV on each capacitor with a sigma under 0.2 mV, and
cancels between C_R and C_S.

.. image:: frame_tt.png

One frame at gate delay 8 after a dark frame (tt, schematic with the extracted core, doc/plots/frame.py
through `make plots`).

Operation
---------

Each frame follows the sequencer's table in the README. The diodes are held in active reset through the
pixel's feedback switches M3A/B until release; the reset level is sampled on C_R ten clocks before the
laser, after the CMFB's last refresh pulse; from the laser until two clocks before release, clamp
switches tie the diodes and the OTA outputs to VCMO, so the excitation and the early decay never reach
the reset loop; the signal sample on C_S ends the gated integration, at least 76 clocks after release;
the share then connects C_S and C_R antiparallel across the follower's gates. C_R and C_S have their own
share lines, driven together.

The pixel's drains join the OTA's folding nodes and its input stage is copied in the OTA, with C_A + C_F
equal to the diode's junction capacitance. The column gain is then the ratio of two matched
transconductors times a ratio of capacitors, so its curvature cancels. The fold sources run in weak
inversion without degeneration, so the fold node sits one V_DSAT (0.17 V) under VDD and the columns can
swing from 0.36 to 0.80 V at 1.08 V and 105 C.

Layout
------

sh_cds (69.85 by 59.15 um) places C_R and C_S as a common-centroid array of 4 + 4 units of 50 fF in a ring
of 16 dummies; each share island carries one top and one bottom plate, and the extracted islands GP and GN
each see 30.09 fF to everything else. sh_bootswitch (447.8 um2) places its 0.2 pF boost capacitor beside
the switch. Both are drawn by Magic Tcl scripts (layout/, `make layout`) and pass DRC and LVS.

.. image:: sh_cds_layout.png

.. image:: sh_bootswitch_layout.png

Corners beyond the locked three
-------------------------------

doc/crossed_corners.rst lists the block benches and the channel's benches at crossings of the corners
(slow and hot at 1.08 V, fast and cold at 1.32 V, fast and hot at 1.08 V, skewed MOS at both temperature
ends, passives against the MOS corner), made by `make crossed` on commit 88993c6 outside CI. Every row is
met at every crossing except the decay's tracking error at ff, 105 C, 1.08 V: 0.521 %FS against 0.5, with
gate 8 1.6% low because the column's common mode rises with the diodes' and the high column meets the top
cascode's V_DSAT. Nonlinearity stays at 0.30 %FS or less, settling at 30.7 ns or less, and the phase
margins above 80 degrees there.

Limits of this release
----------------------

signoff/pending lists what is not met or not built: the real-number model and its agreement row, the
sequencer's bench around the model and its OpenROAD flow, and the circuit fault that must move a model
figure. The readout noise stretch row (150 e- at tt) is missed at 189 e-.
