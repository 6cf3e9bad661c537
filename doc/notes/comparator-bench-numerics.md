# Comparator testbench numerics

## Loose time-step control misjudged decisions

With the default truncation error tolerance and a 2 ns maximum step, the
comparator decided a 1 mV input the wrong way. With 20 ps steps the same circuit
decided it correctly. The testbench therefore sets `.option trtol=1`. With that
setting a 20 ns maximum step gives the same trip points and decision times
(within 0.01 ns) as a 0.5 ns maximum step on three mismatch samples, and a
nominal run trips within 0.03 mV of zero.

## Comparisons in the control language

In an ngspice control block, `>` redirects output even inside `let`. A line such
as `let decision = high > low` writes a file named `low` and sets the decision to
`high`. Use `gt` and `lt` in expressions.

## Rare "Timestep too small" failures (not solved)

About one run in a hundred stops with "Timestep too small" (for example
`signoff sim` on the comparator bench at the typical corner with 40 samples gave
one or two such runs in some attempts). The time is either 0.6 ns after the
falling clock edge or during latch regeneration. With `set ngdebug` the log shows
that every node turns NaN on the first Newton iteration after an accepted time
point, so a device evaluation returns NaN, and no smaller step recovers.

The NaN comes from the gate tunnelling current of the PDK's PSP models
(`swigate = 1`). In a private copy of the model cards with `swigate = 0`, 240
seeds and six previously failing cases all passed, against about 1.5 % failures
with the PDK cards. No isolated device reproduced the NaN at the failing
voltages, and any small change to the circuit moves the failure to another seed.

Because most failures came at the falling clock edge, the search trials end at
3.1 us, before that edge, and only the two timing trials cross it. The failures
during regeneration remain. Trapezoidal integration, `rshunt`, a larger `gmin`,
KLU and a 10 ns maximum step did not remove them.

## Time-step failures repeated with a smaller step

With the input pair at the kit's minimum length (the planted offset fault), one
of 40 samples at the typical corner stopped with "Timestep too small" at the
decision, and signoff counted the fault as not caught, because a void run is no
failed figure. The same sample completed with a 10 ns or 5 ns ceiling. The
comparator bench is now a command bench that writes the trip search of
benches/comparator_search.sp after the corner's header and runs it like the
whole-circuit benches: a run that stops on a time-step failure is repeated with
a 10 ns and then a 5 ns ceiling, and the repeat is printed. Any other failure
still fails the run. The figures of the 120 clean samples at the typical corner
did not change.
