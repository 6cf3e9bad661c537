# Sequencer reset recovery at the falling edge

The flow constrains RST_N to rise between a quarter and half a period after a
rising clock edge. The testbench releases it in the high half, and the
whole-circuit benches release it exactly at a falling edge, which the port's
rule (away from a rising edge) allows.

With the present RTL, RST_N reaches the asynchronous reset of every register
directly, and 107 of the 113 registers are clocked on the falling edge. A
release at the falling edge then falls inside their recovery window. The flow
reports 107 recovery failures at the end, and the sign-off timing gives
-0.226 ns at the slow corner (at dout[4]) and -0.089 ns at the fast corner
(at decision[2]). Buffering RST_N can't close it, because the release and
the capture edge coincide at the port.

Every falling-edge register loads its own value until the counter runs, so
either outcome of the race leaves the same state, but the timer can't show
that. The two-flop release of design review R13 clears it. With RST_N taken
only by two rising-edge flops and their output resetting the rest, the same
flow routes with no violation, at 0.287 ns of worst slack at the slow corner
and 0.122 ns at the fast corner, and every asynchronous pin keeps a timed
recovery and removal check.
