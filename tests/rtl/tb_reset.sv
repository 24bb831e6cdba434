`timescale 1ns/1ps

module tb_reset;

  logic          ckref = 1'b0;
  logic          rst_n = 1'b0;
  logic          late = 1'b0;
  logic          ckdiv = 1'b0;
  logic          ckdtc;
  logic          reg_write = 1'b0;
  logic [3:0]    reg_address = '0;
  logic [15:0]   reg_write_data = '0;
  logic          preset_start = 1'b1;
  logic [3:0]    preset_coarse = 4'd9;
  logic [4:0]    preset_medium = 5'd17;
  logic [9:0]    preset_fine = 10'd512;
  logic [203:0]  preset_table;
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

  int failures = 0;
  int checks = 0;

  velspur_logic dut (
    .ckref, .rst_n, .late, .ckdiv, .ckdtc, .reg_write, .reg_address, .reg_write_data, .preset_start,
    .preset_coarse, .preset_medium, .preset_fine, .preset_table, .reg_read_data,
    .coarse, .\medium (medium_band), .fine, .dtc_code, .ratio, .restart, .divider_restart, .lock, .status
  );

  always #5 ckref = ~ckref;

  assign #1.5 ckdtc = ckref;

  initial
    for (int i = 0; i < 17; i++)
      preset_table[12*i +: 12] = 12'(100 * i);

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL tb_reset: %s at %0t", what, $time);
    end
  endtask

  task automatic check_known(input string when);
    check(!$isunknown(reg_read_data), {"reg_read_data unknown ", when});
    check(!$isunknown(coarse), {"coarse unknown ", when});
    check(!$isunknown(medium_band), {"medium unknown ", when});
    check(!$isunknown(fine), {"fine unknown ", when});
    check(!$isunknown(dtc_code), {"dtc_code unknown ", when});
    check(!$isunknown(ratio), {"ratio unknown ", when});
    check(!$isunknown(restart), {"restart unknown ", when});
    check(!$isunknown(divider_restart), {"divider_restart unknown ", when});
    check(!$isunknown(lock), {"lock unknown ", when});
    check(!$isunknown(status), {"status unknown ", when});
  endtask

  int edges_to_fall;

  initial begin
    // reset held from time zero has no falling edge, so the first clock edge must clear the synchroniser
    @(posedge ckref);
    #1;
    check_known("after the first clock edge in reset");
    check(restart === 1'b1, "restart low in reset");
    check(divider_restart === 1'b1, "divider_restart low in reset");
    check(fine === preset_fine, "fine differs from its preset in reset");
    check(coarse === preset_coarse && medium_band === preset_medium, "bands differ from presets");

    repeat (4) @(posedge ckref);
    #1;
    check_known("in reset");
    check(restart === 1'b1, "restart low in reset");

    // release between edges, restart must fall at the third rising edge
    #3 rst_n = 1'b1;
    edges_to_fall = 0;
    while (restart === 1'b1 && edges_to_fall < 10) begin
      @(posedge ckref);
      #1;
      edges_to_fall++;
    end
    check(edges_to_fall == 3, $sformatf("restart fell after %0d edges, expected 3", edges_to_fall));
    check(fine === preset_fine, "fine left its preset at release");

    // the divider is released at the ckdtc edge after the next reference edge
    check(divider_restart === 1'b1, "divider_restart fell with restart");
    @(posedge ckref);
    #1;
    check(divider_restart === 1'b1, "divider_restart fell before ckdtc");
    #1;
    check(divider_restart === 1'b0, "divider_restart still high after the ckdtc edge");

    // running with random decisions, register reads and a divider
    for (int cycle = 0; cycle < 200; cycle++) begin
      @(posedge ckref);
      #2 late = $urandom_range(0, 1);
      reg_address = 4'($urandom_range(0, 15));
      ckdiv = 1'b1;
      #3 ckdiv = 1'b0;
      check_known($sformatf("in cycle %0d after release", cycle));
      check(restart === 1'b0 && divider_restart === 1'b0, "restart or divider_restart high after release");
    end

    // asynchronous assertion without a clock edge
    @(posedge ckref);
    #2 rst_n = 1'b0;
    #0.5;
    check_known("right after asynchronous reset");
    check(restart === 1'b1, "restart not asserted asynchronously");
    check(divider_restart === 1'b1, "divider_restart not asserted asynchronously");
    check(dtc_code === 11'd0 && ratio === 2'b01, "falling-edge registers not reset");
    check(fine === preset_fine, "fine not back at its preset");
    check(lock === 1'b0 && status === 7'd0, "lock or status set in reset");

    // unknown decision and divider while in reset must not reach the outputs
    late = 1'bx;
    ckdiv = 1'bx;
    repeat (5) @(posedge ckref);
    #1;
    check_known("in reset with an unknown decision");

    // without the preset start the divider stays held until enable
    preset_start = 1'b0;
    late = 1'b0;
    ckdiv = 1'b0;
    #3 rst_n = 1'b1;
    repeat (20) @(posedge ckref);
    #1;
    check_known("released without the preset start");
    check(restart === 1'b1 && divider_restart === 1'b1, "restart or divider_restart low without enable");
    check(fine === 10'd576, $sformatf("fine %0d without enable, expected the start code 576", fine));

    if (failures == 0)
      $display("PASS tb_reset: %0d checks", checks);
    else
      $fatal(1, "FAIL tb_reset: %0d of %0d checks failed", failures, checks);
    $finish;
  end

endmodule
