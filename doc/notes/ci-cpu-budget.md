# CI CPU budget after the fast-corner work

**Failure.** With the frames bench, the comparator's offset rows at the slow
and fast corners, the stacked leakage devices and the hand-over runs, the
clean-clone `.ci/run` at commit 7bd8870 took 204 minutes of CPU time
(38.4 minutes of wall time on 8 cores), over the budget of 150. Timing each
bench at one corner showed where it went: the convert bench about 1,150 s a
corner, the comparator about 5.9 s a mismatch sample over 400 samples, the
frames bench about 440 s a corner, the sample bench about 160 s in each of
its nine runs, and the model's block runs about 190 s in each of their nine.
A profile of one whole-circuit run put 76 % of its time in the kit's PSP
device model, so the cost follows the transistors evaluated at each time
point.

**Fix.** Four bench changes, each checked against the runs of that CI:

| Change | Figures against before | CPU time |
|---|---|---|
| The sample bench's still drivers give way to 500 ohm from each bottom plate to its reset level | held levels within 0.0017 LSB | 160 s to 21 s a run |
| The model's sampler deck drives each bottom plate from a source through 500 ohm | held levels within 0.0043 LSB, SNDR within 0.01 dB | 75 s to 12 s a run |
| The comparator's search trials stop 0.3 us after one clock edge, the timing runs before the falling edge | offsets within one bisection step (0.039 mV) | 4.9 s to 3.8 s a sample |
| The convert bench converts its eight inputs in two runs of four frames | equal codes and model agreement | 1,150 s to 725 s a corner |

The notes on the sample bench's cost, the comparator trip search's cost and
the convert bench's first conversion give the details. The next clean-clone
`.ci/run`, at commit d7565c4, took 133.4 CPU-minutes and 27.6 minutes of wall
time, and both configurations ended SIGNOFF PASS; the one after it, at
9eaabe9 with the same benches, took 127.2 CPU-minutes and 26.1 minutes and
printed the same figures.

A 10 ns step ceiling in the settle deck, tried as well, moved the settling
residual by up to 0.004 LSB at the fast corner (0.0634 against 0.0596 LSB),
so the deck keeps 5 ns.

## The drivers back, the fourth stress corner and the stress repairs

**Failure.** The clean-clone `.ci/run` at commit f5ca5fd took 171.7
CPU-minutes and 33.5 minutes of wall time on 8 cores. It added the drivers to
the sample bench (nine runs) and to the model's sampler deck (nine block
runs), a fourth frames run at the slow corner with 1.32 V and 0 C, and the
MIM capacitors of the stress repairs, against the trip searches' timing runs
and a shorter settle deck that it had saved. The convert and model benches
start their ngspice runs side by side, up to seven at once, while signoff
counts each bench as one core, so the machine's load reached about 15 on 8
cores. Ten copies of the settle deck at a load of about 20 took 21.5 s of
user time each, against 18.8 s alone and 20.2 s at a load of about 11, and
eight copies of the steps deck at a load of 8 took the same 74 s as one.

**Fix.** Under `make signoff` each bench runs its ngspice processes one at a
time (`BOTAQ_BENCH_JOBS=1` in `benches/wholechip.py`), so the load stays at
the core count. The sample bench samples 17 levels instead of 33, and the
sampler deck fits its cubic on five levels instead of nine (note on the
sample bench's cost). A steps deck of two conversions for the block runs was
tried as well and not kept, because the steps post script needs the moves of
both branches.

The next clean-clone `.ci/run`, at commit d43821c, took 129.2 CPU-minutes
(128.5 user, 0.7 system) and 23.3 minutes of wall time, and both
configurations ended SIGNOFF PASS. Its spec checks took 780 s of wall time
against 1,155 s.
The clean-clone run at a16a886, with the same circuits and benches, took
128.4 CPU-minutes and 23.2 minutes and printed every figure equal.
