// velspur_logic with every input a variable, and the reference clock
  logic          ckref = 1'b0;
  logic          rst_n = 1'b0;
  logic          late = 1'b0;
  logic          ckdiv = 1'b0;
  logic          ckdtc = 1'b0;
  logic          reg_write = 1'b0;
  logic [3:0]    reg_address = '0;
  logic [15:0]   reg_write_data = '0;
  logic          preset_start = 1'b0;
  logic [3:0]    preset_coarse = '0;
  logic [4:0]    preset_medium = '0;
  logic [9:0]    preset_fine = '0;
  logic [203:0]  preset_table = '0;
  logic [15:0]   reg_read_data;
  logic [3:0]    coarse;
  logic [4:0]    medium_band;
  logic [9:0]    fine;
  logic [10:0]   dtc_code;
  logic [1:0]    ratio;
  logic          restart;
  logic          divider_restart;
  logic          lock;
  logic [6:0]    status;

  velspur_logic dut (
    .ckref, .rst_n, .late, .ckdiv, .ckdtc, .reg_write, .reg_address, .reg_write_data, .preset_start,
    .preset_coarse, .preset_medium, .preset_fine, .preset_table, .reg_read_data,
    .coarse, .\medium (medium_band), .fine, .dtc_code, .ratio, .restart, .divider_restart, .lock, .status
  );

  always #5 ckref = ~ckref;
