# Sequencer reset recovery at the falling edge

The flow constrains RST_N to rise between a quarter and half a period after a
rising clock edge. The testbenches release it in the high half and at the
falling edge, and the whole-circuit benches release it exactly at a falling
edge.

Before the two-flop release of design review R13, RST_N reached the
asynchronous reset of every register directly, and 107 of the 113 registers
are clocked on the falling edge. A release at the falling edge then fell
inside their recovery window. The flow reported 107 recovery failures, and the
sign-off timing gave -0.226 ns at the slow corner (at dout[4]) and -0.089 ns at
the fast corner (at decision[2]). Buffering RST_N could not close it, because
the release and the capture edge coincide at the port. Every falling-edge
register loads its own value until the counter runs, so either outcome of the
race left the same state, but the timer could not show that.

With RST_N taken only by two rising-edge flops whose output resets the rest,
the same flow routes with no violation, at 0.287 ns of worst slack at the slow
corner and 0.122 ns at the fast corner, and every asynchronous pin keeps a
timed recovery and removal check.
