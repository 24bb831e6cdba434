// ports of velspur_logic around the behavioural loop, its clock and a register write
  logic          ckref = 1'b0;
  logic          rst_n = 1'b0;
  logic          reg_write = 1'b0;
  logic [3:0]    reg_address = '0;
  logic [15:0]   reg_write_data = '0;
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
  logic          ckdtc;
  logic          ckdiv;
  logic          late;

  velspur_logic dut (
    .ckref, .rst_n, .late, .ckdiv, .ckdtc, .reg_write, .reg_address, .reg_write_data,
    .preset_start(1'b0), .preset_coarse(4'd0), .preset_medium(5'd0), .preset_fine(10'd0),
    .preset_table('0), .reg_read_data, .coarse, .\medium (medium_band), .fine, .dtc_code, .ratio,
    .restart, .divider_restart, .lock, .status
  );

  loop_model model (.ckref, .coarse, .medium_band, .fine, .dtc_code, .ratio, .divider_restart, .ckdtc, .ckdiv,
                    .late);

  always #5 ckref = ~ckref;

  task automatic write_register(input logic [3:0] address, input logic [15:0] data);
    @(posedge ckref);
    #1;
    reg_write = 1'b1;
    reg_address = address;
    reg_write_data = data;
    @(posedge ckref);
    #1;
    reg_write = 1'b0;
  endtask

  // restart never drops for less than a trial, because a short drop would release the divider
  int low_edges = 0;

  always @(posedge ckref)
    if (restart !== 1'b0) begin
      if (low_edges > 0 && low_edges < 16)
        fail($sformatf("restart low for %0d edges", low_edges));
      low_edges = 0;
    end else
      low_edges++;
