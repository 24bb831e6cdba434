`timescale 1ns/1ps

module velspur_logic (
  input  logic          ckref,
  input  logic          rst_n,
  input  logic          late,
  input  logic [5:0]    word_integer,
  input  logic [15:0]   word_fraction,
  input  logic          fallback,
  input  logic [3:0]    preset_coarse,
  input  logic [4:0]    preset_medium,
  input  logic [9:0]    preset_fine,
  input  logic [203:0]  preset_table,
  input  logic [7:0]    fast_cycles,
  input  logic [5:0]    beta_fast,
  input  logic [5:0]    beta_track,
  input  logic [7:0]    alpha_fast,
  input  logic [7:0]    alpha_track,
  input  logic          hold_lms,
  output logic [3:0]    coarse,
  output logic [4:0]    \medium ,
  output logic [9:0]    fine,
  output logic [10:0]   dtc_code,
  output logic [1:0]    ratio,
  output logic          restart,
  output logic          gain_limit
);

  // reset synchroniser
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge ckref or negedge rst_n)
    if (!rst_n)
      reset_sync <= '0;
    else
      reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // restart and settling
  logic [3:0] settle;
  logic       primed;

  always_ff @(posedge ckref or negedge reset_n)
    if (!reset_n) begin
      restart <= 1'b1;
      settle  <= '0;
    end else begin
      restart <= 1'b0;
      settle  <= {settle[2:0], ~restart};
    end

  // decisions count from the fourth divider edge after restart, the first to meet a code from a full pipeline
  assign primed = settle[3];

  // decision capture
  logic late_fall;
  logic late_rise;

  always_ff @(negedge ckref or negedge reset_n)
    if (!reset_n)
      late_fall <= 1'b0;
    else
      late_fall <= late;

  always_ff @(posedge ckref or negedge reset_n)
    if (!reset_n)
      late_rise <= 1'b0;
    else
      late_rise <= late_fall;

  // bands
  assign coarse = preset_coarse;
  assign \medium  = preset_medium;

  // loop filter
  logic fast;

  velspur_loopfilter loopfilter (
    .ckref       (ckref),
    .reset_n     (reset_n),
    .restart     (restart),
    .enable      (primed),
    .late        (late_fall),
    .preset      (preset_fine),
    .fast_cycles (fast_cycles),
    .beta_fast   (beta_fast),
    .beta_track  (beta_track),
    .alpha_fast  (alpha_fast),
    .alpha_track (alpha_track),
    .fine        (fine),
    .fast        (fast)
  );

  // modulator
  logic [15:0] residue;
  logic [1:0]  ratio_next;

  velspur_modulator modulator (
    .ckref         (ckref),
    .reset_n       (reset_n),
    .word_integer  (word_integer),
    .word_fraction (word_fraction),
    .residue       (residue),
    .ratio         (ratio_next)
  );

  // pre-distortion
  logic [10:0] code;
  logic        train;

  assign train = !hold_lms && word_fraction != 16'd0;

  velspur_dpd dpd (
    .ckref        (ckref),
    .reset_n      (reset_n),
    .restart      (restart),
    .residue      (residue),
    .fallback     (fallback),
    .train        (train),
    .fast         (fast),
    .late         (late_rise),
    .preset_table (preset_table),
    .code         (code),
    .gain_limit   (gain_limit)
  );

  // dtc code and ratio change only at the falling edge, away from the reference edge in flight
  always_ff @(negedge ckref or negedge reset_n)
    if (!reset_n) begin
      dtc_code <= '0;
      ratio    <= 2'b01;
    end else begin
      dtc_code <= code;
      ratio    <= ratio_next;
    end

endmodule
