`timescale 1ns/1ps

module velspur_dpd #(
  parameter int MU_ACQUIRE  = 512,
  parameter int MU_SETTLE   = 96,
  parameter int SHIFT_FAST  = 5,
  parameter int SHIFT_TRACK = 2,
  parameter int GAIN_LOW    = 300,
  parameter int GAIN_HIGH   = 2000,
  parameter int MARGIN      = 4 * MU_ACQUIRE
) (
  input  logic         ckref,
  input  logic         reset_n,
  input  logic         load,
  input  logic [203:0] load_table,
  input  logic [15:0]  residue,
  input  logic         one_segment,
  input  logic         train,
  input  logic [1:0]   step_mode,
  input  logic         late,
  input  logic         late_next,
  output logic [10:0]  code,
  output logic [1:0]   quarter,
  output logic         gain_low,
  output logic         gain_high
);

  localparam logic [1:0] ACQUIRE = 2'd0;
  localparam logic [1:0] FAST    = 2'd1;
  localparam logic [1:0] SETTLE  = 2'd3;

  // stages from the residue to the code; a decision is read into the lms as many edges after its entry select
  localparam int STAGES  = 5;
  localparam int TAG_LAG = STAGES;

  // the lead rule pairs the decision on code m + 1 with the segment of code m, one tag stage older
  localparam int LEAD_LAG     = TAG_LAG + 1;
  localparam int CHANGE_SHIFT = 6;

  // 12 integer and 12 fraction bits; the code path and the gain guard read the upper 18
  logic [23:0] entry [0:16];

  // the table load follows restart one edge later from its own register, the root of the table's
  // widest fanout
  logic loading;

  always_ff @(posedge ckref or negedge reset_n)
    if (!reset_n)
      loading <= 1'b1;
    else
      loading <= load;

  // segment and weight of phase = 65536 - residue, taken from phase - 1 = ~residue
  // so that no carry chain sits ahead of the table select
  logic [15:0] offset;
  logic [4:0]  lower_index;
  logic [4:0]  upper_index;
  logic [16:0] weight;

  assign offset      = ~residue;
  assign lower_index = one_segment ? 5'd0 : {1'b0, offset[15:12]};
  assign upper_index = one_segment ? 5'd16 : {1'b0, offset[15:12]} + 5'd1;
  assign weight      = one_segment ? {1'b0, offset} + 17'd1 : {1'b0, offset[11:0], 4'd0} + 17'd16;

  // stage one, entry select
  logic [17:0] lower_1;
  logic [17:0] upper_1;
  logic [16:0] weight_1;

  always_ff @(posedge ckref or negedge reset_n)
    if (!reset_n) begin
      lower_1  <= '0;
      upper_1  <= '0;
      weight_1 <= '0;
    end else begin
      lower_1  <= entry[lower_index][23:6];
      upper_1  <= entry[upper_index][23:6];
      weight_1 <= weight;
    end

  // stage two, slope in quarter codes, saturated; the low nine bits move the upper part by -1, 0 or +1
  logic signed [10:0] low_difference;
  logic [10:0]        high_plain;
  logic [10:0]        high_borrowed;
  logic [10:0]        high_carried;
  logic [10:0]        high_difference;
  logic signed [19:0] difference;
  logic signed [13:0] slope;

  assign low_difference  = $signed({2'b00, upper_1[8:0]}) - $signed({2'b00, lower_1[8:0]}) + 11'sd8;
  assign high_plain      = {2'b00, upper_1[17:9]} - {2'b00, lower_1[17:9]};
  assign high_borrowed   = {2'b00, upper_1[17:9]} - {2'b00, lower_1[17:9]} - 11'd1;
  assign high_carried    = {2'b00, upper_1[17:9]} - {2'b00, lower_1[17:9]} + 11'd1;
  assign high_difference = low_difference[10] ? high_borrowed : low_difference[9] ? high_carried : high_plain;
  assign difference      = {high_difference[10:0], low_difference[8:0]};
  assign slope           = difference[19:17] == 3'b000 || difference[19:17] == 3'b111 ? difference[17:4] :
                           difference[19] ? -14'sd8192 : 14'sd8191;

  logic signed [13:0] slope_2;
  logic [17:0]        base_2;
  logic [16:0]        weight_2;

  always_ff @(posedge ckref or negedge reset_n)
    if (!reset_n) begin
      slope_2  <= '0;
      base_2   <= '0;
      weight_2 <= '0;
    end else begin
      slope_2  <= slope;
      base_2   <= lower_1;
      weight_2 <= weight_1;
    end

  // stage three, product and base reduced to two rows in units of 2^-18 code, rounding added
  logic [31:0] rows [0:18];
  logic [31:0] sum_3;
  logic [31:0] carry_3;

  always_comb begin
    for (int k = 0; k < 17; k++)
      rows[k] = weight_2[k] ? 32'($signed(slope_2)) << k : 32'd0;
    rows[17] = {2'b00, base_2, 12'd0};
    rows[18] = 32'd131072;
  end

  // carry-save reduction, 19 rows to two in six full-adder levels
  function automatic logic [63:0] compress(input logic [31:0] a, input logic [31:0] b, input logic [31:0] c);
    return {a ^ b ^ c, ((a & b) | (a & c) | (b & c)) << 1};
  endfunction

  logic [31:0] level_1 [0:12];
  logic [31:0] level_2 [0:8];
  logic [31:0] level_3 [0:5];
  logic [31:0] level_4 [0:3];
  logic [31:0] level_5 [0:2];

  always_comb begin
    for (int g = 0; g < 6; g++)
      {level_1[2*g], level_1[2*g+1]} = compress(rows[3*g], rows[3*g+1], rows[3*g+2]);
    level_1[12] = rows[18];
    for (int g = 0; g < 4; g++)
      {level_2[2*g], level_2[2*g+1]} = compress(level_1[3*g], level_1[3*g+1], level_1[3*g+2]);
    level_2[8] = level_1[12];
    for (int g = 0; g < 3; g++)
      {level_3[2*g], level_3[2*g+1]} = compress(level_2[3*g], level_2[3*g+1], level_2[3*g+2]);
    for (int g = 0; g < 2; g++)
      {level_4[2*g], level_4[2*g+1]} = compress(level_3[3*g], level_3[3*g+1], level_3[3*g+2]);
    {level_5[0], level_5[1]} = compress(level_4[0], level_4[1], level_4[2]);
    level_5[2] = level_4[3];
    {sum_3, carry_3} = compress(level_5[0], level_5[1], level_5[2]);
  end

  logic [31:0] sum_s3;
  logic [31:0] carry_s3;

  always_ff @(posedge ckref or negedge reset_n)
    if (!reset_n) begin
      sum_s3   <= '0;
      carry_s3 <= '0;
    end else begin
      sum_s3   <= sum_3;
      carry_s3 <= carry_3;
    end

  // stage four, carry into bit 18 and both candidates of the upper bits
  logic [9:0]  low_a;
  logic [9:0]  low_b0;
  logic [9:0]  low_b1;
  logic        carry_18;
  logic [7:0]  high_a0;
  logic [7:0]  high_a1;
  logic [6:0]  high_b0;
  logic [6:0]  high_b1;
  logic [13:0] high_0;
  logic [13:0] high_1;

  assign low_a    = {1'b0, sum_s3[8:0]} + {1'b0, carry_s3[8:0]};
  assign low_b0   = {1'b0, sum_s3[17:9]} + {1'b0, carry_s3[17:9]};
  assign low_b1   = {1'b0, sum_s3[17:9]} + {1'b0, carry_s3[17:9]} + 10'd1;
  assign carry_18 = low_a[9] ? low_b1[9] : low_b0[9];
  assign high_a0  = {1'b0, sum_s3[24:18]} + {1'b0, carry_s3[24:18]};
  assign high_a1  = {1'b0, sum_s3[24:18]} + {1'b0, carry_s3[24:18]} + 8'd1;
  assign high_b0  = sum_s3[31:25] + carry_s3[31:25];
  assign high_b1  = sum_s3[31:25] + carry_s3[31:25] + 7'd1;
  assign high_0   = {high_a0[7] ? high_b1 : high_b0, high_a0[6:0]};
  assign high_1   = {high_a1[7] ? high_b1 : high_b0, high_a1[6:0]};

  logic [13:0] high_0_s4;
  logic [13:0] high_1_s4;
  logic        carry_s4;

  always_ff @(posedge ckref or negedge reset_n)
    if (!reset_n) begin
      high_0_s4 <= '0;
      high_1_s4 <= '0;
      carry_s4  <= 1'b0;
    end else begin
      high_0_s4 <= high_0;
      high_1_s4 <= high_1;
      carry_s4  <= carry_18;
    end

  // stage five, select and clip
  logic signed [13:0] rounded;

  assign rounded = carry_s4 ? high_1_s4 : high_0_s4;

  always_ff @(posedge ckref or negedge reset_n)
    if (!reset_n)
      code <= '0;
    else if (rounded < 0)
      code <= '0;
    else if (rounded > 14'sd2047)
      code <= 11'd2047;
    else
      code <= rounded[10:0];

  // segment, weight and quarter of each code, held until the decision on that code arrives
  logic [4:0]  lower_tag [0:LEAD_LAG];
  logic [4:0]  upper_tag [0:LEAD_LAG];
  logic [16:0] weight_tag [0:LEAD_LAG];
  logic [1:0]  quarter_tag [0:TAG_LAG];
  logic [LEAD_LAG:0] valid_tag;

  always_ff @(posedge ckref or negedge reset_n)
    if (!reset_n) begin
      for (int k = 0; k <= LEAD_LAG; k++) begin
        lower_tag[k]  <= '0;
        upper_tag[k]  <= '0;
        weight_tag[k] <= '0;
      end
      for (int k = 0; k <= TAG_LAG; k++)
        quarter_tag[k] <= '0;
      valid_tag <= '0;
    end else begin
      lower_tag[0]   <= lower_index;
      upper_tag[0]   <= upper_index;
      weight_tag[0]  <= weight;
      quarter_tag[0] <= offset[15:14];
      for (int k = 1; k <= LEAD_LAG; k++) begin
        lower_tag[k]  <= lower_tag[k-1];
        upper_tag[k]  <= upper_tag[k-1];
        weight_tag[k] <= weight_tag[k-1];
      end
      for (int k = 1; k <= TAG_LAG; k++)
        quarter_tag[k] <= quarter_tag[k-1];
      valid_tag <= {valid_tag[LEAD_LAG-1:0], 1'b1};
    end

  // quarter of phase - 1, at the edge that the loop filter takes the decision on its code
  assign quarter = quarter_tag[TAG_LAG];

  // steps in 1/4096 code, split between the two entries by weight
  logic [9:0] mu;
  logic [9:0] step_upper_next;

  assign mu              = step_mode == FAST ? 10'd1 << SHIFT_FAST : 10'd1 << SHIFT_TRACK;
  assign step_upper_next = step_mode == FAST ? 10'(weight_tag[LEAD_LAG] >> (16 - SHIFT_FAST))
                                             : 10'(weight_tag[LEAD_LAG] >> (16 - SHIFT_TRACK));

  // gain guard, on the gain four writes behind the one it guards
  logic signed [18:0] gain;
  logic [9:0]         gain_low_half;
  logic [9:0]         gain_high_plain;
  logic [9:0]         gain_high_borrowed;
  logic               near_low;
  logic               near_high;

  assign gain_low_half      = {1'b0, entry[16][14:6]} - {1'b0, entry[0][14:6]};
  assign gain_high_plain    = {1'b0, entry[16][23:15]} - {1'b0, entry[0][23:15]};
  assign gain_high_borrowed = {1'b0, entry[16][23:15]} - {1'b0, entry[0][23:15]} - 10'd1;

  always_ff @(posedge ckref or negedge reset_n)
    if (!reset_n) begin
      gain      <= '0;
      near_low  <= 1'b0;
      near_high <= 1'b0;
    end else begin
      gain      <= {gain_low_half[9] ? gain_high_borrowed : gain_high_plain, gain_low_half[8:0]};
      near_low  <= gain < 19'sd64 * GAIN_LOW + 19'(MARGIN);
      near_high <= gain > 19'sd64 * GAIN_HIGH - 19'(MARGIN);
    end

  // lms read, with the write in flight forwarded
  logic [23:0] lower_read;
  logic [23:0] upper_read;
  logic [4:0]  lower_index_r;
  logic [4:0]  upper_index_r;
  logic [24:0] lower_delta;
  logic [24:0] upper_delta;
  logic        up_r;
  logic        learn_r;
  logic        acquire_r;
  logic        settle_r;
  logic        half_r;

  logic [23:0] lower_written;
  logic [23:0] upper_written;
  logic [4:0]  lower_index_w;
  logic [4:0]  upper_index_w;
  logic        write_lower_w;
  logic        write_upper_w;

  function automatic logic [23:0] forward(input logic [4:0] index);
    if (write_lower_w && index == lower_index_w)
      return lower_written;
    if (write_upper_w && index == upper_index_w)
      return upper_written;
    return entry[index];
  endfunction

  // the decision that the update will use is at late_next now, so the lead rule's step and direction are
  // registered with the read
  logic       changing;
  logic [9:0] step_lower_next;

  assign changing        = late_next != late;
  assign step_lower_next = mu - step_upper_next;

  // lead rule: move against the newer decision, 64 times further when it differs from the one before;
  // both signs and sizes are formed ahead of the decision, which arrives at the falling edge
  function automatic logic [24:0] delta(input logic [9:0] step, input logic larger, input logic raise);
    logic [24:0] single;
    logic [24:0] multiple;
    single   = 25'(step);
    multiple = 25'(step) << CHANGE_SHIFT;
    if (raise)
      return larger ? multiple : single;
    return larger ? -multiple : -single;
  endfunction

  // a two-entry update never overlaps one of the whole table, since neither forwards to the other
  logic [3:0] acquired;

  // forwarding of the update's operands, decided a stage ahead so that no index compare sits before the adders
  logic write_lower;
  logic write_upper;
  logic lower_from_lower;
  logic lower_from_upper;
  logic upper_from_lower;
  logic upper_from_upper;

  always_ff @(posedge ckref or negedge reset_n)
    if (!reset_n) begin
      lower_read    <= '0;
      upper_read    <= '0;
      lower_index_r <= '0;
      upper_index_r <= '0;
      lower_delta   <= '0;
      upper_delta   <= '0;
      up_r          <= 1'b0;
      learn_r       <= 1'b0;
      acquire_r     <= 1'b0;
      settle_r      <= 1'b0;
      half_r        <= 1'b0;
      acquired      <= '0;
      lower_from_lower <= 1'b0;
      lower_from_upper <= 1'b0;
      upper_from_lower <= 1'b0;
      upper_from_upper <= 1'b0;
    end else begin
      lower_read    <= forward(lower_tag[LEAD_LAG]);
      upper_read    <= forward(upper_tag[LEAD_LAG]);
      lower_index_r <= lower_tag[LEAD_LAG];
      upper_index_r <= upper_tag[LEAD_LAG];
      lower_delta   <= delta(step_lower_next, changing, !late_next);
      upper_delta   <= delta(step_upper_next, changing, !late_next);
      up_r          <= !late_next;
      learn_r       <= train && valid_tag[LEAD_LAG] && !loading;
      acquire_r     <= step_mode == ACQUIRE || step_mode == SETTLE;
      settle_r      <= step_mode == SETTLE;
      half_r        <= quarter_tag[TAG_LAG][1];
      acquired      <= {acquired[2:0], step_mode == ACQUIRE || step_mode == SETTLE};
      lower_from_lower <= write_lower && lower_tag[LEAD_LAG] == lower_index_r;
      lower_from_upper <= write_upper && lower_tag[LEAD_LAG] == upper_index_r;
      upper_from_lower <= write_lower && upper_tag[LEAD_LAG] == lower_index_r;
      upper_from_upper <= write_upper && upper_tag[LEAD_LAG] == upper_index_r;
    end

  // lms update, registered before the write
  logic [23:0] lower_operand;
  logic [23:0] upper_operand;
  logic        up;
  logic [23:0] lower_next;
  logic [23:0] upper_next;
  logic        pair;
  logic        whole;
  logic        block_first;
  logic        block_last;
  logic        grow;
  logic        block_whole;

  assign lower_operand = lower_from_lower ? lower_written : lower_from_upper ? upper_written : lower_read;
  assign upper_operand = upper_from_lower ? lower_written : upper_from_upper ? upper_written : upper_read;

  assign up = !late;

  // saturating signed step in carry-select blocks of 8 bits; the step never exceeds 16 bits, so bit 24 of the
  // sum marks an overflow when raising and a negative result when lowering
  function automatic logic [23:0] moved(input logic [23:0] value, input logic [24:0] step, input logic raise);
    logic [8:0] low;
    logic [8:0] middle_0;
    logic [8:0] middle_1;
    logic [9:0] high_0;
    logic [9:0] high_1;
    logic [8:0] middle;
    logic [9:0] high;
    low      = {1'b0, value[7:0]} + {1'b0, step[7:0]};
    middle_0 = {1'b0, value[15:8]} + {1'b0, step[15:8]};
    middle_1 = {1'b0, value[15:8]} + {1'b0, step[15:8]} + 9'd1;
    high_0   = {2'b00, value[23:16]} + {1'b0, step[24:16]};
    high_1   = {2'b00, value[23:16]} + {1'b0, step[24:16]} + 10'd1;
    middle   = low[8] ? middle_1 : middle_0;
    high     = middle[8] ? high_1 : high_0;
    if (high[8])
      return raise ? '1 : '0;
    return {high[7:0], middle[7:0], low[7:0]};
  endfunction

  assign lower_next = moved(lower_operand, lower_delta, up_r);
  assign upper_next = moved(upper_operand, upper_delta, up_r);

  // raising c(0) or lowering c(16) narrows the gain
  assign pair        = learn_r && !acquire_r && acquired == 4'b0000;
  assign block_first = lower_index_r == 5'd0 && (up ? near_low : near_high);
  assign block_last  = upper_index_r == 5'd16 && (up ? near_high : near_low);

  // gain only: a late decision in the upper half of the phase range calls for more gain
  assign whole       = learn_r && acquire_r;
  assign grow        = late == half_r;
  assign block_whole = grow ? near_high : near_low;
  assign write_lower = pair && !block_first && !loading;
  assign write_upper = pair && !block_last && !loading;

  logic        whole_w;
  logic        grow_w;
  logic        settle_w;
  logic [16:0] lower_select_w;
  logic [16:0] upper_select_w;

  always_ff @(posedge ckref or negedge reset_n)
    if (!reset_n) begin
      lower_written <= '0;
      upper_written <= '0;
      lower_index_w <= '0;
      upper_index_w <= '0;
      write_lower_w <= 1'b0;
      write_upper_w <= 1'b0;
      whole_w       <= 1'b0;
      grow_w        <= 1'b0;
      settle_w      <= 1'b0;
      lower_select_w <= '0;
      upper_select_w <= '0;
    end else begin
      lower_select_w <= write_lower ? 17'd1 << lower_index_r : '0;
      upper_select_w <= write_upper ? 17'd1 << upper_index_r : '0;
      whole_w       <= whole && !block_whole && !loading;
      grow_w        <= grow;
      settle_w      <= settle_r;
      lower_written <= lower_next;
      upper_written <= upper_next;
      lower_index_w <= lower_index_r;
      upper_index_w <= upper_index_r;
      write_lower_w <= write_lower;
      write_upper_w <= write_upper;
    end

  // entry j moves by j/16 of the step in a gain-only update, so the table stays a straight line
  function automatic logic [24:0] whole_step(input int j, input logic reduced, input logic raise);
    logic [24:0] step;
    step = reduced ? 25'((MU_SETTLE * j) / 16) << 6 : 25'((MU_ACQUIRE * j) / 16) << 6;
    return raise ? step : -step;
  endfunction

  // the table is loaded on every edge of a restart, so it holds the load before the first code is made
  always_ff @(posedge ckref)
    if (loading) begin
      for (int j = 0; j < 17; j++)
        entry[j] <= {load_table[12*j +: 12], 12'd0};
    end else if (whole_w) begin
      for (int j = 1; j < 17; j++)
        entry[j] <= moved(entry[j], whole_step(j, settle_w, grow_w), grow_w);
    end else begin
      for (int j = 0; j < 17; j++)
        if (lower_select_w[j])
          entry[j] <= lower_written;
        else if (upper_select_w[j])
          entry[j] <= upper_written;
    end

  always_ff @(posedge ckref or negedge reset_n)
    if (!reset_n) begin
      gain_low  <= 1'b0;
      gain_high <= 1'b0;
    end else if (loading) begin
      gain_low  <= 1'b0;
      gain_high <= 1'b0;
    end else begin
      if ((pair && lower_index_r == 5'd0 && up && near_low) || (pair && upper_index_r == 5'd16 && !up && near_low)
          || (whole && settle_r && !grow && near_low))
        gain_low <= 1'b1;
      if ((pair && lower_index_r == 5'd0 && !up && near_high) || (pair && upper_index_r == 5'd16 && up && near_high)
          || (whole && settle_r && grow && near_high))
        gain_high <= 1'b1;
    end

endmodule
