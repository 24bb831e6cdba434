`timescale 1ns/1ps

module velspur_loopfilter #(
  // the lms keeps its fast step this many edges into the tracking gear
  parameter int LMS_TAIL = 128
) (
  input  logic       ckref,
  input  logic       reset_n,
  input  logic       restart,
  input  logic       enable,
  input  logic       pull_next,
  input  logic       late,
  input  logic [9:0] preset,
  input  logic [9:0] fast_cycles,
  input  logic [5:0] beta_pull,
  input  logic [7:0] alpha_pull,
  input  logic [5:0] beta_fast,
  input  logic [5:0] beta_track,
  input  logic [7:0] alpha_fast,
  input  logic [7:0] alpha_track,
  output logic [9:0] fine,
  output logic       fast,
  output logic       lms_fast
);

  logic [9:0]  cycles;
  logic [9:0]  cycles_next;
  logic [17:0] integral;
  logic [9:0]  fine_code;

  // gear timer, registered one edge ahead of the gear it selects; the edge at which restart falls counts as one
  assign cycles_next = restart ? 10'd1 : cycles == 10'h3ff ? cycles : cycles + 10'd1;

  always_ff @(posedge ckref or negedge reset_n)
    if (!reset_n) begin
      cycles   <= '0;
      fast     <= 1'b1;
      lms_fast <= 1'b1;
    end else begin
      cycles   <= cycles_next;
      fast     <= cycles_next < fast_cycles;
      lms_fast <= {1'b0, cycles_next} < {1'b0, fast_cycles} + 11'(LMS_TAIL);
    end

  // steps of the gear, registered with it so that no select sits ahead of the adders
  logic [5:0]  beta;
  logic [7:0]  alpha;

  always_ff @(posedge ckref or negedge reset_n)
    if (!reset_n) begin
      beta  <= '0;
      alpha <= '0;
    end else begin
      beta  <= pull_next ? beta_pull : cycles_next < fast_cycles ? beta_fast : beta_track;
      alpha <= pull_next ? alpha_pull : cycles_next < fast_cycles ? alpha_fast : alpha_track;
    end

  // integral step, split at the binary point to keep the carry chains short
  logic [8:0]  fraction_raised;
  logic [8:0]  fraction_lowered;
  logic [17:0] raised;
  logic [17:0] lowered;

  assign fraction_raised  = {1'b0, integral[7:0]} + {1'b0, alpha};
  assign fraction_lowered = {1'b0, integral[7:0]} - {1'b0, alpha};

  assign raised  = fraction_raised[8] && integral[17:8] == 10'd1023 ? '1 :
                   {integral[17:8] + {9'd0, fraction_raised[8]}, fraction_raised[7:0]};
  assign lowered = fraction_lowered[8] && integral[17:8] == 10'd0 ? '0 :
                   {integral[17:8] - {9'd0, fraction_lowered[8]}, fraction_lowered[7:0]};

  // proportional step on the integral as it stood before this decision
  logic [10:0] fine_raised_sum;
  logic [9:0]  fine_raised;
  logic [9:0]  fine_lowered;

  assign fine_raised_sum = {1'b0, integral[17:8]} + {5'd0, beta};
  assign fine_raised     = fine_raised_sum[10] ? 10'd1023 : fine_raised_sum[9:0];
  assign fine_lowered    = integral[17:8] < {4'd0, beta} ? 10'd0 : integral[17:8] - {4'd0, beta};

  // both outcomes are ready before the decision arrives at the falling edge, and the
  // integral starts in the middle of its lsb so that the first steps are symmetric
  always_ff @(posedge ckref or negedge reset_n)
    if (!reset_n) begin
      integral  <= '0;
      fine_code <= '0;
    end else if (restart) begin
      integral  <= {preset, 8'h80};
      fine_code <= preset;
    end else if (enable) begin
      integral  <= late ? raised : lowered;
      fine_code <= late ? fine_raised : fine_lowered;
    end

  assign fine = restart ? preset : fine_code;

endmodule
