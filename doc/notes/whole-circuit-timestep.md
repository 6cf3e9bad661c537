# Whole-circuit run stopped on a time-step failure

In the first whole sign-off run, the typical-corner conversion of the +0.95 FS
input stopped at 93.76 us, at the rising clock edge of the D3 comparison, with
"Timestep too small" and a step of 1.25e-20 s. The other 23 conversions of that
run completed. The comparator's own bench meets the same failure in about one
run in a hundred. There every node turns NaN on the first Newton step after an
accepted time point, and it traces back to the gate-tunnelling current of the
kit's MOS models. Any small change of the circuit or the time grid moves the
failure elsewhere. The same deck completed with a 20 ns or a 5 ns transient step
and with trapezoidal integration, and failed again with trtol=1.

The whole-circuit command benches now run with a 20 ns step, which is also
faster, and repeat a run that stops on a time-step failure with a 10 ns step and
then a 5 ns step. The bench prints each repeat. Any other failure, or a failure
at the last step, still fails the bench.

The runs now use trtol=1 (see the note on the whole-circuit solver settings).
At the typical corner the 20 ns attempt of some inputs stops at 81.25 us, a
rising clock edge, and the 10 ns repeat completes, so the ladder stays.
