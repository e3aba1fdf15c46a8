`timescale 1ns/1ps

module sh_sequencer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic [5:0] gate_delay,
  input  logic [6:0] int_len,
  output logic       laser,
  output logic       rst,
  output logic       xr,
  output logic       sr_b,
  output logic       sr_t,
  output logic       ss_b,
  output logic       ss_t,
  output logic       clr,
  output logic       sh,
  output logic       cm1,
  output logic       cm2,
  output logic       clamp,
  output logic       valid
);

  localparam int unsigned MIN_DELAY  = 8;
  // the column settles to 0.1% of a full-scale step 71 clocks after release at ss, 1.08 V, 105 C
  localparam int unsigned MIN_LENGTH = 76;
  localparam int unsigned LASER_K    = 35;
  // the last CM2 pulse, which moves the CMFB's sense node, comes at k = 15, nine clocks before SR_B opens,
  // so no refresh kick lands in the reset sample
  localparam int unsigned LAST_CM_K  = 18;
  localparam int unsigned TAIL       = 22;
  // the clamp lets go this many clocks before release, so the reset loop takes only a few uA
  localparam int unsigned CLAMP_LEAD = 2;

  logic       busy, busy_next;
  logic       cleared, cleared_next;
  logic [8:0] count, count_next;
  logic [5:0] delay, delay_next;
  logic [6:0] length, length_next;
  logic [1:0] phase, phase_next;
  logic       frame_start, frame_last;
  logic [8:0] sample, sample_next;

  // frame control
  always_comb begin
    frame_start = !busy && start;
    sample      = 9'(LASER_K) + 9'(delay) + 9'(length);
    frame_last  = busy && (count == sample + 9'(TAIL));

    if (frame_start) begin
      delay_next  = (gate_delay < 6'(MIN_DELAY)) ? 6'(MIN_DELAY) : gate_delay;
      length_next = (int_len < 7'(MIN_LENGTH)) ? 7'(MIN_LENGTH) : int_len;
    end else begin
      delay_next  = delay;
      length_next = length;
    end
    sample_next = 9'(LASER_K) + 9'(delay_next) + 9'(length_next);

    busy_next    = frame_start || (busy && !frame_last);
    count_next   = frame_start ? 9'd0 : (busy_next ? count + 9'd1 : 9'd0);
    cleared_next = cleared && !frame_start;
    // the refresh phase restarts with each frame at a low cycle, so every frame sees the same CM1 and CM2
    // edges and the two stay apart by a low cycle
    phase_next   = frame_start ? 2'd3 : phase + 2'd1;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy    <= 1'b0;
      cleared <= 1'b1;
      count   <= '0;
      delay   <= 6'(MIN_DELAY);
      length  <= 7'(MIN_LENGTH);
      phase   <= 2'd3;
    end else begin
      busy    <= busy_next;
      cleared <= cleared_next;
      count   <= count_next;
      delay   <= delay_next;
      length  <= length_next;
      phase   <= phase_next;
    end
  end

  // output decode for the coming cycle
  logic laser_d, rst_d, xr_d, sr_b_d, sr_t_d, ss_b_d, ss_t_d;
  logic clr_d, sh_d, cm1_d, cm2_d, clamp_d, valid_d;
  logic refresh;
  logic [8:0] k, release_k;

  always_comb begin
    k         = count_next;
    release_k = 9'(LASER_K) + 9'(delay_next);

    if (busy_next) begin
      clr_d   = k <= sample_next + 9'd1;
      sh_d    = k <= 9'd3 || k >= sample_next + 9'd3;
      rst_d   = k < release_k || k >= sample_next + 9'd2;
      xr_d    = k <= 9'd3;
      sr_b_d  = k >= 9'd5 && k <= 9'd23;
      sr_t_d  = k >= 9'd5 && k <= 9'd24;
      ss_b_d  = k >= 9'd26 && k < sample_next;
      ss_t_d  = k >= 9'd26 && k <= sample_next;
      laser_d = k == 9'(LASER_K);
      clamp_d = k >= 9'(LASER_K) && k + 9'(CLAMP_LEAD + 1) <= release_k;
      valid_d = k >= sample_next + 9'd13 && k <= sample_next + 9'(TAIL);
      refresh = k <= 9'(LAST_CM_K);
    end else begin
      clr_d   = cleared_next;
      sh_d    = 1'b1;
      rst_d   = 1'b1;
      xr_d    = cleared_next;
      sr_b_d  = 1'b0;
      sr_t_d  = 1'b0;
      ss_b_d  = 1'b0;
      ss_t_d  = 1'b0;
      laser_d = 1'b0;
      clamp_d = 1'b0;
      valid_d = 1'b0;
      refresh = 1'b1;
    end

    cm1_d = refresh && phase_next == 2'd0;
    cm2_d = refresh && phase_next == 2'd2;
  end

  // every output straight from a flop
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      laser <= 1'b0;
      rst   <= 1'b1;
      xr    <= 1'b1;
      sr_b  <= 1'b0;
      sr_t  <= 1'b0;
      ss_b  <= 1'b0;
      ss_t  <= 1'b0;
      clr   <= 1'b1;
      sh    <= 1'b1;
      cm1   <= 1'b0;
      cm2   <= 1'b0;
      clamp <= 1'b0;
      valid <= 1'b0;
    end else begin
      laser <= laser_d;
      rst   <= rst_d;
      xr    <= xr_d;
      sr_b  <= sr_b_d;
      sr_t  <= sr_t_d;
      ss_b  <= ss_b_d;
      ss_t  <= ss_t_d;
      clr   <= clr_d;
      sh    <= sh_d;
      cm1   <= cm1_d;
      cm2   <= cm2_d;
      clamp <= clamp_d;
      valid <= valid_d;
    end
  end

endmodule
