`timescale 1ns/1ps

module velspur_dpd #(
  parameter int MU_FAST  = 5,
  parameter int MU_TRACK = 2
) (
  input  logic         ckref,
  input  logic         reset_n,
  input  logic         restart,
  input  logic [15:0]  residue,
  input  logic         fallback,
  input  logic         train,
  input  logic         fast,
  input  logic         late,
  input  logic [203:0] preset_table,
  output logic [10:0]  code,
  output logic         gain_limit
);

  localparam int GAIN_LOW  = 450 * 64;
  localparam int GAIN_HIGH = 1800 * 64;

  // the guard works on a gain two edges old, so it keeps three of the largest steps in hand
  localparam int MARGIN = 3 << MU_FAST;

  logic [17:0] entry [0:16];

  // segment and weight of phase = 65536 - residue, taken from phase - 1 = ~residue
  // so that no carry chain sits ahead of the table select
  logic [15:0] offset;
  logic [4:0]  lower_index;
  logic [4:0]  upper_index;
  logic [16:0] weight;
  logic [17:0] lower;
  logic [17:0] upper;

  assign offset      = ~residue;
  assign lower_index = fallback ? 5'd0 : {1'b0, offset[15:12]};
  assign upper_index = fallback ? 5'd16 : {1'b0, offset[15:12]} + 5'd1;
  assign weight      = fallback ? {1'b0, offset} + 17'd1 : {1'b0, offset[11:0], 4'd0} + 17'd16;
  assign lower       = entry[lower_index];
  assign upper       = entry[upper_index];

  // stage one, entry select
  logic [17:0] lower_s;
  logic [17:0] upper_s;
  logic [16:0] weight_s;
  logic [4:0]  lower_index_s;
  logic [4:0]  upper_index_s;
  logic        valid_s;

  always_ff @(posedge ckref or negedge reset_n)
    if (!reset_n) begin
      lower_s       <= '0;
      upper_s       <= '0;
      weight_s      <= '0;
      lower_index_s <= '0;
      upper_index_s <= '0;
      valid_s       <= 1'b0;
    end else begin
      lower_s       <= lower;
      upper_s       <= upper;
      weight_s      <= weight;
      lower_index_s <= lower_index;
      upper_index_s <= upper_index;
      valid_s       <= 1'b1;
    end

  // slope in quarter codes, saturated to the code range
  logic signed [19:0] difference;
  logic signed [15:0] slope_wide;
  logic signed [13:0] slope;

  assign difference = $signed({2'b00, upper_s}) - $signed({2'b00, lower_s}) + 20'sd8;
  assign slope_wide = difference[19:4];
  assign slope      = slope_wide > 16'sd8191 ? 14'sd8191 :
                      slope_wide < -16'sd8192 ? -14'sd8192 : slope_wide[13:0];

  // stage two, slope
  logic [17:0]        base_a;
  logic signed [13:0] slope_a;
  logic [16:0]        weight_a;
  logic [4:0]         lower_index_a;
  logic [4:0]         upper_index_a;
  logic               valid_a;

  always_ff @(posedge ckref or negedge reset_n)
    if (!reset_n) begin
      base_a        <= '0;
      slope_a       <= '0;
      weight_a      <= '0;
      lower_index_a <= '0;
      upper_index_a <= '0;
      valid_a       <= 1'b0;
    end else begin
      base_a        <= lower_s;
      slope_a       <= slope;
      weight_a      <= weight_s;
      lower_index_a <= lower_index_s;
      upper_index_a <= upper_index_s;
      valid_a       <= valid_s;
    end

  // stage three, product in units of 2^-18 code
  logic [17:0]        base_b;
  logic signed [31:0] product_b;

  always_ff @(posedge ckref or negedge reset_n)
    if (!reset_n) begin
      base_b    <= '0;
      product_b <= '0;
    end else begin
      base_b    <= base_a;
      product_b <= slope_a * $signed({1'b0, weight_a});
    end

  // stage four, round and clip
  logic signed [31:0] total;
  logic signed [13:0] rounded;

  assign total   = $signed({2'b00, base_b, 12'd0}) + product_b + 32'sd131072;
  assign rounded = total[31:18];

  always_ff @(posedge ckref or negedge reset_n)
    if (!reset_n)
      code <= '0;
    else if (rounded < 0)
      code <= '0;
    else if (rounded > 14'sd2047)
      code <= 11'd2047;
    else
      code <= rounded[10:0];

  // segment and weight held until the decision on their code arrives
  logic [4:0]  lower_index_d [0:2];
  logic [4:0]  upper_index_d [0:2];
  logic [16:0] weight_d [0:2];
  logic [2:0]  valid_d;

  always_ff @(posedge ckref or negedge reset_n)
    if (!reset_n) begin
      for (int k = 0; k < 3; k++) begin
        lower_index_d[k] <= '0;
        upper_index_d[k] <= '0;
        weight_d[k]      <= '0;
      end
      valid_d <= '0;
    end else begin
      lower_index_d[0] <= lower_index_a;
      upper_index_d[0] <= upper_index_a;
      weight_d[0]      <= weight_a;
      for (int k = 1; k < 3; k++) begin
        lower_index_d[k] <= lower_index_d[k-1];
        upper_index_d[k] <= upper_index_d[k-1];
        weight_d[k]      <= weight_d[k-1];
      end
      valid_d <= {valid_d[1:0], valid_a};
    end

  // lms read, one edge before the write
  logic [17:0] lower_read;
  logic [17:0] upper_read;
  logic [4:0]  lower_index_r;
  logic [4:0]  upper_index_r;
  logic [7:0]  step_lower;
  logic [7:0]  step_upper;
  logic        valid_r;
  logic        near_low;
  logic        near_high;

  logic [7:0]         step_upper_next;
  logic signed [18:0] gain;
  logic [17:0]        lower_next;
  logic [17:0]        upper_next;
  logic               write_lower;
  logic               write_upper;

  // steps in 1/64 code, split between the two entries by weight
  assign step_upper_next = fast ? 8'(weight_d[2] >> (16 - MU_FAST)) : 8'(weight_d[2] >> (16 - MU_TRACK));

  // a read of an entry written at the same edge takes the new value
  function automatic logic [17:0] forward(input logic [4:0] index);
    if (write_lower && index == lower_index_r)
      return lower_next;
    if (write_upper && index == upper_index_r)
      return upper_next;
    return entry[index];
  endfunction

  always_ff @(posedge ckref or negedge reset_n)
    if (!reset_n) begin
      lower_read    <= '0;
      upper_read    <= '0;
      lower_index_r <= '0;
      upper_index_r <= '0;
      step_lower    <= '0;
      step_upper    <= '0;
      valid_r       <= 1'b0;
      gain          <= '0;
      near_low      <= 1'b0;
      near_high     <= 1'b0;
    end else begin
      lower_read    <= forward(lower_index_d[2]);
      upper_read    <= forward(upper_index_d[2]);
      lower_index_r <= lower_index_d[2];
      upper_index_r <= upper_index_d[2];
      step_upper    <= step_upper_next;
      step_lower    <= (fast ? 8'd1 << MU_FAST : 8'd1 << MU_TRACK) - step_upper_next;
      valid_r       <= valid_d[2];
      gain          <= $signed({1'b0, entry[16]}) - $signed({1'b0, entry[0]});
      near_low      <= gain < 19'(GAIN_LOW + MARGIN);
      near_high     <= gain > 19'(GAIN_HIGH - MARGIN);
    end

  // lms write
  logic [18:0] lower_raised;
  logic [18:0] upper_raised;
  logic        learn;
  logic        block_first;
  logic        block_last;

  assign lower_raised = {1'b0, lower_read} + {11'd0, step_lower};
  assign upper_raised = {1'b0, upper_read} + {11'd0, step_upper};
  assign lower_next   = late ? (lower_raised[18] ? '1 : lower_raised[17:0])
                             : (lower_read < {10'd0, step_lower} ? '0 : lower_read - {10'd0, step_lower});
  assign upper_next   = late ? (upper_raised[18] ? '1 : upper_raised[17:0])
                             : (upper_read < {10'd0, step_upper} ? '0 : upper_read - {10'd0, step_upper});

  // raising c(0) or lowering c(16) narrows the gain
  assign learn       = train && valid_r;
  assign block_first = lower_index_r == 5'd0 && (late ? near_low : near_high);
  assign block_last  = upper_index_r == 5'd16 && (late ? near_high : near_low);
  assign write_lower = learn && !block_first;
  assign write_upper = learn && !block_last;

  // the table is loaded from the presets on every edge in reset, so it holds them before the first code is made
  always_ff @(posedge ckref)
    if (restart) begin
      for (int j = 0; j < 17; j++)
        entry[j] <= {preset_table[12*j +: 12], 6'd0};
    end else begin
      for (int j = 0; j < 17; j++)
        if (write_lower && 5'(j) == lower_index_r)
          entry[j] <= lower_next;
        else if (write_upper && 5'(j) == upper_index_r)
          entry[j] <= upper_next;
    end

  always_ff @(posedge ckref or negedge reset_n)
    if (!reset_n)
      gain_limit <= 1'b0;
    else if (restart)
      gain_limit <= 1'b0;
    else if (learn && (block_first || block_last))
      gain_limit <= 1'b1;

endmodule
