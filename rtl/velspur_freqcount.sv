`timescale 1ns/1ps

module velspur_freqcount (
  input  logic       ckdiv,
  input  logic       ckref,
  input  logic       reset_n,
  output logic [7:0] count_rise,
  output logic [7:0] count_fall,
  output logic       stalled
);

  // ckdiv domain
  logic [7:0] count;
  logic [7:0] gray;

  always_ff @(posedge ckdiv or negedge reset_n)
    if (!reset_n) begin
      count <= '0;
      gray  <= '0;
    end else begin
      count <= count + 8'd1;
      gray  <= (count + 8'd1) ^ ((count + 8'd1) >> 1);
    end

  // two-stage synchronisers on each edge of ckref
  logic [7:0] rise_first;
  logic [7:0] rise_second;
  logic [7:0] fall_first;
  logic [7:0] fall_second;

  always_ff @(posedge ckref or negedge reset_n)
    if (!reset_n) begin
      rise_first  <= '0;
      rise_second <= '0;
    end else begin
      rise_first  <= gray;
      rise_second <= rise_first;
    end

  always_ff @(negedge ckref or negedge reset_n)
    if (!reset_n) begin
      fall_first  <= '0;
      fall_second <= '0;
    end else begin
      fall_first  <= gray;
      fall_second <= fall_first;
    end

  // gray to binary
  function automatic logic [7:0] binary(input logic [7:0] code);
    logic [7:0] value;
    value[7] = code[7];
    for (int k = 6; k >= 0; k--)
      value[k] = value[k+1] ^ code[k];
    return value;
  endfunction

  // the falling-edge value is re-timed on the rising edge before decoding, away from the half-cycle path
  logic [7:0] fall_held;

  always_ff @(posedge ckref or negedge reset_n)
    if (!reset_n)
      fall_held <= '0;
    else
      fall_held <= fall_second;

  assign count_rise = binary(rise_second);
  assign count_fall = binary(fall_held);

  // no ckdiv edge for two reference cycles: three equal samples
  logic [7:0] previous;
  logic       unchanged;

  always_ff @(posedge ckref or negedge reset_n)
    if (!reset_n) begin
      previous  <= '0;
      unchanged <= 1'b0;
      stalled   <= 1'b0;
    end else begin
      previous  <= rise_second;
      unchanged <= rise_second == previous;
      stalled   <= rise_second == previous && unchanged;
    end

endmodule
