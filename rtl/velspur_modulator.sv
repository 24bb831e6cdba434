`timescale 1ns/1ps

module velspur_modulator (
  input  logic        ckref,
  input  logic        reset_n,
  input  logic [5:0]  word_integer,
  input  logic [15:0] word_fraction,
  output logic [15:0] residue,
  output logic [1:0]  ratio
);

  logic [15:0] accumulator;
  logic [8:0]  low;
  logic [8:0]  high;
  logic [8:0]  high_carried;
  logic [16:0] sum;
  logic [4:0]  carry;

  // carry-select halves, so that no carry chain is longer than eight bits at the slow corner
  assign low          = {1'b0, accumulator[7:0]} + {1'b0, word_fraction[7:0]};
  assign high         = {1'b0, accumulator[15:8]} + {1'b0, word_fraction[15:8]};
  assign high_carried = {1'b0, accumulator[15:8]} + {1'b0, word_fraction[15:8]} + 9'd1;
  assign sum          = {low[8] ? high_carried : high, low[7:0]};

  // the carry waits four cycles, so that each ratio leads the code that pairs with it by one
  always_ff @(posedge ckref or negedge reset_n)
    if (!reset_n) begin
      accumulator <= '0;
      carry       <= '0;
    end else begin
      accumulator <= sum[15:0];
      carry       <= {carry[3:0], sum[16]};
    end

  assign residue = accumulator;

  // ratio code
  assign ratio = word_integer <= 6'd30 ? {1'b0, carry[4]} :
                 word_integer == 6'd31 ? {carry[4], 1'b1} : 2'b11;

endmodule
