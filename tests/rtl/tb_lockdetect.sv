`timescale 1ns/1ps

module tb_lockdetect;

  logic       ckref = 1'b0;
  logic       reset_n;
  logic       enable = 1'b0;
  logic       late = 1'b0;
  logic [1:0] quarter = '0;
  logic [9:0] fine = 10'd500;
  logic       lock;
  logic       lost;
  logic       fine_at_end;
  logic [7:0] count = '0;
  bit         slipping = 1'b0;

  velspur_lockdetect dut (.ckref, .reset_n, .enable, .late, .quarter, .fine, .count, .lock, .lost, .fine_at_end);

  // one divider edge a reference cycle, or one lost every 50 cycles while slipping
  int cycle = 0;

  always @(posedge ckref) begin
    cycle++;
    if (!(slipping && cycle % 50 == 0))
      count <= count + 8'd1;
  end

  always #5 ckref = ~ckref;

  int failures = 0;
  int losses = 0;

  always @(posedge ckref)
    if (lost) losses++;

  task automatic fail(input string what);
    failures++;
    $display("FAIL tb_lockdetect: %s at %0t", what, $time);
  endtask

  // one decision a cycle; the pattern picks late from the cycle and its quarter
  localparam int ALTERNATE = 0;
  localparam int ONE_SIDED = 1;
  localparam int ALL_LATE = 2;

  task automatic feed(input int cycles, input int pattern, output int lock_edge);
    lock_edge = -1;
    for (int k = 0; k < cycles; k++) begin
      @(negedge ckref);
      quarter = 2'(k);
      case (pattern)
        ONE_SIDED: late = quarter == 2'd3 ? 1'b1 : quarter == 2'd0 ? 1'b0 : k[3];
        ALL_LATE: late = 1'b1;
        default: late = k[0] ^ k[2];
      endcase
      @(posedge ckref);
      #1;
      if (lock && lock_edge < 0)
        lock_edge = k + 1;
    end
  endtask

  int lock_edge;

  initial begin
    #1 reset_n = 1'b0;
    #12 reset_n = 1'b1;

    // two passing windows of 64 decisions; inputs are re-timed once and judged the edge after the window
    @(negedge ckref) enable = 1'b1;
    feed(200, ALTERNATE, lock_edge);
    if (lock_edge != 2 * 64 + 1)
      fail($sformatf("lock after %0d edges, expected %0d", lock_edge, 2 * 64 + 1));
    else
      $display("case alternate: lock after %0d edges", lock_edge);

    // a fine code at the end of its span ends the lock at once
    @(negedge ckref) fine = 10'd1020;
    repeat (3) @(posedge ckref);
    #1;
    if (lock || losses != 1 || !fine_at_end)
      fail($sformatf("fine at its end left lock %b after %0d losses", lock, losses));
    fine = 10'd500;

    // decisions one-sided in two quarters with a balanced running sum never lock
    @(negedge ckref) enable = 1'b0;
    @(negedge ckref) enable = 1'b1;
    feed(640, ONE_SIDED, lock_edge);
    if (lock_edge >= 0)
      fail("locked with quarter sums of one sign");

    // balanced decisions from a loop that slips cycles never lock
    @(negedge ckref) enable = 1'b0;
    @(negedge ckref) enable = 1'b1;
    slipping = 1'b1;
    feed(640, ALTERNATE, lock_edge);
    if (lock_edge >= 0)
      fail("locked while the divider slips cycles");
    slipping = 1'b0;

    // lock, then a window of late decisions is a loss of lock
    @(negedge ckref) enable = 1'b0;
    @(negedge ckref) enable = 1'b1;
    losses = 0;
    feed(200, ALTERNATE, lock_edge);
    feed(130, ALL_LATE, lock_edge);
    if (lock || losses != 1)
      fail($sformatf("a late window left lock %b after %0d losses", lock, losses));

    if (failures == 0)
      $display("PASS tb_lockdetect");
    else
      $fatal(1, "FAIL tb_lockdetect: %0d failures", failures);
    $finish;
  end

endmodule
