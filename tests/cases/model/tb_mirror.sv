`timescale 1ns/1fs

module tb_mirror;

`include "logic_ports.svh"

  // behavioural dco: f = base + coarse * coarse_step + medium * medium_step + (fine - 512) * fine_step
  real base_hz     = 2.85e9;
  real coarse_step = 40.0e6;
  real medium_step = 2.5e6;
  real fine_step   = 30.0e3;
  real dtc_gain    = 780.0;
  int  dead_from   = -1;
  int  cycle       = -1;

  function automatic real frequency();
    return base_hz + coarse * coarse_step + medium_band * medium_step + ($itor(fine) - 512.0) * fine_step;
  endfunction

  function automatic int periods(input logic [1:0] code);
    return code == 2'b11 ? 32 : code == 2'b01 ? 31 : 30;
  endfunction

  // divider held by divider_restart, or by restart in a preset start, which the loop bench releases itself; it
  // counts the ratio loaded at its own edge, starting three periods after release
  int   generation = 0;
  int   edges = 0;
  real  phase_time;
  logic held;

  assign held = preset_start ? restart : divider_restart;

  always @(posedge held) begin
    generation++;
    ckdiv = 1'b0;
  end

  always @(negedge held) begin : run
    int  mine, count;
    real period;
    generation++;
    mine = generation;
    phase_time = $realtime + 3.0e9 / frequency();
    count = periods(ratio);
    forever begin
      period = 1.0e9 / frequency();
      #(phase_time + count * period - $realtime);
      if (generation != mine)
        disable run;
      phase_time = $realtime;
      count = periods(ratio);
      if (dead_from < 0 || cycle < dead_from) begin
        #0.3 ckdiv = 1'b1;
        edges++;
        #(count * period / 2.0) ckdiv = 1'b0;
        if (generation != mine)
          disable run;
      end
    end
  end

  // dtc and detector: late while ckdiv is still low at the delayed reference edge, ckdtc, which stays high
  // for half a cycle
  always @(posedge ckref) begin
    real delay;
    delay = 1.0 + dtc_code * 0.32 / dtc_gain;
    fork
      begin
        logic seen;
        #(delay);
        ckdtc = 1'b1;
        seen = ckdiv;
        #0.5 late = !seen;
        #4.5 ckdtc = 1'b0;
      end
    join_none
  end

  int          cycles;
  int          value;
  logic [21:0] stimulus [0:65535];
  string       path;
  int          rise_edges;
  int          fall_edges;
  logic        late_fall;

  initial begin
    if (!$value$plusargs("cycles=%d", cycles) || !$value$plusargs("stimulus=%s", path))
      $fatal(1, "FAIL tb_mirror: cycles and stimulus must be given");
    if (!$value$plusargs("table=%h", preset_table))
      $fatal(1, "FAIL tb_mirror: no table");
    void'($value$plusargs("coarse=%d", value));   preset_coarse = 4'(value);
    void'($value$plusargs("medium=%d", value));   preset_medium = 5'(value);
    void'($value$plusargs("fine=%d", value));     preset_fine = 10'(value);
    void'($value$plusargs("dtc_gain=%d", value)); dtc_gain = value;
    void'($value$plusargs("dead_from=%d", dead_from));
    $readmemh(path, stimulus, 0, cycles - 1);

    // three edges in reset, release between edges
    repeat (3) @(posedge ckref);
    #2 rst_n = 1'b1;

    // inputs change just after the falling edge and hold through the next rising edge
    for (cycle = 0; cycle < cycles; cycle++) begin
      @(posedge ckref);
      rise_edges = edges;
      @(negedge ckref);
      fall_edges = edges;
      late_fall = late;
      #1 $display("cycle %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", cycle,
                  preset_start, reg_write, reg_address, reg_write_data, rise_edges, late_fall, fall_edges,
                  coarse, medium_band, fine, dtc_code, ratio, restart, divider_restart, lock, status,
                  reg_read_data);
      {preset_start, reg_write, reg_address, reg_write_data} = stimulus[cycle];
    end
    $display("DONE tb_mirror");
    $finish;
  end

endmodule
