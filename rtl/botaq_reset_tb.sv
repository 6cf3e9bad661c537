`timescale 1ns/1ps
// BOTAQ sequencer reset test

module botaq_reset_tb;

  localparam real PERIOD = 3125.0;
  localparam int  FRAME = 16;
  localparam int  REPORT_LIMIT = 20;

  logic clk = 1'b0;
  logic rst_n;
  logic cmp;
  logic        smp;
  logic        en;
  logic        done;
  logic [9:0]  dout;
  logic [42:0] sel_p;
  logic [42:0] sel_n;

  botaq_seq dut (
    .clk   (clk),
    .rst_n (rst_n),
    .cmp   (cmp),
    .smp   (smp),
    .en    (en),
    .done  (done),
    .dout  (dout),
    .sel_p (sel_p),
    .sel_n (sel_n)
  );

  wire [98:0] outputs = {smp, en, done, dout, sel_p, sel_n};

  always #(PERIOD / 2.0) clk = ~clk;

  int unknown = 0;
  int checks = 0;
  int reported = 0;
  bit checking = 1'b0;
  int unsigned pattern = 32'h1234_5678;

  // Count unknown output bits at one check
  task automatic check(input string where);
    int bits;
    bits = 0;
    for (int index = 0; index < 99; index++)
      if ($isunknown(outputs[index]))
        bits++;
    checks++;
    if (bits != 0) begin
      unknown += bits;
      if (reported < REPORT_LIMIT)
        $display("FAIL %t: %0d unknown outputs %s: %b", $realtime, bits, where, outputs);
      reported++;
    end
  endtask

  // Check both edges and a moment after each
  always @(posedge clk)
    if (checking) begin
      check("at a rising edge");
      #1 check("after a rising edge");
    end

  always @(negedge clk)
    if (checking) begin
      check("at a falling edge");
      #1 check("after a falling edge");
    end

  always @(outputs)
    if (checking && $isunknown(outputs))
      check("on a change");

  // Drive the comparator with a fixed pseudo-random sequence
  always @(posedge clk) begin
    pattern = pattern ^ (pattern << 13);
    pattern = pattern ^ (pattern >> 17);
    pattern = pattern ^ (pattern << 5);
    #30 cmp = pattern[0];
  end

  // Assert reset, hold it and release it at an offset from a rising edge
  task automatic reset_cycle(input real assert_after, input real offset);
    #(assert_after);
    rst_n = 1'b0;
    #1;
    checking = 1'b1;
    check("just after reset is asserted");
    repeat (3) @(posedge clk);
    #(PERIOD + offset);
    rst_n = 1'b1;
    repeat (2 * FRAME) @(posedge clk);
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // Power up with every flop unknown and reset unknown, then assert it
    $display("botaq_reset_tb: power-up with reset unknown");
    rst_n = 1'bx;
    cmp = 1'bx;
    repeat (3) @(posedge clk);
    if (!$isunknown(outputs))
      $display("botaq_reset_tb: note that the outputs were known before reset");
    reset_cycle(PERIOD / 4.0, -1.0);

    // Reset again in mid-frame and release it near and away from the edge
    $display("botaq_reset_tb: resets released at several offsets from a rising edge");
    reset_cycle(7.3 * PERIOD, 0.0);
    reset_cycle(3.1 * PERIOD, 0.05);
    reset_cycle(5.6 * PERIOD, -0.05);
    reset_cycle(2.2 * PERIOD, PERIOD / 2.0);

    // Pulse reset shorter than a clock cycle
    $display("botaq_reset_tb: short reset pulse");
    @(negedge smp);
    #(PERIOD / 3.0) rst_n = 1'b0;
    #(PERIOD / 5.0) rst_n = 1'b1;
    repeat (2 * FRAME) @(posedge clk);

    $display("botaq_reset_tb: %0d checks", checks);
    $display("unknown_outputs = %0d", unknown);
    if (unknown != 0 && !$test$plusargs("figures"))
      $fatal(1, "botaq_reset_tb: %0d unknown outputs after reset", unknown);
    $display("botaq_reset_tb: done");
    $finish;
  end

endmodule
