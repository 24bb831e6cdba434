`timescale 1ns/1ps

module velspur_sequencer #(
  parameter int HOLD_CYCLES    = 4,
  parameter int ACQUIRE_CYCLES = 296,
  parameter int PULL_CYCLES    = 240,
  parameter int PRIME_CYCLES   = 5,
  parameter int STALL_FROM     = 8,
  parameter int LOCK_CYCLES    = 768,
  parameter int RELOCKS        = 3
) (
  input  logic       ckref,
  input  logic       reset_n,
  input  logic       enable,
  input  logic       preset_start,
  input  logic       word_applied,
  input  logic       search_hold,
  input  logic       search_done,
  input  logic       search_failed,
  input  logic       stalled,
  input  logic       gain_low,
  input  logic       gain_high,
  input  logic       fast,
  input  logic       lost,
  input  logic       fine_at_end,
  input  logic       locked,
  input  logic       aligning,
  output logic       restart,
  output logic       primed,
  output logic       searching,
  output logic       starting,
  output logic       search_start,
  output logic       loop_on,
  output logic       pull_next,
  output logic       train,
  output logic [1:0] step_mode,
  output logic       tracking,
  output logic       halt,
  output logic       retry,
  output logic       band_failed,
  output logic       gain_limit,
  output logic       calibration_failed,
  output logic       lock_failed
);

  localparam logic [1:0] ACQUIRE = 2'd0;
  localparam logic [1:0] FAST    = 2'd1;
  localparam logic [1:0] TRACK   = 2'd2;
  localparam logic [1:0] SETTLE  = 2'd3;

  typedef enum logic [2:0] {IDLE, SEARCH, START, ACQUIRING, RUNNING, HALTED} state_t;

  state_t      state;
  logic [9:0]  cycles;
  logic [PRIME_CYCLES-1:0] settle;
  logic        stall_armed;
  logic        relock;
  logic        leave;
  logic        timeout;
  logic [1:0]  failures;

  // decisions count from the first divider edge that meets a code from a full pipeline
  assign primed = settle[PRIME_CYCLES-1];

  assign searching = state == SEARCH;
  assign starting  = state == START;
  assign loop_on   = primed && (state == ACQUIRING || state == RUNNING || state == HALTED);
  // the acquisition phases are registered, away from the loop filter's adders
  logic pulling;
  logic settling;

  always_ff @(posedge ckref or negedge reset_n)
    if (!reset_n) begin
      pulling  <= 1'b0;
      settling <= 1'b0;
    end else begin
      pulling  <= pull_next;
      settling <= state == ACQUIRING && cycles >= 10'(PULL_CYCLES);
    end

  assign pull_next = state == ACQUIRING && cycles < 10'(PULL_CYCLES);
  assign train     = primed && (state == ACQUIRING || state == RUNNING);
  assign step_mode = pulling ? ACQUIRE : settling ? SETTLE : fast ? FAST : TRACK;
  assign tracking  = state == RUNNING && primed;
  assign halt      = state == HALTED;

  // a start that timed out keeps its table, so that the next acquisition carries on from the gain it reached
  assign retry = failures != 2'd0;

  // the bench's preset start drives its own divider, so it never restarts or relocks
  assign stall_armed = !preset_start && stalled && cycles >= 10'(STALL_FROM);
  assign relock      = !preset_start && (lost || (fine_at_end && tracking) || stall_armed);
  assign leave       = !preset_start && (!enable || word_applied);

  // a start that has not locked LOCK_CYCLES edges after restart fell searches again, and RELOCKS of
  // them in a row halt
  assign timeout = !preset_start && state == RUNNING && !locked && cycles == 10'(LOCK_CYCLES - 1);

  logic [2:0] hold_count;

  always_ff @(posedge ckref or negedge reset_n)
    if (!reset_n) begin
      state              <= IDLE;
      cycles             <= '0;
      hold_count         <= '0;
      settle             <= '0;
      restart            <= 1'b1;
      search_start       <= 1'b0;
      band_failed        <= 1'b0;
      gain_limit         <= 1'b0;
      calibration_failed <= 1'b0;
      lock_failed        <= 1'b0;
      failures           <= '0;
    end else begin
      search_start <= 1'b0;
      // the loop is primed only once the divider has aligned after its release
      settle       <= restart || aligning ? '0 : {settle[PRIME_CYCLES-2:0], 1'b1};
      if (restart)
        cycles <= '0;
      else if (cycles != 10'h3ff)
        cycles <= cycles + 10'd1;

      if (locked)
        failures <= '0;

      if (state != IDLE && leave) begin
        band_failed        <= 1'b0;
        gain_limit         <= 1'b0;
        calibration_failed <= 1'b0;
        lock_failed        <= 1'b0;
        failures           <= '0;
        restart            <= 1'b1;
        if (enable) begin
          state        <= SEARCH;
          search_start <= 1'b1;
        end else
          state <= IDLE;
      end else
        case (state)
          IDLE:
            if (preset_start) begin
              state   <= RUNNING;
              restart <= 1'b0;
            end else if (enable) begin
              state        <= SEARCH;
              search_start <= 1'b1;
            end

          SEARCH: begin
            // band search raises its hold one edge after search_start, and restart must not drop in between
            restart <= search_hold || search_start;
            if (search_done) begin
              if (search_failed) begin
                state       <= HALTED;
                band_failed <= 1'b1;
                restart     <= 1'b0;
              end else begin
                state      <= START;
                restart    <= 1'b1;
                hold_count <= '0;
              end
            end
          end

          START: begin
            hold_count <= hold_count + 3'd1;
            if (hold_count == 3'(HOLD_CYCLES - 1)) begin
              state   <= ACQUIRING;
              restart <= 1'b0;
            end
          end

          ACQUIRING, RUNNING:
            if (relock) begin
              state        <= SEARCH;
              search_start <= 1'b1;
              restart      <= 1'b1;
            end else if (gain_low || gain_high) begin
              state              <= HALTED;
              gain_limit         <= 1'b1;
              calibration_failed <= gain_high;
            end else if (timeout) begin
              if (failures == 2'(RELOCKS - 1)) begin
                state       <= HALTED;
                lock_failed <= 1'b1;
              end else begin
                state        <= SEARCH;
                search_start <= 1'b1;
                restart      <= 1'b1;
                failures     <= failures + 2'd1;
              end
            end else if (state == ACQUIRING && cycles == 10'(ACQUIRE_CYCLES - 1))
              state <= RUNNING;

          default: ;
        endcase
    end

endmodule
