# shutterhold

shutterhold is one column channel of a time-gated fluorescence-lifetime imager on IHP SG13G2 (sg13_lv
devices, 1.2 V core): a differential sample-and-hold with analog correlated double sampling (CDS). A
source-degenerated differential pixel transconductor reads two photodiode nodes; a fully differential
folded-cascode OTA with switched-capacitor common-mode feedback turns its current back into voltage on the
column nodes (output common mode 0.55 V); four bootstrapped NMOS switches sample the reset and signal levels
on floating cap_cmim capacitors; a charge share delivers half of signal minus reset to a differential NMOS
source follower that drives the next converter's 1 pF. A SystemVerilog sequencer runs each frame. Its main
figure is the readout noise referred to the photodiode node, 250 e- rms at the worst corner.

The pixel is held in active reset while the excitation pulse arrives: each diode is tied back to its own
column through the pixel transconductor's own feedback switch, so the loop absorbs the excitation and sets
the diode's reset level with the loop's low noise. The sample of the reset level is taken in that loop ten
clocks before the laser; the signal sample follows the gated integration. The two floating capacitors,
connected antiparallel across the follower's gates, leave exactly half their difference there, and the
plates' unequal parasitics cancel to first order. This active reset through the pixel transconductor's
feedback switches, with the floating antiparallel charge share, is the technique that sets the design
apart (A 0.18-um CMOS Array Sensor for Integrated Time-Resolved Fluorescence Detection, Section III.A and
III.B). Two departures from that reference make it work on this kit at 1.2 V: the pixel's drains join the
OTA's folding nodes, so the pixel pair acts as a second input of the folded cascode at a nearly fixed V_DS,
and the OTA's input stage is a copy of the pixel's, so the two transconductors' curvature cancels in the
column gain. While the diodes float, a small OTA (sh_diode_cm) holds their common mode through two 55 fF
caps, so that the photocurrent's slow common-mode diffusion tail cannot take the pixel tails out of
saturation.

```
            sh_pixel_gm                 sh_tia                      4 x sh_bootswitch     sh_cds               sh_follower
 PDA ──┬── M1A ─ RDEG ─ M1B ──┐ DA/DB ─ folding nodes FA/FB    ┌─ SR_T ─ RT ┐ C_R ┐
       │  tails, clamps M5/M6 │         OTA, copy of the pair  ├─ SR_B ─ RB ┘      ├─ share ─ GP ─ NMOS SF ── OUTP ─┤1 pF
 PDB ──┴── reset M3 ◄─────────┴─ COLA/COLB (OTA outputs) ──────├─ SS_T ─ ST ┐ C_S ├─ CLR to VCMC 0.92 V
   (photodiode model, bench)     C_F/C_A feedback, SC-CMFB     └─ SS_B ─ SB ┘      └─ share ─ GN ─ NMOS SF ── OUTN ─┤1 pF
 sh_diode_cm: PDCM lifts PDA and PDB through 55 fF caps until the pixel's source midpoint SM equals the OTA pair's TM.
 sh_bias: IBIAS 10 uA to every bias and the CMFB reference.
 sh_sequencer (SystemVerilog) through kit standard cells: RST CLAMP XR SR_T SR_B SS_T SS_B CLR SH CM1 CM2
```

## Results

Channel figures are from the fresh-clone CI run of commit b3b3e3b ("CI run" below, `signoff run
signoff/shutterhold.toml` inside .ci/run, build/signoff/shutterhold/spec/table.md of that run). A view says
what was simulated. "Schematic, extracted core" is the schematic channel (xschem netlists with junction
areas and estimated wire loads, kit standard cells as drivers, the Icarus sequencer in the loop) with the
extracted layouts of sh_cds and sh_bootswitch inside it; "extracted" is a drawn cell alone; "model" is the
real-number model with parameters from block runs at the same corner; "RTL" and "routed" are the
sequencer's. Noise figures are estimates from ngspice .noise runs of frozen states. The photodiode model
draws every photocurrent from its node, as an n-well/p-substrate diode does.

| Row | Limit | Worst value | Where | View | Run |
|---|---|---|---|---|---|
| readout_noise | at most 250 e- | 134.4 e- | ss_cold, 105 C | schematic, extracted core, .noise estimate | CI run |
| readout_noise_stretch (tt) | at most 150 e- | 117.8 e- (stretch, met) | tt | schematic, extracted core, .noise estimate | CI run |
| settling (0.1% of 150 mV) | at most 50 ns | 30.5 ns | ss_cold, 105 C | schematic, extracted core | CI run |
| settling_stretch (0.01%) | at most 50 ns | 38.4 ns (stretch, met) | ff_hot | schematic, extracted core | CI run |
| nonlinearity (+-150 mV) | at most 0.5 %FS | 0.140 %FS | ss_cold | schematic, extracted core | CI run |
| droop (2 us, 105 C, fast) | at most 1 mV | 0.300 mV | ff_hot | schematic, extracted core | CI run |
| pedestal (mean + 3 sigma, 30 samples a corner) | within 6 mV | +3.57 mV (mean 0.15 mV, sigma 1.14 mV) | ff_hot, mismatch | schematic, extracted core | CI run |
| follower_saturation | at least 0 mV | 237.0 mV | ss_cold | schematic | CI run |
| function_typical | at most 0.5 %FS | 0.098 %FS | tt | schematic, extracted core | CI run |
| function_corners | at most 0.5 %FS | 0.262 %FS | ff_hot | schematic, extracted core | CI run |
| ota_phase_margin (integration state: RST off, C_S on the columns) | at least 55 deg | 87.9 deg | ff_hot, -40 C | schematic, extracted core | CI run |
| cm_phase_margin | at least 55 deg | 90.9 deg | tt, 105 C | schematic, extracted core | CI run |
| reset_loop_phase_margin | at least 45 deg | 75.6 deg | ff_hot, -40 C | schematic, extracted core | CI run |
| startup | 1 | 1 at every corner | | schematic, extracted core | CI run |
| supply_current | at most 1.2 mA | 0.256 mA | tt | schematic, extracted core | CI run |
| model_gain | at most 3% | 2.08% (0.75 at tt, 1.81 at ff_hot) | ss_cold | model against schematic, extracted core | CI run |
| sequencer_bench | 0 | 0 failed of 29,201 checks | | RTL and model | CI run |
| sequencer_reset | 0 | 0 unknown outputs after reset | | RTL | CI run |
| flow_drc, flow_antenna | 0, 0 | 0, 0 | | routed | CI run |
| flow_setup_slow, flow_hold_slow | at least 0 ns | 0.440 ns, 0.332 ns | slow_1p08V_125C, 5% derate | routed | CI run |
| flow_setup_fast, flow_hold_fast | at least 0 ns | 2.411 ns, 0.110 ns | fast_1p32V_m40C, 5% derate | routed | CI run |

Rows of the project's own, beyond the specification, in signoff/shutterhold.toml (once met, never eased):

| Row | Limit | Worst value | Where | View | Run |
|---|---|---|---|---|---|
| function_ff_hot_low_supply (decay at ff, 105 C, 1.08 V) | at most 0.5 %FS | 0.429 %FS | ff_hot, 1.08 V | schematic, extracted core | CI run |
| diode_cm_phase_margin (loop of sh_diode_cm, integration state) | at least 55 deg | 76.7 deg | ff_hot, -40 C | schematic, extracted core | CI run |
| pixel_tail_headroom (least V_DS of the pixel's tails over 4 kT/q, release to sample of the full-scale decay frame) | at least 0 mV | 16.5 mV | ss_cold | schematic, extracted core | CI run |
| function_short_lifetime (8 ns decay at full scale, gates 8, 10, 12) | at most 0.5 %FS | 0.450 %FS | ff_hot, 1.08 V | schematic, extracted core | CI run |
| overload_reads_full_scale (four times the light against the full-scale frame) | at least 1 | 0.151, missed (0.915 at ff_hot, 1.08 V) | ss_cold | schematic, extracted core | CI run |
| after_overload (full-scale frame after an overload against one after a lit frame) | within 0.5 %FS | -1.05 %FS, missed (-0.22 at ss_cold) | ff_hot, 1.08 V | schematic, extracted core | CI run |
| readout_noise_margin | at most 200 e- | 134.4 e- | ss_cold, 105 C | schematic, extracted core, .noise estimate | CI run |
| pedestal_margin (mean + 3 sigma, 30 samples a corner) | within 4.8 mV | +3.57 mV | ff_hot, mismatch | schematic, extracted core | CI run |
| sampler_stress (largest \|V_GS\|, \|V_GD\|, \|V_DS\| of the sampler, input 0.3 to 1.22 V) | at most 1.32 V | 1.299 V | ff_hot, -40 C | extracted sampler | CI run |

The drawn cells have configurations of their own (kind analog), run in the same CI job:

| Configuration | Row | Limit | Worst value | View | Run |
|---|---|---|---|---|---|
| signoff/sh_cds.toml | share_gain (k_sh) | 0.40 to 0.48 | 0.4170 (ff_hot); 0.4265 at most | extracted | CI run |
| signoff/sh_bootswitch.toml | track_error | at most 7 mV | 4.049 mV (ff_hot) | extracted | CI run |

Both pass DRC with no error and match LVS. The planted faults are all caught: follower_sink_gate (the
follower row), follower_sink_swapped (the follower sinks drawn with W and L swapped, which moves the model's
follower gain and settling, caught by the droop row), reset_sample_near_release (the sequencer's Icarus
bench) and cds_plate_open (LVS of sh_cds).

The two missed rows stand in signoff/pending (review of sh_diode_cm, doc/design_review.rst), so the
channel's configuration ends SIGNOFF OPEN: every row of the specification is met, and these two of the
project's own are not.

Other figures of the CI run, with their views, are in doc/datasheet.rst: the conversion gain (2.417 uV/e- at
tt for a charge packet after release, 2.272 to 2.581 over the corners, schematic with the extracted core),
full scale (150 mV, about 62,100 e-), the decay's gain against a packet's (1.152 at tt at 10 ns, as the reset
loop holds part of the early decay on the diode at release), and the model's parameters at each corner. The
crossed corners in doc/crossed_corners.rst come from `make crossed` on commit 8f9e410 (outside CI, 99 runs,
every row met), the channel before the 88 fF coupling caps, the drive's 8 uA tail and the rows added since;
they were not run again. `make stress` (once, outside CI, commit 8f9e410, before the same change) lists
every device of the channel over a full-scale frame at ff, -40 C, 1.32 V: no device of the project's cells
exceeded 1.30 V (sh_diode_cm 1.12 V at most), and 42 devices of the kit's standard-cell drivers reached
1.33 to 1.36 V during edges (doc/design_notes.rst).

![A gated frame at tt](doc/frame_tt.png)

A frame at gate delay 8 after a dark frame (decay bench at tt, schematic with the extracted core, `make
plots`): the diodes held by the clamp from the laser marker, release at 215 ns, the OTA outputs separating
while the diode integrates, the signal sample at 595 ns, the share onto GP and GN, and the held output.

## Running it

Two commands, from a clone, on a machine of this kind (the kit, ngspice, xschem, Magic, Icarus, Yosys,
OpenROAD with its flow scripts, KLayout and `signoff` installed):

    make frame    # builds the netlists and the sequencer from source, runs a gated decay at tt, prints the figures
    make test     # installs pytest if missing; script tests, the sequencer's reset test and its bench around the model

`make frame` prints the decay bench's figures (track_err_pct, the gain per electron, the three gates'
signals, the gain ratio to a charge packet). `.ci/run` is the CI job: it installs what a fresh machine
lacks, builds everything, runs `make test`, then `signoff run` on each configuration in signoff/, and prints
signoff/pending. The drawn cells' configurations run beside the channel's. The results table comes from
the fresh-clone CI run of commit b3b3e3b on this machine (8 cores, empty HOME): it exited 0 in 3,005 s,
`make test` passed (122 script tests, the reset test's 34,472 checks and the bench around the model's
29,201, none failed), sh_cds and sh_bootswitch printed SIGNOFF PASS, and the channel SIGNOFF OPEN with
every locked row met, every fault caught, and the two missed rows of its own that signoff/pending lists.
CI was not run on the commits after b3b3e3b, which change documents, plots and the committed model
parameters. The noise bench's post script fails a run whose integration state does not hold the diodes'
common mode (pdb_ratio, PDB's move per PDA's for a charge on PDA, not below -0.3).

`signoff` is a tool this project needs: it judges every row of the specification from the project's own
benches (`signoff help`). Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that
everything that failed stands in signoff/pending.

| Target | What it does |
|---|---|
| `make flow` | the sequencer through the stock OpenROAD flow into build/flow, printing the flow bench's six figures |
| `make seq-model` | the sequencer's self-checking bench around the model (committed parameters of tt) |
| `make records` | the model's long records (64-point linearity, gain against lifetime, 10,000-frame noise histogram) into doc/model_records.rst |
| `make model-short` | the model's decay ratio at 3 ns against a transistor decay at tt, once, outside CI |
| `make model-params` | the committed model parameters (model/tt/sh_model_params.svh) written again by the model bench at tt |
| `make budget` | the noise bench at the three corners with the budget script's estimates beside the .noise terms (build/budget/budget.md) |
| `make plots` | the datasheet's plots from a sign-off run's folder (PLOT_RUN, RUN_LABEL) |
| `make stress` | one full-scale frame of the whole channel at ff, -40 C, 1.32 V, with every device's largest \|V_GS\|, \|V_GD\| and \|V_DS\| listed (build/stress); outside CI |
| `make crossed` | the block benches and the channel's benches at crossings of the locked corners into doc/crossed_corners.rst; hours, so CI does not run it |

## Documents

doc/datasheet.rst is the reference manual: design, ports, timing, characteristics with their views and
runs, the noise budget, the model, layouts and the crossed corners. doc/design_notes.rst keeps each design
failure met on the way with its cause and fix. doc/design_review.rst keeps the findings of the plan's review
with the test or run that covers each. doc/model_records.rst holds the model's records. signoff/pending
lists every row, cell and fault that is not met or not built yet, with its reason and best figure.
