// written by model/params.py from the block runs of tt (model bench); do not edit
`define SH_MODEL_PARAMS \
  .C_PD(2.000000000e-13), \
  .FOLLOW(6.479038173e-06), \
  .Z_LOOP(5.054564980e+03), \
  .TAU_LOOP(2.962492696e-09), \
  .Z_CLAMP(1.125220981e+03), \
  .TAU_CLAMP(3.132372594e-10), \
  .A_COL(-8.201998614e+00), \
  .TAU_COL(3.731742652e-08), \
  .K_SH(4.156990000e-01), \
  .A_SF(8.781780000e-01), \
  .TAU_OUT(3.187707021e-09), \
  .TAU_DROOP(7.872789131e-03), \
  .PEDESTAL(-3.487000000e-04), \
  .PEDESTAL_SIGMA(8.637585721e-04), \
  .NOISE_E(1.177970000e+02)
