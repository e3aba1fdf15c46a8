`timescale 1ns/1ps
`include "sh_model_params.svh"

// The model bench's frames through the sequencer and the model, timed as model/frame.sp times them for the
// transistors: a dark frame, a charge packet after release, a gated decay at the decay bench's lifetime, and
// a decay at a shorter lifetime that only the model runs here. Prints name = value lines.
module sh_model_frames_tb;

  localparam real PERIOD = 5.0;
  localparam real FIRST_FRAME = 352.55;
  localparam real FRAME_SPACING = 720.0;
  localparam int  FRAMES = 4;
  // the held output is read at k = S + 20 of the frame (S = 35 + 8 + 76)
  localparam real READ_AT = 695.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic [5:0] gate_delay = 6'd8;
  logic [6:0] int_len = 7'd76;
  logic laser, rst, xr, sr_b, sr_t, ss_b, ss_t, clr, sh, cm1, cm2, clamp, valid;
  real  q_a, q_b, v_pd, v_col, v_g, v_out;

  sh_sequencer sequencer (
    .clk, .rst_n, .start, .gate_delay, .int_len,
    .laser, .rst, .xr, .sr_b, .sr_t, .ss_b, .ss_t, .clr, .sh, .cm1, .cm2, .clamp, .valid
  );

  sh_photodiode light (.q_a, .q_b);

  // noiseless, as the transistor frames are
  sh_channel_model #(`SH_MODEL_PARAMS, .NOISY(1'b0)) channel (
    .rst, .clamp, .sr_b, .ss_b, .clr, .sh, .q_a, .q_b, .v_pd, .v_col, .v_g, .v_out
  );

  // light settings, as model/frame.sp takes them
  real q_pkt = 8e-15;
  real i_fl_a = 46e-6, tau_a = 10e-9, light_a = 176.0, q_exc = 200e-15;
  real i_fl_b = 86e-6, tau_b = 3e-9, light_b = 197.0;

  real t_rel [FRAMES];
  real t_smp [FRAMES];
  int  frame = -1;

  // clock rising at 2.55 ns + n 5 ns, as the rig's
  initial begin
    #2.55;
    forever begin
      clk = 1'b1;
      #(PERIOD / 2);
      clk = 1'b0;
      #(PERIOD / 2);
    end
  end

  always @(negedge rst) if (frame >= 0) t_rel[frame] = $realtime;
  always @(negedge ss_b) if (frame >= 0) t_smp[frame] = $realtime;

  function automatic real frame_start(int f);
    return FIRST_FRAME + FRAME_SPACING * f;
  endfunction

  initial begin
    real held [FRAMES];

    void'($value$plusargs("q_pkt=%f", q_pkt));
    void'($value$plusargs("i_fl_a=%f", i_fl_a));
    void'($value$plusargs("tau_a=%f", tau_a));
    void'($value$plusargs("light_a=%f", light_a));
    void'($value$plusargs("i_fl_b=%f", i_fl_b));
    void'($value$plusargs("tau_b=%f", tau_b));
    void'($value$plusargs("light_b=%f", light_b));

    light.packet(frame_start(1) + 225.0, q_pkt);
    light.shot(frame_start(2) + light_a, i_fl_a, tau_a * 1e9, q_exc);
    light.shot(frame_start(3) + light_b, i_fl_b, tau_b * 1e9, q_exc);

    #20.05 rst_n = 1'b1;

    for (int f = 0; f < FRAMES; f++) begin
      #(frame_start(f) - 2.55 - $realtime);
      start = 1'b1;
      frame = f;
      #5.0 start = 1'b0;
      #(frame_start(f) + READ_AT - $realtime);
      held[f] = v_out;
    end

    $display("q_pkt_c = %.6e", q_pkt);
    $display("i_fl_a = %.6e", i_fl_a);
    $display("tau_fl_s = %.6e", tau_a);
    $display("i_fl_b = %.6e", i_fl_b);
    $display("tau_fl_b_s = %.6e", tau_b);
    for (int f = 0; f < FRAMES; f++) begin
      $display("out_f%0d = %.9e", f, held[f]);
      $display("trel_f%0d = %.9e", f, t_rel[f] * 1e-9);
      $display("tsmp_f%0d = %.9e", f, t_smp[f] * 1e-9);
    end
    $display("t0_f2 = %.9e", (frame_start(2) + light_a) * 1e-9);
    $display("t0_f3 = %.9e", (frame_start(3) + light_b) * 1e-9);
    $finish(0);
  end

endmodule
