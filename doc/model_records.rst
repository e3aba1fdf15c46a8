.. written by model/records.py from `make records`; do not edit

Model records
=============

These records ran on the real-number model (committed parameters of tt, model/tt/sh_model_params.svh, on
commit 8f9e410), driven by the sequencer in Icarus. The model is linear, so the linearity record checks the
sequencing and scaling over 64 points and not the transistors' curvature, which the linearity bench
measures.

.. list-table::
   :header-rows: 1

   * - Record
     - Result
     - Check
     - Verdict
   * - Linearity, 64 charge packets from -150 to +150 mV held
     - 0.0000 %FS, full scale 10.020 fC
     - at most 0.5 %FS
     - met
   * - Noise, 10000 dark frames
     - 116.8 e- rms (0.2806 mV at 2.4033 uV/e-)
     - the .noise estimate 117.8 e- within 2.1%
     - met

Gain against lifetime: the decay's gain per electron gated between release and the signal sample,
over a charge packet's, at gate delay 8. The light arrives six lifetimes before release, but not before
the laser marker's clock. Below about 5 ns the drift current that gives 5 fC in the gate is far more
than the reset loop holds in its linear range, so those ratios are the model's linear extrapolation.

.. list-table::
   :header-rows: 1

   * - Lifetime (ns)
     - Light after frame start (ns)
     - Drift current (uA)
     - Ratio to a packet
   * - 1
     - 209
     - 2017
     - 29.2401
   * - 2
     - 203
     - 1009
     - 6.1378
   * - 3
     - 197
     - 672.4
     - 2.2390
   * - 5
     - 185
     - 403.4
     - 1.3999
   * - 7
     - 176
     - 187.7
     - 1.2301
   * - 10
     - 176
     - 24.7
     - 1.1394
   * - 12
     - 176
     - 10.75
     - 1.1102
   * - 15
     - 176
     - 4.488
     - 1.0838
   * - 20
     - 176
     - 1.757
     - 1.0598
