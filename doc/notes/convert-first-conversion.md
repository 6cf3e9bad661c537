# Convert bench judges the first conversion

The convert bench converted each input twice after a reset longer than a frame,
judged the second conversion and printed the largest difference between the
first and second codes. The two codes agreed exactly at every input and corner
of every run.

With the model's block runs in the model and convert benches, the second
bootstrap fault, the drivers bench and the break-before-make drivers, the
clean-clone `.ci/run` took 152 minutes of CPU time before the front end's own
configuration had run, over its budget of 150. Each convert run spends about
17 % of its time points in reset and about 41 % in each conversion.

Each run now stops after the first conversion, and every row of the bench
(monotonic, line, power, common-mode move, model agreement) judges that
conversion. It is the conversion that a boost capacitor drained in reset would
spoil, so the design review's first-code case is checked directly at every
input and corner instead of by a comparison. The power window still holds one
SMP rise, one conversion and one plate reset, and the boost capacitor's
recharge after SMP falls.

A conversion that follows another one, with its top plates and boost
capacitor coming from a frame instead of from reset, is simulated whole only
by the frames bench, which converts six frames back to back in one run and
compares equal inputs after different histories. The sample bench and the model's sampler deck sample frame after frame
with 10.5 cycles of hold, and the sequencer testbench and the model convert
frame after frame.
