`timescale 1ns/1ps
// BOTAQ SAR sequencer

module botaq_seq (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        cmp,
  output logic        smp,
  output logic        en,
  output logic        done,
  output logic [9:0]  dout,
  output logic [42:0] sel_p,
  output logic [42:0] sel_n
);

  // Plate levels, one-hot
  localparam logic [3:0] REF = 4'b1000;
  localparam logic [3:0] CM  = 4'b0100;
  localparam logic [3:0] AQ  = 4'b0010;
  localparam logic [3:0] GND = 4'b0001;

  // Side indices
  localparam int P = 0;
  localparam int N = 1;

  // Reset levels, bit k of a part at [4k+3:4k]
  localparam logic [27:0] M_RESET = {7{GND}};
  localparam logic [27:0] L_RESET = {7{REF}};

  logic [3:0] cycle;
  logic       running;
  logic       track;
  logic       convert;
  logic [9:1] decision;

  // Release reset through two flops
  // RST_N is asserted at once but leaves the flops only after two rising edges, so a
  // release inside the recovery window of an edge cannot advance part of the counter.
  // The first stage may go metastable and has a whole cycle to resolve.
  logic [1:0] release_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      release_sync <= 2'b00;
    else
      release_sync <= {release_sync[0], 1'b1};

  assign reset_n = release_sync[1];

  // Count cycles on the rising edge
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      cycle   <= 4'd15;
      running <= 1'b0;
      track   <= 1'b0;
    end else begin
      cycle   <= cycle + 4'd1;
      running <= 1'b1;
      track   <= (cycle == 4'd15) || (cycle < 4'd5);
    end

  // Decode the high side and the step
  logic       first;
  logic       same;
  logic       enter_p9;
  logic       d9;
  logic       d1;
  logic [1:0] high;

  assign first    = (cycle == 4'd6) ? cmp : decision[9];
  assign same     = (cmp == decision[9]);
  assign enter_p9 = (cycle == 4'd14);
  assign d9       = decision[9];
  assign d1       = cmp;
  assign high[P]  = first;
  assign high[N]  = !first;

  // Vaq truth table
  logic [1:0] l0_to_aq;
  logic [1:0] m0_to_aq;

  assign l0_to_aq[P] = enter_p9 &  d9 &  d1;
  assign m0_to_aq[P] = enter_p9 &  d9 & !d1;
  assign l0_to_aq[N] = enter_p9 & !d9 & !d1;
  assign m0_to_aq[N] = enter_p9 & !d9 &  d1;

  // Register decisions and flags on the falling edge
  // The falling-edge flops decode cycle from the rising-edge counter, so these
  // are half-cycle paths (1.56 us at 320 kHz). They need no exception beyond
  // timing both clock edges, and no path runs back to the rising edge.
  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) begin
      convert  <= 1'b0;
      done     <= 1'b0;
      dout     <= '0;
      decision <= '0;
    end else if (running) begin
      done <= (cycle == 4'd15);

      if (cycle == 4'd5)
        convert <= 1'b1;

      for (int i = 1; i < 10; i++)
        if (cycle == 4'(15 - i))
          decision[i] <= cmp;

      if (cycle == 4'd15) begin
        convert <= 1'b0;
        dout    <= {decision[9:1], cmp};
      end
    end

  // Gate sampling and comparison
  // SMP is the AND of a rising-edge and a falling-edge flop. Each input
  // changes on its own edge, so the output cannot glitch.
  assign smp = track & ~convert;
  assign en  = convert;

  // Pack one part's selects, bit 6 first, ref cm [aq] gnd
  function automatic logic [21:0] m_selects(input logic [27:0] level);
    logic [17:0] bits;
    bits = '0;
    for (int k = 6; k >= 1; k--)
      bits = {bits[14:0], level[4*k+3], level[4*k+2], level[4*k]};
    return {bits, level[3:0]};
  endfunction

  // Pack one part's selects, bit 6 first, ref cm [aq]
  function automatic logic [20:0] l_selects(input logic [27:0] level);
    logic [17:0] bits;
    bits = '0;
    for (int k = 6; k >= 1; k--)
      bits = {bits[14:0], level[4*k+3], level[4*k+2], level[4*k]};
    return {bits, level[3:1]};
  endfunction

  // Plate switching, one bank a side
  logic [1:0][42:0] selects;

  for (genvar side = 0; side < 2; side++) begin : plate_bank
    logic        side_high;
    logic        side_l0_to_aq;
    logic        side_m0_to_aq;
    logic [27:0] m_level;
    logic [27:0] l_level;
    logic [27:0] m_next;
    logic [27:0] l_next;

    assign side_high     = high[side];
    assign side_l0_to_aq = l0_to_aq[side];
    assign side_m0_to_aq = m0_to_aq[side];

    always_comb begin
      m_next = m_level;
      l_next = l_level;

      // Move the high L part or the low M part to VCM after D9
      if (cycle == 4'd6) begin
        if (side_high)
          l_next = {7{CM}};
        else
          m_next = {7{CM}};
      end

      // Move bit j after D8 to D3
      for (int j = 1; j < 7; j++)
        if (cycle == 4'(13 - j)) begin
          if (same && side_high)
            l_next[4*j +: 4] = GND;
          else if (same)
            m_next[4*j +: 4] = REF;
          else if (side_high)
            m_next[4*j +: 4] = CM;
          else
            l_next[4*j +: 4] = CM;
        end

      // Move one low-side dummy after D2
      if (cycle == 4'd13 && !side_high) begin
        if (same)
          m_next[3:0] = REF;
        else
          l_next[3:0] = CM;
      end

      // Move one dummy to Vaq after D1
      if (side_l0_to_aq)
        l_next[3:0] = AQ;
      if (side_m0_to_aq)
        m_next[3:0] = AQ;

      // Return every plate to reset with D0
      if (cycle == 4'd15) begin
        m_next = M_RESET;
        l_next = L_RESET;
      end
    end

    always_ff @(negedge clk or negedge reset_n)
      if (!reset_n) begin
        m_level <= M_RESET;
        l_level <= L_RESET;
      end else if (running) begin
        m_level <= m_next;
        l_level <= l_next;
      end

    assign selects[side] = {m_selects(m_level), l_selects(l_level)};
  end

  assign sel_p = selects[P];
  assign sel_n = selects[N];

endmodule
