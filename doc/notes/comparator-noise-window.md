# Comparator noise window

ngspice has no periodic noise analysis, so the model's comparator noise is
an estimate: the white input density of the first stage from a `.noise` run
at its evaluation bias, integrated over a window T, gives sigma = density /
sqrt(2 T).

**Failure.** T was half the decision time at 0.6 mV of overdrive. That
matched the first stage's real integration time on the landed circuit only by
coincidence: the decision time includes the latch's regeneration, which
depends on the overdrive and on the latch's sizing, while the first stage
stops integrating once the latch has taken over. A change to the latch alone
would have moved the noise figure with no change in the real noise (design
review R17).

**Fix.** The comparator's trip search now saves the first-stage outputs
(DIP, DIN) and the latch outputs (LP, LN) in its two timing runs, and
`benches/handover.py` measures the hand-over: the time from the clock's
rising mid-point to the last moment before the latch reaches half the supply
at which the latch's differential output overtakes the first stage's. The
last crossing counts because with mismatch the first stage's differential
can pass through zero early, while the latch is still below 1 mV. The shorter
of the two timing runs (rising and falling decision) is taken, which gives
the larger noise. The comparator bench prints it as `handover_ns`, and the
block runs of the model and convert benches use it for the noise.

At the typical corner the hand-over was 19.0 ns and at the slow corner
26.5 ns (comparator bench, schematic), against half decision times of 10.5
and 13 ns, so the noise estimate fell from 0.45 to 0.344 mV RMS at typical
and the model's SNDR rose from 59.91 to 60.50 dB. The estimate stays an
estimate: it assumes a white density and a first stage that integrates
linearly until the hand-over, and it leaves out the latch's own noise.
