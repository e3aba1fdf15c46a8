// written by model/params.py from the block runs of tt (model bench); do not edit
`define SH_MODEL_PARAMS \
  .C_PD(2.000000000e-13), \
  .FOLLOW(6.284704894e-02), \
  .Z_LOOP(7.886054416e+03), \
  .TAU_LOOP(4.640079041e-09), \
  .Z_CLAMP(3.532872720e+02), \
  .TAU_CLAMP(9.661552229e-11), \
  .A_COL(-7.438965500e+00), \
  .TAU_COL(4.140208174e-08), \
  .K_SH(4.134130000e-01), \
  .A_SF(8.783850000e-01), \
  .TAU_OUT(3.168047957e-09), \
  .TAU_DROOP(7.687715040e-03), \
  .PEDESTAL(-3.601000000e-04), \
  .PEDESTAL_SIGMA(8.996552708e-04), \
  .NOISE_E(1.890640000e+02)
