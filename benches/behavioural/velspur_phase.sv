`timescale 1ps/1fs

// dco and divider for the settling run: the dco's phase is integrated in closed form between fine code
// changes, and the divider's edge is scheduled at the instant that phase reaches the loaded ratio, so the
// analog side sees ckdiv edges without any 3 GHz waveform
module velspur_phase #(
  parameter real    PRESET_HZ    = 3.125e9,
  parameter integer PRESET_FINE  = 512,
  parameter real    FINE_GAIN_HZ = 30.0e3,
  parameter real    FIRST_CYCLES = 40.0,
  parameter real    FINE_LAG_PS  = 500.0,
  // dco periods that ckdiv stays high after each edge; the bench must set it, as 0 stops the run
  parameter real    HIGH_PERIODS = 0.0
) (
  input  logic [9:0] fine,
  input  logic [1:0] ratio,
  input  logic       restart,
  output logic       ckdiv
);

  logic [9:0] fine_seen;
  real        frequency;
  real        remaining;
  real        last;
  real        wait_ps;
  logic       reached;

  // the fine pins follow the logic through the co-simulation, a bridge and a kit buffer
  assign #(FINE_LAG_PS) fine_seen = fine;

  function automatic real hertz(input logic [9:0] code);
    hertz = PRESET_HZ + FINE_GAIN_HZ * ($itor(code) - $itor(PRESET_FINE));
  endfunction

  // 30 = 00, 31 = 01, 32 = 11, and 10 reads as 30, as in the transistor divider
  function automatic real periods(input logic [1:0] code);
    periods = code == 2'b11 ? 32.0 : code == 2'b01 ? 31.0 : 30.0;
  endfunction

  initial begin
    ckdiv = 1'b0;
    if (!(HIGH_PERIODS > 0.0 && HIGH_PERIODS < 30.0))
      $fatal(1, "velspur_phase: a ckdiv high time of %f dco periods", HIGH_PERIODS);
  end

  always @(negedge restart) begin : count
    remaining = FIRST_CYCLES;
    last      = $realtime;
    frequency = hertz(fine_seen);
    forever begin
      reached = 1'b0;
      wait_ps = remaining / frequency * 1.0e12;
      fork : race
        begin #(wait_ps) reached = 1'b1; disable race; end
        begin @(fine_seen); disable race; end
      join
      remaining = remaining - frequency * ($realtime - last) * 1.0e-12;
      last      = $realtime;
      frequency = hertz(fine_seen);
      if (reached) begin
        remaining = remaining + periods(ratio);
        ckdiv = 1'b1;
        ckdiv <= #(HIGH_PERIODS / frequency * 1.0e12) 1'b0;
      end
    end
  end

  always @(posedge restart) begin
    disable count;
    ckdiv = 1'b0;
  end

endmodule
