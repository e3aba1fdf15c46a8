// written by model/params.py from the block runs of tt (model bench); do not edit
`define SH_MODEL_PARAMS \
  .C_PD(2.000000000e-13), \
  .FOLLOW(1.119786048e-01), \
  .Z_LOOP(5.058648416e+03), \
  .TAU_LOOP(3.069462451e-09), \
  .Z_CLAMP(1.125277980e+03), \
  .TAU_CLAMP(3.374971385e-10), \
  .A_COL(-8.200299994e+00), \
  .TAU_COL(3.708717606e-08), \
  .K_SH(4.156990000e-01), \
  .A_SF(8.781780000e-01), \
  .TAU_OUT(3.187707021e-09), \
  .TAU_DROOP(7.872789131e-03), \
  .PEDESTAL(-3.487000000e-04), \
  .PEDESTAL_SIGMA(9.027256743e-04), \
  .NOISE_E(1.328860000e+02)
