`timescale 1ns/1ps

// Every voltage is a differential (A less B, or P less N) in volts and every time constant in seconds. The
// inputs q_a and q_b are the charge drawn from each diode node since time zero.
module sh_channel_model #(
  // diode node
  parameter real C_PD           = 200e-15,
  parameter real FOLLOW         = 0.0,
  // reset loop through the pixel's feedback switches, and the clamp
  parameter real Z_LOOP         = 0.0,
  parameter real TAU_LOOP       = 1e-9,
  parameter real Z_CLAMP        = 0.0,
  parameter real TAU_CLAMP      = 1e-10,
  // column
  parameter real A_COL          = 0.0,
  parameter real TAU_COL        = 1e-9,
  // share network, follower and hold
  parameter real K_SH           = 0.0,
  parameter real A_SF           = 0.0,
  parameter real TAU_OUT        = 1e-9,
  parameter real TAU_DROOP      = 1.0,
  // at the output: pedestal of a dark frame, and its spread from channel to channel
  parameter real PEDESTAL       = 0.0,
  parameter real PEDESTAL_SIGMA = 0.0,
  // readout noise referred to C_PD, drawn once a frame
  parameter real NOISE_E        = 0.0,
  parameter bit  NOISY          = 1'b1,
  parameter int  SEED           = 1,
  parameter real STEP_NS        = 0.02
) (
  input  logic rst,
  input  logic clamp,
  input  logic sr_b,
  input  logic ss_b,
  input  logic clr,
  input  logic sh,
  input  real  q_a,
  input  real  q_b,
  output real  v_pd,
  output real  v_col,
  output real  v_g,
  output real  v_out
);

  localparam real ELECTRON = 1.602176634e-19;
  localparam real STEP = STEP_NS * 1e-9;

  // column volts per coulomb drawn from PDA after release
  localparam real COL_PER_CHARGE = A_COL * (1.0 - FOLLOW) / C_PD;

  int  seed = SEED;
  real offset;
  real q_last = 0.0;
  real i_pd;
  real v_reset, v_signal;

  function automatic real gauss();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // share of the way to its target that a first-order node keeps after one step
  real keep_clamp, keep_loop, keep_col, keep_out, keep_droop;

  function automatic real relax(real value, real target, real keep);
    return target + (value - target) * keep;
  endfunction

  initial begin
    keep_clamp = $exp(-STEP / TAU_CLAMP);
    keep_loop  = $exp(-STEP / TAU_LOOP);
    keep_col   = $exp(-STEP / TAU_COL);
    keep_out   = $exp(-STEP / TAU_OUT);
    keep_droop = $exp(-STEP / TAU_DROOP);
    v_pd     = 0.0;
    v_col    = 0.0;
    v_g      = 0.0;
    v_out    = 0.0;
    v_reset  = 0.0;
    v_signal = 0.0;
    offset   = NOISY ? PEDESTAL_SIGMA * gauss() : 0.0;
  end

  // diode, column, gates and output, one step at a time
  always #(STEP_NS) begin
    i_pd   = (q_a - q_b - q_last) / STEP;
    q_last = q_a - q_b;

    if (clamp) begin
      v_pd  = relax(v_pd, -Z_CLAMP * i_pd, keep_clamp);
      v_col = 0.0;
    end else if (rst) begin
      v_pd  = relax(v_pd, -Z_LOOP * i_pd, keep_loop);
      v_col = v_pd;
    end else begin
      v_pd  = v_pd - (1.0 - FOLLOW) * i_pd * STEP / C_PD;
      v_col = relax(v_col, A_COL * v_pd, keep_col);
    end

    if (sh && !clr)
      v_g = v_g * keep_droop;
    else if (clr)
      v_g = 0.0;

    v_out = relax(v_out, A_SF * v_g + offset, keep_out);
  end

  // samples, taken as the bottom plates open
  always @(negedge sr_b) v_reset = v_col;

  always @(negedge ss_b) v_signal = v_col + (NOISY ? NOISE_E * ELECTRON * COL_PER_CHARGE * gauss() : 0.0);

  // share of C_S against C_R once the gates are released
  always @(posedge sh) begin
    if (!clr)
      v_g = K_SH * (v_signal - v_reset) + PEDESTAL / A_SF;
  end

endmodule
