`timescale 1ns/1ps

module sh_sequencer_tb;

  localparam realtime PERIOD = 5.0;
  localparam int FRAMES = 15;

  // bit positions, as in the co-simulation vector
  localparam int LASER = 0, RST = 1, XR = 2, SR_B = 3, SR_T = 4, SS_B = 5, SS_T = 6;
  localparam int CLR = 7, SH = 8, CM1 = 9, CM2 = 10, CLAMP = 11, VALID = 12;

  string names [13] = '{"laser", "rst", "xr", "sr_b", "sr_t", "ss_b", "ss_t",
                        "clr", "sh", "cm1", "cm2", "clamp", "valid"};

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       start = 1'b0;
  logic [5:0] gate_delay = 6'd10;
  logic [6:0] int_len = 7'd48;
  logic       laser, rst, xr, sr_b, sr_t, ss_b, ss_t, clr, sh, cm1, cm2, clamp, valid;

  sh_sequencer dut (.*);

  wire [12:0] outputs = {valid, clamp, cm2, cm1, sh, clr, ss_t, ss_b, sr_t, sr_b, xr, rst, laser};

  always #(PERIOD / 2) clk = ~clk;

  // reference, from the frame table
  bit ref_busy = 1'b0;
  bit ref_cleared = 1'b1;
  int ref_k = 0;
  int ref_delay = 8;
  int ref_length = 76;
  int ref_phase = 3;
  int ref_frames = 0;

  function automatic int frame_end(int delay, int length);
    return 35 + delay + length + 22;
  endfunction

  // the phase count starts at 0 on the first cycle after reset is released
  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ref_busy    = 1'b0;
      ref_cleared = 1'b1;
      ref_k       = 0;
      ref_phase   = 3;
    end else begin
      ref_phase = (ref_phase + 1) % 4;
      if (ref_busy) begin
        if (ref_k == frame_end(ref_delay, ref_length))
          ref_busy = 1'b0;
        else
          ref_k = ref_k + 1;
      end else if (start) begin
        ref_busy    = 1'b1;
        ref_cleared = 1'b0;
        ref_k       = 0;
        ref_phase   = 3;
        ref_delay   = (gate_delay < 8) ? 8 : gate_delay;
        ref_length  = (int_len < 76) ? 76 : int_len;
        ref_frames  = ref_frames + 1;
      end
    end
  end

  function automatic logic [12:0] expected(bit busy, bit cleared, int k, int d, int l, int phase);
    int s;
    bit refresh;
    logic [12:0] v;

    s = 35 + d + l;
    v = '0;
    if (!busy) begin
      v[SH]  = 1'b1;
      v[RST] = 1'b1;
      v[CLR] = cleared;
      v[XR]  = cleared;
      refresh = 1'b1;
    end else begin
      v[CLR]   = k <= s + 1;
      v[SH]    = k <= 3 || k >= s + 3;
      v[RST]   = k <= 34 + d || k >= s + 2;
      v[XR]    = k <= 3;
      v[SR_B]  = k >= 5 && k <= 23;
      v[SR_T]  = k >= 5 && k <= 24;
      v[SS_B]  = k >= 26 && k <= s - 1;
      v[SS_T]  = k >= 26 && k <= s;
      v[LASER] = k == 35;
      v[CLAMP] = k >= 35 && k <= 32 + d;
      v[VALID] = k >= s + 13 && k <= s + 22;
      refresh  = k <= 18;
    end
    v[CM1] = refresh && phase == 0;
    v[CM2] = refresh && phase == 2;
    return v;
  endfunction

  // checks
  int passed = 0;
  int failures = 0;
  int unknowns = 0;
  bit armed = 1'b0;
  realtime last_clock = -1.0;
  realtime last_reset = -1.0;
  logic prev_cm1 = 1'b0;
  logic prev_cm2 = 1'b0;

  task automatic check(bit ok, string what);
    if (ok) begin
      passed = passed + 1;
    end else begin
      failures = failures + 1;
      if (failures <= 20)
        $display("FAIL %0.2f ns: %s (frame %0d, k = %0d, busy %0d)", $realtime, what, ref_frames, ref_k, ref_busy);
    end
  endtask

  always @(negedge rst_n) begin
    armed = 1'b1;
    last_reset = $realtime;
  end

  always @(posedge clk) last_clock = $realtime;

  always @(outputs) begin
    if (armed)
      check($realtime == last_clock || $realtime == last_reset, "output moved between clock edges");
  end

  always @(negedge clk) begin
    logic [12:0] want;

    if (armed) begin
      want = expected(ref_busy, ref_cleared, ref_k, ref_delay, ref_length, ref_phase);
      for (int i = 0; i < 13; i++) begin
        if ($isunknown(outputs[i]))
          unknowns = unknowns + 1;
        check(outputs[i] === want[i], $sformatf("%s is %b, table says %b", names[i], outputs[i], want[i]));
      end
      check(!(cm1 && cm2), "cm1 and cm2 overlap");
      check(!(cm1 && prev_cm2) && !(cm2 && prev_cm1), "cm1 and cm2 not separated by a low cycle");
      prev_cm1 = cm1;
      prev_cm2 = cm2;
    end
  end

  // stimulus
  task automatic settle(int cycles);
    repeat (cycles) @(negedge clk);
  endtask

  task automatic wait_idle();
    while (ref_busy) @(negedge clk);
  endtask

  task automatic frame(int delay, int length);
    @(negedge clk);
    gate_delay = 6'(delay);
    int_len    = 7'(length);
    start      = 1'b1;
    @(negedge clk);
    start = 1'b0;
    wait_idle();
    settle(5);
  endtask

  initial begin
    #1 rst_n = 1'b0;
    settle(3);
    rst_n = 1'b1;
    settle(10);

    frame(8, 48);
    frame(10, 48);
    frame(12, 48);
    frame(63, 127);
    frame(8, 4);
    frame(3, 48);
    frame(0, 1);

    // start held high, three frames back to back
    @(negedge clk);
    gate_delay = 6'd10;
    int_len    = 7'd48;
    start      = 1'b1;
    wait (ref_frames == 10);
    settle(20);
    start = 1'b0;
    wait_idle();

    // start pulsed again on the first idle cycle
    @(negedge clk);
    gate_delay = 6'd12;
    int_len    = 7'd20;
    start      = 1'b1;
    @(negedge clk);
    start = 1'b0;
    @(negedge clk);
    while (ref_busy) @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    wait_idle();
    settle(5);

    // start and new settings during a frame are ignored
    @(negedge clk);
    gate_delay = 6'd12;
    int_len    = 7'd48;
    start      = 1'b1;
    @(negedge clk);
    start = 1'b0;
    settle(40);
    gate_delay = 6'd30;
    int_len    = 7'd100;
    start      = 1'b1;
    settle(2);
    start = 1'b0;
    settle(55);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    wait_idle();
    settle(5);

    // asynchronous reset 1.3 ns into cycle k = 40
    @(negedge clk);
    gate_delay = 6'd10;
    int_len    = 7'd48;
    start      = 1'b1;
    @(negedge clk);
    start = 1'b0;
    while (ref_k != 39) @(negedge clk);
    @(posedge clk);
    #1.3 rst_n = 1'b0;
    settle(3);
    rst_n = 1'b1;
    settle(10);
    frame(10, 48);

    check(ref_frames == FRAMES, $sformatf("%0d frames run, %0d planned", ref_frames, FRAMES));

    $display("failures = %0d", failures);
    $display("unknowns = %0d", unknowns);
    $display("%0d passed, %0d failed", passed, failures);
    if (failures != 0)
      $fatal(0);
    $finish(0);
  end

endmodule
