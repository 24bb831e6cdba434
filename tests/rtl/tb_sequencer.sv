`timescale 1ns/1fs

module tb_sequencer;

  localparam int LOCK_LIMIT_NS = 10000;

  `include "logic_harness.svh"

  int failures = 0;

  task automatic fail(input string what);
    failures++;
    $display("FAIL tb_sequencer: %s at %0t", what, $time);
  endtask

  task automatic start(input real gain);
    rst_n = 1'b0;
    model.dtc_gain = gain;
    model.divider_dead = 1'b0;
    repeat (3) @(posedge ckref);
    #2 rst_n = 1'b1;
    repeat (3) @(posedge ckref);
    write_register(4'h0, 16'h0001);
  endtask

  function automatic real table_gain();
    return (dut.dpd.entry[16] - dut.dpd.entry[0]) / 4096.0;
  endfunction

  // cold start until lock or the limit; returns the lock time in ns, or -1
  task automatic run_to_lock(output real lock_ns);
    real began;
    began = $realtime;
    lock_ns = -1.0;
    while ($realtime - began < LOCK_LIMIT_NS + 2000 && lock_ns < 0) begin
      @(posedge ckref);
      if (lock)
        lock_ns = $realtime - began;
      if (status[1])
        break;
    end
  endtask

  real lock_ns;
  real gain;
  int  restarts;

  initial begin
    // gains across the corners, from the reset gain of 780 codes a dco period
    for (int k = 0; k < 3; k++) begin
      real true_gain;
      true_gain = k == 0 ? 372.0 : k == 1 ? 780.0 : 1635.0;
      start(true_gain);
      run_to_lock(lock_ns);
      gain = table_gain();
      if (lock_ns < 0)
        fail($sformatf("no lock within %0d ns at a dtc gain of %.0f (status %b, table gain %.1f)",
                       LOCK_LIMIT_NS, true_gain, status, gain));
      else if (lock_ns > LOCK_LIMIT_NS)
        fail($sformatf("lock after %.0f ns at a dtc gain of %.0f", lock_ns, true_gain));
      if (gain < 0.97 * true_gain || gain > 1.03 * true_gain)
        fail($sformatf("table gain %.1f against a dtc gain of %.0f", gain, true_gain));
      $display("case dtc gain %.0f: lock after %.2f us, coarse %0d medium %0d fine %0d, table gain %.1f",
               true_gain, lock_ns / 1000.0, coarse, medium_band, fine, gain);
    end

    // a dtc too short for one dco period drives the gain to its upper limit and halts
    start(3000.0);
    for (int k = 0; k < 12000 && !status[1]; k++) begin
      @(posedge ckref);
      if (lock) begin
        fail("lock asserted with a short dtc");
        break;
      end
    end
    if (!(status[1] && status[3] && status[5]))
      fail($sformatf("a short dtc left status %b, expected halt, gain limit and calibration failed", status));
    restarts = 0;
    for (int k = 0; k < 2000; k++) begin
      @(posedge ckref);
      if (restart) restarts++;
      if (lock) begin
        fail("lock asserted while halted");
        break;
      end
    end
    if (restarts != 0)
      fail($sformatf("%0d restart edges while halted", restarts));
    $display("case dtc gain 3000: status %b, table gain %.1f, no restart in 20 us", status, table_gain());

    // a new word leaves the halt and starts a new search
    write_register(4'h1, 16'h4000);
    write_register(4'h2, 16'd31);
    repeat (3) @(posedge ckref);
    if (status[1] || status[3] || status[5])
      fail($sformatf("a new word left status %b", status));
    if (!dut.sequencer.searching)
      fail("a new word did not start a band search");

    // a divider that stops is restarted within two reference cycles of its last edge
    start(780.0);
    run_to_lock(lock_ns);
    if (lock_ns < 0)
      fail("no lock before the divider test");
    model.divider_dead = 1'b1;
    restarts = 0;
    for (int k = 0; k < 8; k++) begin
      @(posedge ckref);
      if (restart) begin
        restarts = k + 1;
        break;
      end
    end
    if (restarts == 0)
      fail("no restart within 8 reference cycles of a stopped divider");
    else
      $display("case stopped divider: restart %0d reference edges after the divider stopped", restarts);
    model.divider_dead = 1'b0;
    wait (!lock);
    run_to_lock(lock_ns);
    if (lock_ns < 0)
      fail("no relock after the divider restart");
    else
      $display("case stopped divider: relock after %.2f us", lock_ns / 1000.0);

    if (failures == 0)
      $display("PASS tb_sequencer");
    else
      $fatal(1, "FAIL tb_sequencer: %0d failures", failures);
    $finish;
  end

endmodule
