`timescale 1ns/1ps

module tb_pipeline;

  localparam real REFERENCE_PERIOD = 10.0;
  localparam real DIVIDER_DELAY = 0.6;
  localparam real DTC_DELAY = 0.2;
  localparam int  EDGES = 400;
  localparam int  FIRST_VALID = 5;
  // the word and the mode are written after release, so the first codes belong to the reset word
  localparam int  FIRST_CHECKED = FIRST_VALID + 8;
  localparam int  RESET_FRACTION = 16384;
  localparam int  WORD_STEPS = 4;

  logic          ckref = 1'b0;
  logic          rst_n = 1'b0;
  logic          late = 1'b0;
  logic          reg_write = 1'b0;
  logic [3:0]    reg_address = '0;
  logic [15:0]   reg_write_data = '0;
  logic [15:0]   reg_read_data;
  logic          lock;
  logic [6:0]    status;
  logic [203:0]  preset_table = '0;
  logic [3:0]    coarse;
  logic [4:0]    medium_band;
  logic [9:0]    fine;
  logic [10:0]   dtc_code;
  logic [1:0]    ratio;
  logic          restart;

  velspur_logic dut (
    .ckref, .rst_n, .late, .ckdiv(1'b0), .ckdtc(1'b0), .reg_write, .reg_address, .reg_write_data,
    .preset_start(1'b1), .preset_coarse(4'd8), .preset_medium(5'd16), .preset_fine(10'd512), .preset_table,
    .reg_read_data, .coarse, .\medium (medium_band), .fine, .dtc_code, .ratio, .restart, .divider_restart(), .lock,
    .status
  );

  always #(REFERENCE_PERIOD / 2) ckref = ~ckref;

  int  failures = 0;
  real release_time;
  real period;
  real lsb;
  real divider_edge [0:EDGES];
  int  code_at [0:EDGES];

  function automatic int entry_value(int gain, int base, int index);
    return base + gain * index / 16;
  endfunction

  // reference interpolation, written from the table definition
  function automatic int model_code(int residue, bit whole_span, int gain, int base);
    int phase, lower, upper, weight, slope, code;
    longint total;
    phase = 65536 - residue;
    if (whole_span) begin
      lower = 0;
      upper = 16;
      weight = phase;
    end else begin
      lower = (phase - 1) / 4096;
      upper = lower + 1;
      weight = 16 * (phase - 4096 * lower);
    end
    slope = (64 * (entry_value(gain, base, upper) - entry_value(gain, base, lower)) + 8) >>> 4;
    if (slope > 8191) slope = 8191;
    if (slope < -8192) slope = -8192;
    total = longint'(64 * entry_value(gain, base, lower)) * 4096 + longint'(slope) * weight + 131072;
    code = int'(total >>> 18);
    if (code < 0) code = 0;
    if (code > 2047) code = 2047;
    return code;
  endfunction

  function automatic int ratio_value(logic [1:0] value);
    case (value)
      2'b00: return 30;
      2'b01: return 31;
      2'b11: return 32;
      default: return 0;
    endcase
  endfunction

  function automatic real spread(real values [], int first, int last);
    real low, high;
    low = values[first];
    high = values[first];
    for (int j = first; j <= last; j++) begin
      if (values[j] < low) low = values[j];
      if (values[j] > high) high = values[j];
    end
    return high - low;
  endfunction

  task automatic write_register(input logic [3:0] address, input logic [15:0] data);
    #1;
    reg_write = 1'b1;
    reg_address = address;
    reg_write_data = data;
    @(posedge ckref);
    #1 reg_write = 1'b0;
  endtask

  // accumulator after sample k: the reset word steps until the new word is applied
  function automatic int residue_at(int k, int fraction);
    if (k <= WORD_STEPS)
      return (k * RESET_FRACTION) % 65536;
    return (WORD_STEPS * RESET_FRACTION + (k - WORD_STEPS) * fraction) % 65536;
  endfunction

  task automatic run_case(input int integer_part, input int fraction, input bit whole_span,
                          input int gain, input int base);
    real n_exact;
    real error [];
    real error_reversed [];
    real error_shifted [];
    int  expected, residue, mismatches;
    real ideal;
    string name;

    name = $sformatf("N = %0d + %0d/65536", integer_part, fraction);
    if (whole_span)
      name = {name, " fallback"};
    n_exact = integer_part + fraction / 65536.0;
    period = REFERENCE_PERIOD / n_exact;
    lsb = period / gain;

    // presets and reset
    rst_n = 1'b0;
    for (int i = 0; i < 17; i++)
      preset_table[12*i +: 12] = 12'(entry_value(gain, base, i));
    repeat (3) @(posedge ckref);
    #2 rst_n = 1'b1;

    // the divider starts from the edge at which restart falls; control, then the word, in the next three edges
    @(negedge restart);
    release_time = $realtime;
    fork
      begin
        write_register(4'h0, {13'd0, 1'b1, whole_span, 1'b0});
        write_register(4'h1, 16'(fraction));
        write_register(4'h2, 16'(integer_part));
      end
    join_none

    fork
      begin
        code_at[0] = dtc_code;
        for (int k = 1; k <= EDGES; k++) begin
          @(posedge ckref);
          code_at[k] = dtc_code;
        end
      end
      begin
        real edge_time;
        int  count;
        edge_time = release_time + DIVIDER_DELAY;
        for (int j = 1; j <= EDGES; j++) begin
          #(edge_time - $realtime);
          count = ratio_value(ratio);
          if (count == 0) begin
            failures++;
            $display("FAIL tb_pipeline: %s: illegal ratio code %b", name, ratio);
            count = integer_part;
          end
          edge_time = edge_time + count * period;
          divider_edge[j] = edge_time;
        end
      end
    join

    // time error at the detector, and the same with a reversed and a shifted correction
    error = new[EDGES + 1];
    error_reversed = new[EDGES + 1];
    error_shifted = new[EDGES + 1];
    mismatches = 0;
    for (int j = FIRST_CHECKED; j < EDGES; j++) begin
      real reference_edge;
      reference_edge = release_time + j * REFERENCE_PERIOD + DTC_DELAY;
      error[j] = divider_edge[j] - (reference_edge + code_at[j] * lsb);
      error_reversed[j] = divider_edge[j] - (reference_edge + (2 * base + gain - code_at[j]) * lsb);
      error_shifted[j] = divider_edge[j] - (reference_edge + code_at[j + 1] * lsb);

      residue = residue_at(j - FIRST_VALID, fraction);
      expected = model_code(residue, whole_span, gain, base);
      ideal = base + gain * (65536 - residue) / 65536.0;
      if (expected < ideal - 1.0 || expected > ideal + 1.0) begin
        failures++;
        $display("FAIL tb_pipeline: %s: reference code %0d is far from %f", name, expected, ideal);
      end
      if (code_at[j] != expected) begin
        mismatches++;
        if (mismatches <= 5)
          $display("FAIL tb_pipeline: %s: edge %0d code %0d, expected %0d", name, j, code_at[j], expected);
      end
    end
    if (mismatches > 0) begin
      failures++;
      $display("FAIL tb_pipeline: %s: %0d codes differ from the reference", name, mismatches);
    end

    if (spread(error, FIRST_CHECKED, EDGES - 1) > lsb * 1.0001) begin
      failures++;
      $display("FAIL tb_pipeline: %s: offset spread %.4f ps exceeds one lsb of %.4f ps",
               name, 1000 * spread(error, FIRST_CHECKED, EDGES - 1), 1000 * lsb);
    end else
      $display("case %s: detector offset %.2f ps, spread %.4f ps, lsb %.4f ps", name,
               1000 * error[FIRST_CHECKED], 1000 * spread(error, FIRST_CHECKED, EDGES - 1), 1000 * lsb);

    // the checks must bite on a wrong sign and on a code one edge late
    if (fraction != 0) begin
      if (spread(error_reversed, FIRST_CHECKED, EDGES - 1) <= lsb) begin
        failures++;
        $display("FAIL tb_pipeline: %s: a correction of the wrong sign passes", name);
      end else
        $display("case %s: wrong sign gives a spread of %.1f ps", name,
                 1000 * spread(error_reversed, FIRST_CHECKED, EDGES - 1));
      if (spread(error_shifted, FIRST_CHECKED, EDGES - 1) <= lsb) begin
        failures++;
        $display("FAIL tb_pipeline: %s: a code one edge late passes", name);
      end
    end
  endtask

  initial begin
    run_case(31, 16384, 1'b0, 1600, 0);
    run_case(31, 655, 1'b0, 1600, 0);
    run_case(30, 47186, 1'b0, 1600, 0);
    run_case(32, 0, 1'b0, 1600, 0);
    run_case(31, 16384, 1'b1, 1200, 300);
    run_case(31, 655, 1'b1, 1200, 300);
    run_case(30, 47186, 1'b0, 1200, 300);
    run_case(31, 64881, 1'b0, 1792, 128);

    if (failures == 0)
      $display("PASS tb_pipeline");
    else
      $fatal(1, "FAIL tb_pipeline: %0d failures", failures);
    $finish;
  end

endmodule
