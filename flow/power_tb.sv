`timescale 1ns/1ps
// BOTAQ sequencer activity testbench

module botaq_power_tb;

  localparam real PERIOD = 3125.0;
  localparam int  FRAME = 16;
  localparam int  WARMUP_FRAMES = 1;
  localparam int  FRAME_LIMIT = 64;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic cmp = 1'b0;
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

  // Drive the comparator with a fixed pseudo-random sequence
  // A new decision settles 30 ns after every rising edge, as the constraints assume.
  int unsigned pattern = 32'h1234_5678;

  always @(posedge clk) begin
    pattern = pattern ^ (pattern << 13);
    pattern = pattern ^ (pattern >> 17);
    pattern = pattern ^ (pattern << 5);
    #30 cmp = pattern[0];
  end

  // Write the outputs a quarter period after every edge
  int trace = 0;
  int unknown = 0;

  always @(clk) begin
    #(PERIOD / 4.0);
    if ($isunknown(outputs) && rst_n)
      unknown++;
    if (trace != 0)
      $fdisplay(trace, "%t %b", $realtime, outputs);
  end

  // Stop a run whose frames never end
  int frames = 0;
  int cycles = 0;

  always @(posedge clk) begin
    cycles++;
    if (cycles > (frames + WARMUP_FRAMES + 2) * FRAME)
      $fatal(1, "botaq_power_tb: no end of frame after %0d cycles", cycles);
  end

  string trace_name;
  string dump_name;

  initial begin
    $timeformat(-9, 1, " ns", 0);
    if (!$value$plusargs("frames=%d", frames) || frames < 1 || frames > FRAME_LIMIT)
      $fatal(1, "botaq_power_tb: give +frames=N with N from 1 to %0d", FRAME_LIMIT);
    if (!$value$plusargs("trace=%s", trace_name))
      $fatal(1, "botaq_power_tb: no +trace=FILE");
    trace = $fopen(trace_name, "w");
    if (trace == 0)
      $fatal(1, "botaq_power_tb: cannot write %s", trace_name);

    // Hold reset for four cycles and release it at a falling edge
    repeat (4) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;

    // Let the first conversions run
    repeat (WARMUP_FRAMES) @(posedge done);

    // Dump whole frames, from a quarter period before a frame's first edge
    // The window holds exactly frames * FRAME rising and falling edges, so the
    // toggle rates that the power report reads from it are those of whole conversions.
    #(PERIOD / 4.0);
    if ($value$plusargs("vcd=%s", dump_name)) begin
      $dumpfile(dump_name);
      $dumpvars(0, dut);
    end
    repeat (frames) begin
      @(posedge done);
      #(PERIOD / 4.0);
      $display("botaq_power_tb: conversion ends at %t, dout %b", $realtime, dout);
    end
    $dumpflush;

    $fclose(trace);
    $display("botaq_power_tb: %0d frames dumped over %0d cycles, %0d unknown outputs",
             frames, frames * FRAME, unknown);
    if (unknown != 0)
      $fatal(1, "botaq_power_tb: %0d samples with unknown outputs", unknown);
    $finish;
  end

endmodule
