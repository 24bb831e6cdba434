`timescale 1ns/1ps

module velspur_logic #(
  parameter int TABLE_BASE = 32,
  parameter int GAIN_RESET = 780,
  parameter int FINE_START = 576,
  // the divider watchdog is armed this many edges after restart falls
  parameter int STALL_FROM = 8,
  parameter int RELEASE_TRIM = 5,
  parameter int ALIGN_TRIMS = 7,
  // the acquisition starts a medium step above the trials' code, in the middle of the codes it can lock at
  parameter int FINE_ACQUIRE = 656
) (
  input  logic          ckref,
  input  logic          rst_n,
  input  logic          late,
  input  logic          ckdiv,
  input  logic          ckdtc,
  input  logic          reg_write,
  input  logic [3:0]    reg_address,
  input  logic [15:0]   reg_write_data,
  input  logic          preset_start,
  input  logic [3:0]    preset_coarse,
  input  logic [4:0]    preset_medium,
  input  logic [9:0]    preset_fine,
  input  logic [203:0]  preset_table,
  output logic [15:0]   reg_read_data,
  output logic [3:0]    coarse,
  output logic [4:0]    \medium ,
  output logic [9:0]    fine,
  output logic [10:0]   dtc_code,
  output logic [1:0]    ratio,
  output logic          restart,
  output logic          divider_restart,
  output logic          lock,
  output logic [6:0]    status
);

  // reset table, a straight line of the reset gain
  function automatic logic [203:0] reset_table();
    for (int i = 0; i < 17; i++)
      reset_table[12*i +: 12] = 12'(TABLE_BASE + (GAIN_RESET * i + 8) / 16);
  endfunction

  // reset synchroniser
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge ckref or negedge rst_n)
    if (!rst_n)
      reset_sync <= '0;
    else
      reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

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

  // registers
  logic        enable;
  logic        fallback;
  logic        hold_lms;
  logic [5:0]  word_integer;
  logic [15:0] word_fraction;
  logic        word_applied;
  logic        word_refused;
  logic [5:0]  beta_pull;
  logic [7:0]  alpha_pull;
  logic [5:0]  beta_fast;
  logic [7:0]  alpha_fast;
  logic [5:0]  beta_track;
  logic [7:0]  alpha_track;
  logic [9:0]  fast_cycles;
  logic        halt;
  logic        band_failed;
  logic        gain_limit;
  logic        calibration_failed;
  logic        lock_failed;

  velspur_regs regs (
    .ckref         (ckref),
    .reset_n       (reset_n),
    .write         (reg_write),
    .address       (reg_address),
    .write_data    (reg_write_data),
    .read_data     (reg_read_data),
    .flags         ({lock_failed, calibration_failed, gain_limit, band_failed, halt, lock}),
    .coarse        (coarse),
    .\medium       (\medium ),
    .fine          (fine),
    .enable        (enable),
    .fallback      (fallback),
    .hold_lms      (hold_lms),
    .word_integer  (word_integer),
    .word_fraction (word_fraction),
    .word_applied  (word_applied),
    .word_refused  (word_refused),
    .beta_pull     (beta_pull),
    .alpha_pull    (alpha_pull),
    .beta_fast     (beta_fast),
    .alpha_fast    (alpha_fast),
    .beta_track    (beta_track),
    .alpha_track   (alpha_track),
    .fast_cycles   (fast_cycles)
  );

  assign status = {lock_failed, calibration_failed, word_refused, gain_limit, band_failed, halt, lock};

  // frequency counter
  logic [7:0] count_rise;
  logic [7:0] count_fall;
  logic       stalled;

  velspur_freqcount freqcount (
    .ckdiv      (ckdiv),
    .ckref      (ckref),
    .reset_n    (reset_n),
    .count_rise (count_rise),
    .count_fall (count_fall),
    .stalled    (stalled)
  );

  // sequencer
  logic       primed;
  logic       searching;
  logic       starting;
  logic       aligning;
  logic       coarse_stage;
  logic       search_start;
  logic       search_hold;
  logic       search_done;
  logic       search_failed;
  logic       loop_on;
  logic       pull_next;
  logic       train;
  logic [1:0] step_mode;
  logic       tracking;
  logic       gain_low;
  logic       gain_high;
  logic       fast;
  logic       lms_fast;
  logic       retry;
  logic       lost;
  logic       fine_at_end;
  logic       locked;

  velspur_sequencer #(.STALL_FROM(STALL_FROM)) sequencer (
    .ckref              (ckref),
    .reset_n            (reset_n),
    .enable             (enable),
    .preset_start       (preset_start),
    .word_applied       (word_applied),
    .search_hold        (search_hold),
    .search_done        (search_done),
    .search_failed      (search_failed),
    .stalled            (stalled),
    .gain_low           (gain_low),
    .gain_high          (gain_high),
    .fast               (lms_fast),
    .lost               (lost),
    .fine_at_end        (fine_at_end),
    .locked             (locked),
    .aligning           (aligning),
    .restart            (restart),
    .primed             (primed),
    .searching          (searching),
    .starting           (starting),
    .search_start       (search_start),
    .loop_on            (loop_on),
    .pull_next          (pull_next),
    .train              (train),
    .step_mode          (step_mode),
    .tracking           (tracking),
    .halt               (halt),
    .retry              (retry),
    .band_failed        (band_failed),
    .gain_limit         (gain_limit),
    .calibration_failed (calibration_failed),
    .lock_failed        (lock_failed)
  );

  // band search
  logic [3:0] search_coarse;
  logic [4:0] search_medium;

  // band search counts its trial from the edge before restart falls
  velspur_bandsearch #(.STALL_FROM(STALL_FROM + 1)) bandsearch (
    .ckref      (ckref),
    .reset_n    (reset_n),
    .active     (searching),
    .start      (search_start),
    .count_rise (count_rise),
    .count_fall (count_fall),
    .stalled    (stalled),
    .late       (late_fall),
    .aligning   (aligning),
    .hold       (search_hold),
    .coarse_stage(coarse_stage),
    .coarse     (search_coarse),
    .\medium    (search_medium),
    .done       (search_done),
    .failed     (search_failed)
  );

  assign coarse   = preset_start ? preset_coarse : search_coarse;
  assign \medium  = preset_start ? preset_medium : search_medium;

  // loop filter
  velspur_loopfilter loopfilter (
    .ckref       (ckref),
    .reset_n     (reset_n),
    .restart     (restart),
    .enable      (loop_on),
    .pull_next   (pull_next),
    .late        (late_fall),
    .preset      (preset_start ? preset_fine : starting ? 10'(FINE_ACQUIRE) : 10'(FINE_START)),
    .fast_cycles (fast_cycles),
    .beta_pull   (beta_pull),
    .alpha_pull  (alpha_pull),
    .beta_fast   (beta_fast),
    .beta_track  (beta_track),
    .alpha_fast  (alpha_fast),
    .alpha_track (alpha_track),
    .fine        (fine),
    .fast        (fast),
    .lms_fast    (lms_fast)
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
  logic [1:0]  quarter;

  velspur_dpd dpd (
    .ckref       (ckref),
    .reset_n     (reset_n),
    .load        (restart && !retry),
    .load_table  (preset_start ? preset_table : reset_table()),
    .residue     (residue),
    .one_segment (fallback),
    .train       (train && !hold_lms && word_fraction != 16'd0),
    .step_mode   (step_mode),
    .late        (late_rise),
    .late_next   (late_fall),
    .code        (code),
    .quarter     (quarter),
    .gain_low    (gain_low),
    .gain_high   (gain_high)
  );

  // lock detector
  velspur_lockdetect lockdetect (
    .ckref       (ckref),
    .reset_n     (reset_n),
    .enable      (tracking),
    .late        (late_fall),
    .quarter     (quarter),
    .fine        (fine),
    .count       (count_rise),
    .lock        (locked),
    .lost        (lost),
    .fine_at_end (fine_at_end)
  );

  assign lock = locked && !halt;

  // divider release on ckdtc
  logic restart_fall;

  always_ff @(negedge ckref or negedge reset_n)
    if (!reset_n)
      restart_fall <= 1'b1;
    else
      restart_fall <= restart;

  always_ff @(posedge ckdtc or negedge reset_n)
    if (!reset_n)
      divider_restart <= 1'b1;
    else
      divider_restart <= restart_fall;

  // The divider gives its first edge about five dco periods late after its release. RELEASE_TRIM cycles of 31
  // or 32 are taken one period short for it, and then, except in a coarse trial, one more every third edge
  // while the detector reads the divider late. A trim reaches the decision two falling edges later, and the
  // decision is taken from late_fall, a falling edge after that, so that no path runs from the late input.
  logic [2:0] trim_left;
  logic [2:0] align_trims;
  logic [1:0] align_wait;
  logic       trim;

  assign trim = !restart && !preset_start && ratio_next[0]
                && (trim_left != 3'd0 || (aligning && align_wait == 2'd0 && late_fall
                                          && align_trims != 3'(ALIGN_TRIMS)));

  always_ff @(negedge ckref or negedge reset_n)
    if (!reset_n) begin
      trim_left   <= '0;
      aligning    <= 1'b0;
      align_wait  <= '0;
      align_trims <= '0;
    end else if (restart || preset_start) begin
      trim_left   <= preset_start ? 3'd0 : 3'(RELEASE_TRIM);
      aligning    <= !preset_start && !(searching && coarse_stage);
      align_wait  <= '0;
      align_trims <= '0;
    end else begin
      if (trim_left != 3'd0) begin
        if (ratio_next[0]) begin
          trim_left  <= trim_left - 3'd1;
          align_wait <= 2'd2;
        end
      end else if (aligning) begin
        if (align_wait != 2'd0)
          align_wait <= align_wait - 2'd1;
        else if (!late_fall || align_trims == 3'(ALIGN_TRIMS))
          aligning <= 1'b0;
        else if (ratio_next[0]) begin
          align_trims <= align_trims + 3'd1;
          align_wait  <= 2'd2;
        end
      end
    end

  // dtc code and ratio change only at the falling edge, away from the reference edge in flight
  always_ff @(negedge ckref or negedge reset_n)
    if (!reset_n) begin
      dtc_code <= '0;
      ratio    <= 2'b01;
    end else begin
      dtc_code <= code;
      ratio    <= trim ? {1'b0, ratio_next[1]} : ratio_next;
    end

endmodule
