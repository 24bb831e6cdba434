`timescale 1ns/1ps

module tb_mirror;

  logic          ckref = 1'b0;
  logic          rst_n = 1'b0;
  logic          late = 1'b0;
  logic [5:0]    word_integer;
  logic [15:0]   word_fraction;
  logic          fallback;
  logic          hold_lms;
  logic [9:0]    preset_fine;
  logic [203:0]  preset_table;
  logic [7:0]    fast_cycles;
  logic [5:0]    beta_fast;
  logic [5:0]    beta_track;
  logic [7:0]    alpha_fast;
  logic [7:0]    alpha_track;
  logic [3:0]    coarse;
  logic [4:0]    medium_band;
  logic [9:0]    fine;
  logic [10:0]   dtc_code;
  logic [1:0]    ratio;
  logic          restart;
  logic          gain_limit;

  velspur_logic dut (
    .ckref, .rst_n, .late, .word_integer, .word_fraction, .fallback,
    .preset_coarse(4'd8), .preset_medium(5'd16), .preset_fine, .preset_table,
    .fast_cycles, .beta_fast, .beta_track, .alpha_fast, .alpha_track, .hold_lms,
    .coarse, .\medium (medium_band), .fine, .dtc_code, .ratio, .restart, .gain_limit
  );

  always #5 ckref = ~ckref;

  int   cycles;
  int   value;
  logic decisions [0:65535];
  string path;

  initial begin
    if (!$value$plusargs("cycles=%d", cycles) || !$value$plusargs("decisions=%s", path))
      $fatal(1, "FAIL tb_mirror: cycles and decisions must be given");
    void'($value$plusargs("integer=%d", value));    word_integer = 6'(value);
    void'($value$plusargs("fraction=%d", value));   word_fraction = 16'(value);
    void'($value$plusargs("fallback=%d", value));   fallback = value[0];
    void'($value$plusargs("hold=%d", value));       hold_lms = value[0];
    void'($value$plusargs("fine=%d", value));       preset_fine = 10'(value);
    void'($value$plusargs("fast=%d", value));       fast_cycles = 8'(value);
    void'($value$plusargs("beta_fast=%d", value));  beta_fast = 6'(value);
    void'($value$plusargs("beta_track=%d", value)); beta_track = 6'(value);
    void'($value$plusargs("alpha_fast=%d", value)); alpha_fast = 8'(value);
    void'($value$plusargs("alpha_track=%d", value)); alpha_track = 8'(value);
    if (!$value$plusargs("table=%h", preset_table))
      $fatal(1, "FAIL tb_mirror: no table");
    $readmemb(path, decisions, 0, cycles - 1);

    // three edges in reset, release between edges
    repeat (3) @(posedge ckref);
    #2 rst_n = 1'b1;

    // decision settles 2 ns after its edge; outputs read after the falling edge
    for (int k = 0; k < cycles; k++) begin
      @(posedge ckref);
      #2 late = decisions[k];
      @(negedge ckref);
      #1 $display("cycle %0d %0d %0d %0d %0d", k, dtc_code, ratio, fine, gain_limit);
    end
    $display("DONE tb_mirror");
    $finish;
  end

endmodule
