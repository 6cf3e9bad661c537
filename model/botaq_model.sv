`timescale 1ns/1ps
// BOTAQ real-number model

module botaq_model (
  input  logic       clk,
  input  logic       rst_n,
  input  real        vinp,
  input  real        vinn,
  output logic       smp,
  output logic       en,
  output logic       done,
  output logic [9:0] dout
);

  logic        cmp;
  logic [42:0] sel_p;
  logic [42:0] sel_n;

  botaq_seq sequencer (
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

  botaq_analog analog (
    .clk   (clk),
    .smp   (smp),
    .en    (en),
    .sel_p (sel_p),
    .sel_n (sel_n),
    .vinp  (vinp),
    .vinn  (vinn),
    .cmp   (cmp)
  );

endmodule
