`timescale 1ns/1ps
`include "sh_model_params.svh"

// The sequencer driving the channel model through frames at several gate delays and integration lengths,
// the int_len floor and back-to-back frames. Every cycle's outputs are checked against the frame table, and
// every frame's held output against the charge that the table's window lets in.
module sh_sequencer_model_tb;

  localparam real PERIOD = 5.0;
  localparam real FULL_SCALE = 0.150;
  // the nonlinearity row, in %FS
  localparam real TRACK_LIMIT_PCT = 0.5;
  // the held output moves less than this over the valid window
  localparam real SETTLED = 0.15e-3;
  localparam real STEP_NS = 0.05;
  localparam int  FRAMES = 14;
  localparam real FEMTO = 1e-15;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic [5:0] gate_delay = 6'd8;
  logic [6:0] int_len = 7'd76;
  logic laser, rst, xr, sr_b, sr_t, ss_b, ss_t, clr, sh, cm1, cm2, clamp, valid;
  real  q_a, q_b, v_pd, v_col, v_g, v_out;

  wire [12:0] outputs = {valid, clamp, cm2, cm1, sh, clr, ss_t, ss_b, sr_t, sr_b, xr, rst, laser};

  sh_sequencer sequencer (
    .clk, .rst_n, .start, .gate_delay, .int_len,
    .laser, .rst, .xr, .sr_b, .sr_t, .ss_b, .ss_t, .clr, .sh, .cm1, .cm2, .clamp, .valid
  );

  // every output against the table, half a cycle after each edge, once out of reset
  sh_frame_reference reference (
    .clk, .rst_n, .start, .gate_delay, .int_len, .observed (outputs), .armed (rst_n),
    .expected (), .busy (), .k (), .delay (), .length (), .frames (), .passed (), .failed (), .unknowns ()
  );

  sh_photodiode #(.STEP_NS(STEP_NS)) light (.q_a, .q_b);

  // noiseless: this bench checks the timing, and the noise record checks the noise
  sh_channel_model #(`SH_MODEL_PARAMS, .NOISY(1'b0), .STEP_NS(STEP_NS)) channel (
    .rst, .clamp, .sr_b, .ss_b, .clr, .sh, .q_a, .q_b, .v_pd, .v_col, .v_g, .v_out
  );

  always #(PERIOD / 2) clk = ~clk;

  int passed = 0;
  int failures = 0;

  task automatic check(bit ok, string what);
    if (ok) begin
      passed++;
    end else begin
      failures++;
      if (failures <= 20)
        $display("FAIL %0.2f ns: %s (frame %0d, k = %0d)", $realtime, what, reference.frames, reference.k);
    end
  endtask

  // light of each frame, placed by the table: a packet one clock after release that counts, one 30 ns
  // before release that the reset loop absorbs, and one 10 ns after the signal sample that the frame misses
  real charge_fc [FRAMES] = '{0.0, 6.0, 9.0, -6.0, 3.0, 11.0, -11.0, 5.0, 2.0, 8.0, -2.0, 10.0, 1.0, -9.0};
  real charge [FRAMES];
  real held [FRAMES];

  always @(posedge clk) begin
    real t_frame, t_release, t_sample;
    int  f;
    #0.001;
    if (reference.busy && reference.k == 0) begin
      f = reference.frames - 1;
      t_frame   = $realtime - 0.001;
      t_release = t_frame + PERIOD * (35 + reference.delay);
      t_sample  = t_frame + PERIOD * (35 + reference.delay + reference.length);
      charge[f] = charge_fc[f] * FEMTO;
      light.packet(t_release + PERIOD, (charge[f] < 0) ? -charge[f] : charge[f], charge[f] < 0);
      light.packet(t_release - 30.0, 2.0 * FEMTO);
      light.packet(t_sample + 10.0, 3.0 * FEMTO, 1'b1);
    end
  end

  // the held output over the valid window
  real first_valid;

  always @(negedge clk) begin
    if (reference.busy && reference.expected[12]) begin
      if (reference.k == 35 + reference.delay + reference.length + 13)
        first_valid = v_out;
      if (reference.k == 35 + reference.delay + reference.length + 22) begin
        held[reference.frames - 1] = v_out;
        check((v_out - first_valid) < SETTLED && (first_valid - v_out) < SETTLED,
              $sformatf("held output moved %.3f mV over the valid window", 1e3 * (v_out - first_valid)));
      end
    end
  end

  task automatic frame(int d, int l);
    @(negedge clk);
    gate_delay = 6'(d);
    int_len    = 7'(l);
    start      = 1'b1;
    @(negedge clk);
    start = 1'b0;
    while (reference.busy) @(negedge clk);
    repeat (3) @(negedge clk);
  endtask

  initial begin
    real sum_q, sum_v, sum_qq, sum_qv, gain, offset, worst;

    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (10) @(negedge clk);

    frame(8, 76);
    frame(8, 76);
    frame(10, 76);
    frame(12, 76);
    frame(8, 40);
    frame(3, 76);
    frame(20, 100);
    frame(63, 127);

    // start held high: three frames back to back
    @(negedge clk);
    gate_delay = 6'd10;
    int_len    = 7'd80;
    start      = 1'b1;
    wait (reference.frames == 11);
    @(negedge clk);
    start = 1'b0;
    while (reference.busy) @(negedge clk);

    // start again on the first idle cycle after a frame, twice, then the floor once more
    @(negedge clk);
    gate_delay = 6'd12;
    int_len    = 7'd76;
    start      = 1'b1;
    @(negedge clk);
    start = 1'b0;
    while (reference.busy) @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    while (reference.busy) @(negedge clk);
    frame(8, 76);
    repeat (20) @(negedge clk);

    check(reference.frames == FRAMES, $sformatf("%0d frames run, %0d planned", reference.frames, FRAMES));

    // held output against the window's charge: a straight line through every frame
    sum_q = 0.0; sum_v = 0.0; sum_qq = 0.0; sum_qv = 0.0;
    for (int f = 0; f < FRAMES; f++) begin
      sum_q  += charge[f];
      sum_v  += held[f];
      sum_qq += charge[f] * charge[f];
      sum_qv += charge[f] * held[f];
    end
    gain   = (FRAMES * sum_qv - sum_q * sum_v) / (FRAMES * sum_qq - sum_q * sum_q);
    offset = (sum_v - gain * sum_q) / FRAMES;
    worst  = 0.0;
    for (int f = 0; f < FRAMES; f++) begin
      real error_pct;
      error_pct = 100.0 * (held[f] - offset - gain * charge[f]) / FULL_SCALE;
      if (error_pct < 0) error_pct = -error_pct;
      if (error_pct > worst) worst = error_pct;
      check(error_pct <= TRACK_LIMIT_PCT,
            $sformatf("frame %0d holds %.3f mV for %.1f fC, %.3f %%FS off the line", f + 1, 1e3 * held[f],
                      charge[f] / FEMTO, error_pct));
    end

    $display("gain_mv_per_fc = %.4f", 1e3 * gain * FEMTO);
    $display("track_err_pct = %.4f", worst);
    passed = passed + reference.passed;
    failures = failures + reference.failed;
    $display("unknown_outputs = %0d", reference.unknowns);
    $display("%0d passed, %0d failed", passed, failures);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
