`timescale 1ns/1ps
// BOTAQ sequencer for d_cosim

module botaq_seq_cosim (
  input  [2:0]  din,
  output [12:0] q_control,
  output [21:0] q_p_m,
  output [20:0] q_p_l,
  output [21:0] q_n_m,
  output [20:0] q_n_l
);

  // Split the output vector at the port boundary
  // The Icarus shim of d_cosim passes at most 32 bits a port, so q leaves in
  // five ports. ngspice joins them in declaration order, MSB first, and the
  // instance still lists the 99 nodes from q[98] down to q[0].
  wire [98:0] q;

  assign {q_control, q_p_m, q_p_l, q_n_m, q_n_l} = q;

  botaq_seq sequencer (
    .clk   (din[2]),
    .rst_n (din[1]),
    .cmp   (din[0]),
    .smp   (q[98]),
    .en    (q[97]),
    .done  (q[96]),
    .dout  (q[95:86]),
    .sel_p (q[85:43]),
    .sel_n (q[42:0])
  );

endmodule
