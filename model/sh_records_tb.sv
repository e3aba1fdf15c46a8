`timescale 1ns/1ps
`include "sh_model_params.svh"

// the noise record runs its dark frames with a coarse step, which the first-order nodes take exactly
`ifndef RECORD_STEP
`define RECORD_STEP 0.05
`endif
`ifndef RECORD_NOISY
`define RECORD_NOISY 1'b0
`endif

// Records too long for the transistors, on the model driven by the sequencer. +record= picks one:
//   linearity  64 charge packets after release, -150 to +150 mV held, each against a dark frame's level
//   lifetime   the decay's gain per gated electron over a packet's, lifetimes 1 to 20 ns at gate delay 8
//   noise      the held output of dark frames (+frames=, 10,000 by default), noise and pedestal spread on
// Each prints one line per point (name = value lines are the summary).
module sh_records_tb;

  localparam real PERIOD = 5.0;
  localparam real FEMTO = 1e-15;
  localparam real ELECTRON = 1.602176634e-19;
  localparam int  DELAY = 8;
  localparam int  LENGTH = 76;
  // release and signal sample of a frame at DELAY and LENGTH, after its first edge
  localparam real RELEASE = PERIOD * (35 + DELAY);

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic [5:0] gate_delay = 6'(DELAY);
  logic [6:0] int_len = 7'(LENGTH);
  logic laser, rst, xr, sr_b, sr_t, ss_b, ss_t, clr, sh, cm1, cm2, clamp, valid;
  real  q_a, q_b, v_pd, v_col, v_g, v_out;

  sh_sequencer sequencer (
    .clk, .rst_n, .start, .gate_delay, .int_len,
    .laser, .rst, .xr, .sr_b, .sr_t, .ss_b, .ss_t, .clr, .sh, .cm1, .cm2, .clamp, .valid
  );

  sh_photodiode #(.STEP_NS(`RECORD_STEP)) light (.q_a, .q_b);

  sh_channel_model #(`SH_MODEL_PARAMS, .NOISY(`RECORD_NOISY), .SEED(7), .STEP_NS(`RECORD_STEP)) channel (
    .rst, .clamp, .sr_b, .ss_b, .clr, .sh, .q_a, .q_b, .v_pd, .v_col, .v_g, .v_out
  );

  initial begin
    #2.55;
    forever begin
      clk = 1'b1;
      #(PERIOD / 2);
      clk = 1'b0;
      #(PERIOD / 2);
    end
  end

  // a frame is asked for at a falling edge and starts on the next rising edge
  task automatic request(output real t_frame);
    @(negedge clk);
    start = 1'b1;
    t_frame = $realtime + PERIOD / 2;
  endtask

  // the held output at k = S + 20 of the frame that starts at t_frame, at gate delay d
  task automatic held_output(input int d, input real t_frame, output real held);
    @(posedge clk);
    if ($realtime != t_frame)
      $fatal(1, "frame started at %.2f ns, planned %.2f ns", $realtime, t_frame);
    @(negedge clk);
    start = 1'b0;
    #(t_frame + PERIOD * (35 + d + LENGTH + 20) - $realtime);
    held = v_out;
    repeat (8) @(negedge clk);
  endtask

  task automatic packet_frame(input real q, output real held);
    real t_frame;
    request(t_frame);
    if (q != 0.0)
      light.packet(t_frame + RELEASE + PERIOD, (q < 0) ? -q : q, q < 0);
    held_output(DELAY, t_frame, held);
  endtask

  task automatic linearity();
    real dark, held, full_charge, gain, charge, worst, residual;
    real charges [64];
    real outputs [64];
    real sum_q, sum_v, sum_qq, sum_qv, offset;

    packet_frame(0.0, dark);
    packet_frame(8 * FEMTO, held);
    // charge for 150 mV held, from a packet of 8 fC
    full_charge = 8 * FEMTO * 0.150 / (held - dark);
    if (full_charge < 0) full_charge = -full_charge;

    sum_q = 0.0; sum_v = 0.0; sum_qq = 0.0; sum_qv = 0.0;
    for (int i = 0; i < 64; i++) begin
      charges[i] = full_charge * (-1.0 + 2.0 * i / 63.0);
      packet_frame(charges[i], held);
      outputs[i] = held;
      sum_q += charges[i]; sum_v += outputs[i]; sum_qq += charges[i] * charges[i]; sum_qv += charges[i] * outputs[i];
    end
    gain = (64 * sum_qv - sum_q * sum_v) / (64 * sum_qq - sum_q * sum_q);
    offset = (sum_v - gain * sum_q) / 64;
    worst = 0.0;
    for (int i = 0; i < 64; i++) begin
      residual = 100.0 * (outputs[i] - offset - gain * charges[i]) / 0.150;
      $display("point %0d charge_fc %.5f held_mv %.5f residual_pct %.6f", i, charges[i] / FEMTO, 1e3 * outputs[i], residual);
      if (residual < 0) residual = -residual;
      if (residual > worst) worst = residual;
    end
    $display("points = 64");
    $display("full_scale_fc = %.5f", full_charge / FEMTO);
    $display("gain_uv_per_e = %.5f", 1e6 * gain * ELECTRON);
    $display("inl_pct = %.6f", worst);
  endtask

  // light timed so that release comes six lifetimes after it, but not before the laser marker's clock
  task automatic lifetime();
    real taus [9] = '{1.0, 2.0, 3.0, 5.0, 7.0, 10.0, 12.0, 15.0, 20.0};
    real dark, packet, held, t_frame, packet_gain, t_light, electrons, i_fl;

    packet_frame(0.0, dark);
    packet_frame(8 * FEMTO, packet);
    packet_gain = (packet - dark) / (8 * FEMTO / ELECTRON);

    foreach (taus[i]) begin
      t_light = RELEASE - 6.0 * taus[i];
      if (t_light < 176.0) t_light = 176.0;
      // drift current for about 5 fC between release and the sample
      electrons = $exp(-(RELEASE - t_light) / taus[i]);
      i_fl = 5 * FEMTO / (1e-9 * taus[i] * electrons);
      request(t_frame);
      light.shot(t_frame + t_light, i_fl, taus[i], 0.0);
      held_output(DELAY, t_frame, held);
      electrons = i_fl * 1e-9 * taus[i] * ($exp(-(RELEASE - t_light) / taus[i])
                  - $exp(-(RELEASE + PERIOD * LENGTH - t_light) / taus[i])) / ELECTRON;
      $display("lifetime_ns %.1f light_ns %.1f i_fl_ua %.4f ratio %.5f", taus[i], t_light, 1e6 * i_fl,
               (held - dark) / electrons / packet_gain);
    end
    $display("packet_gain_uv_per_e = %.5f", 1e6 * packet_gain);
  endtask

  task automatic noise(input int frames);
    real held, sum, sum_sq, mean, sigma, gain;
    real dark, packet, t_frame;

    if (!`RECORD_NOISY)
      $fatal(1, "the noise record needs RECORD_NOISY");

    packet_frame(0.0, dark);
    packet_frame(8 * FEMTO, packet);
    gain = (packet - dark) / (8 * FEMTO / ELECTRON);

    sum = 0.0; sum_sq = 0.0;
    for (int i = 0; i < frames; i++) begin
      request(t_frame);
      held_output(DELAY, t_frame, held);
      $display("frame %0d held_mv %.6f", i, 1e3 * held);
      sum += held;
      sum_sq += held * held;
    end
    mean = sum / frames;
    sigma = $sqrt((sum_sq - frames * mean * mean) / (frames - 1));
    $display("frames = %0d", frames);
    $display("mean_mv = %.5f", 1e3 * mean);
    $display("sigma_mv = %.5f", 1e3 * sigma);
    $display("gain_uv_per_e = %.5f", 1e6 * gain);
    $display("noise_e = %.3f", sigma / gain);
  endtask

  initial begin
    string record;
    int frames;

    if (!$value$plusargs("record=%s", record))
      $fatal(1, "give +record=linearity, lifetime or noise");
    if (!$value$plusargs("frames=%d", frames))
      frames = 10000;

    #20.05 rst_n = 1'b1;
    repeat (4) @(negedge clk);

    if (record == "linearity")
      linearity();
    else if (record == "lifetime")
      lifetime();
    else if (record == "noise")
      noise(frames);
    else
      $fatal(1, "unknown record %s", record);
    $finish(0);
  end

endmodule
