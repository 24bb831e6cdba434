`timescale 1ns/1ps

module tb_dpd;

  localparam int GAIN_LOW = 300 * 64;
  localparam int GAIN_HIGH = 2000 * 64;
  localparam int MARGIN = 4 * 512;
  localparam int MU_FAST = 5;
  localparam int MU_TRACK = 2;
  localparam int LMS_TAIL = 128;
  localparam int MAX_EDGES = 4000;
  localparam int FIRST_VALID = 5;
  localparam int FIRST_TRAINED = 7;
  // the first code that the lms trains was selected before the control write set the mode
  localparam int FIRST_MODE = 2;
  localparam int TOP = (1 << 24) - 1;
  localparam int CHANGE_SHIFT = 6;
  localparam int RESET_FRACTION = 16384;
  localparam int WORD_STEPS = 4;

  // decision policies
  localparam int RANDOM = 0;
  localparam int LATE_AT_QUARTER = 1;
  localparam int ALWAYS_LATE = 2;
  localparam int SHRINK_GAIN = 3;
  localparam int GROW_GAIN = 4;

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
  logic          hold_lms = 1'b0;
  logic [3:0]    coarse;
  logic [4:0]    medium_band;
  logic [9:0]    fine;
  logic [10:0]   dtc_code;
  logic [1:0]    ratio;
  logic          restart;
  logic          gain_limit;

  velspur_logic dut (
    .ckref, .rst_n, .late, .ckdiv(1'b0), .ckdtc(1'b0), .reg_write, .reg_address, .reg_write_data,
    .preset_start(1'b1), .preset_coarse(4'd8), .preset_medium(5'd16), .preset_fine(10'd512), .preset_table,
    .reg_read_data, .coarse, .\medium (medium_band), .fine, .dtc_code, .ratio, .restart, .divider_restart(), .lock,
    .status
  );

  assign gain_limit = status[3];

  always #5 ckref = ~ckref;

  int failures = 0;
  int model [0:16];
  int preset [0:16];
  bit model_limit;
  bit decision [0:MAX_EDGES];
  int lowest_gain;
  int highest_gain;
  bit limit_seen_early;

  task automatic fail(input string what);
    failures++;
    if (failures <= 20)
      $display("FAIL tb_dpd: %s at %0t", what, $time);
  endtask

  function automatic int table_entry(int index);
    case (index)
      0: return dut.dpd.entry[0];   1: return dut.dpd.entry[1];   2: return dut.dpd.entry[2];
      3: return dut.dpd.entry[3];   4: return dut.dpd.entry[4];   5: return dut.dpd.entry[5];
      6: return dut.dpd.entry[6];   7: return dut.dpd.entry[7];   8: return dut.dpd.entry[8];
      9: return dut.dpd.entry[9];   10: return dut.dpd.entry[10]; 11: return dut.dpd.entry[11];
      12: return dut.dpd.entry[12]; 13: return dut.dpd.entry[13]; 14: return dut.dpd.entry[14];
      15: return dut.dpd.entry[15]; 16: return dut.dpd.entry[16];
      default: return -1;
    endcase
  endfunction

  // entries and weight that made the code for a residue
  function automatic int segment_lower(int residue, bit whole_span);
    return whole_span ? 0 : (65535 - residue) / 4096;
  endfunction

  function automatic int segment_upper(int residue, bit whole_span);
    return whole_span ? 16 : (65535 - residue) / 4096 + 1;
  endfunction

  function automatic int segment_weight(int residue, bit whole_span);
    if (whole_span)
      return 65536 - residue;
    return 16 * (65536 - residue - 4096 * segment_lower(residue, 1'b0));
  endfunction

  function automatic int moved(int value, int step, bit up);
    if (up)
      return value + step > TOP ? TOP : value + step;
    return value - step < 0 ? 0 : value - step;
  endfunction

  // gain in 1/64 code, from the upper 18 bits of the end entries
  function automatic int gain_of(int first, int last);
    return (last >>> 6) - (first >>> 6);
  endfunction

  // lead rule on the two entries of the code before the decision, in 1/4096 code; a move that narrows
  // or widens the gain is refused while the gain after the write four edges earlier lies within the
  // margin of a limit, and the refusal halts the table two writes later
  bit near_low;
  bit near_high;
  int halt_after;

  task automatic model_update(input int residue, input bit whole_span, input bit late_now, input bit late_before,
                              input bit fast);
    int lower, upper, weight, mu, step_upper, step_lower;
    bit block_first, block_last, up;
    lower = segment_lower(residue, whole_span);
    upper = segment_upper(residue, whole_span);
    weight = segment_weight(residue, whole_span);
    mu = 1 << (fast ? MU_FAST : MU_TRACK);
    step_upper = ((weight * mu) >> 16) & 1023;
    step_lower = mu - step_upper;
    if (late_now != late_before) begin
      step_upper = step_upper << CHANGE_SHIFT;
      step_lower = step_lower << CHANGE_SHIFT;
    end
    up = !late_now;
    block_first = lower == 0 && (up ? near_low : near_high);
    block_last = upper == 16 && (up ? near_high : near_low);
    if ((block_first || block_last) && !model_limit) begin
      model_limit = 1'b1;
      halt_after = 3;
    end
    if (!block_first)
      model[lower] = moved(model[lower], step_lower, up);
    if (!block_last)
      model[upper] = moved(model[upper], step_upper, up);
  endtask

  // the gain policies answer the weight of the code that the lms pairs with the decision
  function automatic bit policy(int rule, int residue, int residue_before, bit whole_span);
    int weight;
    weight = segment_weight(residue_before, whole_span);
    case (rule)
      LATE_AT_QUARTER: return residue == 16384;
      ALWAYS_LATE: return 1'b1;
      SHRINK_GAIN: return weight >= 32768;
      GROW_GAIN: return weight < 32768;
      default: return $urandom_range(0, 1);
    endcase
  endfunction

  // accumulator after sample k: the reset word steps until the new word is applied
  function automatic int residue_at(int k, int fraction);
    if (k <= WORD_STEPS)
      return (k * RESET_FRACTION) % 65536;
    return (WORD_STEPS * RESET_FRACTION + (k - WORD_STEPS) * fraction) % 65536;
  endfunction

  task automatic write_register(input logic [3:0] address, input logic [15:0] data);
    #1;
    reg_write = 1'b1;
    reg_address = address;
    reg_write_data = data;
    @(posedge ckref);
    #1 reg_write = 1'b0;
  endtask

  // the decision on reference edge d, counted from the one at which restart falls, is on the code of
  // sample d - 5, is read into the lms at edge d + 1 and is written at edge d + 3; control, word and
  // gear length are written in the first edges, and the lms is released at edge 7, after the first
  // codes of the new mode
  task automatic run(input int integer_part, input int fraction, input bit whole_span,
                     input int cycles_in_fast, input int edges, input int rule);
    int d, gain;
    int gain_after [0:MAX_EDGES];
    rst_n = 1'b0;
    for (int i = 0; i < 17; i++) begin
      preset_table[12*i +: 12] = 12'(preset[i]);
      model[i] = 4096 * preset[i];
    end
    model_limit = 1'b0;
    halt_after = -1;
    lowest_gain = 1 << 30;
    highest_gain = 0;
    limit_seen_early = 1'b0;
    late = 1'b0;
    repeat (3) @(posedge ckref);
    #2 rst_n = 1'b1;
    @(negedge restart);
    fork
      begin
        write_register(4'h0, {13'd0, 1'b1, whole_span, 1'b0});
        write_register(4'h1, 16'(fraction));
        write_register(4'h2, 16'(integer_part));
        write_register(4'h5, 16'(cycles_in_fast));
        write_register(4'hf, 16'd0);
        write_register(4'hf, 16'd0);
        write_register(4'h0, {13'd0, hold_lms, whole_span, 1'b0});
      end
    join_none

    for (int j = 1; j <= edges; j++) begin
      @(posedge ckref);
      #1;
      d = j - 3;
      gain_after[j] = j >= 4 ? gain_after[j-1] : gain_of(model[0], model[16]);
      if (j >= 4) begin
        near_low = gain_after[j-4] < GAIN_LOW + MARGIN;
        near_high = gain_after[j-4] > GAIN_HIGH - MARGIN;
      end
      if (d >= FIRST_TRAINED && !hold_lms && fraction != 0 && halt_after != 0) begin
        model_update(residue_at(d - 1 - FIRST_VALID, fraction), whole_span && d - 1 - FIRST_VALID >= FIRST_MODE,
                     decision[d], decision[d-1], d + 2 <= cycles_in_fast + LMS_TAIL);
        if (halt_after > 0)
          halt_after--;
      end
      gain_after[j] = gain_of(model[0], model[16]);
      for (int i = 0; i < 17; i++)
        if (table_entry(i) != model[i]) begin
          fail($sformatf("entry %0d is %0d, expected %0d after %0d edges", i, table_entry(i), model[i], j));
          break;
        end
      if (gain_limit !== model_limit)
        fail($sformatf("gain_limit %b, expected %b", gain_limit, model_limit));
      gain = gain_of(table_entry(0), table_entry(16));
      if (gain < lowest_gain) lowest_gain = gain;
      if (gain > highest_gain) highest_gain = gain;
      if (gain_limit && gain > GAIN_LOW + MARGIN + 256 && gain < GAIN_HIGH - MARGIN - 256)
        limit_seen_early = 1'b1;

      // the detector settles within 3 ns of the reference edge
      #1;
      decision[j] = j >= FIRST_VALID ? policy(rule, residue_at(j - FIRST_VALID, fraction),
                                              residue_at(j - 1 - FIRST_VALID, fraction), whole_span) : 1'b0;
      late = decision[j];
    end
  endtask

  initial begin
    for (int i = 0; i < 17; i++)
      preset[i] = 100 * i;

    // a late decision at residue 1/4 lowers c(16), the entry of the code before it, and early ones raise
    // c(4), c(8) and c(12)
    run(31, 16384, 1'b0, 0, 400, LATE_AT_QUARTER);
    for (int i = 0; i < 17; i++) begin
      if (i == 16 && !(table_entry(i) < 4096 * preset[i]))
        fail("c(16) did not fall on late decisions");
      else if ((i == 4 || i == 8 || i == 12) && !(table_entry(i) > 4096 * preset[i]))
        fail($sformatf("c(%0d) did not rise on early decisions", i));
      else if (i % 4 != 0 && table_entry(i) != 4096 * preset[i])
        fail($sformatf("c(%0d) moved although it made no code", i));
    end
    $display("case N = 31.25: c(12) %0d, c(16) %0d in 1/4096 code", table_entry(12), table_entry(16));

    // random decisions across segments and the gear change
    run(30, 47186, 1'b0, 100, 3000, RANDOM);
    run(31, 6144, 1'b0, 60, 2000, RANDOM);

    // fallback trains the end entries only, apart from one step on the code selected before the control write
    run(31, 655, 1'b1, 50, 2000, RANDOM);
    for (int i = 1; i < 16; i++)
      if (table_entry(i) != 4096 * preset[i] && !(i == 12 && table_entry(i) - 4096 * preset[i] <= 2048
                                                  && table_entry(i) - 4096 * preset[i] >= -2048))
        fail($sformatf("fallback moved c(%0d)", i));
    if (table_entry(0) == 0 && table_entry(16) == 4096 * 1600)
      fail("fallback trained neither end entry");

    // an integer word holds the table
    run(32, 0, 1'b0, 50, 1500, ALWAYS_LATE);
    for (int i = 0; i < 17; i++)
      if (table_entry(i) != 4096 * preset[i])
        fail($sformatf("c(%0d) moved at N = 32.0", i));

    // hold_lms holds the table
    hold_lms = 1'b1;
    run(31, 16384, 1'b0, 50, 500, ALWAYS_LATE);
    for (int i = 0; i < 17; i++)
      if (table_entry(i) != 4096 * preset[i])
        fail($sformatf("c(%0d) moved with hold_lms", i));
    hold_lms = 1'b0;

    // gain pushed down onto its lower limit
    preset[0] = 100;
    preset[16] = 460;
    run(31, 28672, 1'b1, 255, 1500, SHRINK_GAIN);
    if (!gain_limit)
      fail("gain_limit not set at the lower limit");
    if (lowest_gain < GAIN_LOW || lowest_gain > GAIN_LOW + MARGIN)
      fail($sformatf("gain went down to %0d/64, the limit is 300", lowest_gain));
    if (limit_seen_early)
      fail("gain_limit set away from a limit");
    $display("case lower limit: lowest gain %.3f codes", lowest_gain / 64.0);

    // gain pushed up onto its upper limit
    preset[0] = 100;
    preset[16] = 2060;
    run(31, 28672, 1'b1, 255, 1500, GROW_GAIN);
    if (!gain_limit)
      fail("gain_limit not set at the upper limit");
    if (highest_gain > GAIN_HIGH || highest_gain < GAIN_HIGH - MARGIN)
      fail($sformatf("gain went up to %0d/64, the limit is 2000", highest_gain));
    if (limit_seen_early)
      fail("gain_limit set away from a limit");
    $display("case upper limit: highest gain %.3f codes", highest_gain / 64.0);

    // a preset gain that the table can leave in range sets no limit
    preset[16] = 1600;
    run(31, 655, 1'b1, 255, 300, RANDOM);
    if (gain_limit)
      fail("gain_limit set inside the range");

    if (failures == 0)
      $display("PASS tb_dpd");
    else
      $fatal(1, "FAIL tb_dpd: %0d failures", failures);
    $finish;
  end

endmodule
