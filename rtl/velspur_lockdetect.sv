`timescale 1ns/1ps

module velspur_lockdetect #(
  parameter int WINDOW        = 64,
  parameter int WINDOWS       = 2,
  parameter int SUM_BOUND     = 32,
  parameter int QUARTER_BOUND = 14,
  parameter int FINE_LOW      = 8,
  parameter int FINE_HIGH     = 1015
) (
  input  logic       ckref,
  input  logic       reset_n,
  input  logic       enable,
  input  logic       late,
  input  logic [1:0] quarter,
  input  logic [9:0] fine,
  input  logic [7:0] count,
  output logic       lock,
  output logic       lost,
  output logic       fine_at_end
);

  // inputs re-timed to the rising edge, away from the half-cycle path of the falling-edge decision
  logic       enabled;
  logic       decision;
  logic [1:0] quarter_held;
  logic [9:0] fine_held_code;
  logic [7:0] count_held;

  always_ff @(posedge ckref or negedge reset_n)
    if (!reset_n) begin
      enabled        <= 1'b0;
      decision       <= 1'b0;
      quarter_held   <= '0;
      fine_held_code <= '0;
      count_held     <= '0;
    end else begin
      count_held     <= count;
      enabled        <= enable;
      decision       <= late;
      quarter_held   <= quarter;
      fine_held_code <= fine;
    end

  logic [5:0]        position;
  logic signed [7:0] sum;
  logic signed [7:0] quarter_sum [0:3];
  logic signed [7:0] sum_next;
  logic signed [7:0] quarter_next [0:3];
  logic              fine_inside;
  logic              evaluate;
  logic [1:0]        passed;
  logic              pass;
  logic [7:0]        count_base;

  assign fine_at_end = fine_held_code < 10'(FINE_LOW) || fine_held_code > 10'(FINE_HIGH);

  function automatic logic signed [7:0] stepped(input logic signed [7:0] value, input logic up);
    return up ? value + 8'sd1 : value - 8'sd1;
  endfunction

  function automatic logic bounded(input logic signed [7:0] value, input int bound);
    return int'(value) <= bound && int'(value) >= -bound;
  endfunction

  // a window's sums are judged at the edge after its last decision, which opens the next window
  // a window also needs exactly one divider edge a reference cycle, which a slipping loop never has
  always_comb begin
    pass = bounded(sum, SUM_BOUND) && fine_inside && count_held - count_base == 8'(WINDOW);
    for (int q = 0; q < 4; q++)
      pass = pass && bounded(quarter_sum[q], QUARTER_BOUND);
  end

  always_comb begin
    sum_next = stepped(evaluate ? 8'sd0 : sum, decision);
    for (int q = 0; q < 4; q++)
      quarter_next[q] = 2'(q) == quarter_held ? stepped(evaluate ? 8'sd0 : quarter_sum[q], decision)
                                              : evaluate ? 8'sd0 : quarter_sum[q];
  end

  always_ff @(posedge ckref or negedge reset_n)
    if (!reset_n) begin
      position    <= '0;
      sum         <= '0;
      fine_inside <= 1'b1;
      evaluate    <= 1'b0;
      passed      <= '0;
      lock        <= 1'b0;
      lost        <= 1'b0;
      count_base  <= '0;
      for (int q = 0; q < 4; q++)
        quarter_sum[q] <= '0;
    end else if (!enabled) begin
      position    <= '0;
      sum         <= '0;
      fine_inside <= 1'b1;
      evaluate    <= 1'b0;
      passed      <= '0;
      lock        <= 1'b0;
      lost        <= 1'b0;
      count_base  <= count;
      for (int q = 0; q < 4; q++)
        quarter_sum[q] <= '0;
    end else begin
      lost        <= 1'b0;
      position    <= position + 6'd1;
      evaluate    <= position == 6'(WINDOW - 1);
      sum         <= sum_next;
      fine_inside <= (fine_inside || evaluate) && !fine_at_end;
      for (int q = 0; q < 4; q++)
        quarter_sum[q] <= quarter_next[q];

      if (evaluate) begin
        count_base <= count_held;
        if (pass) begin
          passed <= passed == 2'(WINDOWS) ? passed : passed + 2'd1;
          lock   <= lock || passed == 2'(WINDOWS - 1);
        end else begin
          passed <= '0;
          lock   <= 1'b0;
          lost   <= lock;
        end
      end

      // a fine code at an end of its span ends the lock at once
      if (lock && fine_at_end) begin
        lock   <= 1'b0;
        lost   <= 1'b1;
        passed <= '0;
      end
    end

endmodule
