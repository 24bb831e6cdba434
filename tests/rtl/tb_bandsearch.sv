`timescale 1ns/1fs

module tb_bandsearch;

  `include "logic_harness.svh"

  // the divider stops above its top frequency
  real divider_top = 1.0e12;

  always @(coarse, medium_band, fine)
    model.divider_dead = model.frequency() > divider_top;

  int  failures = 0;
  real began;

  task automatic fail(input string what);
    failures++;
    $display("FAIL tb_bandsearch: %s at %0t", what, $time);
  endtask

  // search from enable; returns once the search ends
  task automatic search(input int integer_part, input int fraction, input real base_hz);
    rst_n = 1'b0;
    model.base_hz = base_hz;
    model.target_hz = 100.0e6 * (integer_part + fraction / 65536.0);
    repeat (3) @(posedge ckref);
    #2 rst_n = 1'b1;
    repeat (3) @(posedge ckref);
    write_register(4'h1, 16'(fraction));
    write_register(4'h2, 16'(integer_part));
    write_register(4'h0, 16'h0001);
    began = $realtime;
    wait (dut.sequencer.searching);
    wait (!dut.sequencer.searching);
    #1;
  endtask

  // the dco at the start code must lie within two medium steps of the target, well inside the fine span
  task automatic expect_band(input string name);
    real error_hz;
    error_hz = model.frequency() - model.target_hz;
    if (status[2] || status[1])
      fail($sformatf("%s: search failed, status %b", name, status));
    else if (error_hz < -2.0 * model.medium_step || error_hz > 2.0 * model.medium_step)
      fail($sformatf("%s: coarse %0d medium %0d leave %.2f MHz", name, coarse, medium_band, error_hz / 1.0e6));
    else
      $display("case %s: coarse %0d medium %0d, %.2f MHz from the target at the start code, search %.2f us",
               name, coarse, medium_band, error_hz / 1.0e6, ($realtime - began) / 1000.0);
  endtask

  task automatic expect_failure(input string name);
    int restarts;
    if (!(status[2] && status[1]))
      fail($sformatf("%s: status %b, expected band search failed and halt", name, status));
    restarts = 0;
    for (int k = 0; k < 500; k++) begin
      @(posedge ckref);
      if (restart) restarts++;
      if (lock) fail($sformatf("%s: lock while halted", name));
    end
    if (restarts != 0)
      fail($sformatf("%s: %0d restart edges after a failed search", name, restarts));
    else
      $display("case %s: search failed, halted with status %b, no restart in 5 us", name, status);
  endtask

  initial begin
    search(31, 16384, 2.85e9);
    expect_band("N = 31.25");
    search(30, 47186, 2.85e9);
    expect_band("N = 30.72");
    search(31, 64881, 2.85e9);
    expect_band("N = 31.99");
    search(30, 32768, 2.85e9);
    expect_band("N = 30.5");
    search(32, 0, 2.85e9);
    expect_band("N = 32.0");

    // a trial above the divider's top gives no ckdiv and counts as fast
    divider_top = 3.4e9;
    search(32, 0, 3.05e9);
    expect_band("N = 32.0, divider stops above 3.4 GHz");
    divider_top = 1.0e12;

    // every band too fast, then every band too slow
    search(31, 16384, 3.3e9);
    expect_failure("dco too fast");
    search(31, 16384, 2.4e9);
    expect_failure("dco too slow");

    if (failures == 0)
      $display("PASS tb_bandsearch");
    else
      $fatal(1, "FAIL tb_bandsearch: %0d failures", failures);
    $finish;
  end

endmodule
