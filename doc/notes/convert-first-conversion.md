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

## Two runs of four frames

The clean-clone `.ci/run` at commit 7bd8870 took 204 CPU-minutes against a
budget of 150, and the convert bench was the largest share: eight runs a
corner, each a reset of 17 cycles and one conversion, about 1,150 s of CPU
time a corner with the model's block runs. The reset, 18 of the 34 cycles of
a run, took about a third of each run's time points.

The bench now converts the eight inputs in two runs, each a reset of 17
cycles and then four frames back to back: +0.95, -0.6786, +0.4071 and
-0.1357 FS in one, -0.95, +0.6786, -0.4071 and +0.1357 FS in the other. The
first frame of each run follows the long reset at an input near a rail,
where a boost capacitor drained in reset would spoil the code first: +0.95 FS
closes the P switch on a high input, -0.95 FS the N switch. The later frames
convert as the macro does in use, each after a different input. Each next
input is set 1 us before SMP rises, after the falling edge that registers D0
has returned the plates to reset, so no input moves during a conversion;
the frames bench moves its inputs during a conversion on purpose. Each code
is read from DOUT 0.3 us after DONE rises, and each frame's power, top-plate
range and common-mode move are taken over its own window.

At the typical corner the eight codes were those of the eight single runs
(18, 159, 300, 441, 582, 723, 864, 1005), and so was the model's agreement (1
LSB). The common-mode moves agreed within 0.06 mV. A frame that follows
another drew 0.1352 to 0.1410 uW against 0.1346 to 0.1394 uW after reset,
because its bootstrap recharges its boost capacitor from a frame instead of
from a long reset; the bench's power (the mean over the eight frames) rose
from 0.13704 to 0.13785 uW. The bench took 725 s of CPU time at the typical
corner against about 1,150 s.
