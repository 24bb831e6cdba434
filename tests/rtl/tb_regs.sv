`timescale 1ns/1ps

module tb_regs;

  logic        ckref = 1'b0;
  logic        reset_n = 1'b0;
  logic        write = 1'b0;
  logic [3:0]  address = '0;
  logic [15:0] write_data = '0;
  logic [15:0] read_data;
  logic        enable, fallback, hold_lms, word_applied, word_refused;
  logic [5:0]  word_integer, beta_pull, beta_fast, beta_track;
  logic [15:0] word_fraction;
  logic [7:0]  alpha_pull, alpha_fast, alpha_track;
  logic [9:0]  fast_cycles;

  velspur_regs dut (
    .ckref, .reset_n, .write, .address, .write_data, .read_data, .flags(6'b110101), .coarse(4'd9),
    .\medium (5'd17), .fine(10'd600), .enable, .fallback, .hold_lms, .word_integer, .word_fraction,
    .word_applied, .word_refused, .beta_pull, .alpha_pull, .beta_fast, .alpha_fast, .beta_track,
    .alpha_track, .fast_cycles
  );

  always #5 ckref = ~ckref;

  int failures = 0;
  int applied = 0;

  always @(posedge ckref)
    if (word_applied) applied++;

  task automatic fail(input string what);
    failures++;
    $display("FAIL tb_regs: %s at %0t", what, $time);
  endtask

  task automatic put(input logic [3:0] where, input logic [15:0] data);
    @(negedge ckref);
    write = 1'b1;
    address = where;
    write_data = data;
    @(negedge ckref);
    write = 1'b0;
  endtask

  task automatic get(input logic [3:0] where, output logic [15:0] data);
    @(negedge ckref);
    address = where;
    @(negedge ckref);
    data = read_data;
  endtask

  // a whole word: returns whether it was taken
  task automatic word(input int integer_part, input int fraction, input bit taken);
    int before_integer, before_fraction, before_applied;
    before_integer = word_integer;
    before_fraction = word_fraction;
    before_applied = applied;
    put(4'h1, 16'(fraction));
    if (word_fraction !== 16'(before_fraction))
      fail("the fraction moved before the second part");
    put(4'h2, 16'(integer_part));
    @(negedge ckref);
    if (taken) begin
      if (word_integer !== 6'(integer_part) || word_fraction !== 16'(fraction) || word_refused)
        fail($sformatf("word %0d + %0d/65536 not applied", integer_part, fraction));
      if (applied != before_applied + 1)
        fail("applied pulse missing or longer than one cycle");
    end else begin
      if (word_integer !== 6'(before_integer) || word_fraction !== 16'(before_fraction))
        fail($sformatf("word %0d + %0d/65536 outside the range was applied", integer_part, fraction));
      if (!word_refused)
        fail($sformatf("word %0d + %0d/65536 not flagged as refused", integer_part, fraction));
      if (applied != before_applied)
        fail("applied pulse on a refused word");
    end
  endtask

  logic [15:0] value;

  initial begin
    #12 reset_n = 1'b1;

    // reset values
    get(4'h2, value);
    if (value !== 16'd31) fail($sformatf("integer reads %0d after reset", value));
    get(4'h1, value);
    if (value !== 16'h4000) fail($sformatf("fraction reads %h after reset", value));
    get(4'h3, value);
    if (value !== {8'd96, 2'd0, 6'd13}) fail($sformatf("fast steps read %h after reset", value));
    get(4'h4, value);
    if (value !== {8'd32, 2'd0, 6'd4}) fail($sformatf("tracking steps read %h after reset", value));
    get(4'h5, value);
    if (value !== 16'd384) fail($sformatf("fast gear length reads %0d after reset", value));
    get(4'h9, value);
    if (value !== {8'd255, 2'd0, 6'd63}) fail($sformatf("pull-in steps read %h after reset", value));
    get(4'h6, value);
    if (value !== 16'b110_0101) fail($sformatf("status reads %b", value));
    get(4'h7, value);
    if (value !== {7'd0, 5'd17, 4'd9}) fail($sformatf("bands read %h", value));
    get(4'h8, value);
    if (value !== 16'd600) fail($sformatf("fine reads %0d", value));

    // fields
    put(4'h0, 16'h0007);
    if (!(enable && fallback && hold_lms)) fail("control bits not written");
    put(4'h4, 16'h2a05);
    if (beta_track !== 6'd5 || alpha_track !== 8'h2a) fail("track steps not written");
    get(4'h4, value);
    if (value !== 16'h2a05) fail($sformatf("track steps read %h", value));
    put(4'h5, 16'd40);
    if (fast_cycles !== 10'd40) fail("fast gear length not written");

    // word range 30.5 to 32.0, both ends included
    word(30, 32768, 1'b1);
    word(30, 32767, 1'b0);
    word(32, 0, 1'b1);
    word(32, 1, 1'b0);
    word(29, 65535, 1'b0);
    word(33, 0, 1'b0);
    word(31, 12345, 1'b1);
    word(31, 0, 1'b1);
    word(31, 65535, 1'b1);
    get(4'h6, value);
    if (value[4]) fail("refused bit still set after a word was taken");

    if (failures == 0)
      $display("PASS tb_regs");
    else
      $fatal(1, "FAIL tb_regs: %0d failures", failures);
    $finish;
  end

endmodule
