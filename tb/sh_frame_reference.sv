`timescale 1ns/1ps

// The sequencer's frame table, cycle by cycle, as the testbenches' reference. Its state moves on the same
// clock edges as the sequencer's, so `expected` holds the outputs that the table gives for the current cycle,
// and half a cycle after each edge, while armed, every bit of `observed` is checked against it.
module sh_frame_reference (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [5:0]  gate_delay,
  input  logic [6:0]  int_len,
  input  logic [12:0] observed,
  input  bit          armed,
  output logic [12:0] expected,
  output bit          busy,
  output int          k,
  output int          delay,
  output int          length,
  output int          frames,
  output int          passed,
  output int          failed,
  output int          unknowns
);

  // bit positions, as in the co-simulation vector
  localparam int LASER = 0, RST = 1, XR = 2, SR_B = 3, SR_T = 4, SS_B = 5, SS_T = 6;
  localparam int CLR = 7, SH = 8, CM1 = 9, CM2 = 10, CLAMP = 11, VALID = 12;

  localparam int MIN_DELAY = 8;
  localparam int MIN_LENGTH = 76;

  string names [13] = '{"laser", "rst", "xr", "sr_b", "sr_t", "ss_b", "ss_t",
                        "clr", "sh", "cm1", "cm2", "clamp", "valid"};

  bit cleared = 1'b1;
  int phase = 3;

  initial begin
    busy     = 1'b0;
    k        = 0;
    delay    = MIN_DELAY;
    length   = MIN_LENGTH;
    frames   = 0;
    passed   = 0;
    failed   = 0;
    unknowns = 0;
  end

  function automatic int frame_end(int d, int l);
    return 35 + d + l + 22;
  endfunction

  // the refresh phase counts from the first cycle after reset and restarts with each frame
  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy    = 1'b0;
      cleared = 1'b1;
      k       = 0;
      phase   = 3;
    end else begin
      phase = (phase + 1) % 4;
      if (busy) begin
        if (k == frame_end(delay, length))
          busy = 1'b0;
        else
          k = k + 1;
      end else if (start) begin
        busy    = 1'b1;
        cleared = 1'b0;
        k       = 0;
        phase   = 3;
        delay   = (gate_delay < MIN_DELAY) ? MIN_DELAY : gate_delay;
        length  = (int_len < MIN_LENGTH) ? MIN_LENGTH : int_len;
        frames  = frames + 1;
      end
    end
  end

  function automatic logic [12:0] table_row(bit in_frame, bit was_cleared, int kk, int d, int l, int p);
    int s;
    bit refresh;
    logic [12:0] v;

    s = 35 + d + l;
    v = '0;
    if (!in_frame) begin
      v[SH]  = 1'b1;
      v[RST] = 1'b1;
      v[CLR] = was_cleared;
      v[XR]  = was_cleared;
      refresh = 1'b1;
    end else begin
      v[CLR]   = kk <= s + 1;
      v[SH]    = kk <= 3 || kk >= s + 3;
      v[RST]   = kk <= 34 + d || kk >= s + 2;
      v[XR]    = kk <= 3;
      v[SR_B]  = kk >= 5 && kk <= 23;
      v[SR_T]  = kk >= 5 && kk <= 24;
      v[SS_B]  = kk >= 26 && kk <= s - 1;
      v[SS_T]  = kk >= 26 && kk <= s;
      v[LASER] = kk == 35;
      v[CLAMP] = kk >= 35 && kk <= 32 + d;
      v[VALID] = kk >= s + 13 && kk <= s + 22;
      refresh  = kk <= 18;
    end
    v[CM1] = refresh && p == 0;
    v[CM2] = refresh && p == 2;
    return v;
  endfunction

  always @* expected = table_row(busy, cleared, k, delay, length, phase);

  always @(negedge clk) begin
    if (armed) begin
      for (int i = 0; i < 13; i++) begin
        if ($isunknown(observed[i]))
          unknowns++;
        if (observed[i] === expected[i]) begin
          passed++;
        end else begin
          failed++;
          if (failed <= 20)
            $display("FAIL %0.2f ns: %s is %b, table says %b (frame %0d, k = %0d, busy %0d)", $realtime, names[i],
                     observed[i], expected[i], frames, k, busy);
        end
      end
    end
  end

endmodule
