`timescale 1ns/1ps

module velspur_regs #(
  parameter logic [5:0]  WORD_INTEGER_RESET  = 6'd31,
  parameter logic [15:0] WORD_FRACTION_RESET = 16'h4000,
  parameter logic [5:0]  BETA_PULL_RESET     = 6'd63,
  parameter logic [7:0]  ALPHA_PULL_RESET    = 8'd255,
  parameter logic [5:0]  BETA_FAST_RESET     = 6'd13,
  parameter logic [7:0]  ALPHA_FAST_RESET    = 8'd96,
  // tracking gear: 4 codes (about 110 kHz at tt) put the loop's bandwidth near 2 MHz and follow the reference's
  // phase wander inside the lock windows; the integral takes 1/32 of the proportional step
  parameter logic [5:0]  BETA_TRACK_RESET    = 6'd4,
  parameter logic [7:0]  ALPHA_TRACK_RESET   = 8'd32,
  parameter logic [9:0]  FAST_CYCLES_RESET   = 10'd384
) (
  input  logic        ckref,
  input  logic        reset_n,
  input  logic        write,
  input  logic [3:0]  address,
  input  logic [15:0] write_data,
  output logic [15:0] read_data,
  input  logic [5:0]  flags,
  input  logic [3:0]  coarse,
  input  logic [4:0]  \medium ,
  input  logic [9:0]  fine,
  output logic        enable,
  output logic        fallback,
  output logic        hold_lms,
  output logic [5:0]  word_integer,
  output logic [15:0] word_fraction,
  output logic        word_applied,
  output logic        word_refused,
  output logic [5:0]  beta_pull,
  output logic [7:0]  alpha_pull,
  output logic [5:0]  beta_fast,
  output logic [7:0]  alpha_fast,
  output logic [5:0]  beta_track,
  output logic [7:0]  alpha_track,
  output logic [9:0]  fast_cycles
);

  localparam logic [3:0] CONTROL     = 4'h0;
  localparam logic [3:0] FRACTION    = 4'h1;
  localparam logic [3:0] INTEGER     = 4'h2;
  localparam logic [3:0] FAST_STEPS  = 4'h3;
  localparam logic [3:0] TRACK_STEPS = 4'h4;
  localparam logic [3:0] FAST_LENGTH = 4'h5;
  localparam logic [3:0] STATUS      = 4'h6;
  localparam logic [3:0] BANDS       = 4'h7;
  localparam logic [3:0] FINE        = 4'h8;
  localparam logic [3:0] PULL_STEPS  = 4'h9;

  logic [15:0] fraction_shadow;
  logic        in_range;

  // 30.5 to 32.0
  assign in_range = (write_data[5:0] == 6'd30 && fraction_shadow[15]) || write_data[5:0] == 6'd31 ||
                    (write_data[5:0] == 6'd32 && fraction_shadow == 16'd0);

  always_ff @(posedge ckref or negedge reset_n)
    if (!reset_n) begin
      enable          <= 1'b0;
      fallback        <= 1'b0;
      hold_lms        <= 1'b0;
      fraction_shadow <= WORD_FRACTION_RESET;
      word_integer    <= WORD_INTEGER_RESET;
      word_fraction   <= WORD_FRACTION_RESET;
      word_applied    <= 1'b0;
      word_refused    <= 1'b0;
      beta_pull       <= BETA_PULL_RESET;
      alpha_pull      <= ALPHA_PULL_RESET;
      beta_fast       <= BETA_FAST_RESET;
      alpha_fast      <= ALPHA_FAST_RESET;
      beta_track      <= BETA_TRACK_RESET;
      alpha_track     <= ALPHA_TRACK_RESET;
      fast_cycles     <= FAST_CYCLES_RESET;
    end else begin
      word_applied <= 1'b0;
      if (write)
        case (address)
          CONTROL: {hold_lms, fallback, enable} <= write_data[2:0];
          FRACTION: fraction_shadow <= write_data;
          INTEGER:
            if (in_range) begin
              word_integer  <= write_data[5:0];
              word_fraction <= fraction_shadow;
              word_applied  <= 1'b1;
              word_refused  <= 1'b0;
            end else
              word_refused <= 1'b1;
          FAST_STEPS: {alpha_fast, beta_fast} <= {write_data[15:8], write_data[5:0]};
          TRACK_STEPS: {alpha_track, beta_track} <= {write_data[15:8], write_data[5:0]};
          FAST_LENGTH: fast_cycles <= write_data[9:0];
          PULL_STEPS: {alpha_pull, beta_pull} <= {write_data[15:8], write_data[5:0]};
          default: ;
        endcase
    end

  // read
  always_ff @(posedge ckref or negedge reset_n)
    if (!reset_n)
      read_data <= '0;
    else
      case (address)
        CONTROL: read_data <= {13'd0, hold_lms, fallback, enable};
        FRACTION: read_data <= word_fraction;
        INTEGER: read_data <= {10'd0, word_integer};
        FAST_STEPS: read_data <= {alpha_fast, 2'd0, beta_fast};
        TRACK_STEPS: read_data <= {alpha_track, 2'd0, beta_track};
        FAST_LENGTH: read_data <= {6'd0, fast_cycles};
        STATUS: read_data <= {9'd0, flags[5:4], word_refused, flags[3:0]};
        BANDS: read_data <= {7'd0, \medium , coarse};
        FINE: read_data <= {6'd0, fine};
        PULL_STEPS: read_data <= {alpha_pull, 2'd0, beta_pull};
        default: read_data <= '0;
      endcase

endmodule
