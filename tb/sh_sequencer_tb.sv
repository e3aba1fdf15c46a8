`timescale 1ns/1ps

module sh_sequencer_tb;

  localparam realtime PERIOD = 5.0;
  localparam int FRAMES = 15;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       start = 1'b0;
  logic [5:0] gate_delay = 6'd10;
  logic [6:0] int_len = 7'd48;
  logic       laser, rst, xr, sr_b, sr_t, ss_b, ss_t, clr, sh, cm1, cm2, clamp, valid;

  sh_sequencer dut (.*);

  wire [12:0] outputs = {valid, clamp, cm2, cm1, sh, clr, ss_t, ss_b, sr_t, sr_b, xr, rst, laser};

  always #(PERIOD / 2) clk = ~clk;

  // checks: every output against the table in the reference, the rest here
  bit armed = 1'b0;
  int passed = 0;
  int failures = 0;

  sh_frame_reference reference (
    .clk, .rst_n, .start, .gate_delay, .int_len, .observed (outputs), .armed,
    .expected (), .busy (), .k (), .delay (), .length (), .frames (), .passed (), .failed (), .unknowns ()
  );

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
        $display("FAIL %0.2f ns: %s (frame %0d, k = %0d, busy %0d)", $realtime, what, reference.frames, reference.k,
                 reference.busy);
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
    if (armed) begin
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
    while (reference.busy) @(negedge clk);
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
    wait (reference.frames == 10);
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
    while (reference.busy) @(negedge clk);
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
    while (reference.k != 39) @(negedge clk);
    @(posedge clk);
    #1.3 rst_n = 1'b0;
    settle(3);
    rst_n = 1'b1;
    settle(10);
    frame(10, 48);

    check(reference.frames == FRAMES, $sformatf("%0d frames run, %0d planned", reference.frames, FRAMES));

    passed = passed + reference.passed;
    failures = failures + reference.failed;
    $display("failures = %0d", failures);
    $display("unknowns = %0d", reference.unknowns);
    $display("%0d passed, %0d failed", passed, failures);
    if (failures != 0)
      $fatal(0);
    $finish(0);
  end

endmodule
