`timescale 1ns/1ps

module tb_freqcount;

  localparam real REFERENCE = 10.0;

  logic       ckref = 1'b0;
  logic       ckdiv = 1'b0;
  logic       reset_n;
  logic [7:0] count_rise;
  logic [7:0] count_fall;
  logic       stalled;

  velspur_freqcount dut (.ckdiv, .ckref, .reset_n, .count_rise, .count_fall, .stalled);

  always #(REFERENCE / 2) ckref = ~ckref;

  int  failures = 0;
  real divider_period = 9.7;
  bit  running = 1'b1;
  real edges [$];

  task automatic fail(input string what);
    failures++;
    if (failures <= 20)
      $display("FAIL tb_freqcount: %s at %0t", what, $time);
  endtask

  // ckdiv edges at known instants
  initial begin
    #13.3;
    forever begin
      if (running) begin
        ckdiv = 1'b1;
        edges.push_back($realtime);
        #(divider_period / 2) ckdiv = 1'b0;
        #(divider_period / 2);
      end else
        #(divider_period);
    end
  end

  function automatic int edges_before(real when);
    int n = 0;
    foreach (edges[i])
      if (edges[i] < when) n++;
    return n;
  endfunction

  int stalled_seen = 0;
  int checked = 0;

  initial begin
    #1 reset_n = 1'b0;
    #6 reset_n = 1'b1;

    // the rising-edge value is the count at the previous rising edge, the falling-edge one the count at
    // the falling edge before that; instants closer than 0.5 ns to a ckdiv edge are skipped
    for (int k = 0; k < 600; k++) begin
      real edge_time;
      bit  clear_rise, clear_fall;
      @(posedge ckref);
      edge_time = $realtime;
      #0.1;
      if (k < 4) continue;
      clear_rise = 1'b1;
      clear_fall = 1'b1;
      foreach (edges[i]) begin
        if (edges[i] > edge_time - REFERENCE - 0.5 && edges[i] < edge_time - REFERENCE + 0.5) clear_rise = 1'b0;
        if (edges[i] > edge_time - 1.5 * REFERENCE - 0.5 && edges[i] < edge_time - 1.5 * REFERENCE + 0.5) clear_fall = 1'b0;
      end
      if (clear_rise && count_rise !== 8'(edges_before(edge_time - REFERENCE)))
        fail($sformatf("rising count %0d, expected %0d", count_rise, 8'(edges_before(edge_time - REFERENCE))));
      if (clear_fall && count_fall !== 8'(edges_before(edge_time - 1.5 * REFERENCE)))
        fail($sformatf("falling count %0d, expected %0d", count_fall, 8'(edges_before(edge_time - 1.5 * REFERENCE))));
      if (clear_rise && clear_fall) checked++;
      if (stalled) stalled_seen++;
      if (k == 300) divider_period = 10.4;
    end
    if (stalled_seen != 0)
      fail($sformatf("stalled for %0d cycles with ckdiv running", stalled_seen));
    if (checked < 300)
      fail($sformatf("only %0d clear cycles checked", checked));

    // stop ckdiv: stalled within four reference edges of the first silent pair of cycles
    running = 1'b0;
    for (int k = 0; k < 8; k++) begin
      @(posedge ckref);
      #0.1;
      if (stalled) begin
        $display("case stop: stalled %0d edges after ckdiv stopped", k + 1);
        break;
      end
      if (k == 7) fail("not stalled 8 edges after ckdiv stopped");
    end

    if (failures == 0)
      $display("PASS tb_freqcount: %0d cycles checked", checked);
    else
      $fatal(1, "FAIL tb_freqcount: %0d failures", failures);
    $finish;
  end

endmodule
