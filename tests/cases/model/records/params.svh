// written by model/params.py from the block runs of test; do not edit
`define SH_MODEL_PARAMS \
  .A_SF(8.8e-01), \
  .NOISE_E(2.005012531e+02)
