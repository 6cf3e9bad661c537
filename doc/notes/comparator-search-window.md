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
