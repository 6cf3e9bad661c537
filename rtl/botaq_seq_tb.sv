`timescale 1ns/1ps
// BOTAQ sequencer testbench against the model

module botaq_seq_tb;

  // Clock and references
  localparam real PERIOD = 3125.0;
  localparam real VREF   = 1.2;
  localparam real VCM    = VREF / 2.0;
  localparam real LSB    = 2.0 * VREF / 1024.0;
  localparam int  REPORT_LIMIT = 20;

  // Reset release offsets from a rising edge (ns), inside and outside a flop's recovery window
  real release_offsets [7] = '{-1000.0, -1.0, -0.05, 0.0, 0.05, 1.0, 1562.5};

  // Select groups from the MSB of a side: M6..M0, then L6..L0
  localparam int GROUPS = 14;
  localparam int M0 = 6;
  localparam int L0 = 13;

  logic clk = 1'b0;
  logic rst_n;
  logic cmp;
  wire [12:0] q_control;
  wire [21:0] q_p_m;
  wire [20:0] q_p_l;
  wire [21:0] q_n_m;
  wire [20:0] q_n_l;
  wire [98:0] q = {q_control, q_p_m, q_p_l, q_n_m, q_n_l};

  botaq_seq_cosim dut (
    .din       ({clk, rst_n, cmp}),
    .q_control (q_control),
    .q_p_m     (q_p_m),
    .q_p_l     (q_p_l),
    .q_n_m     (q_n_m),
    .q_n_l     (q_n_l)
  );

  // Decode the output vector
  wire        smp  = q[98];
  wire        en   = q[97];
  wire        done = q[96];
  wire [9:0]  dout = q[95:86];
  wire [42:0] sel_p = q[85:43];
  wire [42:0] sel_n = q[42:0];

  always #(PERIOD / 2.0) clk = ~clk;

  // Bookkeeping
  int   failures    = 0;
  int   unknown     = 0;
  int   mismatches  = 0;
  int   conversions = 0;
  int   reported    = 0;
  bit   checking    = 1'b0;
  real  vinp        = VCM;
  real  vinn        = VCM;
  int   comparisons = 0;
  bit   decisions [10];
  realtime smp_rise = 0.0;
  realtime done_rise = 0.0;

  // Analog side of the model, run with the ideal parameter file (+params)
  botaq_analog model (
    .clk   (clk),
    .smp   (smp),
    .en    (en),
    .sel_p (sel_p),
    .sel_n (sel_n),
    .vinp  (vinp),
    .vinn  (vinn),
    .cmp   (cmp)
  );

  task automatic fail(input string message);
    failures++;
    if (reported < REPORT_LIMIT)
      $display("FAIL %t: %s", $realtime, message);
    else if (reported == REPORT_LIMIT)
      $display("FAIL further messages suppressed");
    reported++;
  endtask

  // Return one side's selects
  function automatic logic [42:0] side_selects(input int side);
    return side == 0 ? sel_p : sel_n;
  endfunction

  // Return a group's selects as ref cm aq gnd
  function automatic logic [3:0] group_levels(input int side, input int group);
    logic [42:0] bits;
    int offset;
    bits = side_selects(side);
    offset = group <= M0 ? 3 * group : 22 + 3 * (group - M0 - 1);
    if (group == M0)
      return bits[42 - offset -: 4];
    if (group == L0)
      return {bits[42 - offset -: 3], 1'b0};
    return {bits[42 - offset], bits[41 - offset], 1'b0, bits[40 - offset]};
  endfunction

  function automatic logic at_vaq(input int side, input int group);
    logic [3:0] levels;
    levels = group_levels(side, group);
    return levels[1];
  endfunction

  function automatic bit one_hot(input logic [3:0] levels);
    return levels == 4'b1000 || levels == 4'b0100 || levels == 4'b0010 || levels == 4'b0001;
  endfunction

  // Return inside a loop crashes vvp, so the result is accumulated instead
  function automatic bit plates_at_reset();
    bit at_reset;
    at_reset = 1'b1;
    for (int side = 0; side < 2; side++)
      for (int group = 0; group < GROUPS; group++)
        if (group_levels(side, group) != (group <= M0 ? 4'b0001 : 4'b1000))
          at_reset = 1'b0;
    return at_reset;
  endfunction

  // Check one-hot groups and known outputs
  task automatic check_outputs(input string where);
    if ($isunknown(q)) begin
      unknown++;
      fail($sformatf("unknown output at %s: %b", where, q));
      return;
    end
    for (int side = 0; side < 2; side++)
      for (int group = 0; group < GROUPS; group++)
        if (!one_hot(group_levels(side, group)))
          fail($sformatf("%s side group %0d not one-hot at %s: %b",
                         side == 0 ? "P" : "N", group, where, group_levels(side, group)));
  endtask

  always @(posedge clk)
    if (checking) begin
      check_outputs("rising edge");
      #1 check_outputs("after rising edge");
    end

  always @(negedge clk)
    if (checking) begin
      check_outputs("falling edge");
      #1 check_outputs("after falling edge");
    end

  always @(q)
    if (checking && $isunknown(q)) begin
      unknown++;
      fail($sformatf("unknown output: %b", q));
    end

  // Forbid plate moves while sampling
  always @(sel_p or sel_n)
    if (checking && smp === 1'b1)
      fail("bottom plate moved while SMP high");

  // Hold the sample on the top plates
  always @(posedge smp)
    if (checking) begin
      smp_rise = $realtime;
      if (!plates_at_reset())
        fail("plates not at reset when SMP rose");
    end

  always @(negedge smp)
    if (checking) begin
      if ($realtime - smp_rise != 5.5 * PERIOD)
        fail($sformatf("SMP high for %0.1f ns", $realtime - smp_rise));
      comparisons = 0;
    end

  // Record the model's decision just after the rising edge
  always @(posedge clk)
    if (checking && en === 1'b1) begin
      #1;
      if (comparisons >= 10) begin
        fail("more than ten comparisons in a frame");
      end else begin
        // Check the Vaq selects against the truth table in P9
        logic [3:0] expected_aq;
        logic [3:0] actual_aq;
        bit d9, d1, p9;
        p9 = comparisons == 9;
        d9 = decisions[9];
        d1 = decisions[1];
        expected_aq = {p9 & d9 & d1, p9 & d9 & !d1, p9 & !d9 & !d1, p9 & !d9 & d1};
        actual_aq = {at_vaq(0, L0), at_vaq(0, M0), at_vaq(1, L0), at_vaq(1, M0)};
        if (actual_aq !== expected_aq)
          fail($sformatf("Vaq selects PL0 PM0 NL0 NM0 = %b, expected %b at comparison %0d",
                         actual_aq, expected_aq, comparisons));
        decisions[9 - comparisons] = cmp;
        comparisons++;
      end
    end

  always @(posedge done)
    if (checking) begin
      done_rise = $realtime;
      if (comparisons != 10)
        fail($sformatf("DONE after %0d comparisons", comparisons));
    end

  always @(negedge done)
    if (checking && $realtime - done_rise != PERIOD)
      fail($sformatf("DONE high for %0.1f ns", $realtime - done_rise));

  // Convert one input and check its code
  task automatic convert_input(input real vdiff, input int expected);
    logic [9:0] code;
    @(posedge smp);
    vinp = VCM + vdiff / 2.0;
    vinn = VCM - vdiff / 2.0;
    @(posedge done);
    #1;
    conversions++;
    for (int i = 0; i < 10; i++)
      code[i] = decisions[i];
    if (dout !== code)
      fail($sformatf("DOUT %0d differs from the decisions %0d", dout, code));
    if (dout !== 10'(expected)) begin
      mismatches++;
      fail($sformatf("input %0.6f V gave code %0d, expected %0d", vdiff, dout, expected));
    end
  endtask

  // Check the reset state
  task automatic check_reset_state(input string where);
    if (smp !== 1'b0 || en !== 1'b0 || done !== 1'b0 || dout !== 10'd0)
      fail($sformatf("control outputs not at reset %s", where));
    if (!plates_at_reset())
      fail($sformatf("plates not at reset %s", where));
  endtask

  // Release reset at an offset from a rising edge and check that the frame starts whole
  // The release passes two flops, so SMP rises at the third rising edge after it, or
  // at the second when it coincides with an edge that the first flop already takes.
  task automatic release_reset(input real offset);
    realtime release_time;
    int edges;
    @(posedge clk);
    #(PERIOD + offset);
    rst_n = 1'b1;
    release_time = $realtime;
    edges = 0;
    while (smp !== 1'b1 && edges < 8) begin
      @(posedge clk);
      #1 edges++;
    end
    if (smp !== 1'b1)
      fail($sformatf("SMP did not rise within 8 edges of a release %0.3f ns from an edge", offset));
    else if (edges != 3 && !(offset == 0.0 && edges == 2))
      fail($sformatf("SMP rose at rising edge %0d after a release %0.3f ns from an edge", edges, offset));
    if (done_rise > release_time)
      fail("DONE before the first frame after reset");
  endtask

  // Stop a hung run
  initial begin
    #(2200.0 * 16.0 * PERIOD);
    $display("failures = %0d", failures + 1);
    $fatal(1, "botaq_seq_tb: timed out after %0d conversions", conversions);
  end

  initial begin
    realtime release_time;

    // Reset from power-up
    $timeformat(-9, 1, " ns", 0);
    $display("botaq_seq_tb: reset");
    rst_n = 1'b0;
    #1;
    checking = 1'b1;
    check_outputs("reset");
    check_reset_state("during reset");
    #(4.0 * PERIOD);
    release_reset(-PERIOD / 2.0);

    // Sweep the ramp, then both rails
    $display("botaq_seq_tb: ramp of 1024 codes");
    for (int code = 0; code < 1024; code++) begin
      convert_input(-VREF + (real'(code) + 0.5) * LSB, code);
      if (code % 128 == 127)
        $display("botaq_seq_tb: codes %0d to %0d converted, %0d mismatches so far",
                 code - 127, code, mismatches);
    end

    $display("botaq_seq_tb: rails");
    convert_input(VREF, 1023);
    convert_input(-VREF, 0);

    // Reset in mid-conversion and release with the clock high
    $display("botaq_seq_tb: reset during a conversion");
    @(negedge smp);
    repeat (4) @(posedge clk);
    #(PERIOD / 4.0);
    rst_n = 1'b0;
    #1 check_reset_state("after reset in mid-conversion");
    repeat (2) @(posedge clk);
    #(PERIOD / 4.0);
    check_reset_state("while reset held");
    release_reset(PERIOD / 4.0);

    // Convert after the second reset
    $display("botaq_seq_tb: conversions after reset");
    convert_input(-VREF + 700.5 * LSB, 700);
    convert_input(-VREF + 3.5 * LSB, 3);
    convert_input(VREF, 1023);

    // Release reset close to the rising edge
    $display("botaq_seq_tb: reset released at several offsets from a rising edge");
    foreach (release_offsets[index]) begin
      @(negedge smp);
      repeat (2) @(posedge clk);
      rst_n = 1'b0;
      #1 check_reset_state("after reset");
      release_reset(release_offsets[index]);
      convert_input(-VREF + (real'(100 * index) + 37.5) * LSB, 100 * index + 37);
    end

    $display("botaq_seq_tb: %0d conversions, %0d code mismatches", conversions, mismatches);
    $display("unknown_outputs = %0d", unknown);
    $display("failures = %0d", failures);
    if (failures != 0 && !$test$plusargs("figures"))
      $fatal(1, "botaq_seq_tb: %0d checks failed", failures);
    $display("botaq_seq_tb: %s", failures == 0 ? "pass" : "fail");
    $finish;
  end

endmodule
