`timescale 1ns/1ps

module velspur_bandsearch #(
  parameter int COARSE_CYCLES = 16,
  parameter int MEDIUM_CYCLES = 64,
  parameter int VERIFY_CYCLES = 32,
  parameter int HOLD_CYCLES   = 4,
  parameter int STALL_FROM    = 7
) (
  input  logic       ckref,
  input  logic       reset_n,
  input  logic       active,
  input  logic       start,
  input  logic [7:0] count_rise,
  input  logic [7:0] count_fall,
  input  logic       stalled,
  input  logic       late,
  input  logic       aligning,
  output logic       hold,
  output logic       coarse_stage,
  output logic [3:0] coarse,
  output logic [4:0] \medium ,
  output logic       done,
  output logic       failed
);

  localparam logic [3:0] COARSE_MID = 4'd8;
  localparam logic [4:0] MEDIUM_MID = 5'd16;
  // the trial's cycle at the edge after which divider_restart releases the divider
  localparam logic [7:0] RELEASE_CYCLE = 8'd2;

  typedef enum logic [1:0] {IDLE, HOLDING, RUNNING} phase_t;
  typedef enum logic [1:0] {COARSE, MEDIUM, VERIFY} stage_t;

  phase_t     phase;
  stage_t     stage;
  logic [2:0] bit_index;
  logic [7:0] cycles;
  logic [7:0] trial;
  logic [7:0] base;
  logic [7:0] rise_delta;
  logic [7:0] fall_delta;
  logic       late_seen;
  logic       stall_seen;
  logic [7:0] extra;
  logic [7:0] expected;
  logic       fast;

  assign trial = stage == COARSE ? 8'(COARSE_CYCLES) : stage == MEDIUM ? 8'(MEDIUM_CYCLES) : 8'(VERIFY_CYCLES);
  assign coarse_stage = stage == COARSE;

  // the m-th divider edge before the rising sample means fast, after the falling sample slow,
  // and between the two the detector decides; the edges given while the divider aligned come on top
  assign expected = trial + extra;
  assign fast = stall_seen || rise_delta >= expected || (fall_delta >= expected && !late_seen);

  // edges are counted from the one at which hold falls. restart follows one edge later and divider_restart
  // at the ckdtc edge after the next, where cycles is RELEASE_CYCLE and stands while the divider aligns, so
  // the ckdtc edge that judges the m-th divider edge after the aligned one follows the reference edge at
  // which cycles becomes m + 2
  always_ff @(posedge ckref or negedge reset_n)
    if (!reset_n) begin
      phase      <= IDLE;
      stage      <= COARSE;
      bit_index  <= '0;
      cycles     <= '0;
      base       <= '0;
      rise_delta <= '0;
      fall_delta <= '0;
      late_seen  <= 1'b0;
      stall_seen <= 1'b0;
      extra      <= '0;
      hold       <= 1'b0;
      coarse     <= COARSE_MID;
      \medium    <= MEDIUM_MID;
      done       <= 1'b0;
      failed     <= 1'b0;
    end else begin
      done <= 1'b0;
      if (!active) begin
        phase <= IDLE;
        hold  <= 1'b0;
      end else if (start) begin
        phase     <= HOLDING;
        stage     <= COARSE;
        bit_index <= 3'd3;
        cycles    <= '0;
        hold      <= 1'b1;
        coarse    <= COARSE_MID;
        \medium   <= MEDIUM_MID;
        failed    <= 1'b0;
      end else
        case (phase)
          HOLDING: begin
            cycles <= cycles + 8'd1;
            if (cycles == 8'(HOLD_CYCLES - 1)) begin
              phase      <= RUNNING;
              cycles     <= '0;
              hold       <= 1'b0;
              base       <= count_rise;
              stall_seen <= 1'b0;
              extra      <= '0;
            end
          end
          RUNNING: begin
            // the trial stands at the divider's release while the divider aligns
            if (aligning && cycles == RELEASE_CYCLE)
              extra <= extra + 8'd1;
            else
              cycles <= cycles + 8'd1;
            if (stalled && cycles >= 8'(STALL_FROM) && cycles <= trial + 8'd3)
              stall_seen <= 1'b1;
            // the next trial's hold starts here and covers the count captures and the decision
            if (cycles == trial + 8'd1)
              hold <= stage != VERIFY;
            if (cycles == trial + 8'd2)
              late_seen <= late;
            if (cycles == trial + 8'd3)
              rise_delta <= count_rise - base;
            if (cycles == trial + 8'd4)
              fall_delta <= count_fall - base;
            if (cycles == trial + 8'd5) begin
              cycles <= '0;
              case (stage)
                COARSE: begin
                  if (fast)
                    coarse[bit_index[1:0]] <= 1'b0;
                  if (bit_index == 3'd0) begin
                    stage     <= MEDIUM;
                    bit_index <= 3'd4;
                  end else begin
                    bit_index <= bit_index - 3'd1;
                    coarse[bit_index[1:0] - 2'd1] <= 1'b1;
                  end
                  phase <= HOLDING;
                  cycles <= 8'd3;
                end
                MEDIUM: begin
                  if (fast)
                    \medium [bit_index] <= 1'b0;
                  if (bit_index != 3'd0) begin
                    bit_index <= bit_index - 3'd1;
                    \medium [bit_index - 3'd1] <= 1'b1;
                    phase  <= HOLDING;
                    cycles <= 8'd3;
                  end else if (coarse == 4'd0 && \medium [4:1] == 4'd0 && fast) begin
                    // the lowest codes were never tried, so one more trial tells a band from none
                    stage  <= VERIFY;
                    phase  <= HOLDING;
                    cycles <= 8'd3;
                  end else begin
                    // no band when the highest codes, tried last, still read slow
                    phase  <= IDLE;
                    done   <= 1'b1;
                    failed <= coarse == 4'd15 && \medium == 5'd31 && !fast;
                  end
                end
                default: begin
                  phase  <= IDLE;
                  done   <= 1'b1;
                  failed <= fast;
                end
              endcase
            end
          end
          default: ;
        endcase
    end

endmodule
