`timescale 1ns/1fs

// dco, divider, dtc and detector for the closed-loop testbenches; the dco runs at
// f = base + coarse * coarse_step + medium * medium_step + (fine - 512) * fine_step
module loop_model (
  input  logic        ckref,
  input  logic [3:0]  coarse,
  input  logic [4:0]  medium_band,
  input  logic [9:0]  fine,
  input  logic [10:0] dtc_code,
  input  logic [1:0]  ratio,
  input  logic        divider_restart,
  output logic        ckdtc,
  output logic        ckdiv,
  output logic        late
);

  real base_hz       = 2.85e9;
  real coarse_step   = 40.0e6;
  real medium_step   = 2.5e6;
  real fine_step     = 30.0e3;
  real dtc_gain      = 780.0;
  real dtc_offset_ns = 1.0;
  real target_hz     = 3.125e9;
  real divider_delay = 0.3;
  bit  divider_dead  = 1'b0;

  function automatic real frequency();
    return base_hz + coarse * coarse_step + medium_band * medium_step + ($itor(fine) - 512.0) * fine_step;
  endfunction

  function automatic int periods(input logic [1:0] code);
    return code == 2'b11 ? 32 : code == 2'b01 ? 31 : 30;
  endfunction

  // divider: counts the loaded ratio in dco periods; divider_restart holds it and the count starts three
  // periods after release, as the retiming in the dco domain does
  int  generation = 0;
  real phase_time;

  initial ckdiv = 1'b0;

  always @(posedge divider_restart) begin
    generation++;
    ckdiv = 1'b0;
  end

  always @(negedge divider_restart) begin : run
    int  mine, count;
    real period, wait_ns;
    generation++;
    mine = generation;
    period = 1.0e9 / frequency();
    phase_time = $realtime + 3.0 * period;
    count = periods(ratio);
    forever begin
      period = 1.0e9 / frequency();
      wait_ns = phase_time + count * period - $realtime;
      #(wait_ns);
      if (generation != mine)
        disable run;
      phase_time = $realtime;

      // the ratio register loads at the divider's own edge
      count = periods(ratio);
      if (!divider_dead) begin
        #(divider_delay) ckdiv = 1'b1;
        #(count * period / 2.0) ckdiv = 1'b0;
        if (generation != mine)
          disable run;
      end
    end
  end

  // dtc and detector: the detector is clocked by the delayed reference (ckdtc) and reads late while
  // ckdiv is still low, and its output settles 0.5 ns after its clock
  real dtc_delay = 1.0;

  initial begin
    late = 1'b0;
    ckdtc = 1'b0;
  end

  always @(posedge ckref) begin
    real delay;
    logic [10:0] code;
    code = dtc_code;
    delay = dtc_offset_ns + code * (1.0e9 / target_hz) / dtc_gain;
    dtc_delay = delay;
    fork
      begin
        logic seen;
        #(delay);
        ckdtc = 1'b1;
        seen = ckdiv;
        #0.5 late = !seen;
      end
    join_none
  end

  // ckdtc falls after the same delay
  always @(negedge ckref) begin
    real delay;
    delay = dtc_delay;
    fork
      #(delay) ckdtc = 1'b0;
    join_none
  end

endmodule
