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
column gain.

```
            sh_pixel_gm                 sh_tia                      4 x sh_bootswitch     sh_cds               sh_follower
 PDA ──┬── M1A ─ RDEG ─ M1B ──┐ DA/DB ─ folding nodes FA/FB    ┌─ SR_T ─ RT ┐ C_R ┐
       │  tails, clamps M5/M6 │         OTA, copy of the pair  ├─ SR_B ─ RB ┘      ├─ share ─ GP ─ NMOS SF ── OUTP ─┤1 pF
 PDB ──┴── reset M3 ◄─────────┴─ COLA/COLB (OTA outputs) ──────├─ SS_T ─ ST ┐ C_S ├─ CLR to VCMC 0.92 V
   (photodiode model, bench)     C_F/C_A feedback, SC-CMFB     └─ SS_B ─ SB ┘      └─ share ─ GN ─ NMOS SF ── OUTN ─┤1 pF
 sh_bias: IBIAS 10 uA to every bias and the CMFB reference.
 sh_sequencer (SystemVerilog) through kit standard cells: RST CLAMP XR SR_T SR_B SS_T SS_B CLR SH CM1 CM2
```

## Results

The figures below are from the whole run `signoff run signoff/shutterhold.toml -j 8` of 2026-12-20 04:36 on
commit 88993c6 (build/signoff/shutterhold/spec/table.md of that run); the fresh-clone CI run of commit 6e5beea
gave the same figures. Every channel bench simulates the
schematic channel (xschem netlists with junction areas and estimated wire loads, kit standard cells as
drivers, the Icarus sequencer in the loop) with the extracted layouts of sh_cds and sh_bootswitch inside
it, so the view is given as "schematic, extracted core". There is no model yet. The noise figures are
estimates from ngspice .noise runs of frozen states (benches/noise.sp says how). The photodiode model draws
every photocurrent from its node, as an n-well/p-substrate diode does.

| Row | Limit | Worst value | Where | View |
|---|---|---|---|---|
| readout_noise | at most 250 e- | 209.3 e- | ss_cold, 105 C | schematic, extracted core, .noise estimate |
| readout_noise_stretch (tt) | at most 150 e- | 189.1 e-, missed (stretch, gates nothing) | tt | schematic, extracted core, .noise estimate |
| settling (0.1% of 150 mV) | at most 50 ns | 30.4 ns | tt, 105 C | schematic, extracted core |
| settling_stretch (0.01%) | at most 50 ns | 38.6 ns | ff_hot | schematic, extracted core |
| nonlinearity (+-150 mV) | at most 0.5 %FS | 0.177 %FS | ss_cold | schematic, extracted core |
| droop (2 us, 105 C, fast) | at most 1 mV | 0.292 mV | ff_hot | schematic, extracted core |
| pedestal (mean + 3 sigma, 30 samples a corner) | within 6 mV | -4.64 mV (mean -0.98 mV, sigma 1.22 mV) | ff_hot, mismatch | schematic, extracted core |
| follower_saturation | at least 0 mV | 237.0 mV | ss_cold | schematic |
| function_typical | at most 0.5 %FS | 0.277 %FS | tt | schematic, extracted core |
| function_corners | at most 0.5 %FS | 0.300 %FS (0.277 at tt, 0.289 at ff_hot) | ss_cold | schematic, extracted core |
| ota_phase_margin | at least 55 deg | 88.3 deg | ff_hot, -40 C | schematic, extracted core |
| cm_phase_margin | at least 55 deg | 95.5 deg | ss_cold, -40 C | schematic, extracted core |
| reset_loop_phase_margin | at least 45 deg | 80.9 deg | ff_hot, 105 C | schematic, extracted core |
| startup | 1 | 1 at every corner | | schematic, extracted core |
| supply_current | at most 1.2 mA | 0.205 mA | tt | schematic, extracted core |
| model_gain | at most 3% | not built | | |
| sequencer_reset | 0 | 0 unknown outputs after reset | Icarus | RTL |
| sequencer_bench | 0 | not built (the bench around the model); `make tb` gives 0 failures of 34,472 checks | | RTL |
| flow_drc, flow_antenna, flow slacks | 0, 0, at least 0 ns | not built | | |

The drawn cells have configurations of their own (kind analog), run in the same CI job:

| Configuration | Row | Limit | Worst value | View |
|---|---|---|---|---|
| signoff/sh_cds.toml | share_gain (k_sh) | 0.40 to 0.48 | 0.4170 (ff_hot); 0.4223 at tt | extracted |
| signoff/sh_bootswitch.toml | track_error | at most 7 mV | 5.571 mV (ss_cold) | extracted |

Both pass DRC with no error and match LVS; sh_cds is 69.85 by 59.15 um and sh_bootswitch 447.8 um2
(signoff run of each configuration on the same tree). Their layout plots are doc/sh_cds_layout.png and
doc/sh_bootswitch_layout.png.

Every row not met or not built stands in signoff/pending with its reason, and the run's last line was
SIGNOFF OPEN: everything that failed is on that list (the model, the bench around it and the sequencer's
flow). Other figures of the same run: conversion gain 2.05 uV per electron at tt for a charge packet after
release (2.01 to 2.09 over the corners); the decay's gain is 1.22 to 1.28 times that, since the reset loop
holds part of the early decay on the diode at release (a frozen term, the same for every gate of a single
exponential); full scale 150 mV is about 73,000 e-. At full scale the pixel tails keep 50 mV (ss_cold) or
more above 4 kT/q, M1 keeps at least 770 mV of V_DS, and the column stays between 0.36 and 0.80 V.

The crossed corners (slow and hot at 1.08 V, fast and cold at 1.32 V, fast and hot at 1.08 V, skewed MOS at
both temperature ends, passives against the MOS corner) are in doc/crossed_corners.rst, made by `make
crossed` on commit 88993c6 outside CI (72 runs, schematic with the extracted core). Every bench meets every
row there except the decay at ff, 105 C, 1.08 V, whose tracking error is 0.521 %FS against 0.5; it stands
in signoff/pending with its cause.

![A gated frame at tt](doc/frame_tt.png)

The plot (made by `make plots`, doc/plots/frame.py, from the decay bench at tt, schematic with the extracted
core) shows the frame at gate delay 8 after the dark frame: the diodes held by the clamp from the laser
marker, release at 215 ns, the OTA outputs separating while the diode integrates, the signal sample at
595 ns and the share onto GP and GN, and the held output.

## Running it

Two commands, from a clone, on a machine of this kind (the kit, ngspice, xschem, Icarus, Yosys and
`signoff` installed):

    make frame    # builds the netlists and the sequencer from source, runs a gated decay at tt, prints the figures
    make test     # installs pytest if missing, runs the script tests and the sequencer's self-checking bench

`make frame` prints the decay bench's figures (track_err_pct, the gain per electron, the three gates'
signals, the gain ratio to a charge packet). `.ci/run` is the CI job: it installs what a fresh machine
lacks, builds everything, runs `make test`, then `signoff run` on each configuration in signoff/ and prints
signoff/pending. On this machine (8 cores) the whole of .ci/run took 1,523 s (25.4 minutes) on a fresh clone
of commit 6e5beea with an empty HOME, most of it the sign-off run of signoff/shutterhold.toml (24.6 minutes);
its figures are identical to those in the results table.

`signoff` is a tool this project needs: it judges every row of the specification from the project's own
benches (`signoff help`). Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that
everything that failed stands in signoff/pending. Other targets: `make budget` runs the noise bench at the
three corners and sets the budget script's estimates beside the .noise terms (build/budget/budget.md);
`make tb` runs the sequencer's Icarus bench alone. `make crossed` runs the block benches and the channel's
benches at crossings of the locked corners (corners/crossed.toml, `--at`) and writes
doc/crossed_corners.rst; it takes hours, so CI does not run it (BENCHES, CROSSINGS and JOBS narrow it).

## Blocks and ports

| Cell | Ports | Contents |
|---|---|---|
| sh_pixel_gm | PDA PDB DA DB COLA COLB RST CLAMP VCL VBN VSS | M1A/B 20/1 um at 15 uA with RDEG 8 kOhm between the sources and 15 uA tails (80/4 um); reset switches M3A/B (4/0.3 um) to the OTA outputs; clamps M5A/B (diodes) and M6A/B (OTA outputs) to VCL |
| sh_tia | COLA COLB FA FB VCMO VICM XR CM1 CM2 VBPS VBP VBPC VBNC VBNT VBNCM VDD VSS | folded-cascode OTA whose folding nodes FA/FB take the pixel's drains; weak-inversion fold sources M5/M9 (96/1 um) and top cascodes M10 (40/0.5 um); input pair copies the pixel's; C_F 25 fF, C_A 113 fF; SC-CMFB with 50 fF sense and 25 fF refresh caps |
| sh_bootswitch | IN OUT CLK VDD VSS | 1.5/0.13 um NMOS with its own 0.2 pF boost capacitor; drawn (layout/sh_bootswitch.tcl) |
| sh_cds | RT RB ST SB GP GN SHRB SHSB CLRB VCMC VDD VSS | C_R and C_S 0.2 pF as 4 + 4 common-centroid units with 16 dummies, 50 fF share caps, PMOS share switches with their own lines for C_R (SHRB) and C_S (SHSB), PMOS clear switches (CLRB); all three lines active low; drawn (layout/sh_cds.tcl) |
| sh_follower | GP GN OUTP OUTN VBN VSS VDD | NMOS followers 30/2 um and sinks 30/4 um at 25 uA |
| sh_bias | IBIAS VBNPIX VBPS VBP VBPC VBNC VBNT VBNCM VDD VSS | mirrors from the bench's 10 uA, cascode biases and the replica column that sets the CMFB reference |
| sh_channel (SPICE) | PDA PDB OUTP OUTN RST CLAMP XR SRT SRB SST SSB CLR SH CM1 CM2 IBIAS VCMO VCMC VDD VSS | the cells above with sg13g2_stdcell drivers on every control input; SH drives both share lines through their own inverters |
| sh_sequencer (SystemVerilog) | clk rst_n start gate_delay[5:0] int_len[6:0] → laser rst xr sr_b sr_t ss_b ss_t clr sh cm1 cm2 clamp valid | frame table below, 200 MHz |

Ports added to the plan's lists: DA/DB (pixel drains) and FA/FB (folding nodes), CLAMP and VCL, the
sequencer's clamp output, and separate share lines in sh_cds, so that a later digital-CDS mode can share
one capacitor alone. SHRB, SHSB and CLRB are active low, for the PMOS switches of sh_cds. The channel ties
the OTA's V_ICM to VCMO, the diodes' own reset level.

## Frame

| Clock (5 ns) | Event |
|---|---|
| 0 to 3 | SH and CLR on (both capacitors emptied into VCMC), RST and XR on |
| 1 to 18 | CM1 (k = 1, 5, ..., 17) and CM2 (k = 3, 7, ..., 15) refresh the CMFB; the phase restarts with each frame |
| 4, 5 | SH off, then SR_T and SR_B close on C_R |
| 24, 25 | reset sample: SR_B opens, then SR_T |
| 26 | SS_T and SS_B close on C_S |
| 35 | laser marker; CLAMP on |
| 33 + D | CLAMP off |
| 35 + D | release (RST off), D = 8 to 63 |
| S = 35 + D + L | signal sample: SS_B opens, SS_T a clock later; L = int_len, at least 76 |
| S + 2, S + 3 | CLR off, then SH on (share and hold) |
| S + 13 to S + 22 | valid |

The sequencer raises a shorter gate delay to 8 and a shorter int_len to 76. After a full-scale packet the
column settles with a time constant of 50 ns at ss, 1.08 V, 105 C and reaches 0.1% of its step 71 clocks
after release, so 76 clocks is the shortest integration for a settled column. A frame occupies clocks 0 to
S + 22, and a start during a frame is ignored.

## Noise budget

budget/budget.py sums the thermal and kT/C terms by hand formula at each corner's operating point (the
reference paper's Section IV, Eq. 11 to 18) and sets each beside the matching term of the noise bench's
.noise runs. The table below was written by `make budget` (mk/budget.mk) from the noise bench at the three
corners, each at its own temperature (27, -40 and 105 C), on the schematic channel with the extracted core,
on commit 88993c6; both columns are estimates. The hand formulas treat the two CDS samples as independent
and open loop, so they err high, and their total at ff_hot (264.8 e-) is above the row's 250 e- while the
.noise figure there is 198.2 e-. The follower term is the one where .noise is higher, since its sinks add to
kT/C of the 1 pF load.

| Corner | Term | Estimate (e- rms) | .noise (e- rms) | .noise / estimate |
|---|---|---|---|---|
| tt | pixel pair, rppd and tails | 104.5 | 62.4 | 0.597 |
| tt | OTA, column sources and CMFB | 212.3 | 165.6 | 0.780 |
| tt | kT/C of C_R and C_S | 34.0 | 20.5 | 0.603 |
| tt | share and CLR kT/C | 41.4 | 30.0 | 0.725 |
| tt | follower and its load | 42.3 | 55.8 | 1.317 |
| tt | sum of squares | 246.3 | 189.1 | 0.768 |
| ss_cold | pixel pair, rppd and tails | 95.5 | 58.1 | 0.609 |
| ss_cold | OTA, column sources and CMFB | 194.4 | 153.9 | 0.792 |
| ss_cold | kT/C of C_R and C_S | 29.9 | 17.7 | 0.592 |
| ss_cold | share and CLR kT/C | 36.0 | 29.3 | 0.813 |
| ss_cold | follower and its load | 38.6 | 49.6 | 1.286 |
| ss_cold | sum of squares | 224.9 | 175.2 | 0.779 |
| ff_hot | pixel pair, rppd and tails | 112.5 | 66.2 | 0.589 |
| ff_hot | OTA, column sources and CMFB | 227.7 | 172.1 | 0.756 |
| ff_hot | kT/C of C_R and C_S | 37.7 | 23.3 | 0.620 |
| ff_hot | share and CLR kT/C | 46.5 | 30.5 | 0.655 |
| ff_hot | follower and its load | 45.3 | 61.6 | 1.360 |
| ff_hot | sum of squares | 264.8 | 198.2 | 0.748 |

The largest term at every corner is the OTA's, with the column and fold sources that carry the pixel's and
the OTA pair's DC. Those sources run in weak inversion without degeneration, so that the fold node sits one
V_DSAT under VDD at 1.08 V and 105 C; each column node carries about 0.69 mS of noise conductance (budget
script at ff_hot), more than the plan's 0.3 mS, which is why the 150 e- stretch row is missed. The noise
bench's total at every corner and temperature is in the results table above (worst 209.3 e- at ss_cold,
105 C).

## Documents

doc/design_notes.rst keeps each design failure met on the way with its cause and fix. doc/design_review.rst
keeps the findings of the plan's review with the test or run that covers each. signoff/pending lists every
row, cell and fault that is not met or not built yet, with its reason and best figure.
