# Comparator trip search cost

The comparator bench finds each mismatch sample's trip point by bisection at
the real clock, one transient a step, and the offset rows take 40 samples at
three common modes at the typical corner and at two at the slow and fast
corners, with the comparator fault repeating the typical ones. With a fixed
span of plus and minus 50 mV the search took about 6 s of CPU time a sample,
and the comparator runs had become a fifth of CI's CPU budget.

**Failure.** Most of the bisection steps were spent narrowing a 100 mV span
to the few millivolts in which every sample's trip lies (the largest offset
in 40 samples is under 5 mV at every corner).

**Fix.** The search first brackets the trip point in a window of plus and
minus 5 mV (`offset.NEAR`). Only when both ends of that window give the same
decision is the window widened, to 50 mV, on the side where the trip lies, so
a sample far outside the usual range is still found and the planted fault
(offset sigma near 5 mV) is still measured in full. The resolution of the
bisection is unchanged. On 40 samples at the typical corner the sigma was
1.3696 mV with the new search, and a sample took about 4.5 s against 6 s.

**Shorter transients.** Each trial used to run the real clock from 0 to
3.1 us and read the decision at the end of the evaluation, though the
decision falls within 40 ns of the rising edge at 1.5625 us and the reset
half before it starts from the operating point that the trial's constant
input sets anyway. A trial now moves the clock's first rising edge to 0.2 us
and stops 0.3 us after it. The two timing runs keep the real clock, because
each times a decision after an opposite one and checks that the output latch
holds that one through the reset half; they now stop at 5 us, 0.31 us after
the second rising edge, instead of 6.4 us, which also leaves out the falling
edge where most of the kit's rare time-step failures struck. On 40 samples
at the typical corner and VCM the sigma was 1.370052 mV; every sample's
offset was within 0.039 mV (one bisection step), its decision time within
0.013 ns and its hand-over within 0.093 ns of the runs with the old
transients, and one sample took 3.81 s of CPU time against 4.92 s.

**Trip point only, in a narrower window.** With the sample bench's drivers,
the fourth stress corner and the comparator's new capacitors, CI again
neared its budget. A mismatch sample now searches its trip point only, in a
near window of plus and minus 3 mV, to a 0.1 mV bracket: eight trials where
the trip lies inside, twelve where it lies outside. The decision time, the
check that the output latch holds a decision through the reset half, and the
hand-over are timed on the nominal comparator in the model's block run at
every corner, which keeps the two timing runs. Six samples at the typical
corner (`signoff sim signoff/botaq.toml comparator --corner typical --samples
2`, 2026-12-26) took 3.0 s each against 4.1 s with the timing runs and the
5 mV window, and every offset moved by at most 0.05 mV, half the bracket.
