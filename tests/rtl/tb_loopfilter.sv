`timescale 1ns/1ps

module tb_loopfilter;

  localparam int INTEGRAL_MAX = (1 << 18) - 1;

  logic       ckref = 1'b0;
  logic       reset_n = 1'b1;
  logic       restart = 1'b1;
  logic       enable = 1'b0;
  logic       late = 1'b0;
  logic [9:0] preset = 10'd512;
  logic       pull_next = 1'b0;
  logic [5:0] beta_pull = 6'd50;
  logic [7:0] alpha_pull = 8'd200;
  logic [9:0] fast_cycles = 10'd40;
  logic [5:0] beta_fast = 6'd24;
  logic [5:0] beta_track = 6'd3;
  logic [7:0] alpha_fast = 8'd96;
  logic [7:0] alpha_track = 8'd5;
  logic [9:0] fine;
  logic       fast;

  velspur_loopfilter dut (
    .ckref, .reset_n, .restart, .enable, .pull_next, .late, .preset, .fast_cycles,
    .beta_pull, .alpha_pull, .beta_fast, .beta_track, .alpha_fast, .alpha_track, .fine, .fast
  );

  always #5 ckref = ~ckref;

  int failures = 0;
  int model_integral;
  int model_fine;
  int model_cycles;

  task automatic fail(input string what);
    failures++;
    if (failures <= 20)
      $display("FAIL tb_loopfilter: %s at %0t", what, $time);
  endtask

  // one rising edge, with the inputs set just after the previous one; the gear of edge k after
  // release is fast for k up to fast_cycles, and the proportional step rides on the integral
  // as it stood before the decision
  task automatic step(input bit decision);
    bit model_fast;
    int alpha, beta, integral_before;
    late = decision;
    model_cycles++;
    model_fast = model_cycles <= fast_cycles;
    if (!restart && fast !== model_fast)
      fail($sformatf("gear %b, expected %b at edge %0d", fast, model_fast, model_cycles));
    alpha = pull_next ? alpha_pull : model_fast ? alpha_fast : alpha_track;
    beta = pull_next ? beta_pull : model_fast ? beta_fast : beta_track;
    integral_before = model_integral;
    if (restart) begin
      model_integral = preset * 256 + 128;
      model_fine = preset;
    end else if (enable) begin
      if (decision) begin
        model_integral = model_integral + alpha > INTEGRAL_MAX ? INTEGRAL_MAX : model_integral + alpha;
        model_fine = (integral_before >> 8) + beta > 1023 ? 1023 : (integral_before >> 8) + beta;
      end else begin
        model_integral = model_integral - alpha < 0 ? 0 : model_integral - alpha;
        model_fine = (integral_before >> 8) - beta < 0 ? 0 : (integral_before >> 8) - beta;
      end
    end
    @(posedge ckref);
    #1;
    if (dut.integral !== 18'(model_integral))
      fail($sformatf("integral %0d, expected %0d", dut.integral, model_integral));
    if (!restart && fine !== 10'(model_fine))
      fail($sformatf("fine %0d, expected %0d", fine, model_fine));
  endtask

  task automatic start(input int start_fine, input int cycles_in_fast);
    #1 reset_n = 1'b0;
    restart = 1'b1;
    enable = 1'b0;
    preset = 10'(start_fine);
    fast_cycles = 10'(cycles_in_fast);
    model_cycles = 0;
    #1 reset_n = 1'b1;
    step(1'b0);
    restart = 1'b0;
    enable = 1'b1;
    if (fine !== preset)
      fail("fine is not the preset after restart");
  endtask

  int before_fine, before_integral, edges_in_fast;

  // top level, for the decision timing
  logic          top_ckref = 1'b0;
  logic          top_rst_n = 1'b0;
  logic          top_late = 1'b0;
  logic          top_write = 1'b0;
  logic [3:0]    top_address = '0;
  logic [15:0]   top_data = '0;
  logic [15:0]   top_read;
  logic [9:0]    top_fine;
  logic [10:0]   top_dtc_code;
  logic [1:0]    top_ratio;
  logic          top_restart;
  logic          top_lock;
  logic [6:0]    top_status;
  logic [3:0]    top_coarse;
  logic [4:0]    top_medium;

  velspur_logic top (
    .ckref(top_ckref), .rst_n(top_rst_n), .late(top_late), .ckdiv(1'b0), .ckdtc(1'b0), .reg_write(top_write),
    .reg_address(top_address), .reg_write_data(top_data), .preset_start(1'b1), .preset_coarse(4'd8),
    .preset_medium(5'd16), .preset_fine(10'd500), .preset_table({17{12'd100}}), .reg_read_data(top_read),
    .coarse(top_coarse), .\medium (top_medium), .fine(top_fine), .dtc_code(top_dtc_code),
    .ratio(top_ratio), .restart(top_restart), .divider_restart(), .lock(top_lock), .status(top_status)
  );

  always #5 top_ckref = ~top_ckref;

  initial begin
    // each decision moves fine by beta about the integral, which moves by alpha
    start(512, 0);
    for (int i = 0; i < 6; i++) begin
      before_integral = dut.integral;
      step(i % 2);
      if (dut.integral - before_integral !== (i % 2 ? 5 : -5))
        fail("integral did not step by the tracking alpha");
      if (fine - (before_integral >> 8) !== (i % 2 ? 3 : -3))
        fail("fine did not sit one tracking beta from the integral");
    end

    // gear shift after fast_cycles reference cycles
    start(512, 40);
    edges_in_fast = 1;
    while (fast === 1'b1 && edges_in_fast < 300) begin
      edges_in_fast++;
      step($urandom_range(0, 1));
    end
    if (edges_in_fast != 40)
      fail($sformatf("fast gear lasted %0d cycles, expected 40", edges_in_fast));
    before_integral = dut.integral;
    step(1'b1);
    if (dut.integral - before_integral !== 5 || fine - (before_integral >> 8) !== 3)
      fail("tracking steps not in use after the gear shift");

    // clipping at the top
    start(1019, 200);
    for (int i = 0; i < 4000; i++)
      step(1'b1);
    if (fine !== 10'd1023 || dut.integral !== 18'(INTEGRAL_MAX))
      fail($sformatf("top clip: fine %0d integral %0d", fine, dut.integral));

    // clipping at the bottom
    start(4, 200);
    for (int i = 0; i < 4000; i++)
      step(1'b0);
    if (fine !== 10'd0 || dut.integral !== 18'd0)
      fail($sformatf("bottom clip: fine %0d integral %0d", fine, dut.integral));

    // random decisions and steps against the model
    beta_fast = 6'd63;
    alpha_fast = 8'd255;
    beta_track = 6'd7;
    alpha_track = 8'd17;
    start(40, 120);
    for (int i = 0; i < 5000; i++) begin
      if (i % 500 == 250)
        enable = 1'b0;
      if (i % 500 == 260)
        enable = 1'b1;
      step($urandom_range(0, 99) < (i % 1000 < 500 ? 35 : 65));
    end

    // top level: decision taken at the falling edge, used at the next rising edge; the fast gear is set
    // to 20 and 10 with no integral step, and held by a fast gear length of zero
    #2 top_rst_n = 1'b1;
    @(negedge top_restart);
    #1 top_write = 1'b1;
    top_address = 4'h3;
    top_data = 16'd20;
    @(posedge top_ckref);
    #1 top_address = 4'h4;
    top_data = 16'd10;
    @(posedge top_ckref);
    #1 top_address = 4'h5;
    top_data = 16'd0;
    @(posedge top_ckref);
    #1 top_write = 1'b0;
    for (int k = 4; k <= 5; k++) begin
      @(posedge top_ckref);
      #1;
      if (top_fine !== 10'd500)
        fail($sformatf("fine moved %0d edges after release, before the first valid decision", k));
      #1 top_late = 1'b1;
    end
    @(posedge top_ckref);
    #1;
    if (top_fine !== 10'd510)
      fail($sformatf("fine %0d after the first valid late decision, expected 510", top_fine));
    #1 top_late = 1'b0;
    @(posedge top_ckref);
    #1;
    if (top_fine !== 10'd490)
      fail($sformatf("fine %0d after an early decision, expected 490", top_fine));

    // a decision that changes after the falling edge is never seen
    #5 top_late = 1'b1;
    #3 top_late = 1'b0;
    @(posedge top_ckref);
    #1;
    if (top_fine !== 10'd490)
      fail("a decision after the falling edge reached the filter");

    if (failures == 0)
      $display("PASS tb_loopfilter");
    else
      $fatal(1, "FAIL tb_loopfilter: %0d failures", failures);
    $finish;
  end

endmodule
